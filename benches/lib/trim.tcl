# Trim codes and their summary

namespace eval trim {}

# Signed codes in walking order: rail B loaded by 7 up to rail A loaded by 7
proc trim::codes {} {
    set codes {}
    for {set code -7} {$code <= 7} {incr code} { lappend codes $code }
    return $codes
}

# Signed codes of a short walk around the code that calibration chose, in walking order. The
# run of slots codes holds code 0, the chosen code and one code beyond each, so that a search
# that stopped next to its flip leaves that flip and the one nearest code 0 inside the walk,
# and it is centred on them where there is room. A chosen code too far from 0 for that keeps
# the chosen code and its neighbours alone.
proc trim::walk {code slots} {
    if {![string is integer -strict $code] || $code < -7 || $code > 7} {
        error "trim: code must be an integer from -7 to 7, not '$code'"
    }
    if {![string is integer -strict $slots] || $slots < 3 || $slots > 15} {
        error "trim: a walk takes 3 to 15 slots, not '$slots'"
    }
    set low [expr {max(-7, min(0, $code) - 1)}]
    set high [expr {min(7, max(0, $code) + 1)}]
    if {$high - $low + 1 > $slots} {
        set low [expr {$code - $slots / 2}]
    } else {
        set low [expr {$low - ($slots - ($high - $low + 1)) / 2}]
    }
    set low [expr {min(max($low, -7), 8 - $slots)}]
    set codes {}
    for {set k 0} {$k < $slots} {incr k} { lappend codes [expr {$low + $k}] }
    return $codes
}

# Trim lines of a signed code: t3 selects rail A for positive codes, t2..t0 the magnitude
proc trim::bits {code} {
    if {![string is integer -strict $code] || $code < -7 || $code > 7} {
        error "trim: code must be an integer from -7 to 7, not '$code'"
    }
    set size [expr {abs($code)}]
    return [dict create t0 [expr {$size & 1}] t1 [expr {($size >> 1) & 1}] \
        t2 [expr {($size >> 2) & 1}] t3 [expr {$code > 0 ? 1 : 0}]]
}

# Figure name of a code's skew
proc trim::name {code} {
    if {$code < 0} { return "skew_m[expr {-$code}]_ps" }
    if {$code > 0} { return "skew_p${code}_ps" }
    return skew_0_ps
}

# Summary of the skews D = t_B - t_A in ps, one per code in walking order. Loading rail A
# delays it, so every step to the next code must lower D, and a step that does not is
# counted as non-monotonic.
proc trim::summary {skews} {
    set codes [trim::codes]
    if {[llength $skews] != [llength $codes]} {
        error "trim: expected [llength $codes] skews, got [llength $skews]"
    }
    foreach skew $skews {
        if {![string is double -strict $skew]} { error "trim: skew is not a number: '$skew'" }
    }
    set largest 0.0
    set wrong 0
    for {set i 1} {$i < [llength $skews]} {incr i} {
        set step [expr {[lindex $skews $i] - [lindex $skews $i-1]}]
        set largest [expr {max($largest, abs($step))}]
        if {$step >= 0} { incr wrong }
    }
    set zero [lsearch $codes 0]
    return [dict create lsb_max $largest nonmonotonic $wrong \
        range_a [expr {[lindex $skews $zero] - [lindex $skews end]}] \
        range_b [expr {[lindex $skews 0] - [lindex $skews $zero]}]]
}

# Measure name of a code's race in the trim deck
proc trim::tag {code} {
    # Refuse a code outside the trim range
    trim::bits $code

    return [expr {$code < 0 ? "code_m[expr {-$code}]" : "code_p$code"}]
}

# Control block that runs one transient per code from a single parse of the netlist, so that every
# code sees the same devices. The trim sources vt0 to vt3 are altered before each transient, which
# then finds its own operating point. Races are read at the arbiter inputs after 0.25 ns.
proc trim::session {codes vdd stop step} {
    foreach {name value} [list vdd $vdd stop $stop step $step] {
        if {![string is double -strict $value] || $value <= 0} { error "trim: $name must be a positive number, not '$value'" }
    }
    if {![llength $codes]} { error "trim: no codes to run" }
    set lines [list ".control" "set noaskquit"]
    foreach code $codes {
        dict for {line level} [trim::bits $code] {
            lappend lines "alter v$line dc = [expr {$level ? $vdd : 0}]"
        }
        lappend lines "tran 2p $stop 0 $step"
        lappend lines [string trimleft [race::meas [trim::tag $code] xm.xcore.ra xm.xcore.rb [expr {$vdd / 2.0}] 0.25n] .]
    }
    lappend lines ".endc"
    return [join $lines \n]
}
