# Race probe against edges of known skew

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tests lib check.tcl]
if {![info exists ::env(PDK_ROOT)]} { set ::env(PDK_ROOT) /opt/pdk }
source [file join $root benches lib spice.tcl]
source [file join $root benches lib race.tcl]

set work [file join $root build tests race]
file delete -force $work
file mkdir $work
spice::init $work

# Simulate two rails with a falling glitch before the rising edges they race with
proc skewed {work name ta tb} {
    set deck [list "* race probe test"]
    foreach side {a b} time [list $ta $tb] {
        set rise [expr {$time - 20e-12}]
        lappend deck "v$side $side 0 pwl(0 0 0.2n 0 0.25n 1.2 0.3n 1.2 0.35n 0 $rise 0 [expr {$rise + 40e-12}] 1.2)"
    }
    lappend deck [race::meas probe a b 0.6 0.5e-9] ".tran 1p [expr {$ta + 1e-9}] 0 10p" ".end"
    set handle [open [file join $work $name.sp] w]
    puts $handle [join $deck \n]
    close $handle
    return [race::ps [spice::run $work $name.sp] probe]
}

# Rail A first by 3 ps, then rail B first by 3 ps
set first [skewed $work a_first 1.000e-9 1.003e-9]
check "rail A first gives +3 ps" [expr {abs($first - 3.0) < 0.05}] "$first ps"
set second [skewed $work b_first 1.003e-9 1.000e-9]
check "rail B first gives -3 ps" [expr {abs($second + 3.0) < 0.05}] "$second ps"

# Unequal skews keep their size
set wide [skewed $work wide 1.000e-9 1.0075e-9]
check "7.5 ps is not halved or doubled" [expr {abs($wide - 7.5) < 0.05}] "$wide ps"

# A failed or missing measure must fail
check "failed measure fails" [catch {race::ps "probe_d = failed" probe}] "error raised"
check "missing measure fails" [catch {race::ps "other_d = 1e-12" probe}] "error raised"
check "garbled value fails" [catch {race::ps "probe_d = 1.0x-12" probe}] "error raised"

# Late in a long transient the race keeps its precision
set late [skewed $work late 1.000e-6 1.0000032e-6]
check "3.2 ps race at 1 us" [expr {abs($late - 3.2) < 0.05}] "$late ps"

check::summary
