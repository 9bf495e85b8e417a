# Calibration mux path difference

set root [pwd]
source [file join $root benches lib spice.tcl]
source [file join $root benches lib race.tcl]
source [file join $root benches lib macro.tcl]

set corner [macro::corner]
set dir [dict get $corner dir]
set vdd [dict get $corner vdd]
set mid [expr {$vdd / 2}]
spice::init $dir

# Two evaluations at trim code 0, all challenge bits low: chain mode, then calibration mode
set window 40e-9
set chain_launch [expr {$window + 20e-9}]
set cal_launch [expr {2 * $window + 20e-9}]
set events [list \
    cal [list 0 0 [expr {2 * $window}] 1] \
    en [list 0 0 [expr {$chain_launch - 10e-9}] 1 [expr {$chain_launch + 10e-9}] 0 \
        [expr {$cal_launch - 10e-9}] 1 [expr {$cal_launch + 10e-9}] 0] \
    launch [list 0 0 $chain_launch 1 [expr {$chain_launch + 15e-9}] 0 $cal_launch 1 [expr {$cal_launch + 15e-9}] 0]]

# Place the macro first so that its mismatch draws match the other benches
set deck [list [macro::head "calmux bench" [dict get $corner header] [dict get $corner netlist]] [macro::instance]]
dict for {net points} $events { lappend deck [macro::drive $net $points] }
foreach net [lrange $macro::pins 3 end] { lappend deck [macro::tie $net 0] }

# Races at the chain outputs and the arbiter inputs, integrated on a 2 ps grid in both windows
lappend deck [race::meas chain xm.xcore.xa xm.xcore.xb $mid [expr {$chain_launch - 1e-9}]]
lappend deck [race::meas rails xm.xcore.ra xm.xcore.rb $mid [expr {$chain_launch - 1e-9}]]
lappend deck [race::meas cal xm.xcore.ra xm.xcore.rb $mid [expr {$cal_launch - 1e-9}]]
set windows [list [expr {$chain_launch - 0.2e-9}] [macro::race_window] 2e-12 \
    [expr {$cal_launch - 0.2e-9}] 1.5e-9 2e-12]
lappend deck [macro::grid $windows]
lappend deck ".tran 1n [expr {3 * $window}] 0 5n"

# Run
puts "calmux: simulating at $::env(SIGNOFF_CORNER)"
if {[catch {
    set log [macro::simulate $dir calmux [join $deck \n]]
    set chain [race::ps $log chain]
    set through [expr {[race::ps $log rails] - $chain}]
    set skew [race::ps $log cal]
} message]} {
    puts stderr "calmux: $message"
    exit 1
}

# Report the difference, then its pieces
set signed [expr {$through - $skew}]
puts [format "path_ps = %.4f" [expr {abs($signed)}]]
puts [format "path_signed_ps = %.4f" $signed]
puts [format "chain_through_ps = %.4f" $through]
puts [format "cal_skew_ps = %.4f" $skew]
puts [format "chain_ps = %.4f" $chain]
