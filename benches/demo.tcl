# Main job at typical: calibrate one sample and answer the eight Hadamard challenges

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches lib spice.tcl]
source [file join $root benches lib race.tcl]
source [file join $root benches lib macro.tcl]
source [file join $root benches lib ctrl.tcl]
source [file join $root benches lib residual.tcl]
source [file join $root benches lib trim.tcl]

# Take the default seed unless one is given
set seed [expr {[llength $argv] ? [lindex $argv 0] : 1}]
if {![string is integer -strict $seed] || $seed < 1} { puts "demo: seed must be a positive integer"; exit 1 }
if {![info exists ::env(PDK_ROOT)]} { set ::env(PDK_ROOT) /opt/pdk }
set models [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models]
set dir [file join $root build demo seed$seed]
file delete -force $dir
file mkdir $dir
spice::init $dir

# Write the tt corner with mismatch, and the leaf netlists, as signoff would
set handle [open [file join $dir header.spice] w]
puts $handle "* tt, seed $seed"
foreach {file section} {cornerMOSlv.lib mos_tt_mismatch cornerMOShv.lib mos_tt_mismatch
                        cornerRES.lib res_typ_mismatch cornerCAP.lib cap_typ_mismatch
                        cornerHBT.lib hbt_typ_mismatch cornerDIO.lib dio_tt} {
    puts $handle ".lib [file join $models $file] $section"
}
puts $handle ".option seed=$seed\n.temp 27\n.param vdd=1.2\n.param vddd=1.2"
close $handle
set handle [open [file join $dir cells.spice] w]
foreach cell {elkarb_launch elkarb_stage elkarb_calmux elkarb_trim elkarb_arbiter elkarb_outbuf} {
    puts $handle [spice::slurp [file join $root build xschem $cell.spice]]
}
close $handle
array set ::env [list SIGNOFF_VDD 1.2 SIGNOFF_VDDD 1.2]

# Calibrate, query, then walk the trim codes for the offset
set challenges {0xAAAA 0xCCCC 0xF0F0 0xFF00 0x5555 0x3333 0x0F0F 0x00FF}
puts "demo: reset, calibration, eight queries and a trim walk at tt, seed $seed"
set run [macro::controlled $dir demo_run [file join $dir header.spice] [file join $dir cells.spice] $challenges 1]
set chosen [macro::signed [dict get $run code]]
set codes [dict get $run codes]
set decisions [dict get $run decisions]
set skews [dict get $run skews]

# Report
puts ""
puts "calibration: [dict get $run clocks] clocks, code $chosen"
puts [format "offset before trim: %.3f ps" [residual::offset $decisions $skews [lsearch -exact $codes 0]]]
puts [format "residual after trim: %.3f ps" [residual::from $decisions $skews [lsearch -exact $codes $chosen]]]
puts ""
puts "challenge  resp  race at xa, xb"
foreach challenge $challenges bit [dict get $run bits] open [dict get $run undecided] race [dict get $run races] {
    puts [format "%-9s  %-4s  %+8.3f ps" $challenge [expr {$open ? "-" : $bit}] $race]
}
