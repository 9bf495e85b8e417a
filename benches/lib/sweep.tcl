# Race sweep through one stage

namespace eval sweep {
    variable edges {rise fall}

    # Largest input race of each corner in s, 2.5 times the chain spread there (18 ps at tt,
    # about 34 ps at the slow corners and 11 ps at ff_hot by the model's stage sigmas)
    variable ranges {tt 45e-12 ss_cold 85e-12 ss_hot 85e-12 ff_hot 30e-12}
}

# Launch offsets of rail B after rail A at the sources, nine steps over the corner's range
proc sweep::offsets {corner} {
    variable ranges
    if {![dict exists $ranges $corner]} { error "sweep: no race range for corner $corner" }
    set range [dict get $ranges $corner]
    return [lmap k {-4 -3 -2 -1 0 1 2 3 4} {expr {$k * $range / 4.0}}]
}

# Copy a corner file with every mismatch library swapped for its nominal section
proc sweep::nominal_header {header path} {
    set text [spice::slurp $header]
    set text [regsub -all -line -nocase {^(\s*\.lib\s+\S+\s+\S+?)_mismatch\s*$} $text {\1}]
    if {[regexp -nocase {_mismatch|_stat\M} $text]} { error "sweep: statistical library left in $header" }
    if {![regexp -nocase -line {^\s*\.lib\s+\S+cornerMOSlv\.lib\s+mos_[a-z]+\s*$} $text]} {
        error "sweep: no MOS corner in $header"
    }
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
    return $path
}

# Measures of one race, t_B - t_A at the first crossings of one direction after td
proc sweep::meas {tag neta netb threshold edge td} {
    if {$edge ni {rise fall}} { error "sweep: unknown edge $edge" }
    return ".meas tran ${tag}_d trig v($neta) val=$threshold $edge=1 td=$td targ v($netb) val=$threshold $edge=1 td=$td"
}

# Opposite direction of an edge
proc sweep::other {edge} {
    return [expr {$edge eq "rise" ? "fall" : "rise"}]
}

# Race in ps read from a log
proc sweep::ps {text tag} {
    return [expr {[spice::value $text ${tag}_d] * 1e12}]
}

# Race gained by the stage: a crossing stage turns the race, so its input race is added
proc sweep::gain {c d_in d_out} {
    foreach value [list $d_in $d_out] {
        if {![string is double -strict $value]} { error "sweep: race is not a number: $value" }
    }
    switch -- $c {
        0 { return [expr {$d_out - $d_in}] }
        1 { return [expr {$d_out + $d_in}] }
        default { error "sweep: challenge bit must be 0 or 1, not $c" }
    }
}

# Largest |g(r) - g(0)| over points {c edge offset g ...}, each group against its own zero offset.
# Returns the figure and the point that set it.
proc sweep::worst {points} {
    if {![llength $points]} { error "sweep: no points" }
    set zero [dict create]
    foreach point $points {
        if {[llength $point] < 4} { error "sweep: malformed point: $point" }
        lassign $point c edge offset g
        foreach value [list $offset $g] {
            if {![string is double -strict $value]} { error "sweep: point is not numeric: $point" }
        }
        if {$offset == 0} { dict set zero [list $c $edge] $g }
    }
    set worst -1.0
    set where {}
    foreach point $points {
        lassign $point c edge offset g
        if {![dict exists $zero [list $c $edge]]} { error "sweep: no zero offset for c=$c $edge" }
        set spread [expr {abs($g - [dict get $zero [list $c $edge]])}]
        if {$spread > $worst} {
            set worst $spread
            set where $point
        }
    }
    return [list $worst $where]
}

# Figure name of one point: g_c1_fall_m20_ps for c high, falling edge, rail B launched 20 ps early
proc sweep::name {figure c edge offset} {
    set ps [expr {round($offset * 1e12)}]
    if {$ps == 0} { set ps 0 }
    set sign [expr {$ps < 0 ? "m" : "p"}]
    return "${figure}_c${c}_${edge}_$sign[expr {abs($ps)}]_ps"
}

