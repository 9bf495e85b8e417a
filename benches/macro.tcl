# Whole macro with its controller: calibration, residual offset and function

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches lib spice.tcl]
source [file join $root benches lib race.tcl]
source [file join $root benches lib macro.tcl]
source [file join $root benches lib ctrl.tcl]
source [file join $root benches lib residual.tcl]
source [file join $root benches lib count.tcl]
source [file join $root benches lib trim.tcl]

set corner [macro::corner]
set dir [dict get $corner dir]
set header [dict get $corner header]
set netlist [dict get $corner netlist]
spice::init $dir

# Sixteen fixed challenges
set challenges {0xAAAA 0x5555 0xCCCC 0x3333 0xF0F0 0x0F0F 0xFF00 0x00FF
                0x0000 0xFFFF 0x1234 0xEDCB 0x8421 0x7BDE 0x9669 0x6996}

# Run the controller: reset, calibration, then the queries at 10 MHz, then the trim walk. The
# residual and offset rows take the first two seeds, so later seeds, which only the typical
# function row reads, run without the walk.
set walk [expr {$::env(SIGNOFF_SEED) <= 2}]
puts "macro: controller run[expr {$walk ? { and trim walk} : {}}] at $::env(SIGNOFF_CORNER), seed $::env(SIGNOFF_SEED)"
set run [macro::controlled $dir macro_run $header $netlist $challenges $walk]
set clocks [dict get $run clocks]
set code [dict get $run code]

# Count failures: calibration late, undecided evaluations, bits against a clear chain race
set late [expr {$clocks eq "" || $clocks > 64}]
lassign [count::against [dict get $run bits] [dict get $run undecided] [dict get $run races] 3.0] undecided against

# Report the counts with their analog figures beside them
set chosen [macro::signed $code]
if {$clocks eq ""} {
    puts "macro: calibration never released the chain"
} else {
    puts "clocks = $clocks"
}
puts "failures = [expr {$late + $undecided + $against}]"
puts "undecided = $undecided"
puts "against = $against"
puts "code = $chosen"

# Take the residual and the offset from the walk around the chosen code in calibration mode
if {$walk} {
    set codes [dict get $run codes]
    set decisions [dict get $run decisions]
    set skews [dict get $run skews]
    if {[catch {residual::from $decisions $skews [lsearch -exact $codes $chosen]} value]} {
        puts "macro: no residual, $value"
    } else {
        puts [format "residual_ps = %.4f" $value]
    }
    set zero [lsearch -exact $codes 0]
    if {$zero < 0} {
        puts "macro: no offset, code 0 was not walked"
    } elseif {[catch {residual::offset $decisions $skews $zero} value]} {
        puts "macro: no offset, $value"
    } else {
        puts [format "offset_ps = %.4f" $value]
    }
    foreach step $codes decision $decisions skew $skews {
        puts [format "walk %+d: resp %d, skew %.3f ps" $step $decision $skew]
    }
}
set index 0
foreach challenge $challenges bit [dict get $run bits] race [dict get $run races] {
    puts [format "race%d_ps = %.4f" $index $race]
    puts [format "evaluation %s: resp %d, race %.3f ps" $challenge $bit $race]
    incr index
}
