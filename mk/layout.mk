MAGIC ?= magic
PYTHON_EXE ?= python3
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUT_DIR := build/layout

.PHONY: layout layout-plot

layout: $(LAYOUT_DIR)/dilstim_core.gds $(LAYOUT_DIR)/dilstim_core.rc.spice

# the script also writes the .mag files, the unit coordinates and the strap resistances
$(LAYOUT_DIR)/dilstim_core.gds: layout/dilstim_core.tcl scripts/gen_dac.py circuits/dilstim_mirror.sp
	$(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) layout/dilstim_core.tcl

# the core's own rc extraction, with each transistor named by its unit: the netlist that
# signoff/core.toml signs, and the gradient step's input
$(LAYOUT_DIR)/dilstim_core.rc.spice: $(LAYOUT_DIR)/dilstim_core.gds layout/extract.py
	$(PYTHON_EXE) layout/extract.py --gds $< --top dilstim_core \
	  --ports "$$(sed -n 's/^\.subckt dilstim_core //p' circuits/dilstim_core.sp)" \
	  --units $(LAYOUT_DIR)/dilstim_core.units --work $(LAYOUT_DIR)/extract --out $@

layout-plot: doc/dilstim_core.png

doc/dilstim_core.png: $(LAYOUT_DIR)/dilstim_core.gds layout/plot_layout.py
	$(PYTHON_EXE) layout/plot_layout.py --gds $< --out $@
