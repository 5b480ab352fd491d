# Cosal build and test
SHELL := /bin/bash
VENV := build/venv
PY := $(VENV)/bin/python
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
export TMPDIR := /tmp
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: setup loop test unit signoff pending clean
.DEFAULT_GOAL := test

-include mk/*.mk

# Python packages that the benches, model and tests import
$(VENV)/done:
	python3 -m venv $(VENV)
	$(PY) -m pip install --quiet --upgrade pip
	$(PY) -m pip install --quiet numpy scipy matplotlib pytest
	touch $@

setup: $(VENV)/done

# Typical-corner closed loop on transistors
loop: setup rtl
	signoff sim signoff/cosal.toml loop --corner tt

unit: setup rtl lint ctrl-smoke
	$(PY) -m pytest -q tests

signoff: setup rtl
	@for config in $(CONFIGS); do echo "signoff run $$config"; signoff run $$config || exit 1; done

pending:
	@echo "Open items (signoff/pending):"; cat signoff/pending

test: unit signoff pending

clean:
	rm -rf build spec
