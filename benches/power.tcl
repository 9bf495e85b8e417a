# Supply power while evaluating at 10 MHz

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches lib spice.tcl]
source [file join $root benches lib macro.tcl]

set corner [macro::corner]
set dir [dict get $corner dir]
set vdd [dict get $corner vdd]
spice::init $dir

# Three evaluations on the query schedule, challenge 0xAAAA, chain mode
set period 100e-9
set en {0 0}
set launch {0 0}
for {set k 0} {$k < 3} {incr k} {
    set start [expr {50e-9 + $k * $period}]
    lappend en [expr {$start}] 1 [expr {$start + 50e-9}] 0
    lappend launch [expr {$start + 25e-9}] 1 [expr {$start + 75e-9}] 0
}
set deck [list [macro::head "power bench" [dict get $corner header] [dict get $corner netlist]] [macro::instance]]
foreach net {cal t0 t1 t2 t3} { lappend deck [macro::tie $net 0] }
foreach bit [macro::bits 0xAAAA] net [lsearch -all -inline -regexp $macro::pins {^c[0-9]+$}] {
    lappend deck [macro::tie $net $bit]
}
lappend deck [macro::drive en $en] [macro::drive launch $launch]

# Average over the last two whole evaluations
set from [expr {50e-9 + $period}]
set to [expr {50e-9 + 3 * $period}]
lappend deck ".meas tran supply avg i(vdda) from=$from to=$to"
lappend deck ".meas tran p_uw param='-supply*vdd*1e6'"
lappend deck ".meas tran energy_pj param='-supply*vdd*[expr {$period * 1e12}]'"
lappend deck ".save i(vdda)"
lappend deck ".tran 1n [expr {$to + 1e-9}] 0 0.5n"

puts "power: simulating at $::env(SIGNOFF_CORNER)"
set log [macro::simulate $dir power [join $deck \n]]
puts [format "p_uw = %.3f" [spice::value $log p_uw]]
puts [format "energy_pj = %.4f" [spice::value $log energy_pj]]
