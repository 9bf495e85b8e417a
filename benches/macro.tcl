# Whole macro with its controller: calibration, residual offset and function

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches lib spice.tcl]
source [file join $root benches lib race.tcl]
source [file join $root benches lib macro.tcl]
source [file join $root benches lib ctrl.tcl]
source [file join $root benches lib residual.tcl]
source [file join $root benches lib count.tcl]

set corner [macro::corner]
set dir [dict get $corner dir]
set header [dict get $corner header]
set netlist [dict get $corner netlist]
set vdd [dict get $corner vdd]
set mid [expr {$vdd / 2}]
set logic [expr {[dict get $corner vddd] / 2}]
spice::init $dir

# Sixteen fixed challenges
set challenges {0xAAAA 0x5555 0xCCCC 0x3333 0xF0F0 0x0F0F 0xFF00 0x00FF
                0x0000 0xFFFF 0x1234 0xEDCB 0x8421 0x7BDE 0x9669 0x6996}

# Run the controller: reset, calibration, then the queries at 10 MHz
puts "macro: controller run at $::env(SIGNOFF_CORNER)"
set run [macro::controlled $dir macro_run $header $netlist $challenges]
set clocks [dict get $run clocks]
set code [dict get $run code]

# Count failures: calibration late, undecided evaluations, bits against a clear chain race
set late [expr {$clocks eq "" || $clocks > 64}]
lassign [count::against [dict get $run bits] [dict get $run undecided] [dict get $run races] 3.0] undecided against

# Walk the trim codes around the chosen one, and code 0, on the same sample in calibration mode.
# A first chain evaluation must repeat the controller run's first race, so that both runs hold
# the same sample.
set chosen [expr {($code & 8 ? 1 : -1) * ($code & 7)}]
set codes {}
for {set step -7} {$step <= 7} {incr step} {
    if {$step == 0 || abs($step - $chosen) <= 2} { lappend codes $step }
}
set window 150e-9
set events [list cal {0 0} en {0 0} launch {0 0} t0 {0 0} t1 {0 0} t2 {0 0} t3 {0 0}]
set slot 0
foreach step [concat chain $codes] {
    set start [expr {($slot + 1) * $window}]
    if {$step eq "chain"} {
        set magnitude 0
        set sign 0
    } else {
        dict lappend events cal $start 1
        set magnitude [expr {abs($step)}]
        set sign [expr {$step > 0}]
    }
    foreach bit {t0 t1 t2} weight {1 2 4} {
        dict lappend events $bit $start [expr {($magnitude & $weight) != 0}]
    }
    dict lappend events t3 $start $sign
    dict lappend events en [expr {$start + 50e-9}] 1 [expr {$start + 100e-9}] 0
    dict lappend events launch [expr {$start + 75e-9}] 1 [expr {$start + 125e-9}] 0
    incr slot
}
set deck [list [macro::head "macro bench, trim walk" $header $netlist] [macro::instance]]
dict for {net points} $events { lappend deck [macro::drive $net $points] }
foreach bit [macro::bits [lindex $challenges 0]] net [lsearch -all -inline -regexp $macro::pins {^c[0-9]+$}] {
    lappend deck [macro::tie $net $bit]
}
lappend deck [race::meas chain xm.xcore.xa xm.xcore.xb $mid [expr {$window + 75e-9 - 1e-9}]]
set slot 1
foreach step $codes {
    set start [expr {($slot + 1) * $window}]
    lappend deck [race::meas code$slot xm.xcore.ra xm.xcore.rb $mid [expr {$start + 75e-9 - 1e-9}]]
    lappend deck ".meas tran resp$slot find v(resp) at=[expr {$start + 99e-9}]"
    incr slot
}
set windows [list [expr {$window + 75e-9 - 0.2e-9}] [macro::race_window]]
for {set k 1} {$k < $slot} {incr k} {
    lappend windows [expr {($k + 1) * $window + 75e-9 - 0.2e-9}] 1.5e-9
}
lappend deck [macro::grid $windows]
lappend deck ".tran 20p [expr {($slot + 1) * $window}] 0 200p"
puts "macro: trim walk"
set log [macro::simulate $dir macro_walk [join $deck \n]]

set repeat [race::ps $log chain]
set first [lindex [dict get $run races] 0]
if {abs($repeat - $first) > 0.05} {
    error "macro: the trim walk is not the controller run's sample ($repeat ps against $first ps)"
}
set decisions {}
set skews {}
for {set slot 1} {$slot <= [llength $codes]} {incr slot} {
    lappend decisions [expr {[spice::value $log resp$slot] > $logic}]
    lappend skews [race::ps $log code$slot]
}

# Report the counts with their analog figures beside them
set index [lsearch -exact $codes $chosen]
if {$clocks eq ""} {
    puts "macro: calibration never released the chain"
} else {
    puts "clocks = $clocks"
}
puts "failures = [expr {$late + $undecided + $against}]"
puts "undecided = $undecided"
puts "against = $against"
puts "code = $chosen"
if {[catch {residual::from $decisions $skews $index} value]} {
    puts "macro: no residual, $value"
} else {
    puts [format "residual_ps = %.4f" $value]
}
if {[catch {residual::offset $decisions $skews [lsearch -exact $codes 0]} value]} {
    puts "macro: no offset, $value"
} else {
    puts [format "offset_ps = %.4f" $value]
}
foreach step $codes decision $decisions skew $skews {
    puts [format "walk %+d: resp %d, skew %.3f ps" $step $decision $skew]
}
set index 0
foreach challenge $challenges bit [dict get $run bits] race [dict get $run races] {
    puts [format "race%d_ps = %.4f" $index $race]
    puts [format "evaluation %s: resp %d, race %.3f ps" $challenge $bit $race]
    incr index
}
