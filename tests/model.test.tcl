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

# Terms from the crossing times, rail A first and rail B first
puts "model: stage terms with a crossing stage"
set forward [lmap a $times_a b $times_b {expr {$b - $a}}]
set pieces [model::pieces outputs $bits $forward]
check "stage terms, rail B late" [near [dict get $pieces terms] $expected] [dict get $pieces terms]
check "d0 at the first point" [expr {[dict get $pieces d0] == 2}] [dict get $pieces d0]
set backward [lmap a $times_b b $times_a {expr {$b - $a}}]
set pieces [model::pieces outputs $bits $backward]
check "stage terms, rail A late" [near [dict get $pieces terms] [lmap value $expected {expr {-$value}}]] [dict get $pieces terms]

# The input cut has one more point, and its last term is the last inverter's
set pieces [model::pieces inputs $bits [list {*}$forward -3.5]]
check "last inverter's term" [expr {abs([dict get $pieces tail] - 2.0) < 1e-9}] [dict get $pieces tail]

# Missing or garbled races must fail
fails "16 races fail" {model::pieces outputs [lrepeat 16 0] [lrepeat 16 1.0]} "*not 17*"
fails "17 races fail at the input cut" {model::pieces inputs [lrepeat 16 0] [lrepeat 17 1.0]} "*not 18*"
fails "garbled race fails" {model::pieces outputs [lrepeat 16 0] [list 1.0x {*}[lrepeat 16 0]]} "*not a number*"
fails "bit 2 fails" {model::pieces outputs [list 2 {*}[lrepeat 15 0]] [lrepeat 17 0]} "*not 0 or 1*"
fails "an unknown cut fails" {model::pieces middle [lrepeat 16 0] [lrepeat 17 0]} "*no cut*"

# Probe names inside the stages, for a core of stage instances and for a flat extracted one
puts "model: probe names"
set hierarchical [file join $work hierarchical.spice]
set flat [file join $work flat.spice]
set handle [open $hierarchical w]
puts $handle ".subckt elkarb_core xa13 xb13\nxs13 xa13 xb13 c12 n13a n13b vdda vssa elkarb_stage\n.ends elkarb_core"
close $handle
set handle [open $flat w]
puts $handle ".subckt elkarb_core xa13 xb13\nX0 xs13_ya c12 xa13 vssa sg13_lv_nmos w=0.9u l=0.13u\n.ends elkarb_core"
close $handle
check "stage 13 in a core of instances" [expr {[model::inputs $hierarchical 13] eq {xm.xcore.xs13.ya xm.xcore.xs13.yb}}] [model::inputs $hierarchical 13]
check "stage 13 in a flat core" [expr {[model::inputs $flat 13] eq {xm.xcore.xs13_ya xm.xcore.xs13_yb}}] [model::inputs $flat 13]
check "stage 12 outside the core" [expr {[model::inputs $flat 12] eq {xm.xs12.ya xm.xs12.yb}}] [model::inputs $flat 12]
set probes [model::points inputs $flat]
check "input cut from ba and bb to xa and xb" [expr {[llength $probes] == 18 && [lindex $probes 0 1] eq "xm.xlaunch.ba"
    && [lindex $probes end 1] eq "xm.xcore.xa" && [lindex $probes 1 3] eq "rise" && [lindex $probes 0 3] eq "fall"}] $probes
fails "a missing netlist fails" {model::inputs [file join $work none.spice] 14} "*missing*"
fails "stage 17 fails" {model::inputs $flat 17} "*no stage 17*"

# Least squares on small systems
puts "model: least squares"
set solved [model::solve {{2 1} {1 3}} {5 10}]
check "2 by 2 system" [near $solved {1 3}] $solved
lassign [model::regress {{1 1} {1 -1} {1 1} {1 -1}} {5 1 5 1}] coefficients residuals
check "mean and slope of a line" [near $coefficients {3 2}] $coefficients
check "no residual on an exact line" [near $residuals {0 0 0 0}] $residuals
fails "a singular system fails" {model::solve {{1 2} {2 4}} {1 2}} "*unresolved*"
fails "as many runs as unknowns fails" {model::regress {{1 1} {1 -1}} {1 2}} "*2 training runs for 2*"

