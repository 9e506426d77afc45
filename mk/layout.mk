# Drawn output core: GDS and placement record under build/gds, and the plan for the docs

.PHONY: layout layout-plot

layout: build/gds/core.gds

build/gds/core.gds: layout/core.py build/.setup
	$(PYTHON) layout/core.py $@

# signoff/core.toml reads the GDS, so the build makes it
build: layout

layout-plot: layout
	$(PYTHON) doc/plot_layout.py build/gds/core.gds doc/plots/core_layout.png
