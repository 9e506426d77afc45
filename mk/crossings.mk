# Shortest bench of each block at the crossings of the specification's ranges, outside CI

CROSSINGS_JOBS ?= 2

.PHONY: crossings
crossings: setup
	$(PYTHON) benches/crossings.py --jobs $(CROSSINGS_JOBS)
