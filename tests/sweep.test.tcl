# Race sweep measurement

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tests lib check.tcl]
if {![info exists ::env(PDK_ROOT)]} { set ::env(PDK_ROOT) /opt/pdk }
source [file join $root benches lib spice.tcl]
source [file join $root benches lib sweep.tcl]

set work [file join $root build tests sweep]
file delete -force $work
file mkdir $work
spice::init $work

# Simulate two rails that rise apart by rise_skew, then fall apart by fall_skew
proc rails {work name rise_skew fall_skew} {
    set deck [list "* sweep probe test"]
    foreach side {a b} rise [list 1e-9 [expr {1e-9 + $rise_skew}]] fall [list 2e-9 [expr {2e-9 + $fall_skew}]] {
        lappend deck "v$side $side 0 pwl(0 0 $rise 0 [expr {$rise + 40e-12}] 1.2 $fall 1.2 [expr {$fall + 40e-12}] 0)"
    }
    lappend deck [sweep::meas up a b 0.6 rise 0.5e-9] [sweep::meas down a b 0.6 fall 0.5e-9]
    lappend deck ".tran 1p 3n 0 2p" ".end"
    set handle [open [file join $work $name.sp] w]
    puts $handle [join $deck \n]
    close $handle
    return [spice::run $work $name.sp]
}

# Each edge keeps its own skew and sign
puts "sweep.test: simulating rails with known skews"
set log [rails $work skews 3e-12 -7.5e-12]
set up [sweep::ps $log up]
set down [sweep::ps $log down]
check "rising race is +3 ps" [expr {abs($up - 3.0) < 0.05}] "$up ps"
check "falling race is -7.5 ps" [expr {abs($down + 7.5) < 0.05}] "$down ps"
set log [rails $work swapped -7.5e-12 3e-12]
set up [sweep::ps $log up]
set down [sweep::ps $log down]
check "swapped rising race is -7.5 ps" [expr {abs($up + 7.5) < 0.05}] "$up ps"
check "swapped falling race is +3 ps" [expr {abs($down - 3.0) < 0.05}] "$down ps"
fails "unknown edge fails" {sweep::meas x a b 0.6 both 0} "*unknown edge*"

# A straight stage subtracts the input race, a crossing stage adds it
check "c low: out minus in" [expr {abs([sweep::gain 0 10.0 10.4] - 0.4) < 1e-9}] [sweep::gain 0 10.0 10.4]
check "c high: out plus in" [expr {abs([sweep::gain 1 10.0 -9.6] - 0.4) < 1e-9}] [sweep::gain 1 10.0 -9.6]
check "c high, other sign" [expr {abs([sweep::gain 1 -20.0 21.0] - 1.0) < 1e-9}] [sweep::gain 1 -20.0 21.0]
fails "challenge bit 2 fails" {sweep::gain 2 1.0 1.0} "*0 or 1*"
fails "garbled race fails" {sweep::gain 0 1.0x 1.0} "*not a number*"
fails "empty race fails" {sweep::gain 0 {} 1.0} "*not a number*"

# Worst change against each group's own zero offset, whatever the order
set points {
    {0 rise -40e-12 0.50} {0 rise 0 0.30} {0 rise 40e-12 0.10}
    {1 fall -40e-12 -2.00} {1 fall 0 -2.10} {1 fall 40e-12 -2.35}
}
lassign [sweep::worst $points] worst where
check "worst is 0.25 ps" [expr {abs($worst - 0.25) < 1e-9}] "$worst ps at $where"
check "worst found at c high, +40 ps" [expr {[lindex $where 0] == 1 && [lindex $where 2] == 40e-12}] $where
lassign [sweep::worst [lreverse $points]] worst where
check "reversed order, worst is 0.25 ps" [expr {abs($worst - 0.25) < 1e-9}] "$worst ps at $where"
set swapped {{0 rise -40e-12 0.60} {0 rise 0 0.30} {1 fall 40e-12 -2.35} {1 fall 0 -2.10}}
lassign [sweep::worst $swapped] worst
check "larger change first, worst is 0.3 ps" [expr {abs($worst - 0.30) < 1e-9}] "$worst ps"
lassign [sweep::worst [lreverse $swapped]] worst
check "larger change last, worst is 0.3 ps" [expr {abs($worst - 0.30) < 1e-9}] "$worst ps"
fails "group without zero offset fails" {sweep::worst {{0 rise 0 0.1} {1 rise 10e-12 0.2}}} "*no zero offset*"
fails "no points fail" {sweep::worst {}} "*no points*"
fails "garbled gain fails" {sweep::worst {{0 rise 0 0.1} {0 rise 10e-12 nan?}}} "*not numeric*"
fails "short point fails" {sweep::worst {{0 rise 0}}} "*malformed*"

