# rdac8 build, tests and sign-off

PYTHON ?= python3
CONFIGS := $(wildcard signoff/*.toml)
SIGNOFF_CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

include mk/logic.mk
include mk/crossings.mk
include mk/layout.mk
include mk/model.mk

.PHONY: all setup build test pytest signoff wall-times profile budget gmid plots datasheet clean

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
	@$(MAKE) --no-print-directory wall-times profile
	@echo "== signoff/pending"; cat signoff/pending

# Wall time of each whole-circuit transient in the last run; a run folder without it fails
wall-times:
	@echo "== wall time of the codes and ramp transients"
	@found=0; for log in build/signoff/rdac8/spec/codes/*/run.log build/signoff/rdac8/spec/ramp/*/run.log; do \
		[ -f "$$log" ] || { echo "no run log $$log" >&2; exit 1; }; \
		line=$$(grep -m1 '^wall_s = ' "$$log") || { echo "no wall_s in $$log" >&2; exit 1; }; \
		echo "$$(basename $$(dirname $$(dirname $$log))) $$(basename $$(dirname $$log)): $$line"; found=$$((found + 1)); \
	done; [ $$found -ge 2 ] || { echo "no codes or ramp run found" >&2; exit 1; }

# Run count, core-seconds and slowest run of each bench and fault in the last sign-off
profile:
	$(PYTHON) benches/profile.py $(foreach config,$(SIGNOFF_CONFIGS),build/signoff/$(basename $(notdir $(config))))

# The main job: the whole sign-off with its table of results
signoff: build
	@for config in $(SIGNOFF_CONFIGS); do \
		signoff run $$config || exit 1; \
		name=$$(basename $$config .toml); \
		cat build/signoff/$$name/spec/table.md || exit 1; \
	done

budget:
	$(PYTHON) model/budget.py

gmid:
	$(PYTHON) model/gmid.py build

plots: build
	$(PYTHON) doc/plots.py

# Results table of the datasheet from the last sign-off run, with the commit that it ran on
datasheet:
	@test -n "$(COMMIT)" || { echo "usage: make datasheet COMMIT=<commit of the sign-off run>" >&2; exit 1; }
	$(PYTHON) doc/datasheet.py --commit $(COMMIT)

clean:
	rm -rf build
