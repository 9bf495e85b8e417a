#!/usr/bin/env tclsh
# Save lines and race windows of the macro decks

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tests lib check.tcl]
source [file join $root benches lib spice.tcl]
source [file join $root benches lib macro.tcl]
source [file join $root benches lib trim.tcl]

# Save exactly the probed nets, in order
set line [macro::saves {xm.xcore.xa xm.xcore.xb resp}]
check saves [expr {$line eq ".save v(xm.xcore.xa) v(xm.xcore.xb) v(resp)"}] $line
fails saves_nothing {macro::saves {}} "*no net to save*"

# Chain windows hold the chain outputs' latest crossing at each supply, 4.76 ns after the launch
# at ss_cold, 2.79 ns at tt and 1.91 ns at ff_hot, and the arbiter inputs' 0.3 ns later, with
# the window starting 0.2 ns before the launch
foreach vdd {1.08 1.2 1.32} crossing {4.76e-9 2.79e-9 1.91e-9} {
    set ::env(SIGNOFF_VDD) $vdd
    set window [macro::race_window]
    check race_window_$vdd [expr {$window - 0.2e-9 - 0.1e-9 > $crossing && $window - 0.2e-9 < $crossing + 0.7e-9}] "$window s at $vdd V"
}

# Walk table: lines of the walked code from the controller's code and the slot, t0's table first
proc walked {table controller slot} {
    set index [expr {$controller + 16 * $slot}]
    set code 0
    foreach line {0 1 2} { incr code [expr {[string index $table [expr {$line * 128 + $index}]] << $line}] }
    return [expr {([string index $table [expr {3 * 128 + $index}]] ? 1 : -1) * $code}]
}
set table [macro::walk_table 3]
check walk_table_size [expr {[string length $table] == 512 && [regexp {^[01]+$} $table]}] [string length $table]
check walk_code_0 [expr {[lmap slot {0 1 2} {walked $table 0 $slot}] eq {-1 0 1}}] [lmap slot {0 1 2} {walked $table 0 $slot}]
check walk_code_p1 [expr {[lmap slot {0 1 2} {walked $table 9 $slot}] eq {0 1 2}}] [lmap slot {0 1 2} {walked $table 9 $slot}]
check walk_code_m5 [expr {[lmap slot {0 1 2} {walked $table 5 $slot}] eq {-6 -5 -4}}] [lmap slot {0 1 2} {walked $table 5 $slot}]
check walk_past_end [expr {[walked $table 9 3] == 0 && [walked $table 9 7] == 0}] [walked $table 9 3]

# Chain grids start at the launch and end where the race window ends
set ::env(SIGNOFF_VDD) 1.2
check chain_grid [expr {[macro::chain_grid 1e-6] eq [list 1e-6 [expr {3.3e-9 - 0.2e-9}] 25e-12]}] [macro::chain_grid 1e-6]

# Calibration grids start at the launch and hold the arbiter's decision: 1.05 ns after the
# launch at ss_cold, 0.53 ns at tt
foreach vdd {1.08 1.2 1.32} length {1.15e-9 0.65e-9 0.65e-9} {
    set ::env(SIGNOFF_VDD) $vdd
    lassign [macro::cal_grid 1e-6] start span step
    check cal_grid_$vdd [expr {$start == 1e-6 && abs($span - $length) < 1e-15 && $step == 20e-12}] [macro::cal_grid 1e-6]
}

# A corner without its supply fails
unset ::env(SIGNOFF_VDD)
fails cal_grid_no_supply {macro::cal_grid 1e-6} "*SIGNOFF_VDD*"

check::summary
