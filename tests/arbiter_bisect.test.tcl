#!/usr/bin/env tclsh
# Bisection of the switching point

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tests lib check.tcl]
source [file join $root benches lib bisect.tcl]


# Probes with a known edge, on either side, and one that counts its calls
proc above {edge value} { return [expr {$value > $edge}] }
proc below {edge value} { return [expr {$value < $edge}] }
proc counted {edge value} { incr ::calls; return [expr {$value > $edge}] }
proc garbled {value} { return maybe }

# Check the step count for the arbiter bench: 20 ps to 0.01 ps
check steps_arbiter [expr {[bisect::steps 20.0 0.01] == 11}] "[bisect::steps 20.0 0.01] steps"
check steps_exact [expr {[bisect::steps 8.0 1.0] == 3}] "[bisect::steps 8.0 1.0] steps"

# Find a known edge to the resolution, in both senses
set found [bisect::edge {above 0.3137} -10.0 10.0 11]
check edge_rising [expr {abs($found - 0.3137) <= 20.0 / 2**11}] "found $found for 0.3137"
set found [bisect::edge {below -4.2} -10.0 10.0 11]
check edge_falling [expr {abs($found + 4.2) <= 20.0 / 2**11}] "found $found for -4.2"

# An edge near a bound is found too, and a factor-of-2 slip would miss
set found [bisect::edge {above 9.9} -10.0 10.0 14]
check edge_near_bound [expr {abs($found - 9.9) < 0.01}] "found $found for 9.9"
check edge_not_doubled [expr {abs($found - 2 * 9.9) > 1}] "found $found"

# Fixed cost: two bracket calls and one per step
set calls 0
bisect::edge {counted 1.5} -10.0 10.0 11
check call_count [expr {$calls == 13}] "$calls calls"

# Bad brackets, steps and probes must fail
fails no_switch {bisect::edge {above 20} -10.0 10.0 11} "*nothing switches*"
fails swapped_bounds {bisect::edge {above 0} 10.0 -10.0 11} "*not below*"
fails text_bound {bisect::edge {above 0} low 10.0 11} "*not a number*"
fails zero_steps {bisect::edge {above 0} -10.0 10.0 0} "*positive integer*"
fails garbled_probe {bisect::edge garbled -10.0 10.0 11} "*not a boolean*"
fails bad_resolution {bisect::steps 20.0 0} "*positive numbers*"

check::summary