# Races of a made-up chain at the output cut, built stage by stage: stage k receives the race
# before it, turns it where it crosses, scales it by its gain, and adds its own mean and bit
# terms, a term of the next stage's bit and one of the previous bit times its own
proc sign {bit} { return [expr {$bit ? -1.0 : 1.0}] }
proc chain {word coefficients gains {scale 1.0}} {
    set bits [macro::bits $word]
    set race [expr {0.7 * $scale}]
    set races [list $race]
    for {set k 1} {$k <= 16} {incr k} {
        lassign [lindex $coefficients $k-1] mean gap next previous
        set own [sign [lindex $bits $k-1]]
        set term [expr {$mean + $gap * $own}]
        if {$k < 16} { set term [expr {$term + $next * [sign [lindex $bits $k]]}] }
        if {$k > 1} { set term [expr {$term + $previous * $own * [sign [lindex $bits $k-2]]}] }
        set gain [lindex $gains [expr {$k == 16 ? 2 : $k % 2}]]
        set race [expr {$gain * $own * $race + $scale * $term}]
        lappend races $race
    }
    return $races
}
set coefficients {}
for {set k 1} {$k <= 16} {incr k} {
    lappend coefficients [list [expr {0.3 * $k - 2.0}] [expr {($k % 3 - 1) * 1.5}] [expr {0.4 * ($k % 2)}] [expr {-0.25 * ($k % 4 == 1)}]]
}
set trained {0x1111 0xEEEE 0x4444 0xBBBB 0x6289 0x0F66 0xD43C 0xB9D3 0x3B76 0x961B}
set held {0xAAAA 0x0000 0xFFFF 0x1234 0x7BDE 0x6996}
# Neighbour-bit errors: stage 5's term rises by 0.4 ps where stage 6's bit is high. The output
# cut sees it at stage 5, and the input cut, which looks at stage 4's bit, sees nothing. Bit i of
# pattern j is bit (i mod 3) of j, so every stage meets its two neighbours in all eight states.
puts "model: neighbour-bit errors"
proc neighboured {words size} {
    set runs {}
    foreach word $words {
        set bits [macro::bits $word]
        set terms [lrepeat 16 0.0]
        if {[lindex $bits 5]} { lset terms 4 $size }
        lappend runs [list $bits [dict create d0 0.0 terms $terms tail 0.0]]
    }
    return $runs
}
set patterns {}
for {set j 0} {$j < 8} {incr j} {
    set word 0
    for {set i 0} {$i < 16} {incr i} { set word [expr {$word | ((($j >> ($i % 3)) & 1) << $i)}] }
    lappend patterns $word
}
set errors [model::neighbour outputs [neighboured $patterns 0.4]]
check "output cut, stage 5 only" [near [dict get $errors stages] [list 0 0 0 0 0.4 {*}[lrepeat 11 0]]] [dict get $errors stages]
set errors [model::neighbour outputs [neighboured $patterns 0.8]]
check "twice the change, twice the error" [near [dict get $errors stages] [list 0 0 0 0 0.8 {*}[lrepeat 11 0]]] [dict get $errors stages]
set inputs [model::neighbour inputs [neighboured $patterns 0.4]]
check "input cut sees none of it" [near [dict get $inputs stages] [lrepeat 16 0]] [dict get $inputs stages]
check "root sum of squares" [expr {abs([model::neighbour_total $errors] - 0.8) < 1e-9}] [model::neighbour_total $errors]
check "smaller error chosen, output cut larger" [expr {[model::choose $errors $inputs] eq "inputs"}] [model::choose $errors $inputs]
check "smaller error chosen, input cut larger" [expr {[model::choose $inputs $errors] eq "outputs"}] [model::choose $inputs $errors]
fails "runs with every bit alike fail" {model::neighbour outputs [neighboured {0x0000 0xFFFF} 0.4]} "*no run has bits 0 and 1 at 0 and 1*"
fails "a garbled bit list fails" {model::neighbour outputs [list [list {0 1} [dict create d0 0 terms [lrepeat 16 0]]]]} "*not 16*"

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

# Line levels of a case and the source corners they take
puts "model: line levels"
set levels [model::levels 0x8001 chain 0]
check "c0 and c15 high in chain mode" [expr {[dict get $levels c0] == 1 && [dict get $levels c15] == 1
    && [dict get $levels c1] == 0 && [dict get $levels cal] == 0 && [dict get $levels t3] == 0}] $levels
set levels [model::levels 0x0000 cal -7]
check "code -7 loads rail B in calibration mode" [expr {[dict get $levels cal] == 1 && [dict get $levels t0] == 1
    && [dict get $levels t2] == 1 && [dict get $levels t3] == 0 && [dict get $levels c0] == 0}] $levels
check "21 lines" [expr {[dict size $levels] == 21}] [dict keys $levels]
fails "an unknown mode fails" {model::levels 0 walk 0} "*chain or cal*"
fails "code 8 fails" {model::levels 0 cal 8} "*-7 to 7*"
set high [model::pwl c3 0.2e-9 1 1.08]
check "high line as macro::drive writes it" [expr {$high eq "0 0 2e-10 0 3e-10 1.08"}] $high
set low [model::pwl c3 0.2e-9 0 1.08]
check "low line" [expr {$low eq "0 0 2e-10 0 3e-10 0"}] $low
set chain [model::timing chain]
set cal [model::timing cal]
check "calibration keeps the launch at 1 ns, chain runs launch earlier" [expr {[dict get $cal launch] == 1e-9
    && [dict get $chain launch] < [dict get $cal launch] && [dict get $chain enable] < [dict get $chain launch] - 0.2e-9
    && [dict get $chain setup] < [dict get $chain enable]}] "$chain, $cal"
fails "timing of an unknown mode fails" {model::timing walk} "*chain or cal*"

