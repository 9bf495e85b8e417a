# Calibration mux path difference

set root [pwd]
source [file join $root benches lib spice.tcl]
source [file join $root benches lib race.tcl]
source [file join $root benches lib macro.tcl]
source [file join $root benches lib calmux.tcl]

set corner [macro::corner]
set dir [dict get $corner dir]
set vdd [dict get $corner vdd]
set mid [expr {$vdd / 2}]
spice::init $dir

# Two evaluations at trim code 0, all challenge bits low: chain mode, then calibration mode
set window 10e-9
set chain_launch $window
set cal_launch [expr {3 * $window}]
set events [list \
    cal [list 0 0 [expr {2 * $window}] 1] \
    en [list 0 0 [expr {$chain_launch - 3e-9}] 1 [expr {$chain_launch + 5e-9}] 0 \
        [expr {$cal_launch - 3e-9}] 1 [expr {$cal_launch + 5e-9}] 0] \
    launch [list 0 0 $chain_launch 1 [expr {$chain_launch + 6e-9}] 0 $cal_launch 1 [expr {$cal_launch + 6e-9}] 0]]

# The core alone, fed at xa13 and xb13 by the launch driver and stages 11 and 12 with the
# macro's wire loads, so that stage 13 sees the edges of the chain and lc the launch's own
# calibration output. The core goes first to keep its mismatch draws apart from the fixture.
set deck [list [macro::head "calmux bench" [dict get $corner header] [dict get $corner netlist]]]
lappend deck \
    "xcore xa13 xb13 c12 c13 c14 c15 lc cal t0 t1 t2 t3 en q qb vdda 0 elkarb_core" \
    "xoutbuf q qb resp resp_n vdda 0 elkarb_outbuf" \
    "xload_resp load_resp resp vddd 0 sg13g2_buf_1" \
    "xload_resp_n load_resp_n resp_n vddd 0 sg13g2_buf_1" \
    "xlaunch launch la lb lc vdda 0 cal elkarb_launch" \
    "xs11 la lb c10 n11a n11b vdda 0 elkarb_stage" \
    "xs12 n11a n11b c11 xa13 xb13 vdda 0 elkarb_stage"
foreach {name net farads} {la la 2f lb lb 2f n11a n11a 2f n11b n11b 2f xa13 xa13 2f xb13 xb13 2f \
        lc lc 30f en en 20f cal cal 20f} {
    lappend deck "cw$name $net 0 $farads"
}
dict for {net points} $events { lappend deck [macro::drive $net $points] }
foreach net {c10 c11 c12 c13 c14 c15 t0 t1 t2 t3} { lappend deck [macro::tie $net 0] }

# Races at the chain outputs and the arbiter inputs, integrated on a fine grid in both windows.
# A 7.5 ps grid keeps every figure within 0.045 ps of the 5 ps grid over all 40 seeds and
# corners, while 10 ps moved chain_through_ps by 0.051 ps at ff_hot.
lappend deck [race::meas chain xcore.xa xcore.xb $mid [expr {$chain_launch - 1e-9}]]
lappend deck [race::meas rails xcore.ra xcore.rb $mid [expr {$chain_launch - 1e-9}]]
lappend deck [race::meas cal xcore.ra xcore.rb $mid [expr {$cal_launch - 1e-9}]]
set length [dict get [calmux::windows $vdd] chain]
set cal_length [dict get [calmux::windows $vdd] cal]
lappend deck ".meas tran chain_end when v(xcore.rb)=$mid rise=1 td=[expr {$chain_launch - 1e-9}]"
lappend deck ".meas tran cal_end when v(xcore.rb)=$mid rise=1 td=[expr {$cal_launch - 1e-9}]"
set windows [list [expr {$chain_launch - 0.2e-9}] $length $calmux::step \
    [expr {$cal_launch - 0.2e-9}] $cal_length $calmux::step]
lappend deck [macro::grid $windows]
lappend deck [macro::saves {xcore.xa xcore.xb xcore.ra xcore.rb}]

# Stop after the calibration window
lappend deck ".tran 1n [expr {$cal_launch + $cal_length}] 0 5n"

# Run, and refuse a race that ended outside its fine grid
puts "calmux: simulating the core at $::env(SIGNOFF_CORNER)"
if {[catch {
    set log [macro::simulate $dir calmux [join $deck \n]]
    set chain_end [race::within $log chain_end $chain_launch $length]
    set cal_end [race::within $log cal_end $cal_launch $cal_length]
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
puts [format "chain_end_ns = %.4f" [expr {$chain_end * 1e9}]]
puts [format "cal_end_ns = %.4f" [expr {$cal_end * 1e9}]]
