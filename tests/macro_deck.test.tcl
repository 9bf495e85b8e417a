#!/usr/bin/env tclsh
# Save lines and race windows of the macro decks

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tests lib check.tcl]
source [file join $root benches lib spice.tcl]
source [file join $root benches lib macro.tcl]

# Save exactly the probed nets, in order
set line [macro::saves {xm.xcore.xa xm.xcore.xb resp}]
check saves [expr {$line eq ".save v(xm.xcore.xa) v(xm.xcore.xb) v(resp)"}] $line
fails saves_nothing {macro::saves {}} "*no net to save*"

# The slow corners keep the long calibration window, tt and ff_hot take the short one
foreach vdd {1.08 1.2 1.32} expected {1.5e-9 1e-9 1e-9} {
    set ::env(SIGNOFF_VDD) $vdd
    set window [macro::cal_window]
    check cal_window_$vdd [expr {$window == $expected}] "$window s at $vdd V"
}

# Core windows must hold the calmux race at ss_cold (2.0 ns after launch) and tt (1.2 ns)
foreach vdd {1.08 1.2} crossing {2.0e-9 1.2e-9} {
    set ::env(SIGNOFF_VDD) $vdd
    set window [macro::core_window]
    check core_window_$vdd [expr {$window - 0.3e-9 > $crossing}] "$window s at $vdd V"
}

# A corner without its supply fails
unset ::env(SIGNOFF_VDD)
fails cal_window_no_supply {macro::cal_window} "*SIGNOFF_VDD*"

check::summary
