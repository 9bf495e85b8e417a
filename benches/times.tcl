# Time of each bench and run of the last sign-off

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches lib times.tcl]
cd $root
set folder [expr {[llength $argv] ? [lindex $argv 0] : "build/signoff"}]

# Collect the spec runs of every configuration, and of every planted fault
set groups {}
foreach configuration [lsort [glob -nocomplain -types d [file join $folder *]]] {
    if {[string match *.sim.* [file tail $configuration]]} { continue }
    set spec [file join $configuration spec]
    if {[file isdirectory $spec]} { lappend groups [file tail $configuration] $spec }
    foreach fault [lsort [glob -nocomplain -types d [file join $configuration faults *]]] {
        set spec [file join $fault run spec]
        if {[file isdirectory $spec]} { lappend groups "[file tail $configuration] fault [file tail $fault]" $spec }
    }
}
if {![llength $groups]} { puts "times: no sign-off run under $folder"; exit 1 }

# Print every run, then each bench's total and its longest run
set all 0
foreach {group spec} $groups {
    if {[catch {times::runs $spec} runs]} { puts "times: $runs"; exit 1 }
    foreach run $runs {
        lassign $run bench name seconds
        puts [format "times: %s %s %s %d s" $group $bench $name $seconds]
    }
    puts [format "%-44s %5s %9s %9s" "$group: bench" runs "total s" "longest s"]
    foreach row [times::benches $runs] {
        lassign $row bench count total longest
        puts [format "%-44s %5d %9d %9d" "  $bench" $count $total $longest]
        incr all $total
    }
}
puts [format "times: %d s of simulation in all (%.1f CPU minutes at one thread a run)" $all [expr {$all / 60.0}]]
