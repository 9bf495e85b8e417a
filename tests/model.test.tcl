# Model parameters, agreement and report against known answers

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tests lib check.tcl]
if {![info exists ::env(PDK_ROOT)]} { set ::env(PDK_ROOT) /opt/pdk }
foreach library {spice race macro trim model} {
    source [file join $root benches lib $library.tcl]
}

set work [file join $root build tests model]
file delete -force $work
file mkdir $work
spice::init $work

# Compare two lists within a tolerance
proc near {values expected {tolerance 1e-9}} {
    if {[llength $values] != [llength $expected]} { return 0 }
    foreach value $values want $expected {
        if {abs($value - $want) > $tolerance} { return 0 }
    }
    return 1
}

# Made-up crossing times: d0 = +2 ps, stage 1 straight adds 3, stage 2 crosses and adds -1,
# stage 3 straight adds 0.5, the rest add nothing
set bits [list 0 1 0 {*}[lrepeat 13 0]]
set times_a {100 250 380 530 680 830 980 1130 1280 1430 1580 1730 1880 2030 2180 2330 2480}
set races {2 5 -6 -5.5 -5.5 -5.5 -5.5 -5.5 -5.5 -5.5 -5.5 -5.5 -5.5 -5.5 -5.5 -5.5 -5.5}
set times_b [lmap time $times_a race $races {expr {$time + $race}}]
set expected [list 3 -1 0.5 {*}[lrepeat 13 0]]

# Races from the crossing times, rail A first and rail B first
puts "model: stage differences with a crossing stage"
set forward [lmap a $times_a b $times_b {expr {$b - $a}}]
set deltas [model::stage_deltas $bits $forward]
check "stage differences, rail B late" [near $deltas $expected] $deltas
set backward [lmap a $times_b b $times_a {expr {$b - $a}}]
set deltas [model::stage_deltas $bits $backward]
check "stage differences, rail A late" [near $deltas [lmap value $expected {expr {-$value}}]] $deltas

# Every bit high: each stage turns the race, so delta_k(1) = D_k + D_(k-1)
set high {1 -3 7 -4 4 -4 4 -4 4 -4 4 -4 4 -4 4 -4 6}
set low [lrepeat 17 1]
set params [model::deltas $low $high]
check "launch difference from the run with every bit low" [expr {[dict get $params d0] == 1}] [dict get $params d0]
check "delta1 of crossing stages" [near [dict get $params delta1] {-2 4 3 0 0 0 0 0 0 0 0 0 0 0 0 2}] [dict get $params delta1]
check "delta0 of a flat run" [near [dict get $params delta0] [lrepeat 16 0]] [dict get $params delta0]

# Missing or garbled races must fail
fails "16 races fail" {model::stage_deltas [lrepeat 16 0] [lrepeat 16 1.0]} "*not 17*"
fails "garbled race fails" {model::stage_deltas [lrepeat 16 0] [list 1.0x {*}[lrepeat 16 0]]} "*not a number*"
fails "bit 2 fails" {model::stage_deltas [list 2 {*}[lrepeat 15 0]] [lrepeat 17 0]} "*not 0 or 1*"

# Worst agreement ratio, the larger error in both orders, the 0.5 ps floor and the sign
puts "model: agreement ratio"
lassign [model::agreement {10 -20} {10.5 -23}] worst index
check "worst of two, second larger" [expr {abs($worst - 1.0) < 1e-9 && $index == 1}] "$worst at $index"
lassign [model::agreement {-20 10} {-23 10.5}] worst index
check "worst of two, first larger" [expr {abs($worst - 1.0) < 1e-9 && $index == 0}] "$worst at $index"
lassign [model::agreement {1.0} {1.4}] worst index
check "small races use the 0.5 ps floor" [expr {abs($worst - 0.8) < 1e-9}] $worst
lassign [model::agreement {-20} {20}] worst index
check "a model of the wrong sign misses" [expr {abs($worst - 40 / 3.0) < 1e-9}] $worst
fails "unequal lengths fail" {model::agreement {1 2} {1}} "*not 2*"
fails "no races fail" {model::agreement {} {}} "*no races*"
fails "garbled model race fails" {model::agreement {1 2} {1 nan}} "*not a number*"

# Trim steps: loading rail A lowers D
puts "model: trim steps"
set steps [model::steps 3.5 0.7 -2.1]
check "steps of rail A and rail B" [near $steps {0.4 0.4}] $steps
set steps [model::steps 2.8 0.7 -0.7]
check "unequal steps keep their sides" [near $steps {0.2 0.3}] $steps
fails "a reversed trim fails" {model::steps -2.1 0.7 3.5} "*not both positive*"

