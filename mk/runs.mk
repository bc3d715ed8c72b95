EDGE_RECORD := build/signoff/edge.sim.pulse/spec

.PHONY: edge-mismatch

# imbalance at codes 1 and 4 with 20 mismatch samples at ss_cold, beside the locked
# full-scale row; CI does not repeat it, so its table is kept in runs/
edge-mismatch: rtl layout
	@start=$$(date +%s); \
	$(SIGNOFF) sim runs/edge.toml pulse --corner ss_cold -j $(or $(JOBS),2); \
	status=$$?; \
	echo "== edge-mismatch: $$(( $$(date +%s) - start )) s elapsed"; \
	if [ -f $(EDGE_RECORD)/table.md ]; then \
	  cp $(EDGE_RECORD)/table.md runs/edge_mismatch.md; \
	  cp $(EDGE_RECORD)/values.csv runs/edge_mismatch.csv; \
	fi; \
	exit $$status