# Source of one rail: per launch time, a rising then a falling edge of 100 ps, through the
# 1 kOhm of a logic driver
proc sweep::source {net times half} {
    set pwl [list 0 0]
    foreach t $times {
        lappend pwl [format %.6e $t] 0 [format %.6e [expr {$t + 100e-12}]] "{vdd}"
        set t [expr {$t + $half}]
        lappend pwl [format %.6e $t] "{vdd}" [format %.6e [expr {$t + 100e-12}]] 0
    }
    return "vsrc_$net src_$net 0 pwl([join $pwl])\nrsrc_$net src_$net $net 1k"
}

# Deck of one challenge level: two driving stages, the stage under test and a load stage,
# launched once per offset. The driving and load stages keep c low.
proc sweep::deck {header netlist c vdd period offsets} {
    set half [expr {$period / 2.0}]
    set threshold [expr {$vdd / 2.0}]
    set lines [list "* race sweep, c = $c" ".include $header" ".include $netlist"]
    lappend lines "vdda vdda 0 {vdd}" "vssa vssa 0 0"

    # Stages in series
    lappend lines "xfirst sa sb cfirst pa pb vdda vssa elkarb_stage" \
        "xdrive pa pb cdrive ia ib vdda vssa elkarb_stage" \
        "xdut ia ib cdut oa ob vdda vssa elkarb_stage" \
        "xload oa ob cload la lb vdda vssa elkarb_stage"

    # Challenge lines through the logic's source resistance
    foreach net {cfirst cdrive cload} { lappend lines "vsrc_$net src_$net 0 0" "rsrc_$net src_$net $net 1k" }
    lappend lines "vsrc_cdut src_cdut 0 [expr {$c ? "{vddd}" : 0}]" "rsrc_cdut src_cdut cdut 1k"

    # One launch per offset, rail B late by the offset
    set starts {}
    set times_a {}
    set times_b {}
    for {set k 0} {$k < [llength $offsets]} {incr k} {
        set start [expr {0.5e-9 + $k * $period}]
        lappend starts $start
        lappend times_a [expr {$start + 50e-12}]
        lappend times_b [expr {$start + 50e-12 + [lindex $offsets $k]}]
    }
    lappend lines [sweep::source sa $times_a $half] [sweep::source sb $times_b $half]

    # Races into and out of the stage under test, both edges of every launch. Two inversions
    # lie between the sources and the stage, and the stage inverts once more.
    for {set k 0} {$k < [llength $starts]} {incr k} {
        foreach edge {rise fall} shift [list 0 $half] {
            set td [format %.6e [expr {[lindex $starts $k] + $shift}]]
            lappend lines [sweep::meas in_${edge}_$k ia ib $threshold $edge $td]
            lappend lines [sweep::meas out_${edge}_$k oa ob $threshold [sweep::other $edge] $td]
        }
    }

    # A 3 ps largest step keeps every race within 0.013 ps of a 2 ps step at tt and ss_cold. At
    # 4 ps the ss_cold run stopped with a time step too small at its last point.
    lappend lines ".option method=gear reltol=1e-4" ".save v(ia) v(ib) v(oa) v(ob)"
    lappend lines ".tran 1p [format %.6e [expr {[lindex $starts end] + $period}]] 0 3p"
    return [join $lines \n]
}

# Points {c edge offset g} and the races of one challenge level read from its log
proc sweep::points {log c offsets} {
    set points {}
    for {set k 0} {$k < [llength $offsets]} {incr k} {
        foreach edge {rise fall} {
            set d_in [sweep::ps $log in_${edge}_$k]
            set d_out [sweep::ps $log out_${edge}_$k]
            lappend points [list $c $edge [lindex $offsets $k] [sweep::gain $c $d_in $d_out] $d_in $d_out]
        }
    }
    return $points
}

