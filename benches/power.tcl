# Supply power while evaluating at 10 MHz

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches lib spice.tcl]
source [file join $root benches lib macro.tcl]
source [file join $root benches lib stream.tcl]

set corner [macro::corner]
set dir [dict get $corner dir]
spice::init $dir

# A burst of queries on the controller's schedule, chain mode. The challenge of the next
# query is loaded on the clock edge that samples this one (50 ns after en rises), so every
# query changes exactly the bits that differ, and c starts and ends parked at 0x0000.
set period 100e-9
set queries 7
set words [stream::words $queries 1 8]
set en {0 0}
set launch {0 0}
set first 100e-9
for {set k 0} {$k < $queries} {incr k} {
    set start [expr {$first + $k * $period}]
    lappend en $start 1 [expr {$start + 50e-9}] 0
    lappend launch [expr {$start + 25e-9}] 1 [expr {$start + 75e-9}] 0
}
set loads [list [expr {$first - 50e-9}]]
for {set k 1} {$k < $queries} {incr k} { lappend loads [expr {$first + ($k - 1) * $period + 50e-9}] }
set parked_at [expr {$first + ($queries - 1) * $period + 50e-9}]

set deck [list [macro::head "power bench" [dict get $corner header] [dict get $corner netlist]] [macro::instance]]
foreach net {cal t0 t1 t2 t3} { lappend deck [macro::tie $net 0] }
for {set j 0} {$j < 16} {incr j} {
    set points {0 0}
    foreach word $words at $loads { lappend points $at [expr {($word >> $j) & 1}] }
    lappend points $parked_at 0
    lappend deck [macro::drive c$j $points]
}
lappend deck [macro::drive en $en] [macro::drive launch $launch]

# Average over the whole evaluations between the first and the last query, each of which
# loads the next challenge
set from [expr {$first + $period}]
set to [expr {$first + ($queries - 1) * $period}]
set counted [expr {$queries - 2}]
lappend deck ".meas tran supply avg i(vdda) from=$from to=$to"
lappend deck ".meas tran p_uw param='-supply*vdd*1e6'"
lappend deck ".meas tran energy_pj param='-supply*vdd*[expr {$period * 1e12}]'"
lappend deck ".save i(vdda)"

# Tighten the tolerance for this average alone: at reltol 1e-3 the trapezoidal supply current
# read 2.4 uW high at tt, against runs at 1e-4 that agree within 0.12 uW with gear. A largest
# step of 2 ns moves the average by 0.04 uW from 0.5 ns, and 5 ns by 0.44 uW.
lappend deck ".option reltol=1e-4"
lappend deck ".tran 1n [format %.4g [expr {$to + 1e-9}]] 0 2n"

puts "power: simulating $queries queries at $::env(SIGNOFF_CORNER), challenges [lmap word $words {format %04X $word}]"
set log [macro::simulate $dir power [join $deck \n]]
set changed [lrange [stream::changed $words] 2 end]
puts [format "p_uw = %.3f" [spice::value $log p_uw]]
puts [format "energy_pj = %.4f" [spice::value $log energy_pj]]
puts "changed_bits = [tcl::mathop::+ {*}$changed]"
puts [format "changed_bits_per_query = %.2f" [expr {[tcl::mathop::+ {*}$changed] / double($counted)}]]
puts "evaluations = $counted"
