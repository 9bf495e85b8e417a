# elkarb build, tests and sign-off

export PDK_ROOT ?= /opt/pdk
export PDK := ihp-sg13g2
export TMPDIR := /tmp
TCLSH ?= tclsh

.PHONY: all netlist rtl check tests signoff demo datasheet clean

all: netlist rtl

netlist:
	$(TCLSH) xschem/netlist.tcl

rtl:
	$(TCLSH) rtl/build.tcl

tests: all
	$(TCLSH) tests/run.tcl

signoff: all
	$(TCLSH) signoff/run.tcl

check: tests signoff

demo: all
	$(TCLSH) benches/demo.tcl

datasheet:
	$(TCLSH) doc/datasheet.tcl

clean:
	rm -rf build
