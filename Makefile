# elkarb build, tests and sign-off

export PDK_ROOT ?= /opt/pdk
export PDK := ihp-sg13g2
export TMPDIR := /tmp
TCLSH ?= tclsh
SEED ?= 1
SAMPLES ?= 6

.PHONY: all netlist rtl check tests signoff rules layout layout-plot couplings datasheet demo crossings sensitivity flow model-records model-sigmas logic cal-records times values clean

all: netlist rtl

netlist:
	$(TCLSH) xschem/netlist.tcl

rtl:
	$(TCLSH) rtl/build.tcl

tests: all
	$(TCLSH) tests/run.tcl

signoff: all layout
	$(TCLSH) signoff/run.tcl

rules: layout
	$(TCLSH) layout/rules.tcl

# Magic runs headless; its own rc file loads the kit's device generators
layout:
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/elkarb.tcl < /dev/null

# Coupling table of the extracted stage, from the stage's last sign-off
couplings:
	$(TCLSH) benches/couplings.tcl

layout-plot: layout
	$(PYTHON_EXE) layout/plot.py build/gds/elkarb_core.gds elkarb_core doc/core_layout.png 1600

check: tests rules signoff

# Datasheet from the last sign-off run, the model records and the schematics
datasheet: netlist layout-plot
	$(TCLSH) doc/datasheet.tcl

demo: all
	$(TCLSH) benches/demo.tcl $(SEED)

crossings: all layout
	$(TCLSH) benches/crossings.tcl

sensitivity: netlist
	$(TCLSH) benches/sensitivity.tcl

flow: rtl/elkarb_ctrl.sv $(wildcard flow/*.mk flow/*.sdc flow/*.tcl)
	$(TCLSH) flow/run.tcl

# The macro's timing noise and chain spread come from the last sign-off, for example
# make model-records NOISE_PS=1.96 SPREAD_PS=20.0
model-records: all layout
	$(TCLSH) benches/model_records.tcl $(NOISE_PS) $(SPREAD_PS)

# Sigmas of the model's launch, last-inverter and calmux terms, model/elkarb_model_sigmas.txt,
# from the model bench on SAMPLES samples at every corner
model-sigmas: all layout
	$(TCLSH) benches/model_sigmas.tcl $(SAMPLES)

logic:
	$(TCLSH) benches/logic.tcl
	$(TCLSH) benches/logic_reset.tcl

cal-records:
	$(TCLSH) benches/cal_records.tcl

# Time of each bench and run of the last sign-off, from its run folders
times:
	$(TCLSH) benches/times.tcl

# Row figures of an earlier sign-off against the last one, for example
# make values BEFORE=/path/to/earlier/build/signoff/elkarb/spec/values.csv
values:
	$(TCLSH) benches/values.tcl $(BEFORE) build/signoff/elkarb/spec/values.csv

clean:
	rm -rf build
