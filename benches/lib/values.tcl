# Row figures of two sign-off runs side by side

namespace eval values {}

# Rows of a values.csv as a dict keyed by {row where}, each holding {value unit}
proc values::read {path} {
    if {![file exists $path]} { error "values: missing $path" }
    set handle [open $path]
    set lines [split [string trim [::read $handle]] \n]
    close $handle
    if {[lindex $lines 0] ne "row,where,value,unit,netlist"} { error "values: $path has no values header" }
    set rows [dict create]
    foreach line [lrange $lines 1 end] {
        if {![regexp {^([^,]+),("[^"]*"|[^,]*),([^,]*),([^,]*),([^,]*)$} $line -> row where value unit netlist]} {
            error "values: unreadable line in $path: $line"
        }
        if {![string is double -strict $value]} { error "values: $row at $where is not a number: '$value'" }
        dict set rows [list $row [string trim $where \"]] [list $value $unit]
    }
    if {![dict size $rows]} { error "values: $path holds no row" }
    return $rows
}

# Whether a change stays within tolerance: 0.05 in a figure in ps, else 1% of the first value
proc values::within {unit before after} {
    set change [expr {abs($after - $before)}]
    if {$unit eq "ps"} { return [expr {$change <= 0.05 + 1e-9}] }
    return [expr {$change <= 0.01 * abs($before) + 1e-12}]
}

# One list per row of either run: row, where, unit, before, after, verdict (same, within, moved,
# before only or after only)
proc values::compare {before after} {
    set keys [lsort -unique [concat [dict keys $before] [dict keys $after]]]
    set table {}
    foreach key $keys {
        lassign $key row where
        if {![dict exists $after $key]} {
            lassign [dict get $before $key] value unit
            lappend table [list $row $where $unit $value "" "before only"]
            continue
        }
        if {![dict exists $before $key]} {
            lassign [dict get $after $key] value unit
            lappend table [list $row $where $unit "" $value "after only"]
            continue
        }
        lassign [dict get $before $key] old unit
        set new [lindex [dict get $after $key] 0]
        if {$old == $new} {
            set verdict same
        } elseif {[values::within $unit $old $new]} {
            set verdict within
        } else {
            set verdict moved
        }
        lappend table [list $row $where $unit $old $new $verdict]
    }
    return $table
}
