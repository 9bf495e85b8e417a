# Stage race transfer over the input race

set root [pwd]
source [file join $root benches lib spice.tcl]
source [file join $root benches lib macro.tcl]
source [file join $root benches lib sweep.tcl]

set corner [macro::corner]
set dir [dict get $corner dir]
set vdd [dict get $corner vdd]
spice::init $dir

# Simulate without mismatch: the rows ask for the stage as drawn
set header [sweep::nominal_header [dict get $corner header] [file join $dir nominal.spice]]

# One deck for each challenge level, nine launches each over the corner's race range
set offsets [sweep::offsets $::env(SIGNOFF_CORNER)]
set period [expr {$vdd < 1.1 ? 3.6e-9 : 2.4e-9}]
set points {}
foreach c {0 1} {
    puts "sweep: simulating c = $c at $::env(SIGNOFF_CORNER), rail B launched [format %.1f [expr {[lindex $offsets 0] * 1e12}]] to [format %.1f [expr {[lindex $offsets end] * 1e12}]] ps after rail A"
    if {[catch {
        set log [macro::simulate $dir sweep_c$c [sweep::deck $header [dict get $corner netlist] $c $vdd $period $offsets]]
        lappend points {*}[sweep::points $log $c $offsets]
    } message]} {
        puts stderr "sweep: $message"
        exit 1
    }
}

# Fit one line per edge direction, then report gains, split, residual and offset
if {[catch {
    set fit [sweep::fit $points]
    lassign [sweep::worst $points] worst where
} message]} {
    puts stderr "sweep: $message"
    exit 1
}
set split [tcl::mathfunc::max {*}[dict values [dict get $fit split]]]
set g0 [tcl::mathfunc::max {*}[lmap {key value} [concat {*}[dict values [dict get $fit g0]]] {expr {abs($value)}}]]
puts [format "split_max = %.5f" $split]
puts [format "residual_ps = %.4f" [dict get $fit residual]]
puts [format "g0_worst_ps = %.4f" $g0]
puts [format "g_worst_ps = %.4f" $worst]
lassign [dict get $fit where] c edge x
puts [format "sweep: worst residual at c = %s, %s input, received race %.2f ps" $c $edge $x]
foreach edge {rise fall} {
    puts [format "gain_%s = %.5f" $edge [dict get $fit common $edge]]
    puts [format "split_%s = %.5f" $edge [dict get $fit split $edge]]
    foreach c {0 1} {
        puts [format "gain_c%d_%s = %.5f" $c $edge [dict get $fit gain $c $edge]]
        puts [format "g0_c%d_%s_ps = %.4f" $c $edge [dict get $fit g0 $c $edge]]
    }
}
puts "sweep: worst raw g change at c = [lindex $where 0], [lindex $where 1], offset [format %.1f [expr {[lindex $where 2] * 1e12}]] ps"
foreach point $points {
    lassign $point c edge offset g d_in d_out
    puts [format "%s = %.4f" [sweep::name g $c $edge $offset] $g]
    puts [format "%s = %.4f" [sweep::name r $c $edge $offset] $d_in]
}
