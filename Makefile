# Cosal build and test
SHELL := /bin/bash
VENV := build/venv
PY := $(VENV)/bin/python
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: setup loop test unit signoff pending clean
.DEFAULT_GOAL := test

# Stop before any bench when the kit is missing. Targets that only build,
# lint or test the logic and the stand-ins run without it.
KIT_FREE_GOALS := setup rtl lint ctrl-smoke unit logic lock-transient phase-noise pending clean
ifneq ($(filter-out $(KIT_FREE_GOALS),$(or $(MAKECMDGOALS),$(.DEFAULT_GOAL))),)
ifeq ($(strip $(PDK_ROOT)),)
$(error PDK_ROOT is not set. Set it to the folder that holds sky130A)
endif
ifeq ($(wildcard $(PDK_ROOT)/sky130A),)
$(error PDK_ROOT is $(PDK_ROOT), which holds no sky130A)
endif
endif

-include mk/*.mk

# Python packages that the benches, model and tests import
$(VENV)/done:
	python3 -m venv $(VENV)
	$(PY) -m pip install --quiet --upgrade pip
	$(PY) -m pip install --quiet numpy scipy matplotlib pytest
	touch $@

setup: $(VENV)/done

# Run one bench at one corner under signoff sim and show its log as it grows.
# signoff keeps a command bench's output in command.log and prints only the
# verdicts at the end, so the log is followed until signoff exits and its
# status is kept. The log is removed first so that an old run's is not shown.
# A background job in a recipe ignores Ctrl-C, so the trap stops signoff.
define follow_bench
	@log=build/signoff/cosal.sim.$(1)/spec/$(1)/$(2)/command.log; \
	rm -f $$log; \
	signoff sim signoff/cosal.toml $(1) --corner $(2) & sim=$$!; \
	trap 'kill $$sim 2>/dev/null' INT TERM; \
	while kill -0 $$sim 2>/dev/null && [ ! -e $$log ]; do sleep 1; done; \
	[ -e $$log ] && tail -n +1 -F --pid=$$sim $$log 2>/dev/null; \
	wait $$sim
endef

# Typical-corner closed loop on transistors
loop: setup rtl
	$(call follow_bench,loop,tt)

unit: setup rtl lint ctrl-smoke
	$(PY) -m pytest -q tests

# Run every configuration side by side, since the tail of one leaves cores idle,
# then show their logs in turn. Each run's exit status is kept.
signoff: setup rtl layout
	@mkdir -p build/logs; pids=(); \
	for config in $(CONFIGS); do \
	    log=build/logs/$$(basename $$config .toml).log; \
	    echo "signoff run $$config, log in $$log"; \
	    signoff run $$config > $$log 2>&1 & pids+=($$!); \
	done; \
	status=0; index=0; \
	for config in $(CONFIGS); do \
	    wait $${pids[$$index]} || status=1; index=$$((index + 1)); \
	    echo "signoff run $$config"; cat build/logs/$$(basename $$config .toml).log; \
	done; \
	exit $$status

pending:
	@echo "Open items (signoff/pending):"; cat signoff/pending

test: unit signoff pending

clean:
	rm -rf build spec
