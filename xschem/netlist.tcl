# Netlist the leaf schematics

set root [file normalize [file dirname [info script]]/..]
set out [file join $root build xschem]
file mkdir $out

# Check the kit
foreach var {PDK_ROOT} {
    if {![info exists ::env($var)]} { puts stderr "netlist: $var is not set"; exit 1 }
}
set kitrc [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech xschem xschemrc]
if {![file exists $kitrc]} { puts stderr "netlist: no xschemrc at $kitrc"; exit 1 }
set ::env(PDK) ihp-sg13g2

# Write an rc that netlists the top level as a subcircuit
set rc [file join $out xschemrc]
set handle [open $rc w]
puts $handle "source {$kitrc}"
puts $handle "set top_is_subckt 1"
puts $handle "set undo_type memory"
close $handle

# xschem exits 1 with no netlist when HOME has no .xschem
if {[info exists ::env(HOME)] && $::env(HOME) ne ""} {
    file mkdir [file join $::env(HOME) .xschem]
}

set failed 0
foreach sch [lsort [glob -directory [file join $root xschem] *.sch]] {
    set cell [file rootname [file tail $sch]]
    set spice [file join $out $cell.spice]
    file delete -force $spice
    if {[catch {exec xschem --rcfile $rc -n -s -q -x -o $out -N $cell.spice $sch 2>@1} log]} {
        puts stderr "netlist: xschem failed on $cell\n$log"
        set failed 1
        continue
    }
    if {![file exists $spice]} {
        puts stderr "netlist: no netlist for $cell"
        set failed 1
        continue
    }

    # A truncated netlist has no .ends
    set handle [open $spice]
    set text [read $handle]
    close $handle
    if {![regexp -line {^\.ends} $text]} {
        puts stderr "netlist: $cell.spice has no .ends"
        set failed 1
        continue
    }
    puts "netlist: $cell"
}
exit $failed
