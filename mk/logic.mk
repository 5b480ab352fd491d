# Controller logic bench

.PHONY: logic

# Run the closed-loop logic bench and the reset test outside signoff
logic:
	python3 benches/logic.py
