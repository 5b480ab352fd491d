# Controller flow

.PHONY: flow

# Run the stock flow into build/flow/orfs, then time and measure the routed design
flow: setup
	$(PY) benches/flow.py --work build/flow
