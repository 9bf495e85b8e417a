# elkarb build, tests and sign-off

export PDK_ROOT ?= /opt/pdk
export PDK := ihp-sg13g2
export TMPDIR := /tmp
TCLSH ?= tclsh
SEED ?= 1

.PHONY: all netlist rtl check tests signoff rules demo crossings sensitivity clean

all: netlist rtl

netlist:
	$(TCLSH) xschem/netlist.tcl

rtl:
	$(TCLSH) rtl/build.tcl

tests: all
	$(TCLSH) tests/run.tcl

signoff: all
	$(TCLSH) signoff/run.tcl

rules:
	$(TCLSH) layout/rules.tcl

check: tests signoff

demo: all
	$(TCLSH) benches/demo.tcl $(SEED)

crossings: all
	$(TCLSH) benches/crossings.tcl

sensitivity: netlist
	$(TCLSH) benches/sensitivity.tcl

clean:
	rm -rf build
