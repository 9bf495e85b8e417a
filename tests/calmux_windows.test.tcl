#!/usr/bin/env tclsh
# Race windows of the calmux bench

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tests lib check.tcl]
source [file join $root benches lib calmux.tcl]

# Each window holds its latest crossing with the 0.3 ns guard, and ends within 0.2 ns after that
foreach vdd {1.08 1.2 1.32} chain {2.06e-9 1.21e-9 0.83e-9} cal {0.51e-9 0.34e-9 0.26e-9} {
    set windows [calmux::windows $vdd]
    foreach mode {chain cal} {
        set length [dict get $windows $mode]
        set crossing [set $mode]
        set slack [expr {$length - 0.3e-9 - $crossing}]
        check ${mode}_window_$vdd [expr {$slack > 0 && $slack < 0.2e-9}] \
            [format "%.2f ns, %.3f ns to spare at %s V" [expr {$length * 1e9}] [expr {$slack * 1e9}] $vdd]
    }
}

# The slow corners get the longer windows
set slow [calmux::windows 1.08]
set typical [calmux::windows 1.2]
check slow_longer [expr {[dict get $slow chain] > [dict get $typical chain] && [dict get $slow cal] > [dict get $typical cal]}] "$slow against $typical"

# A missing or garbled supply fails
fails no_supply {calmux::windows {}} "*not a voltage*"
fails garbled_supply {calmux::windows 1.2V} "*not a voltage*"
fails negative_supply {calmux::windows -1.2} "*not a voltage*"

check::summary
