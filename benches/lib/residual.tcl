# Residual offset from a walk over the trim codes

namespace eval residual {}

# Check one walk: equal lengths, 0/1 decisions and numeric skews
proc residual::check {decisions skews} {
    if {[llength $decisions] != [llength $skews] || [llength $decisions] < 2} {
        error "residual: decisions and skews differ in length or are too short"
    }
    foreach decision $decisions {
        if {$decision ni {0 1}} { error "residual: decision is not 0 or 1: $decision" }
    }
    foreach skew $skews {
        if {![string is double -strict $skew]} { error "residual: skew is not a number: $skew" }
    }
}

# Indices {near far} of the decision flip nearest to index; the worse residual wins a tie
proc residual::flip {decisions skews index} {
    residual::check $decisions $skews
    set best {}
    set best_distance Inf
    set best_residual -1
    for {set j 0} {$j < [llength $decisions] - 1} {incr j} {
        if {[lindex $decisions $j] == [lindex $decisions $j+1]} { continue }
        if {$j >= $index} {
            set near $j
            set far [expr {$j + 1}]
        } else {
            set near [expr {$j + 1}]
            set far $j
        }
        set distance [expr {abs($near - $index)}]
        set size [expr {abs([lindex $skews $index] - [lindex $skews $far])}]
        if {$distance < $best_distance || ($distance == $best_distance && $size > $best_residual)} {
            set best [list $near $far]
            set best_distance $distance
            set best_residual $size
        }
    }
    if {![llength $best]} { error "residual: no decision flip in range" }
    return $best
}

# Skew in ps from the code at index to the far side of its nearest flip
proc residual::from {decisions skews index} {
    lassign [residual::flip $decisions $skews $index] near far
    return [expr {abs([lindex $skews $index] - [lindex $skews $far])}]
}

# Skew in ps from the code at index to the middle of its nearest flip
proc residual::offset {decisions skews index} {
    lassign [residual::flip $decisions $skews $index] near far
    return [expr {[lindex $skews $index] - ([lindex $skews $near] + [lindex $skews $far]) / 2.0}]
}
