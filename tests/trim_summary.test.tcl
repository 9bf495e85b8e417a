#!/usr/bin/env tclsh
# Trim codes, lines and the skew summary

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tests lib check.tcl]
source [file join $root benches lib trim.tcl]


proc near {a b} { return [expr {abs($a - $b) < 1e-9}] }

# Walking order and lines of a few codes
set codes [trim::codes]
check codes [expr {[llength $codes] == 15 && [lindex $codes 0] == -7 && [lindex $codes end] == 7}] $codes
check bits_p5 [expr {[trim::bits 5] eq [dict create t0 1 t1 0 t2 1 t3 1]}] [trim::bits 5]
check bits_m6 [expr {[trim::bits -6] eq [dict create t0 0 t1 1 t2 1 t3 0]}] [trim::bits -6]
check bits_0 [expr {[trim::bits 0] eq [dict create t0 0 t1 0 t2 0 t3 0]}] [trim::bits 0]
check names [expr {[trim::name -7] eq "skew_m7_ps" && [trim::name 0] eq "skew_0_ps" && [trim::name 3] eq "skew_p3_ps"}] \
    "[trim::name -7] [trim::name 0] [trim::name 3]"
fails bits_range {trim::bits 8} "*-7 to 7*"
fails bits_garbled {trim::bits 1.5} "*-7 to 7*"

# Short walks: code 0 and the chosen code with a neighbour on each side, centred where there is room
check walk_0 [expr {[trim::walk 0 7] eq {-3 -2 -1 0 1 2 3}}] [trim::walk 0 7]
check walk_p2 [expr {[trim::walk 2 7] eq {-2 -1 0 1 2 3 4}}] [trim::walk 2 7]
check walk_m2 [expr {[trim::walk -2 7] eq {-4 -3 -2 -1 0 1 2}}] [trim::walk -2 7]
check walk_p4 [expr {[trim::walk 4 7] eq {-1 0 1 2 3 4 5}}] [trim::walk 4 7]
check walk_m7 [expr {[trim::walk -7 7] eq {-7 -6 -5 -4 -3 -2 -1}}] [trim::walk -7 7]
check walk_p7_short [expr {[trim::walk 7 3] eq {5 6 7}}] [trim::walk 7 3]
check walk_p1_short [expr {[trim::walk 1 3] eq {0 1 2}}] [trim::walk 1 3]
check walk_whole [expr {[trim::walk 3 15] eq [trim::codes]}] [trim::walk 3 15]
fails walk_code_range {trim::walk 9 7} "*-7 to 7*"
fails walk_slots_garbled {trim::walk 0 x} "*slots*"
fails walk_slots_short {trim::walk 0 2} "*slots*"

# An ideal trim: 1 ps a code, rail A later for positive codes
set ideal {}
foreach code $codes { lappend ideal [expr {-1.0 * $code}] }
set summary [trim::summary $ideal]
check ideal_lsb [near [dict get $summary lsb_max] 1.0] "lsb [dict get $summary lsb_max]"
check ideal_ranges [expr {[near [dict get $summary range_a] 7.0] && [near [dict get $summary range_b] 7.0]}] \
    "ranges [dict get $summary range_a] [dict get $summary range_b]"
check ideal_monotonic [expr {[dict get $summary nonmonotonic] == 0}] "[dict get $summary nonmonotonic] wrong steps"

# Uneven steps: the largest is found wherever it sits, and a range that is not symmetric shows
set uneven {6.0 5.2 4.4 3.6 2.0 1.2 0.6 0.0 -0.5 -1.0 -1.5 -3.2 -3.7 -4.2 -4.7}
set summary [trim::summary $uneven]
check uneven_lsb [near [dict get $summary lsb_max] 1.7] "lsb [dict get $summary lsb_max]"
check uneven_ranges [expr {[near [dict get $summary range_a] 4.7] && [near [dict get $summary range_b] 6.0]}] \
    "ranges [dict get $summary range_a] [dict get $summary range_b]"
set summary [trim::summary [lreverse [lmap skew $uneven {expr {-$skew}}]]]
check uneven_mirrored [expr {[near [dict get $summary lsb_max] 1.7] && [near [dict get $summary range_a] 6.0]}] \
    "lsb [dict get $summary lsb_max], range_a [dict get $summary range_a]"

# A swapped rail select reverses the sign of every step
set summary [trim::summary [lmap skew $ideal {expr {-$skew}}]]
check swapped_rails [expr {[dict get $summary nonmonotonic] == 14 && [dict get $summary range_a] < 0}] \
    "[dict get $summary nonmonotonic] wrong steps, range_a [dict get $summary range_a]"

# A dead bit leaves a flat step and a reversal, both counted
set dead {7.0 6.0 5.0 4.0 3.0 2.0 1.0 0.0 -1.0 -1.0 -3.0 -4.0 -4.0 -4.0 -7.0}
check dead_bit [expr {[dict get [trim::summary $dead] nonmonotonic] == 3}] "[dict get [trim::summary $dead] nonmonotonic] wrong steps"

# Short or garbled lists must fail
fails short_list {trim::summary {1 2 3}} "*expected 15*"
fails garbled_list {trim::summary [lreplace $ideal 4 4 n/a]} "*not a number*"

check::summary
