# BIRCA: every run is a Tcl script behind a target
TCLSH ?= tclsh

.PHONY: all netlists rtl layout layout-png convert test unit signoff overrange comparator-nominal yield crossed model spectrum flow clean

all: netlists rtl layout

netlists:
	$(TCLSH) scripts/netlist.tcl

rtl:
	$(TCLSH) scripts/rtl.tcl

layout: netlists
	$(TCLSH) scripts/layout.tcl

# doc/integrator_core_layout.png, committed with this generator
layout-png: layout
	$(TCLSH) scripts/layout_png.tcl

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

crossed: all
	$(TCLSH) scripts/crossed.tcl

# doc/plots/transfer.png and settling.png, committed with this generator
model: all
	$(TCLSH) scripts/model.tcl

# doc/plots/spectrum.png, committed with this generator, and the noise terms at ss_hot
spectrum: all
	$(TCLSH) scripts/spectrum.tcl

flow: rtl
	$(TCLSH) scripts/flow.tcl

comparator-nominal: netlists
	$(TCLSH) scripts/comparator_nominal.tcl

clean:
	rm -rf build spec
