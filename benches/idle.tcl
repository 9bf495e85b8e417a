# Supply current at rest between queries

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches lib spice.tcl]
source [file join $root benches lib macro.tcl]

set corner [macro::corner]
set dir [dict get $corner dir]
spice::init $dir

# One evaluation, then rest with en, launch and cal low
set deck [list [macro::head "idle bench" [dict get $corner header] [dict get $corner netlist]] [macro::instance]]
foreach net [lrange $macro::pins 2 end] { lappend deck [macro::tie $net 0] }
lappend deck [macro::drive en {0 0 50e-9 1 100e-9 0}]
lappend deck [macro::drive launch {0 0 75e-9 1 125e-9 0}]

# Take the current from the end of the transient, never from an operating point
lappend deck ".meas tran supply avg i(vdda) from=900n to=1000n"
lappend deck ".meas tran i_na param='-supply*1e9'"
lappend deck ".save i(vdda)"
lappend deck ".tran 1n 1000n 0 5n"

puts "idle: simulating at $::env(SIGNOFF_CORNER)"
set log [macro::simulate $dir idle [join $deck \n]]
puts [format "i_na = %.4f" [spice::value $log i_na]]
