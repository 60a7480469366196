export PDK_ROOT ?= /opt/pdk
export PDK = ihp-sg13g2

.PHONY: schematics netlists sim test check clean

schematics:
	tclsh xschem/place.tcl

netlists:
	tclsh scripts/netlist.tcl

sim: netlists
	tclsh scripts/sim.tcl

test:
	tclsh scripts/test.tcl

check: netlists test
	tclsh scripts/check.tcl

clean:
	tclsh scripts/clean.tcl
