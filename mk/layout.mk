# Detector layout

.PHONY: layout layout-plot

MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

# Draw cosal_pd in Magic; the GDS and .mag go to build/layout
layout: build/layout/cosal_pd.gds

build/layout/cosal_pd.gds: layout/cosal_pd.tcl
	@rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/cosal_pd.tcl </dev/null
	@test -s $@ || { echo "layout: magic wrote no $@"; exit 1; }

# Draw the layout into doc/cosal_pd-layout.png with KLayout's Python module
PYTHON_EXE ?= python3
layout-plot: build/layout/cosal_pd.gds
	$(PYTHON_EXE) layout/plot_layout.py build/layout/cosal_pd.gds doc/cosal_pd-layout.png