# Two cases in one session: rails a and b rise 5 ps apart and fall 3 ps apart the other way
# round, then rails c and d rise 4 ps apart and end the run. The second case swaps each pair by alter.
puts "model: two cases in one ngspice session"
proc rail {rise {fall 1}} {
    set points [list 0 0 $rise 0 [expr {$rise + 40e-12}] 1.2]
    if {$fall < 1} { lappend points [expr {$fall - 20e-12}] 1.2 [expr {$fall + 20e-12}] 0 }
    return $points
}
set forward [dict create va [rail 0.300e-9 1.000e-9] vb [rail 0.295e-9 1.003e-9] vc [rail 1.2e-9] vd [rail 1.204e-9]]
set swapped [dict create va [dict get $forward vb] vb [dict get $forward va] vc [dict get $forward vd] vd [dict get $forward vc]]
set probes {{up a b rise} {down a b fall} {last c d rise}}
set cases [list [list forward 0 chain 0 $probes] [list swapped 0 chain 0 $probes]]
proc session {work name cases sources} {
    set deck [list "* model session test" .control]
    foreach rail {a b c d} { lset deck 0 "[lindex $deck 0]\nv$rail $rail 0 pwl(0 0 1 0)" }
    foreach case $cases source $sources {
        lappend deck [model::case [lindex $case 0] $source [lindex $case 4] 0.6 0.2e-9 1.5e-9 1.2]
    }
    lappend deck .endc .end
    set handle [open [file join $work $name.sp] w]
    puts $handle [join $deck \n]
    close $handle
    return [spice::run $work $name.sp]
}
set results [model::results [session $work session $cases [list $forward $swapped]] $cases]
set races [dict get $results forward races]
check "rising edges give -5 ps" [expr {abs([dict get $races up] + 5.0) < 0.05}] $races
check "falling edges give +3 ps, not the rising -5 ps" [expr {abs([dict get $races down] - 3.0) < 0.05}] $races
check "the last pair gives +4 ps" [expr {abs([dict get $races last] - 4.0) < 0.05}] $races
set races [dict get $results swapped races]
check "swapped rails give +5, -3 and -4 ps" [expr {abs([dict get $races up] - 5.0) < 0.05
    && abs([dict get $races down] + 3.0) < 0.05 && abs([dict get $races last] + 4.0) < 0.05}] $races
set stopped [dict get $results swapped stopped]
check "the run stops once c and d have risen" [expr {$stopped > 1.204e-9 && $stopped < 1.3e-9}] $stopped
check "each case counts its own points" [expr {[dict get $results forward points] > 50
    && abs([dict get $results swapped points] - [dict get $results forward points]) < 5}] $results
fails "an unknown edge fails" {model::meas x a b 0.6 cross 0} "*rise or fall*"
fails "a falling last probe fails" {model::case x {} {{down a b fall}} 0.6 0 1e-9 1.2} "*must rise*"
set stuck [dict replace $forward vd [list 0 0 1 0]]
fails "a rail that never rises fails" {session $work stuck [lrange $cases 0 0] [list $stuck]} "*measure*"

# Broken session logs must fail
set text [session $work again $cases [list $forward $swapped]]
fails "a missing case fails" {model::results $text [list {other 0 chain 0 {{up a b rise}}}]} "*no case other*"
fails "a garbled race fails" {model::results [regsub {up_d\s+=\s+\S+} $text {up_d = x}] $cases} "*not a number*"
fails "a case twice fails" {model::results "$text\n$text" $cases} "*twice*"
fails "a log without counts fails" {model::results [regsub -all {Transient timepoints} $text {points}] $cases} "*no value*"

# Nodesets from the node voltages that wrnodev writes
set written "* Intermediate Transient Solution\n* Circuit: * model bench\n.ic v(vdda) = 1.2\n.ic v(xm.xs1.ya) = 3.01762e-07\n"
check "nodesets from node voltages" [expr {[model::nodeset_lines $written] eq ".nodeset v(vdda) = 1.2\n.nodeset v(xm.xs1.ya) = 3.01762e-07"}] \
    [model::nodeset_lines $written]
fails "a garbled node voltage fails" {model::nodeset_lines ".ic v(vdda) = high"} "*unreadable node voltage*"
fails "no node voltage fails" {model::nodeset_lines "* only a comment"} "*no node voltage*"

# Whole deck: the macro once, then one transient per case, stopped on its last probe
puts "model: session deck"
set ::env(SIGNOFF_VDD) 1.2
set header [file join $work header.spice]
set handle [open $header w]
puts $handle ".param vdd=1.2\n.param vddd=1.2"
close $handle
set corner [dict create header $header netlist $flat vdd 1.2 vddd 1.2]
set arbiter {rails xm.xcore.ra xm.xcore.rb rise}
set deck [model::deck $corner [list [list train_0x0001 0x0001 chain 0 [list {o16 xm.xcore.xa xm.xcore.xb rise} $arbiter]] \
    [list cal_7 0x0000 cal 7 [list $arbiter]]]]
set lines [split $deck \n]
check "one netlist and one control section" [expr {[llength [lsearch -all $lines .control]] == 1
    && [llength [lsearch -all -regexp $lines {^xm }]] == 1}] [llength $lines]
set chain_stop [format %.4g [expr {[dict get $chain launch] + [macro::race_window]}]]
check "two transients, each stopped by its race window" \
    [expr {[lsearch -all -inline -glob $lines "tran *"] eq [list "tran 2p $chain_stop 0 10e-12" "tran 2p 2.5e-09 0 10e-12"]}] \
    [lsearch -all -inline -glob $lines "tran *"]
check "every source set in each case" [expr {[llength [lsearch -all -glob $lines "alter *"]] == 46}] \
    [llength [lsearch -all -glob $lines "alter *"]]
