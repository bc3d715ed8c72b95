# crossings of the specification's ranges on the schematics, run once outside CI; the figures go into
# doc/crossings.rst by hand
CROSSINGS := sf_cold,sf_hot,fs_hot,ff_hot_vddl_low,ss_cold_passives_low,ff_hot_passives_high
CROSSING_BENCHES := standby dnl compliance booster bridge trip

.PHONY: crossings

crossings: rtl layout gate
	mkdir -p build/crossings
	$(SIGNOFF) sim runs/crossings.toml $(CROSSING_BENCHES) --corner $(CROSSINGS) --samples 0 --schematic \
	  --out build/crossings/blocks | tee build/crossings/blocks.log

# the brown-out hold levels that CI leaves out
.PHONY: brownout-sweep

brownout-sweep: rtl layout
	mkdir -p build/crossings
	$(SIGNOFF) sim runs/brownout.toml brownout --samples 0 --out build/crossings/brownout \
	  | tee build/crossings/brownout.log
