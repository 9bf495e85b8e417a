# Stage additivity over the input race

set root [pwd]
source [file join $root benches lib spice.tcl]
source [file join $root benches lib macro.tcl]
source [file join $root benches lib sweep.tcl]

set corner [macro::corner]
set dir [dict get $corner dir]
set vdd [dict get $corner vdd]
spice::init $dir

# Simulate without mismatch: the row asks for the stage as drawn
set header [sweep::nominal_header [dict get $corner header] [file join $dir nominal.spice]]

# One deck for each challenge level, nine launches each
set period [expr {$vdd < 1.1 ? 3.6e-9 : 2.4e-9}]
set points {}
foreach c {0 1} {
    puts "sweep: simulating c = $c at $::env(SIGNOFF_CORNER)"
    if {[catch {
        set log [macro::simulate $dir sweep_c$c [sweep::deck $header [dict get $corner netlist] $c $vdd $period]]
        lappend points {*}[sweep::points $log $c]
    } message]} {
        puts stderr "sweep: $message"
        exit 1
    }
}

# Report the worst change of the gained race, then every point
lassign [sweep::worst $points] worst where
puts [format "g_worst_ps = %.4f" $worst]
puts "sweep: worst at c = [lindex $where 0], [lindex $where 1], offset [format %.0f [expr {[lindex $where 2] * 1e12}]] ps"
foreach point $points {
    lassign $point c edge offset g d_in d_out
    puts [format "%s = %.4f" [sweep::name g $c $edge $offset] $g]
    puts [format "%s = %.4f" [sweep::name r $c $edge $offset] $d_in]
}