set launch [lsearch -all -inline -glob $lines "alter @vsrc_launch*"]
check "each mode launches at its own time" [expr {$launch eq [list \
    "alter @vsrc_launch\[pwl\] = \[ [model::pwl launch [dict get $chain launch] 1 1.2] \]" \
    {alter @vsrc_launch[pwl] = [ 0 0 1e-09 0 1.1e-09 1.2 ]}]}] $launch
set td [lmap line [lsearch -all -inline -glob $lines "meas *"] {regexp -inline {td=\S+} $line}]
set early td=[format %.6g [expr {[dict get $chain launch] - 0.2e-9}]]
check "measures start 0.2 ns before each launch" [expr {$td eq [list $early $early td=8e-10]}] $td
set c0 [lsearch -all -inline -glob $lines "alter @vsrc_c0*"]
check "c0 high in the chain run only" [expr {$c0 eq {{alter @vsrc_c0[pwl] = [ 0 0 2e-10 0 3e-10 1.2 ]} {alter @vsrc_c0[pwl] = [ 0 0 2e-10 0 3e-10 0 ]}}}] $c0
set t3 [lsearch -all -inline -glob $lines "alter @vsrc_t3*"]
check "t3 high at code 7 only" [expr {$t3 eq {{alter @vsrc_t3[pwl] = [ 0 0 2e-10 0 3e-10 0 ]} {alter @vsrc_t3[pwl] = [ 0 0 2e-10 0 3e-10 1.2 ]}}}] $t3
check "each run stops on the arbiter inputs" [expr {[llength [lsearch -all -exact $lines \
    "stop when v(xm.xcore.ra) > 1.08 when v(xm.xcore.rb) > 1.08"]] == 2}] [lsearch -all -inline -glob $lines "stop *"]
check "the calibration run saves its own probes" [expr {[lindex [lsearch -all -inline -glob $lines "save *"] end]
    eq "save v(xm.xcore.ra) v(xm.xcore.rb)"}] [lsearch -all -inline -glob $lines "save *"]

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

# Distribution file of the generated instances: every term at zero unless given {mean sigma}
proc distribution {path {given {}}} {
    set terms [dict create d0 {0 0}]
    foreach bit {0 1} { for {set k 0} {$k < 16} {incr k} { dict set terms delta${bit}_$k {0 0} } }
    dict set terms d_tail {0 0}
    dict set terms d_cal {0 0}
    model::write_terms $path [dict merge $terms $given]
    return $path
}
set zero [distribution [file join $work zero.terms]]

# Races of the model's own form for a list of challenges, from the compiled report
proc modelled {image work name params words} {
    set list [file join $work $name.txt]
    set handle [open $list w]
    foreach word $words { puts $handle [format %04X $word] }
    close $handle
    set path [file join $work $name.params]
    model::write $path [dict merge [dict create d_cal 0 lsb_a 0.4 lsb_b 0.4] $params]
    set text [model::report $image $path [file join $work zero.terms] +challenges=$list +instances=2 +queries=1]
    return [dict get [model::parse $text [llength $words]] races]
}

# The fit of a chain inside the model's class must give back its races at xa and xb exactly,
# on challenges it never saw, and scale with them
puts "model: least-squares fit of a made-up chain"
set gains {0.996 0.993 1.015}
set runs [lmap word $trained {list [macro::bits $word] [chain $word $coefficients $gains]}]
lassign [model::fit outputs $runs] params fitted
set truth [lmap word $held {lindex [chain $word $coefficients $gains] end}]
set races [modelled $image $work held $params $held]
check "fitted model races of unseen challenges" [near $races $truth 2e-3] "$races against $truth"
check "fitted gains" [near [list [dict get $fitted even] [dict get $fitted odd] [dict get $fitted last]] $gains 1e-6] $fitted
set runs [lmap word $trained {list [macro::bits $word] [chain $word $coefficients $gains 2.0]}]
lassign [model::fit outputs $runs] doubled fitted
set races [modelled $image $work doubled $doubled $held]
set twice [lmap word $held {lindex [chain $word $coefficients $gains 2.0] end}]
check "races twice as large fit twice as large" [near $races $twice 4e-3] "$races against $twice"

# Without neighbours or gains each delta is the stage's own term, and a crossing stage turns the sign
set plain [lmap item $coefficients {list [lindex $item 0] [lindex $item 1] 0 0}]
set runs [lmap word $trained {list [macro::bits $word] [chain $word $plain {1 1 1}]}]
lassign [model::fit outputs $runs] params fitted
set low [lmap item $plain {expr {[lindex $item 0] + [lindex $item 1]}}]
set high [lmap item $plain {expr {[lindex $item 0] - [lindex $item 1]}}]
check "delta with the bit low" [near [dict get $params delta0] $low 1e-9] [dict get $params delta0]
check "delta with the bit high" [near [dict get $params delta1] $high 1e-9] [dict get $params delta1]
check "d0 and no last term" [expr {abs([dict get $params d0] - 0.7) < 1e-9 && [dict get $params d_tail] == 0}] $params

# Training that leaves a term unresolved or a race garbled must fail
fails "no run with bit 3 high fails" {model::fit outputs [lmap word {0x0000 0x0001 0x0002 0x0004 0x0010 0x0020 0x0040 0x0080} {
    list [macro::bits $word] [chain $word $coefficients $gains]
}]} "*unresolved*"
fails "one run fails" {model::fit outputs [lrange $runs 0 0]} "*1 training runs*"
fails "a garbled race fails" {model::fit outputs [lreplace $runs 0 0 [list [lindex $runs 0 0] [lreplace [lindex $runs 0 1] 3 3 x]]]} "*not a number*"
fails "races of the wrong cut fail" {model::fit inputs $runs} "*not 18*"