# Figure names
check "name of c high, falling, -20 ps" [expr {[sweep::name g 1 fall -20e-12] eq "g_c1_fall_m20_ps"}] [sweep::name g 1 fall -20e-12]
check "name of c low, rising, +40 ps" [expr {[sweep::name r 0 rise 40e-12] eq "r_c0_rise_p40_ps"}] [sweep::name r 0 rise 40e-12]

# A mismatch corner file loses its statistical libraries, and nothing else
set models /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models
set handle [open [file join $work mismatch.spice] w]
puts $handle "* ss_cold sample 3\n.lib $models/cornerMOSlv.lib mos_ss_mismatch\n.lib $models/cornerCAP.lib cap_wcs_mismatch\n.lib $models/cornerDIO.lib dio_ss\n.option seed=3\n.temp -40"
close $handle
set text [spice::slurp [sweep::nominal_header [file join $work mismatch.spice] [file join $work nominal.spice]]]
check "MOS library is nominal" [regexp -line {cornerMOSlv\.lib mos_ss$} $text] nominal.spice
check "cap library is nominal" [regexp -line {cornerCAP\.lib cap_wcs$} $text] nominal.spice
check "no mismatch left" [expr {![regexp {mismatch} $text]}] nominal.spice
check "temperature kept" [regexp -line {^\.temp -40$} $text] nominal.spice
set handle [open [file join $work bare.spice] w]
puts $handle "* no models\n.temp 27"
close $handle
fails "corner file without MOS fails" {sweep::nominal_header [file join $work bare.spice] [file join $work out.spice]} "*no MOS corner*"
set handle [open [file join $work stat.spice] w]
puts $handle ".lib $models/cornerMOSlv.lib mos_tt_stat"
close $handle
fails "statistical library fails" {sweep::nominal_header [file join $work stat.spice] [file join $work out.spice]} "*statistical*"
fails "missing corner file fails" {sweep::nominal_header [file join $work none.spice] [file join $work out.spice]} "*missing*"

# Offsets over each corner's range, zero in the middle
set offsets [sweep::offsets tt]
check "nine offsets at tt" [expr {[llength $offsets] == 9}] $offsets
check "tt reaches 45 ps" [expr {abs([lindex $offsets end] - 45e-12) < 1e-18 && abs([lindex $offsets 0] + 45e-12) < 1e-18}] $offsets
check "zero offset in the middle" [expr {[lindex $offsets 4] == 0}] $offsets
check "ss_cold reaches 85 ps" [expr {abs([lindex [sweep::offsets ss_cold] end] - 85e-12) < 1e-18}] [sweep::offsets ss_cold]
fails "unknown corner fails" {sweep::offsets nokit_corner} "*no race range*"
check "name of zero offset" [expr {[sweep::name g 0 rise [lindex $offsets 4]] eq "g_c0_rise_p0_ps"}] [sweep::name g 0 rise 0.0]