# Falling edges measured after a rising one of the other order
puts "model: falling-edge race in ngspice"
set deck [list "* model falling race test"]
foreach rail {a b} rise {0.300e-9 0.295e-9} fall {1.000e-9 1.003e-9} {
    lappend deck "v$rail $rail 0 pwl(0 0 $rise 0 [expr {$rise + 40e-12}] 1.2 [expr {$fall - 20e-12}] 1.2 [expr {$fall + 20e-12}] 0)"
}
lappend deck [model::meas fall a b 0.6 fall 0.5e-9] ".tran 1p 1.5n 0 10p" ".end"
set handle [open [file join $work fall.sp] w]
puts $handle [join $deck \n]
close $handle
set value [race::ps [spice::run $work fall.sp] fall]
check "falling edges give +3 ps, not the rising -5 ps" [expr {abs($value - 3.0) < 0.05}] "$value ps"
fails "an unknown edge fails" {model::meas x a b 0.6 cross 0} "*rise or fall*"

# Report of the model on made-up parameters
puts "model: compiling the model report"
set image [model::compile $work]
proc parameters {path values} {
    set handle [open $path w]
    dict for {name value} $values { puts $handle "$name $value" }
    close $handle
    return $path
}
set base [dict create d0 0 d_cal 0 lsb_a 0.4 lsb_b 0.4]
for {set k 0} {$k < 16} {incr k} {
    dict set base delta0_$k [expr {$k % 2 ? 5 : -5}]
    dict set base delta1_$k [expr {$k % 4 < 2 ? 5 : -5}]
}
set fixed [file join $work fixed.txt]
set handle [open $fixed w]
puts $handle "0000\n0001"
close $handle

# Known races: delta0_k = k and d0 = 100 give 220 with every bit low, 20 with c0 high
puts "model: races of the report"
set ramp [dict create d0 100 lsb_a 0.4 lsb_b 0.4]
for {set k 0} {$k < 16} {incr k} { dict set ramp delta0_$k $k; dict set ramp delta1_$k 0 }
set text [model::report $image [parameters [file join $work ramp.params] $ramp] +challenges=$fixed +instances=10 +queries=10]
set report [model::parse $text 2]
check "races of 0x0000 and 0x0001" [near [dict get $report races] {220 20} 1e-3] [dict get $report races]

# Statistics: noise at a tenth of the spread flips about atan(0.1)/pi of the bits, a 5% drift
# about atan(0.05)/pi, and a calmux difference of one spread moves uniformity to about 84%
puts "model: statistics of 200 instances over 200 challenges"
set options {+instances=200 +queries=200}
set report [model::parse [model::report $image [parameters [file join $work base.params] $base] {*}$options] 0]
set uniformity [dict get $report uniformity_pct]
set ber [dict get $report ber_pct]
set drift [dict get $report drift_flips_pct]
set spread [dict get $report spread_ps]
check "uniformity near 50%" [expr {$uniformity > 45 && $uniformity < 55}] "$uniformity %"
check "bit error rate near 3.2%" [expr {$ber > 2.5 && $ber < 3.9}] "$ber %"
check "drift flips near 1.6%" [expr {$drift > 1.1 && $drift < 2.1}] "$drift %"
check "spread near 4 stage sigmas" [expr {$spread > 17 && $spread < 24}] "$spread ps"
dict set base d_cal $spread
set report [model::parse [model::report $image [parameters [file join $work ahead.params] $base] {*}$options] 0]
set uniformity [dict get $report uniformity_pct]
check "calmux difference of +1 spread gives about 84%" [expr {$uniformity > 78 && $uniformity < 90}] "$uniformity %"
dict set base d_cal [expr {-$spread}]
set report [model::parse [model::report $image [parameters [file join $work behind.params] $base] {*}$options] 0]
set uniformity [dict get $report uniformity_pct]
check "calmux difference of -1 spread gives about 16%" [expr {$uniformity > 10 && $uniformity < 22}] "$uniformity %"

# Missing or garbled report input must fail
puts "model: broken inputs"
fails "missing parameter file fails" {model::report $image [file join $work none.params]} "*vvp failed*"
set handle [open [file join $work garbled.params] w]
puts $handle "d0 0\nlsb_a 0.4\nlsb_b 0.4\ndelta9 1"
close $handle
fails "unknown parameter fails" {model::report $image [file join $work garbled.params]} "*vvp failed*"
fails "report without a figure fails" {model::parse "uniformity_pct = 50" 0} "*no *"
fails "report with a garbled figure fails" {model::parse [string map {"ber_pct = " "ber_pct = x"} $text] 2} "*not a number*"
fails "report without a fixed race fails" {model::parse $text 3} "*challenge 2*"
fails "a failure line fails" {model::parse "model: FAILED cannot open x" 0} "*FAILED*"

check::summary