# The race ends at xa and xb: a load on xa alone (2 ps on rail A's last inverter, say) is the
# last term at the input cut, outside every crossing, so the model's race of each unseen
# challenge moves by exactly that much, and the race at the inverter inputs does not
puts "model: a load on xa alone"
proc loaded {word coefficients gains extra} {
    set races [chain $word $coefficients $gains]
    return [list {*}$races [expr {[lindex $races end] + 1.2 + $extra}]]
}
foreach extra {0 2.0} {
    set runs [lmap word $trained {list [macro::bits $word] [loaded $word $coefficients $gains $extra]}]
    lassign [model::fit inputs $runs] params fitted
    dict set moved $extra [modelled $image $work loaded_$extra $params $held]
    dict set tails $extra [dict get $params d_tail]
}
set shift [lmap a [dict get $moved 0] b [dict get $moved 2.0] {expr {$b - $a}}]
check "the load on xa moves every model race by +2 ps" [near $shift [lrepeat [llength $held] 2.0] 2e-3] $shift
check "the last term carries it" [expr {abs([dict get $tails 2.0] - [dict get $tails 0] - 2.0) < 1e-6}] $tails
set truth [lmap word $held {lindex [loaded $word $coefficients $gains 2.0] end}]
check "model races are the races at xa and xb" [near [dict get $moved 2.0] $truth 2e-3] "[dict get $moved 2.0] against $truth"

# Scales of the terms: each stage's gain scales every term before it
puts "model: scales and nominal terms"
set scales [model::scales outputs {odd 1.1 even 1.0 last 1.2}]
check "stage 16 keeps its size, stage 15 takes its gain" [near [lrange $scales 14 16] {1.32 1.2 1.0}] $scales
check "d0 takes every gain" [near [lindex $scales 0] [expr {1.2 * 1.1 ** 8}]] [lindex $scales 0]
set scales [model::scales inputs {odd 1.1 even 1.0 last 1.2 tail 0.9}]
check "at the input cut the last inverter keeps its size" [near [lrange $scales 15 17] {1.08 0.9 1.0}] $scales
fails "a missing gain fails" {model::scales inputs {odd 1 even 1 last 1}} "*no gain for the tail*"
fails "a garbled gain fails" {model::scales outputs {odd 1 even x last 1}} "*not a number*"

# A nominal chain with gains: stage k adds g_k(c) and passes its gain times the race it
# receives. Its terms are g_k scaled by the gains after stage k, and the model's races from them
# give back the chain's own races at 0x0000 and 0xFFFF.
proc nominal_chain {word gains launch own} {
    set race $launch
    set races [list $race]
    set k 1
    foreach bit [macro::bits $word] {
        set gain [dict get $gains [model::group $k]]
        set race [expr {$gain * [sign $bit] * $race + [lindex $own $bit $k-1]}]
        lappend races $race
        incr k
    }
    return $races
}
set chain_gains {odd 1.08 even 1.01 last 1.04}
set low {}
set high {}
for {set k 0} {$k < 16} {incr k} {
    lappend low [expr {0.1 * $k - 0.5}]
    lappend high [expr {0.3 - 0.05 * $k}]
}
set nominal_runs [lmap word {0x0000 0xFFFF} {list [macro::bits $word] [nominal_chain $word $chain_gains 0.4 [list $low $high]]}]
set nominal [model::nominal outputs $nominal_runs $chain_gains]
set scales [model::scales outputs $chain_gains]
check "stage terms with c low are g scaled" [near [dict get $nominal delta0] [lmap g $low s [lrange $scales 1 16] {expr {$g * $s}}]] [dict get $nominal delta0]
check "stage terms with c high are g scaled" [near [dict get $nominal delta1] [lmap g $high s [lrange $scales 1 16] {expr {$g * $s}}]] [dict get $nominal delta1]
check "d0 is the launch scaled" [near [dict get $nominal d0] [expr {0.4 * [lindex $scales 0]}]] [dict get $nominal d0]
set nominal_races [modelled $image $work nominal [dict merge $nominal {d_tail 0}] {0x0000 0xFFFF}]
set truth [lmap run $nominal_runs {lindex $run 1 end}]
check "model races of the nominal terms are the chain's" [near $nominal_races $truth 2e-3] "$nominal_races against $truth"
set swapped [model::nominal outputs [lreverse $nominal_runs] $chain_gains]
check "the order of the runs does not matter" [near [dict get $swapped delta1] [dict get $nominal delta1]] [dict get $swapped delta1]
set extended [lmap run $nominal_runs {list [lindex $run 0] [list {*}[lindex $run 1] [expr {0.95 * [lindex $run 1 end] + 0.7}]]}]
set tailed [model::nominal inputs $extended [dict merge $chain_gains {tail 0.95}]]
check "the last inverter's own term at the input cut" [near [dict get $tailed d_tail] 0.7] [dict get $tailed d_tail]
fails "runs at one level fail" {model::nominal outputs [lrange $nominal_runs 0 0] $chain_gains} "*no nominal run has stage 1's bit at 1*"
fails "no runs fail" {model::nominal outputs {} $chain_gains} "*no nominal runs*"
fails "a garbled nominal race fails" {model::nominal outputs [list [list [lindex $nominal_runs 0 0] [lreplace [lindex $nominal_runs 0 1] 4 4 x]]] $chain_gains} "*not a number*"
fails "too few races fail" {model::nominal inputs $nominal_runs [dict merge $chain_gains {tail 1}]} "*not 18*"

