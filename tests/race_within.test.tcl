#!/usr/bin/env tclsh
# Crossing inside its fine-grid window

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tests lib check.tcl]
source [file join $root benches lib spice.tcl]
source [file join $root benches lib race.tcl]

proc near {a b} { return [expr {abs($a - $b) <= 1e-15}] }

# Rails crossed 1.2 ns after a launch at 10 ns, inside a 2 ns window
set late [race::within "chain_end = 1.12e-08" chain_end 10e-9 2e-9]
check inside [near $late 1.2e-9] "$late s"

# 1.8 ns is inside the window but within its 0.3 ns guard, 2.5 ns is past it
fails in_guard {race::within "chain_end = 1.18e-08" chain_end 10e-9 2e-9} "*outside*"
fails past_end {race::within "chain_end = 1.25e-08" chain_end 10e-9 2e-9} "*outside*"

# A crossing before the launch belongs to another edge
fails before_launch {race::within "chain_end = 9.9e-09" chain_end 10e-9 2e-9} "*outside*"

# A failed, missing or garbled measure fails
fails failed_measure {race::within "chain_end = failed" chain_end 10e-9 2e-9} "*not a number*"
fails missing_measure {race::within "cal_end = 3.1e-08" chain_end 10e-9 2e-9} "*no value*"
fails garbled_measure {race::within "chain_end = 1.1x-08" chain_end 10e-9 2e-9} "*not a number*"

check::summary
