# Row figures of two sign-off runs side by side

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches lib values.tcl]

if {[llength $argv] != 2} { puts "values: give the values.csv of the earlier run and of the later one"; exit 2 }
lassign $argv first second
if {[catch {values::compare [values::read $first] [values::read $second]} table]} { puts "values: $table"; exit 1 }

# Print a reST table, then the count of each verdict
set widths {24 24 5 12 12 11}
set rule [join [lmap width $widths {string repeat = $width}] "  "]
puts $rule
puts [format "%-24s  %-24s  %-5s  %-12s  %-12s  %-11s" Row Where Unit Before After Change]
puts $rule
set counts [dict create]
foreach entry $table {
    lassign $entry row where unit old new verdict
    foreach name {old new} {
        if {[set $name] ne ""} { set $name [format %.6g [set $name]] }
    }
    puts [format "%-24s  %-24s  %-5s  %-12s  %-12s  %-11s" $row $where $unit $old $new $verdict]
    dict incr counts $verdict
}
puts $rule
dict for {verdict count} $counts { puts "values: $count rows $verdict" }