# Least-squares line through points {x y}: slope and intercept
proc sweep::line {pairs} {
    set n [llength $pairs]
    if {$n < 2} { error "sweep: a line needs two points, not $n" }
    set sx 0.0
    set sy 0.0
    foreach pair $pairs {
        lassign $pair x y
        set sx [expr {$sx + $x}]
        set sy [expr {$sy + $y}]
    }
    set mx [expr {$sx / $n}]
    set my [expr {$sy / $n}]
    set sxx 0.0
    set sxy 0.0
    foreach pair $pairs {
        lassign $pair x y
        set sxx [expr {$sxx + ($x - $mx) ** 2}]
        set sxy [expr {$sxy + ($x - $mx) * ($y - $my)}]
    }
    if {$sxx <= 0.0} { error "sweep: the races of a line do not differ" }
    set slope [expr {$sxy / $sxx}]
    return [list $slope [expr {$my - $slope * $mx}]]
}

# Gained race at zero input race, interpolated between the points either side of zero
proc sweep::at_zero {pairs} {
    set below {}
    set above {}
    foreach pair [lsort -real -index 0 $pairs] {
        lassign $pair x
        if {$x <= 0.0} { set below $pair }
        if {$x >= 0.0 && ![llength $above]} { set above $pair }
    }
    if {![llength $below] || ![llength $above]} { error "sweep: no input race either side of zero" }
    lassign $below x1 g1
    lassign $above x2 g2
    if {$x2 == $x1} { return $g1 }
    return [expr {$g1 + ($g2 - $g1) * (0.0 - $x1) / ($x2 - $x1)}]
}

# Straight lines through the races of points {c edge offset g d_in d_out}. A crossing stage
# receives the input race turned, so each point is read as d_out against s d_in, s = -1 at c
# high. Returns per edge the gain of each c level, their split, one line over both levels and
# the worst residual from it, and g(0) of each c level and edge.
proc sweep::fit {points} {
    variable edges
    set groups [dict create]
    foreach point $points {
        if {[llength $point] < 6} { error "sweep: malformed point: $point" }
        lassign $point c edge offset g d_in d_out
        foreach value [list $d_in $d_out] {
            # Tcl reads NaN and Inf as doubles
            if {![string is double -strict $value] || [string match -nocase *n* $value]} {
                error "sweep: point is not numeric: $point"
            }
        }
        if {$c ni {0 1} || $edge ni $edges} { error "sweep: malformed point: $point" }
        set received [expr {$c ? -$d_in : $d_in}]
        dict lappend groups [list $c $edge] [list $received $d_out $d_in [expr {$d_out - $received}]]
    }

    set result [dict create residual -1.0 where {}]
    foreach edge $edges {
        set both {}
        foreach c {0 1} {
            if {![dict exists $groups [list $c $edge]]} { error "sweep: no points for c = $c, $edge" }
            set group [dict get $groups [list $c $edge]]
            if {[llength $group] < 3} { error "sweep: [llength $group] points for c = $c, $edge, fewer than 3" }
            lassign [sweep::line [lmap item $group {lrange $item 0 1}]] slope
            dict set result gain $c $edge $slope
            dict set result g0 $c $edge [sweep::at_zero [lmap item $group {lrange $item 2 3}]]
            foreach item $group { lappend both [list {*}[lrange $item 0 1] $c] }
        }
        dict set result split $edge [expr {abs([dict get $result gain 0 $edge] - [dict get $result gain 1 $edge])}]
        lassign [sweep::line [lmap item $both {lrange $item 0 1}]] slope intercept
        dict set result common $edge $slope
        foreach item $both {
            lassign $item x y c
            set residual [expr {abs($y - $slope * $x - $intercept)}]
            if {$residual > [dict get $result residual]} {
                dict set result residual $residual
                dict set result where [list $c $edge $x]
            }
        }
    }
    return $result
}