# Stage sigmas: a sample whose stages differ from the nominal ones by scale times +-1 ps on the
# rising-input stages and +-2 ps on the falling-input ones with c low, and by twice that with
# c high, each group then moved by a common 3 ps that the mean removal takes out
set sample [dict create]
foreach bit {0 1} {
    set values {}
    for {set k 1} {$k <= 16} {incr k} {
        set size [expr {([model::edge [expr {$k - 1}]] eq "rise" ? 1.0 : 2.0) * ($bit ? 2 : 1)}]
        set step [expr {(($k - 1) / 2) % 2 ? -$size : $size}]
        lappend values [expr {[lindex [dict get $nominal delta$bit] $k-1] + [lindex $scales $k] * ($step + 3.0)}]
    }
    dict set sample delta$bit $values
}
set stages [model::stage_sigmas outputs $sample $nominal $chain_gains]
set unit [expr {sqrt(8.0 / 7.0)}]
check "c low, rising input" [near [dict get $stages {0 rise}] $unit] $stages
check "c low, falling input" [near [dict get $stages {0 fall}] [expr {2 * $unit}]] $stages
check "c high, rising input" [near [dict get $stages {1 rise}] [expr {2 * $unit}]] $stages
check "c high, falling input" [near [dict get $stages {1 fall}] [expr {4 * $unit}]] $stages
fails "a garbled stage term fails" {model::stage_sigmas outputs [dict replace $sample delta0 [lreplace [dict get $sample delta0] 0 0 nan]] $nominal $chain_gains} "*not a number*"

# Sigma table of one corner, and the distribution drawn from it
puts "model: sigma table and distribution"
proc table {name text} {
    global work
    set path [file join $work $name.sigmas]
    set handle [open $path w]
    puts $handle $text
    close $handle
    return $path
}
set good "# corner term sigma_ps samples\ntt d0_outputs 1.5 6\ntt d0_inputs 1.7 6\ntt d_tail 0.8 6\ntt d_cal 0.3 6"
append good "\nss_cold d0_outputs 2.5 6\nss_cold d0_inputs 2.7 6\nss_cold d_tail 1.1 6\nss_cold d_cal 0.6 6"
set read [model::sigma_table [table good $good] ss_cold]
check "the corner's own rows" [expr {$read eq {d0_outputs {2.5 6} d0_inputs {2.7 6} d_tail {1.1 6} d_cal {0.6 6}}}] $read
fails "a missing table fails" {model::sigma_table [file join $work none.sigmas] tt} "*missing*"
fails "a corner without rows fails" {model::sigma_table [table good $good] ff_hot} "*no sigma of d0_outputs at ff_hot*"
fails "a missing term fails" {model::sigma_table [table short [string map {"tt d_tail 0.8 6\n" ""} $good]] tt} "*no sigma of d_tail at tt*"
fails "a garbled sigma fails" {model::sigma_table [table garbled [string map {"tt d_tail 0.8" "tt d_tail 0.8x"} $good]] tt} "*not a number*"
fails "a negative sigma fails" {model::sigma_table [table negative [string map {"tt d_tail 0.8" "tt d_tail -0.8"} $good]] tt} "*not a number of at least 0*"
fails "a row twice fails" {model::sigma_table [table twice "$good\ntt d_cal 0.3 6"] tt} "*twice*"
fails "an unknown term fails" {model::sigma_table [table unknown "$good\ntt stage 0.3 6"] tt} "*unknown term*"
fails "a short row fails" {model::sigma_table [table row "$good\ntt d_cal 0.3"] tt} "*unreadable line*"
fails "one sample fails" {model::sigma_table [table one [string map {"tt d_cal 0.3 6" "tt d_cal 0.3 1"} $good]] tt} "*not 2 or more*"
set table [model::sigma_table [table good $good] tt]
set terms [model::distribution outputs $nominal 0.25 $stages $table $chain_gains]
check "d0 from the nominal netlist, the output cut's sigma scaled by the gains" \
    [near [dict get $terms d0] [list [dict get $nominal d0] [expr {1.5 * [lindex $scales 0]}]]] [dict get $terms d0]
check "stage 2 with c high: nominal mean, its edge's sigma scaled" \
    [near [dict get $terms delta1_1] [list [lindex [dict get $nominal delta1] 1] [expr {4 * $unit * [lindex $scales 2]}]]] [dict get $terms delta1_1]
check "stage 1 with c low: the rising-input sigma" \
    [near [dict get $terms delta0_0] [list [lindex [dict get $nominal delta0] 0] [expr {$unit * [lindex $scales 1]}]]] [dict get $terms delta0_0]
