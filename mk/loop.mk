# Loop bring-up and bench targets outside CI

SWAP_BLOCKS := rx coarse tdc codereg mux fine outbuf pd div8
SWAP_DIR    := build/swaps

.PHONY: swaps steps

# Run the behavioural loop with one block at a time on transistors, and the
# fine and output stages together, four runs side by side
swaps: setup
	@mkdir -p $(SWAP_DIR)
	@printf '%s\n' $(SWAP_BLOCKS) "fine --transistor outbuf" | \
	    xargs -P 4 -I{} sh -c 'name=$$(echo {} | sed "s/ --transistor /-/"); \
	    echo "swaps: $$name"; \
	    $(PY) benches/loop.py --model --transistor {} --dir $(SWAP_DIR)/$$name \
	        > $(SWAP_DIR)/$$name.txt 2>&1; echo "exit = $$?" >> $(SWAP_DIR)/$$name.txt'
	@grep -H -E "lock_cycles|phase_error_ps|cpu_s|exit" $(SWAP_DIR)/*.txt

# Run the step and carry bench at the typical corner
steps: setup
	$(call follow_bench,steps,tt)
