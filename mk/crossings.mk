# Block benches at the crossings, outside CI

CROSSINGS        := ss_cold ff_hot_low ss_rc_low ff_rc_high
CROSSING_BENCHES := line pd supply tdc_block tdc_aperture codereg_block div8_block
CROSSING_CONFIG  := benches/crossings.toml
CROSSING_DIR     := build/crossings

.PHONY: crossings crossing-runs $(CROSSINGS:%=crossing-%)

# Run the block benches at each crossing, then write doc/crossings.md from the logs
crossings: crossing-runs
	python3 benches/crossings.py --config $(CROSSING_CONFIG) --runs $(CROSSING_DIR) --out doc/crossings.md \
	    --crossings "$(CROSSINGS)" --benches "$(CROSSING_BENCHES)"

# Run the four crossings side by side, two simulations each
crossing-runs:
	@mkdir -p $(CROSSING_DIR)
	@$(MAKE) --no-print-directory -j 4 $(CROSSINGS:%=crossing-%)

# Run one crossing; a missed row or a void run is written to the log and does not stop the others
$(CROSSINGS:%=crossing-%): crossing-%:
	@echo "crossings: $* started"
	@signoff sim $(CROSSING_CONFIG) $(CROSSING_BENCHES) --corner $* --samples 0 -j 2 \
	    --out $(CROSSING_DIR)/$* > $(CROSSING_DIR)/$*.log 2>&1; \
	    echo "exit = $$?" >> $(CROSSING_DIR)/$*.log
	@echo "crossings: $* done, $$(grep -c '^row ' $(CROSSING_DIR)/$*.log) rows in $(CROSSING_DIR)/$*.log"
