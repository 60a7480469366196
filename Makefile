export PDK_ROOT ?= /opt/pdk
export PDK = ihp-sg13g2
export PYTHON_EXE ?= /opt/eda/bin/python

.PHONY: netlists layout layout_png rules sim crossings model curves plots test check clean

netlists:
	tclsh scripts/netlist.tcl

layout:
	tclsh scripts/layout.tcl

layout_png: layout
	tclsh scripts/layout.tcl png

rules: layout
	$(PYTHON_EXE) scripts/rules.py build/layout/error_amp.gds build/layout/booster.gds

sim: netlists layout
	tclsh scripts/sim.tcl

crossings: netlists layout
	tclsh scripts/crossings.tcl

model:
	tclsh scripts/model_check.tcl

curves: netlists layout
	tclsh scripts/curves.tcl

plots: netlists layout
	tclsh scripts/plots.tcl

test:
	tclsh scripts/test.tcl

check: netlists layout test rules model
	tclsh scripts/check.tcl

clean:
	tclsh scripts/clean.tcl
