# Coupling table of an extracted stage

namespace eval couplings {
    variable supplies {vdda vssa}
    variable show_ff 0.05
    variable select_ff 0.05
    variable input_spread 0.05
    variable twin_ratio 0.02
    variable twin_ff 0.005
}

# Value of a SPICE number in fF
proc couplings::femto {text} {
    set scales {f 1.0 p 1e3 n 1e6 u 1e9 a 1e-3}
    if {[string is double -strict $text]} { return [expr {$text * 1e15}] }
    if {[regexp -nocase {^([-+0-9.eE]+)([fpnua])$} $text -> number unit]
        && [string is double -strict $number]} {
        return [expr {$number * [dict get $scales [string tolower $unit]]}]
    }
    error "couplings: '$text' is not a capacitance"
}

# Sum the coupling capacitors of a netlist by net pair: {net1 net2} -> fF, names sorted
proc couplings::load {path} {
    if {![file isfile $path]} { error "couplings: no extracted netlist $path (run the stage's sign-off first)" }
    set handle [open $path]
    set text [read $handle]
    close $handle

    # Join continuation lines
    set text [string map [list "\n+" " "] $text]
    set pairs [dict create]
    foreach line [split $text \n] {
        if {![regexp -nocase {^c\S*\s} $line]} { continue }
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] < 4} { error "couplings: unreadable capacitor line '$line'" }
        lassign $fields name one two value
        if {[string match -nocase *=* $value]} { error "couplings: unreadable capacitor line '$line'" }
        if {$one eq $two} { error "couplings: capacitor $name has both ends on $one" }
        set key [lsort [list $one $two]]
        dict set pairs $key [expr {[couplings::femto $value] + ([dict exists $pairs $key] ? [dict get $pairs $key] : 0.0)}]
    }
    if {![dict size $pairs]} { error "couplings: $path holds no coupling capacitor (extract with coupling capacitance)" }
    return $pairs
}

# Twin of a net: rail a and rail b swapped, other nets unchanged
proc couplings::twin {net} {
    if {[regexp {^(.*)a$} $net -> stem]} { return ${stem}b }
    if {[regexp {^(.*)b$} $net -> stem]} { return ${stem}a }
    return $net
}

# Coupling of two nets in fF, zero where the netlist has none
proc couplings::value {pairs one two} {
    set key [lsort [list $one $two]]
    return [expr {[dict exists $pairs $key] ? [dict get $pairs $key] : 0.0}]
}

# Every net of the table
proc couplings::nets {pairs} {
    set nets {}
    foreach key [dict keys $pairs] { lappend nets {*}$key }
    return [lsort -unique $nets]
}

# Signal pairs above the threshold beside their twins:
# {one two fF twin_one twin_two twin_fF difference status}
proc couplings::twins {pairs} {
    variable supplies
    variable show_ff
    variable twin_ratio
    variable twin_ff
    set nets [couplings::nets $pairs]
    set rows {}
    set done [dict create]
    foreach key [lsort [dict keys $pairs]] {
        lassign $key one two
        if {$one in $supplies || $two in $supplies || [dict exists $done $key]} { continue }
        set twin [lsort [list [couplings::twin $one] [couplings::twin $two]]]
        set value [dict get $pairs $key]
        set other [couplings::value $pairs {*}$twin]
        if {$value <= $show_ff && $other <= $show_ff} { continue }
        dict set done $key 1
        dict set done $twin 1

        # Rail a's pair first
        if {[couplings::lean $twin] > [couplings::lean $key]
            || ([couplings::lean $twin] == [couplings::lean $key] && [string compare $twin $key] < 0)} {
            lassign [list $key $value $twin $other] twin other key value
        }
        set difference [expr {$value - $other}]
        if {[lindex $twin 0] ni $nets || [lindex $twin 1] ni $nets} {
            set status "no twin"
        } elseif {$twin eq $key} {
            set status self
        } elseif {abs($difference) <= max($twin_ff, $twin_ratio * max($value, $other))} {
            set status ok
        } else {
            set status off
        }
        lappend rows [list {*}$key $value {*}$twin $other $difference $status]
    }
    return $rows
}

# Nets of rail a less nets of rail b in a pair
proc couplings::lean {pair} {
    set lean 0
    foreach net $pair {
        if {[string match *a $net]} { incr lean }
        if {[string match *b $net]} { incr lean -1 }
    }
    return $lean
}

# Stop where a net that a budget names is missing
proc couplings::need {pairs names} {
    set nets [couplings::nets $pairs]
    foreach net $names {
        if {$net ni $nets} { error "couplings: net $net is not in the netlist" }
    }
}

# Each rail input to both y nodes: {input own_fF other_fF spread status}
proc couplings::inputs {pairs} {
    variable input_spread
    couplings::need $pairs {ia ib ya yb}
    set rows {}
    foreach input {ia ib} own {ya yb} other {yb ya} {
        set near [couplings::value $pairs $input $own]
        set far [couplings::value $pairs $input $other]
        set mean [expr {($near + $far) / 2.0}]
        set spread [expr {$mean > 0 ? abs($near - $far) / $mean : 0.0}]
        lappend rows [list $input $near $far $spread [expr {$spread <= $input_spread ? "PASS" : "MISS"}]]
    }
    return $rows
}

# Each rail's select lines to the other rail's nets: {select net fF status}
proc couplings::selects {pairs} {
    variable select_ff
    couplings::need $pairs {c_a cb_a c_b cb_b ia ib ya yb oa ob}
    set rows {}
    foreach selects {{c_a cb_a} {c_b cb_b}} others {{ib yb ob} {ia ya oa}} {
        foreach select $selects {
            foreach net $others {
                set value [couplings::value $pairs $select $net]
                lappend rows [list $select $net $value [expr {$value <= $select_ff ? "PASS" : "MISS"}]]
            }
        }
    }
    return $rows
}
