# Run times from signoff's run folders

namespace eval times {}

# Seconds from the first to the last file written in a run folder, subfolders included
proc times::span {dir} {
    if {![file isdirectory $dir]} { error "times: no run folder $dir" }
    set stamps {}
    set pending [list $dir]
    while {[llength $pending]} {
        set pending [lassign $pending folder]
        foreach path [glob -nocomplain -directory $folder *] {
            if {[file isdirectory $path]} {
                lappend pending $path
            } else {
                lappend stamps [file mtime $path]
            }
        }
    }
    if {![llength $stamps]} { error "times: run folder $dir holds no file" }
    return [expr {[tcl::mathfunc::max {*}$stamps] - [tcl::mathfunc::min {*}$stamps]}]
}

# Every run of every bench under a spec folder, as {bench run seconds}
proc times::runs {spec} {
    if {![file isdirectory $spec]} { error "times: no spec folder $spec" }
    set runs {}
    foreach bench [lsort [glob -nocomplain -types d -directory $spec *]] {
        foreach run [lsort [glob -nocomplain -types d -directory $bench *]] {
            lappend runs [list [file tail $bench] [file tail $run] [times::span $run]]
        }
    }
    if {![llength $runs]} { error "times: $spec holds no run folder" }
    return $runs
}

# Per bench: {bench runs total longest}, longest total first
proc times::benches {runs} {
    set totals [dict create]
    foreach run $runs {
        lassign $run bench name seconds
        if {![string is integer -strict $seconds] || $seconds < 0} { error "times: $bench $name took '$seconds' s" }
        if {![dict exists $totals $bench]} { dict set totals $bench {0 0 0} }
        lassign [dict get $totals $bench] count total longest
        dict set totals $bench [list [incr count] [incr total $seconds] [expr {max($longest, $seconds)}]]
    }
    set rows {}
    dict for {bench figures} $totals { lappend rows [list $bench {*}$figures] }
    return [lsort -integer -decreasing -index 2 $rows]
}
