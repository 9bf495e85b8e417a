# Bisection of a switching point

namespace eval bisect {}

# Steps that bring a span down to a resolution
proc bisect::steps {span resolution} {
    if {![string is double -strict $span] || ![string is double -strict $resolution] || $span <= 0 || $resolution <= 0} {
        error "bisect: span and resolution must be positive numbers, not '$span' and '$resolution'"
    }
    return [expr {max(1, int(ceil(log($span / $resolution) / log(2))))}]
}

# Point where a probe changes its answer between low and high, in a fixed number of steps.
# The probe is a command prefix called with one value that returns a boolean. The answer at
# low must differ from the answer at high, so a probe that never switches is an error.
proc bisect::edge {probe low high steps} {
    foreach {name value} [list low $low high $high] {
        if {![string is double -strict $value]} { error "bisect: $name bound is not a number: '$value'" }
    }
    if {$low >= $high} { error "bisect: low bound $low is not below high bound $high" }
    if {![string is integer -strict $steps] || $steps < 1} { error "bisect: steps must be a positive integer, not '$steps'" }

    # Check the bracket
    set at_low [bisect::ask $probe $low]
    set at_high [bisect::ask $probe $high]
    if {$at_low == $at_high} {
        error "bisect: the probe answers $at_low at both $low and $high, so nothing switches in between"
    }

    # Halve the bracket
    for {set step 0} {$step < $steps} {incr step} {
        set middle [expr {($low + $high) / 2.0}]
        if {[bisect::ask $probe $middle] == $at_high} {
            set high $middle
        } else {
            set low $middle
        }
    }
    return [expr {($low + $high) / 2.0}]
}

# One probe call, checked for a boolean answer
proc bisect::ask {probe value} {
    set answer [uplevel #0 [list {*}$probe $value]]
    if {![string is boolean -strict $answer]} { error "bisect: probe returned '$answer' at $value, not a boolean" }
    return [expr {$answer ? 1 : 0}]
}