# Points of a stage with gains a0 and a1 at c low and high, a bend k x^2 and an offset b, over
# received races -40 to 40 ps. A crossing stage receives -d_in.
proc stage_points {gains bend offset} {
    set points {}
    foreach c {0 1} gain $gains {
        foreach edge {rise fall} {
            foreach x {-40.0 -20.0 0.0 20.0 40.0} {
                set d_in [expr {$c ? -$x : $x}]
                set d_out [expr {$gain * $x + $bend * $x * $x + $offset}]
                lappend points [list $c $edge [expr {$d_in * 1e-12}] [sweep::gain $c $d_in $d_out] $d_in $d_out]
            }
        }
    }
    return $points
}

# A straight line leaves no residual and reads its gain and offset
set fit [sweep::fit [stage_points {1.03 1.03} 0.0 0.25]]
check "equal gains read 1.03" [expr {abs([dict get $fit gain 0 rise] - 1.03) < 1e-9 && abs([dict get $fit gain 1 fall] - 1.03) < 1e-9}] [dict get $fit gain]
check "equal gains, no split" [expr {[dict get $fit split rise] < 1e-9 && [dict get $fit split fall] < 1e-9}] [dict get $fit split]
check "straight line, no residual" [expr {[dict get $fit residual] < 1e-9}] [dict get $fit residual]
check "g(0) is the offset" [expr {abs([dict get $fit g0 1 rise] - 0.25) < 1e-9}] [dict get $fit g0]

# A known bend: k x^2 over -40..40 leaves a line through the mean of x^2 (800 k), so the worst
# residual is 800 k at x = 0 and at the ends
set fit [sweep::fit [stage_points {1.0 1.0} 0.0005 0.0]]
check "bend leaves 0.4 ps" [expr {abs([dict get $fit residual] - 0.4) < 1e-9}] [dict get $fit residual]
check "bend keeps gain 1" [expr {abs([dict get $fit common rise] - 1.0) < 1e-9}] [dict get $fit common]

# Unequal gains at the two c levels, in both orders: split 0.02, and one line over both levels
# leaves 0.01 x 40 = 0.4 ps at the ends
foreach gains {{1.00 1.02} {1.02 1.00}} {
    set fit [sweep::fit [stage_points $gains 0.0 0.0]]
    check "gains $gains split by 0.02" [expr {abs([dict get $fit split fall] - 0.02) < 1e-9}] [dict get $fit split]
    check "gains $gains read per level" [expr {abs([dict get $fit gain 0 rise] - [lindex $gains 0]) < 1e-9 && abs([dict get $fit gain 1 rise] - [lindex $gains 1]) < 1e-9}] [dict get $fit gain]
    check "gains $gains leave 0.4 ps" [expr {abs([dict get $fit residual] - 0.4) < 1e-9}] [dict get $fit residual]
    check "gains $gains worst at an end" [expr {abs([lindex [dict get $fit where] 2]) == 40.0}] [dict get $fit where]
}

# g(0) interpolated between the races either side of zero
check "g(0) between -1 and 3" [expr {abs([sweep::at_zero {{3.0 0.5} {-1.0 0.1}}] - 0.2) < 1e-9}] [sweep::at_zero {{3.0 0.5} {-1.0 0.1}}]
fails "no race below zero fails" {sweep::at_zero {{1.0 0.1} {2.0 0.2}}} "*either side*"

# Missing and garbled points fail
set full [stage_points {1.0 1.0} 0.0 0.0]
set no_high_fall [lsearch -all -inline -not -regexp $full {^1 fall }]
fails "missing c high falling points fail" {sweep::fit $no_high_fall} "*no points for c = 1, fall*"
fails "two points of a group fail" {sweep::fit [lrange $full 0 1]} "*fewer than 3*"
set garbled [lreplace $full 3 3 {0 rise 0 0.0 nan 1.0}]
fails "garbled race fails" {sweep::fit $garbled} "*not numeric*"
fails "short point fails in the fit" {sweep::fit {{0 rise 0 0.1}}} "*malformed*"
fails "equal races fail" {sweep::line {{1.0 2.0} {1.0 3.0}}} "*do not differ*"

check::summary
