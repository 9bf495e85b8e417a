#!/usr/bin/env tclsh
# Row figures of two runs side by side

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tests lib check.tcl]
source [file join $root benches lib values.tcl]

set work [file join $root build tests values]
file delete -force $work
file mkdir $work
proc write {name lines} {
    set handle [open [file join $::work $name] w]
    puts $handle [join [list "row,where,value,unit,netlist" {*}$lines] \n]
    close $handle
    return [file join $::work $name]
}

# Two runs: one row the same, one in ps within 0.05, one in ps beyond, one in uW within 1%, one beyond,
# one gone and one new
set before [write before.csv {
    {clocks,tt sample 1,27,,schematic}
    {cal_residual,tt sample 1,0.3986,ps,schematic}
    {race,"tt, sigma of 40 samples",15.12,ps,schematic}
    {power,tt,57.848,uW,schematic}
    {trim_lsb,tt,0.40,ps,schematic}
    {gone,tt,1,,schematic}}]
set after [write after.csv {
    {clocks,tt sample 1,27,,schematic}
    {cal_residual,tt sample 1,0.3931,ps,schematic}
    {race,"tt, sigma of 40 samples",15.28,ps,schematic}
    {power,tt,57.809,uW,schematic}
    {trim_lsb,tt,0.46,ps,schematic}
    {new,tt,2,,schematic}}]
set table [values::compare [values::read $before] [values::read $after]]
proc verdict {table row} {
    foreach entry $table { if {[lindex $entry 0] eq $row} { return [lindex $entry 5] } }
    return missing
}
check same [expr {[verdict $table clocks] eq "same"}] [verdict $table clocks]
check ps_within [expr {[verdict $table cal_residual] eq "within"}] [verdict $table cal_residual]
check ps_moved [expr {[verdict $table race] eq "moved"}] [verdict $table race]
check ps_moved_60fs [expr {[verdict $table trim_lsb] eq "moved"}] [verdict $table trim_lsb]
check percent_within [expr {[verdict $table power] eq "within"}] [verdict $table power]
check before_only [expr {[verdict $table gone] eq "before only"}] [verdict $table gone]
check after_only [expr {[verdict $table new] eq "after only"}] [verdict $table new]
check quoted_where [expr {[lindex [lsearch -inline -index 0 $table race] 1] eq "tt, sigma of 40 samples"}] [lsearch -inline -index 0 $table race]

# A factor of 2 on a figure that is not in ps is beyond 1%, in both orders
check factor_two [expr {![values::within uW 10.0 20.0] && ![values::within uW 20.0 10.0]}] "10 and 20 uW"
check one_percent [expr {[values::within uW 100.0 100.9] && ![values::within uW 100.0 101.1]}] "100.9 and 101.1 uW"

# Missing files, a garbled header, line or value must fail
fails missing {values::read /nonexistent/values.csv} "*missing*"
set garbled [file join $work garbled.csv]
set handle [open $garbled w]; puts $handle "row,value\nclocks,27"; close $handle
fails garbled_header "values::read $garbled" "*no values header*"
fails garbled_value "values::read [write value.csv {{clocks,tt,many,,schematic}}]" "*not a number*"
fails garbled_line "values::read [write line.csv {{clocks;tt;27}}]" "*unreadable line*"
fails empty "values::read [write empty.csv {}]" "*no row*"

file delete -force $work
check::summary
