# Coupling table of the extracted stage

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches lib couplings.tcl]
cd $root
set path [expr {$argc ? [lindex $argv 0] : "build/signoff/elkarb_stage/netlists/elkarb_stage.spice"}]

# Read the netlist and sort its pairs
if {[catch {couplings::load $path} pairs]} { puts stderr $pairs; exit 1 }
if {[catch {
    set twins [couplings::twins $pairs]
    set inputs [couplings::inputs $pairs]
    set selects [couplings::selects $pairs]
} message]} { puts stderr $message; exit 1 }
puts "couplings: $path, [dict size $pairs] net pairs"
set misses 0
set budgets 0

# Print the signal pairs beside their twins
puts "\nSignal pairs above $couplings::show_ff fF beside their twins (fF; aim within 2 % or 0.005 fF)"
puts [format "%-14s %7s   %-14s %7s %8s  %s" pair value twin value difference aim]
set off 0
foreach row $twins {
    lassign $row one two value twin_one twin_two other difference status
    puts [format "%-14s %7.3f   %-14s %7.3f %+8.3f  %s" "$one $two" $value "$twin_one $twin_two" $other $difference $status]
    if {$status eq "off"} { incr off }

    # A net without its twin breaks the mirror itself
    if {$status eq "no twin"} {
        incr budgets
        incr misses
    }
}
puts "$off twin pairs off the aim"

# Print the rail inputs to the y nodes
puts "\nRail inputs to the y nodes (fF; equal within 5 %, the gates alone give about 0.25 fF)"
puts [format "%-6s %8s %8s %8s  %s" input own other spread status]
foreach row $inputs {
    lassign $row input near far spread status
    puts [format "%-6s %8.3f %8.3f %7.1f%%  %s" $input $near $far [expr {100 * $spread}] $status]
    incr budgets
    if {$status eq "MISS"} { incr misses }
}

# Print the select lines to the other rail
puts "\nSelect lines to the other rail's nets (fF; $couplings::select_ff fF or less)"
foreach row $selects {
    lassign $row select net value status
    puts [format "%-6s %-4s %7.3f  %s" $select $net $value $status]
    incr budgets
    if {$status eq "MISS"} { incr misses }
}

puts "\ncouplings: $misses of $budgets budgets missed"
exit [expr {$misses > 0}]
