# BIRCA: every run is a Tcl script behind a target
TCLSH ?= tclsh

.PHONY: all netlists rtl convert test unit signoff overrange comparator-nominal yield clean

all: netlists rtl

netlists:
	$(TCLSH) scripts/netlist.tcl

rtl:
	$(TCLSH) scripts/rtl.tcl

convert: all
	$(TCLSH) scripts/convert.tcl $(VIN)

unit:
	$(TCLSH) tests/run.tcl

signoff: all
	$(TCLSH) scripts/signoff.tcl

test: all unit signoff

overrange: all
	$(TCLSH) scripts/overrange.tcl

yield: all
	$(TCLSH) scripts/yield.tcl

comparator-nominal: netlists
	$(TCLSH) scripts/comparator_nominal.tcl

clean:
	rm -rf build spec
