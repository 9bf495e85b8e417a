# Counts of the function and Hadamard rows

namespace eval count {}

# Check parallel lists of bits, undecided flags and races
proc count::check {bits undecided races} {
    if {[llength $bits] != [llength $undecided] || [llength $bits] != [llength $races] || ![llength $bits]} {
        error "count: bits, undecided flags and races differ in length or are empty"
    }
    foreach bit [concat $bits $undecided] {
        if {$bit ni {0 1}} { error "count: flag is not 0 or 1: $bit" }
    }
    foreach race $races {
        if {![string is double -strict $race]} { error "count: race is not a number: $race" }
    }
}

# Undecided evaluations, and decided bits against the sign of a chain race wider than the threshold
proc count::against {bits undecided races threshold} {
    count::check $bits $undecided $races
    set open 0
    set wrong 0
    foreach bit $bits flag $undecided race $races {
        incr open $flag
        if {!$flag && abs($race) > $threshold && $bit != ($race > 0)} { incr wrong }
    }
    return [list $open $wrong]
}

# Bits that differ from the typical run where the typical race is wider than the threshold
proc count::flips {bits undecided typical_bits typical_races threshold} {
    count::check $bits $undecided $typical_races
    count::check $typical_bits $undecided $typical_races
    set flips 0
    set counted 0
    foreach bit $bits flag $undecided typical $typical_bits race $typical_races {
        if {abs($race) <= $threshold} { continue }
        incr counted
        if {$flag || $bit != $typical} { incr flips }
    }
    return [list $flips $counted]
}
