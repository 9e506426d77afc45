# rdac8 build, tests and sign-off

PYTHON ?= python3
CONFIGS := $(wildcard signoff/*.toml)
SIGNOFF_CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

include mk/logic.mk

.PHONY: all setup build test pytest signoff budget gmid plots clean

all: build

setup: build/.setup

build/.setup: requirements.txt
	@mkdir -p build
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	@touch $@

build: setup logic-cosim

pytest: setup
	$(PYTHON) -m pytest -q tests

# Tests, then the whole sign-off on every configuration, then the open items
test: build pytest
	@for config in $(SIGNOFF_CONFIGS); do \
		echo "== signoff run $$config"; \
		signoff run $$config || exit 1; \
	done
	@echo "== signoff/pending"; cat signoff/pending

# The main job: the whole sign-off with its table of results
signoff: build
	@for config in $(SIGNOFF_CONFIGS); do \
		signoff run $$config || exit 1; \
		name=$$(basename $$config .toml); \
		cat build/signoff/$$name/spec/table.md 2>/dev/null || true; \
	done

budget:
	$(PYTHON) model/budget.py

gmid:
	$(PYTHON) model/gmid.py build

plots: build
	$(PYTHON) doc/plots.py

clean:
	rm -rf build