check "no last inverter at the stage outputs" [near [dict get $terms d_tail] {0 0}] [dict get $terms d_tail]
check "d_cal from the nominal netlist and the table" [near [dict get $terms d_cal] {0.25 0.3}] [dict get $terms d_cal]
check "35 terms" [expr {[dict size $terms] == 35}] [dict keys $terms]
set terms [model::distribution inputs $tailed 0.25 $stages $table [dict merge $chain_gains {tail 0.95}]]
check "the last inverter at the input cut" [near [dict get $terms d_tail] {0.7 0.8}] [dict get $terms d_tail]
check "and the input cut's d0 sigma" [near [lindex [dict get $terms d0] 1] [expr {1.7 * [lindex [model::scales inputs [dict merge $chain_gains {tail 0.95}]] 0]}]] [dict get $terms d0]

# Known races: delta0_k = k and d0 = 100 give 220 with every bit low, 20 with c0 high
puts "model: races of the report"
set ramp [dict create d0 100 lsb_a 0.4 lsb_b 0.4]
for {set k 0} {$k < 16} {incr k} { dict set ramp delta0_$k $k; dict set ramp delta1_$k 0 }
set text [model::report $image [parameters [file join $work ramp.params] $ramp] $zero +challenges=$fixed +instances=10 +queries=10]
set report [model::parse $text 2]
check "races of 0x0000 and 0x0001" [near [dict get $report races] {220 20} 1e-3] [dict get $report races]

# Statistics: every stage difference drawn with a 5 ps sigma and no mean gives a spread of
# 20 ps. Noise at a tenth of the spread flips about atan(0.1)/pi of the bits, a 5% drift about
# atan(0.05)/pi, and a calmux difference of one spread moves uniformity to about 84%.
puts "model: statistics of 200 instances over 200 challenges"
set options {+instances=200 +queries=200}
set spreading [dict create]
foreach bit {0 1} { for {set k 0} {$k < 16} {incr k} { dict set spreading delta${bit}_$k {0 5} } }
set spread_terms [distribution [file join $work spread.terms] $spreading]
set base_params [parameters [file join $work base.params] $base]
set report [model::parse [model::report $image $base_params $spread_terms {*}$options] 0]
set uniformity [dict get $report uniformity_pct]
set ber [dict get $report ber_pct]
set drift [dict get $report drift_flips_pct]
set spread [dict get $report spread_ps]
check "uniformity near 50%" [expr {$uniformity > 45 && $uniformity < 55}] "$uniformity %"
check "bit error rate near 3.2%" [expr {$ber > 2.5 && $ber < 3.9}] "$ber %"
check "drift flips near 1.6%" [expr {$drift > 1.1 && $drift < 2.1}] "$drift %"
check "spread near 4 stage sigmas" [expr {$spread > 18.5 && $spread < 21.5}] "$spread ps"
set ahead [distribution [file join $work ahead.terms] [dict merge $spreading [dict create d_cal [list $spread 0]]]]
set report [model::parse [model::report $image $base_params $ahead {*}$options] 0]
set uniformity [dict get $report uniformity_pct]
check "calmux difference of +1 spread gives about 84%" [expr {$uniformity > 78 && $uniformity < 90}] "$uniformity %"
set behind [distribution [file join $work behind.terms] [dict merge $spreading [dict create d_cal [list [expr {-$spread}] 0]]]]
set report [model::parse [model::report $image $base_params $behind {*}$options] 0]
set uniformity [dict get $report uniformity_pct]
check "calmux difference of -1 spread gives about 16%" [expr {$uniformity > 10 && $uniformity < 22}] "$uniformity %"

# Each term draws with its own sigma: 20 ps on d0 or on the last inverter alone spreads the
# race by 20 ps, on one stage's c-high difference by 20/sqrt(2) ps (half the challenges), and
# on d_cal not at all, though it then sets each instance's every bit. Over 300 instances a
# spread carries about 4% of sampling error, and 12% still tells a factor of sqrt(2).
puts "model: one term's sigma at a time, 300 instances over 100 challenges"
foreach {term spread_ps} {d0 20.0 d_tail 20.0 delta1_5 14.14 d_cal 0.0} {
    set alone [distribution [file join $work alone_$term.terms] [dict create $term {0 20}]]
    set report [model::parse [model::report $image $base_params $alone +instances=300 +queries=100] 0]
    set spread [dict get $report spread_ps]
    check "20 ps on $term alone gives a spread of $spread_ps ps" [expr {abs($spread - $spread_ps) < 0.12 * $spread_ps + 0.01}] "$spread ps"
}
set sigma [dict get $report uniformity_sigma_pct]
check "d_cal drawn alone gives every instance all ones or all zeros" [expr {$sigma > 45}] "$sigma %"

# The generator: with no shared offset, 1,000 instances over 1,000 challenges alias within
# about 5 points of 50% at worst (3.3 binomial sigmas of 1.6 points), and near 50% on average
puts "model: bit-aliasing of 1,000 instances over 1,000 challenges"
set large [list +instances=1000 +queries=1000 +challenges=$fixed]
set report [model::parse [model::report $image $base_params $spread_terms {*}$large] 2]
set mean [dict get $report aliasing_mean_pct]
set worst [dict get $report aliasing_worst_pct]
check "no shared offset: mean aliasing within 1 point of 50%" [expr {abs($mean - 50) < 1}] "$mean %"
check "no shared offset: worst aliasing within 7 points of 50%" [expr {$worst < 7}] "$worst %"

