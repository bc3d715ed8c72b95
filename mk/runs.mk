EDGE_RECORD := build/signoff/edge.sim.pulse/spec

.PHONY: edge-mismatch

# imbalance at codes 1 and 4 with 20 mismatch samples at ss_cold, beside the locked
# full-scale row; CI does not repeat it. Its table is copied to build/runs/, and its
# figures go into doc/design_review.rst by hand
edge-mismatch: rtl layout
	@start=$$(date +%s); \
	$(SIGNOFF) sim runs/edge.toml pulse --corner ss_cold -j $(or $(JOBS),2); \
	status=$$?; \
	echo "== edge-mismatch: $$(( $$(date +%s) - start )) s elapsed"; \
	if [ -f $(EDGE_RECORD)/table.md ]; then \
	  mkdir -p build/runs; \
	  cp $(EDGE_RECORD)/table.md build/runs/edge_mismatch.md; \
	  cp $(EDGE_RECORD)/values.csv build/runs/edge_mismatch.csv; \
	fi; \
	exit $$status
