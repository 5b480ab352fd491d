# Datasheet targets outside CI

.PHONY: power-blocks

# Run the analog blocks at the 800 MHz lock code at tt, one supply a block, and print each block's power
POWER_CORNER ?= tt
power-blocks: setup
	$(PY) model/power_blocks.py --corner $(POWER_CORNER)