# A d0 mean of one total sigma (20 ps) is shared with the sign of s_0: the challenges with an
# even number of ones (0x0000) alias at Phi(1) = 84.13%, the others (0x0001) at 15.87%. One
# challenge over 1,000 instances carries a binomial sigma of 1.2 points, and the residual trim
# offset (0.2 ps at most) moves it by 0.2 points, so the tolerance is 5 points, which still
# tells Phi(1) from Phi(2) or Phi(1/2) by 13 points.
proc phi {x} {
    set t [expr {1.0 / (1.0 + 0.2316419 * abs($x))}]
    set tail [expr {exp(-$x * $x / 2.0) / sqrt(2 * acos(-1)) * $t * (0.319381530 + $t * (-0.356563782
        + $t * (1.781477937 + $t * (-1.821255978 + $t * 1.330274429))))}]
    return [expr {$x >= 0 ? 1 - $tail : $tail}]
}
check "Phi(1) and Phi(-1)" [expr {abs([phi 1] - 0.841345) < 1e-5 && abs([phi -1] - 0.158655) < 1e-5}] "[phi 1] [phi -1]"
set fixed_only [list +instances=1000 +queries=1 +challenges=$fixed]
set shared [distribution [file join $work shared.terms] [dict merge $spreading [dict create d0 {20 0}]]]
set report [model::parse [model::report $image $base_params $shared {*}$fixed_only] 2]
lassign [dict get $report aliasing] even odd
check "d0 of +1 sigma at 0x0000 aliases at Phi(1)" [expr {abs($even - 100 * [phi 1]) < 5}] "$even %"
check "and at 0x0001, with s_0 turned, at Phi(-1)" [expr {abs($odd - 100 * [phi -1]) < 5}] "$odd %"

# A d_cal mean of one total sigma either way moves every challenge alike, so the worst is found
# above 50% and below it. Over 500 instances one challenge carries a binomial sigma of 1.6
# points, so the worst of 50 lies about 2 sigmas beyond 34.1 points.
foreach {shift want} {20 1 -20 -1} {
    set moved [distribution [file join $work moved$shift.terms] [dict merge $spreading [dict create d_cal [list $shift 0]]]]
    set report [model::parse [model::report $image $base_params $moved +instances=500 +queries=50] 0]
    set mean [dict get $report aliasing_mean_pct]
    set worst [dict get $report aliasing_worst_pct]
    check "d_cal of $shift ps: mean aliasing at Phi($want)" [expr {abs($mean - 100 * [phi $want]) < 1}] "$mean %"
    check "d_cal of $shift ps: worst aliasing 34 to 41 points from 50%" [expr {$worst > 34 && $worst < 41}] "$worst %"
}

# Missing or garbled report input must fail
puts "model: broken inputs"
fails "missing parameter file fails" {model::report $image [file join $work none.params] $zero} "*vvp failed*"
set handle [open [file join $work garbled.params] w]
puts $handle "d0 0\nlsb_a 0.4\nlsb_b 0.4\ndelta9 1"
close $handle
fails "unknown parameter fails" {model::report $image [file join $work garbled.params] $zero} "*vvp failed*"

# Missing or garbled distributions must fail
proc garbled {name edit} {
    global work
    set text [spice::slurp [file join $work zero.terms]]
    set path [file join $work $name.terms]
    set handle [open $path w]
    puts $handle [uplevel 1 [list apply [list text $edit] $text]]
    close $handle
    return $path
}
fails "no distribution file fails" {exec vvp -n $image +params=$base_params 2>@1} "*FAILED no +terms*"
fails "a missing distribution file fails" {model::report $image $base_params [file join $work none.terms]} "*FAILED cannot open*"
foreach {name edit pattern} {
    missing {regsub {delta1_7 [^\n]*\n} $text {}} "*holds 34 of the 35*"
    twice {string cat $text "d0 0 0\n"} "*d0 appears twice*"
    unknown {string map {delta1_7 delta2_7} $text} "*unknown term delta2_7*"
    beyond {string map {delta1_7 delta1_16} $text} "*unknown term delta1_16*"
    padded {string map {delta1_7 delta1_07} $text} "*unknown term delta1_07*"
    garbled {regsub {d_cal \S+ \S+} $text {d_cal 0 x}} "*unreadable line*"
    short {regsub {d_cal \S+ \S+} $text {d_cal 0}} "*unreadable line*"
    negative {regsub {d0 \S+ \S+} $text {d0 0 -1}} "*term d0*sigma*"
} {
    fails "a distribution with a $name term fails" [list model::report $image $base_params [garbled $name $edit]] $pattern
}
fails "a negative sigma is not written" {model::write_terms [file join $work bad.terms] {d0 {0 -1}}} "*sigma of d0*"
fails "a garbled mean is not written" {model::write_terms [file join $work bad.terms] {d0 {x 1}}} "*not a number*"
fails "report without a figure fails" {model::parse "uniformity_pct = 50" 0} "*no *"
fails "report with a garbled figure fails" {model::parse [string map {"ber_pct = " "ber_pct = x"} $text] 2} "*not a number*"
fails "report without a fixed race fails" {model::parse $text 3} "*challenge 2*"
fails "a failure line fails" {model::parse "model: FAILED cannot open x" 0} "*FAILED*"

check::summary
