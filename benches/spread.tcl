# Chain race for one fixed challenge

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches lib spice.tcl]
source [file join $root benches lib race.tcl]
source [file join $root benches lib macro.tcl]

set corner [macro::corner]
set dir [dict get $corner dir]
set vdd [dict get $corner vdd]
spice::init $dir

# Build the deck: challenge 0xAAAA, chain mode, trim code 0
set deck [list [macro::head "spread bench" [dict get $corner header] [dict get $corner netlist]]]
lappend deck [macro::instance]
foreach net {cal t0 t1 t2 t3} { lappend deck [macro::tie $net 0] }
foreach bit [macro::bits 0xAAAA] j [lsearch -all -inline -regexp $macro::pins {^c[0-9]+$}] {
    lappend deck [macro::tie $j $bit]
}
lappend deck [macro::drive en {0 0 0.5e-9 1}]
lappend deck [macro::drive launch {0 0 1.5e-9 1}]
lappend deck [race::meas chain xm.xcore.xa xm.xcore.xb [expr {$vdd / 2}] 1.5e-9]
lappend deck ".meas tran chain_delay trig v(launch) val=[expr {$vdd / 2}] rise=1 targ v(xm.xcore.xa) val=[expr {$vdd / 2}] rise=1"
lappend deck [macro::saves {launch xm.xcore.xa xm.xcore.xb}]

# Stop once the chain outputs have crossed, which they do by 4.13 ns at tt over the 40 seeds.
# The slow corners keep the whole 5 ns race window.
set window [expr {$vdd < 1.1 ? 5e-9 : 2.8e-9}]
lappend deck ".tran 5p [expr {1.5e-9 + $window}] 0 10p"

# Run and report
puts "spread: simulating at $::env(SIGNOFF_CORNER)"
set log [macro::simulate $dir spread [join $deck \n]]
set diff [race::ps $log chain]
set delay [expr {[spice::value $log chain_delay] * 1e9}]
puts [format "diff_ps = %.4f" $diff]
puts [format "chain_ns = %.4f" $delay]
