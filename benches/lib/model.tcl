# Parameters of the real-number model from the macro

namespace eval model {
    variable step 10e-12
    variable root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
    variable figures {instances queries delta0_mean_ps delta0_sigma_ps delta1_mean_ps delta1_sigma_ps
        lsb_ps spread_ps uniformity_pct uniformity_sigma_pct aliasing_mean_pct aliasing_worst_pct
        noise_ratio noise_ps ber_pct drift_ratio drift_flips_pct}
}

# Rail nets at the outputs of stage k, with the launch driver as stage 0
proc model::rails {k} {
    if {![string is integer -strict $k] || $k < 0 || $k > 16} { error "model: no stage $k" }
    if {$k == 0} { return {xm.la xm.lb} }
    if {$k < 12} { return [list xm.n${k}a xm.n${k}b] }
    if {$k == 12} { return {xm.xa13 xm.xb13} }
    if {$k < 16} { return [list xm.xcore.n${k}a xm.xcore.n${k}b] }
    return {xm.xcore.xa xm.xcore.xb}
}

# Whether the netlist holds the core flat, as its extraction does, rather than as stage instances
proc model::flat_core {netlist} {
    set inside 0
    foreach line [split [spice::slurp $netlist] \n] {
        if {[regexp -nocase {^\s*\.subckt\s+elkarb_core\s} $line]} { set inside 1; continue }
        if {!$inside} { continue }
        if {[regexp -nocase {^\s*\.ends} $line]} { return 1 }
        if {[regexp -nocase {^\s*x.*\melkarb_stage\s*$} $line]} { return 0 }
    }
    return 0
}

# Inverter inputs of stage k (its gate outputs ya and yb), as the netlist names them. Stages 13 to
# 16 sit in the core, whose extraction names their nets xs13_ya and so on.
proc model::inputs {netlist k} {
    if {![string is integer -strict $k] || $k < 1 || $k > 16} { error "model: no stage $k" }
    if {$k <= 12} { return [list xm.xs$k.ya xm.xs$k.yb] }
    if {[model::flat_core $netlist]} { return [list xm.xcore.xs${k}_ya xm.xcore.xs${k}_yb] }
    return [list xm.xcore.xs$k.ya xm.xcore.xs$k.yb]
}

# Racing edge at the outputs of stage k: the launch rises and every stage inverts
proc model::edge {k} {
    return [expr {$k % 2 ? "fall" : "rise"}]
}

# One measure of t_B - t_A between the racing edges of a rail pair after td, as a control command
proc model::meas {tag neta netb threshold edge td} {
    if {$edge ni {rise fall}} { error "model: edge must be rise or fall, not '$edge'" }
    return "meas tran ${tag}_d trig v($neta) val=$threshold $edge=1 td=$td targ v($netb) val=$threshold $edge=1 td=$td"
}

# Probes of the points where the model's terms meet, for one cut. Both cuts start at the inputs of
# the launch driver's rail inverters (ba, bb), so that d0 carries no challenge bit, and both end at
# xa and xb. The output cut takes stage outputs, so each term is a stage's gates and inverter.
# The input cut takes the inverter inputs, so each term is the previous inverter and the stage's
# gates, and stage 16's inverter is a last term of its own.
proc model::points {cut netlist} {
    set probes [list {b0 xm.xlaunch.ba xm.xlaunch.bb fall}]
    switch -- $cut {
        outputs {
            for {set k 1} {$k <= 16} {incr k} {
                lappend probes [list o$k {*}[model::rails $k] [model::edge $k]]
            }
        }
        inputs {
            for {set k 1} {$k <= 16} {incr k} {
                lappend probes [list y$k {*}[model::inputs $netlist $k] [model::edge [expr {$k - 1}]]]
            }
            lappend probes [list o16 {*}[model::rails 16] [model::edge 16]]
        }
        default { error "model: no cut '$cut', only outputs or inputs" }
    }
    return $probes
}

# Levels of the mode, trim and challenge lines in one case
proc model::levels {challenge mode code} {
    if {$mode ni {chain cal}} { error "model: mode must be chain or cal, not '$mode'" }
    set levels [dict merge [dict create cal [expr {$mode eq "cal"}]] [trim::bits $code]]
    foreach bit [macro::bits $challenge] line [lsearch -all -inline -regexp $macro::pins {^c[0-9]+$}] {
        dict set levels $line $bit
    }
    return $levels
}

# Times at which the lines take their levels, en rises and the launch rises in one mode.
# Calibration runs keep a 1 ns settle, because their skew at code 7 moved by 0.014 ps at ss_cold
# with the launch at 0.8 ns, while chain races moved by at most 0.002 ps with it at 0.6 ns.
proc model::timing {mode} {
    switch -- $mode {
        chain { return {setup 0.2e-9 enable 0.3e-9 launch 0.6e-9} }
        cal { return {setup 0.2e-9 enable 0.5e-9 launch 1.0e-9} }
        default { error "model: mode must be chain or cal, not '$mode'" }
    }
}

# Corners of a line source that steps to its level at time, as macro::drive writes them, with
# the supply as a number
proc model::pwl {line time level vddd} {
    if {![regexp {pwl\(([^)]*)\)} [macro::drive $line [list 0 0 $time $level]] -> points]} {
        error "model: no PWL source for $line"
    }
    return [string map [list "{vddd}" $vddd] $points]
}

# Control lines of one case. Each source is altered to the case's levels and times. The
# transient stops at the first point where both rails of the last probe are above 90% of the
# supply, or at stop. That probe must rise, because the stop takes no time condition (ngspice
# turns one into a breakpoint of the first run), and rails that start high would end the run
# at once.
proc model::case {name sources probes threshold td stop vdd} {
    variable step
    set lines [list "echo model case $name"]
    dict for {source points} $sources {
        lappend lines "alter @$source\[pwl\] = \[ [join $points] \]"
    }
    set saved {}
    foreach probe $probes {
        lassign $probe tag neta netb edge
        lappend saved v($neta) v($netb)
    }
    lappend lines "save [join [lsort -unique $saved]]"
    lassign [lindex $probes end] tag neta netb edge
    if {$edge ne "rise"} { error "model: the last probe of $name must rise, not $edge" }
    set level [format %.6g [expr {0.9 * $vdd}]]
    # ngspice 45 reports the stop as "Too many iterations without convergence" on this macro,
    # and keeps every point up to it
    lappend lines "stop when v($neta) > $level when v($netb) > $level"
    lappend lines "tran 2p [format %.4g $stop] 0 $step"
    lappend lines "let stopped = time\[length(time) - 1\]" "print stopped"
    foreach probe $probes {
        lassign $probe tag neta netb edge
        lappend lines [model::meas $tag $neta $netb $threshold $edge $td]
    }
    lappend lines "rusage trantime tranpoints" "delete all" "destroy all"
    return [join $lines \n]
}

# The macro with every line low, which is the operating point of every case
proc model::rest {corner title} {
    set deck [list [macro::head $title [dict get $corner header] [dict get $corner netlist]] [macro::instance]]
    foreach line [list {*}[dict keys [model::levels 0 chain 0]] en launch] { lappend deck [macro::tie $line 0] }
    return $deck
}

# Node voltages of the operating point, as .nodeset lines. The direct Newton solve fails on the
# macro after its 100 iterations, so this one operating point goes straight to gmin stepping,
# and every case of the session then starts from its node voltages and converges in a few.
proc model::nodesets {corner dir {name operating_point}} {
    set path [file join [file normalize $dir] $name.txt]
    set deck [model::rest $corner "model bench, operating point"]
    lappend deck .control "option noopiter" op "wrnodev $path" .endc
    macro::simulate $dir $name [join $deck \n]
    return [model::nodeset_lines [spice::slurp $path]]
}

# .nodeset lines from the .ic lines that ngspice's wrnodev writes
proc model::nodeset_lines {text} {
    set lines {}
    foreach line [split $text \n] {
        if {[regexp {^\*} $line] || [string trim $line] eq ""} { continue }
        if {![regexp {^\.ic v\(([^)]+)\) = (\S+)$} $line -> node value] || ![string is double -strict $value]} {
            error "model: unreadable node voltage '$line'"
        }
        lappend lines ".nodeset v($node) = $value"
    }
    if {![llength $lines]} { error "model: no node voltage in the operating point" }
    return [join $lines \n]
}

# One ngspice session of every case, each {name challenge mode code probes}. The macro is placed
# once, so every case shares one parse and one mismatch draw. The operating point is found with
# every line low, because it fails at ss_cold with every challenge bit high, from the nodesets
# that model::nodesets gives. c, cal and t then take their levels, en rises and the launch
# follows. Each probe is {tag rail_a rail_b edge}, and the last probe of a case crosses last.
proc model::deck {corner cases {nodesets {}}} {
    set vddd [dict get $corner vddd]
    set deck [model::rest $corner "model bench"]
    if {$nodesets ne ""} { lappend deck $nodesets }
    lappend deck .control
    set threshold [expr {[dict get $corner vdd] / 2}]
    foreach case $cases {
        lassign $case name challenge mode code probes
        set timing [model::timing $mode]
        set sources [dict create]
        dict for {line level} [model::levels $challenge $mode $code] {
            dict set sources vsrc_$line [model::pwl $line [dict get $timing setup] $level $vddd]
        }
        set launch [dict get $timing launch]
        dict set sources vsrc_en [model::pwl en [dict get $timing enable] 1 $vddd]
        dict set sources vsrc_launch [model::pwl launch $launch 1 $vddd]
        set td [format %.6g [expr {$launch - 0.2e-9}]]
        set stop [expr {$launch + ($mode eq "cal" ? 1.5e-9 : [macro::race_window])}]
        lappend deck [model::case $name $sources $probes $threshold $td $stop [dict get $corner vdd]]
    }
    lappend deck .endc
    return [join $deck \n]
}

# Races in ps by probe tag, the stop time, the time points and the transient seconds of each
# case from the session log, by case name
proc model::results {text cases} {
    set blocks [dict create]
    set name ""
    foreach line [split $text \n] {
        if {[regexp {^model case (\S+)\s*$} $line -> name]} {
            if {[dict exists $blocks $name]} { error "model: case $name appears twice in the log" }
            dict set blocks $name ""
            continue
        }
        if {$name ne ""} { dict append blocks $name $line\n }
    }
    set results [dict create]
    set points 0
    set seconds 0.0
    foreach case $cases {
        lassign $case name challenge mode code probes
        if {![dict exists $blocks $name]} { error "model: no case $name in the log" }
        set block [dict get $blocks $name]
        set races [dict create]
        foreach probe $probes {
            set tag [lindex $probe 0]
            dict set races $tag [race::ps $block $tag]
        }
        set total [spice::value $block "transient timepoints"]
        set time [spice::value $block "transient analysis time"]
        dict set results $name [dict create races $races stopped [spice::value $block stopped] \
            points [expr {$total - $points}] seconds [expr {$time - $seconds}]]
        set points $total
        set seconds $time
    }
    return $results
}

# Check a list of numbers of a given length
proc model::numbers {name values length} {
    if {[llength $values] != $length} { error "model: $name has [llength $values] values, not $length" }
    foreach value $values {
        if {![string is double -strict $value] || [regexp -nocase {nan|inf} $value]} {
            error "model: $name holds '$value', not a number"
        }
    }
}

# Terms of one run at a cut, from its challenge bits (c0 first) and its races at the cut's
# points in order. A crossing stage turns the race it receives, so its term is the race after
# it plus the race before. Returns d0, the 16 stage terms and, at the input cut, the last
# inverter's term.
proc model::pieces {cut bits races} {
    switch -- $cut {
        outputs { set count 17 }
        inputs { set count 18 }
        default { error "model: no cut '$cut', only outputs or inputs" }
    }
    model::numbers bits $bits 16
    model::numbers races $races $count
    set terms {}
    foreach bit $bits before [lrange $races 0 15] after [lrange $races 1 16] {
        if {$bit ni {0 1}} { error "model: challenge bit '$bit' is not 0 or 1" }
        lappend terms [expr {$bit ? $after + $before : $after - $before}]
    }
    set result [dict create d0 [lindex $races 0] terms $terms]
    if {$cut eq "inputs"} { dict set result tail [expr {[lindex $races 17] - [lindex $races 16]}] }
    return $result
}

# Mean of a list
proc model::mean {values} {
    return [expr {[tcl::mathop::+ {*}$values] / double([llength $values])}]
}

# Solve a small linear system by Gaussian elimination with partial pivoting
proc model::solve {matrix vector} {
    set size [llength $vector]
    set scale 0.0
    foreach row $matrix { foreach value $row { set scale [expr {max($scale, abs($value))}] } }
    for {set i 0} {$i < $size} {incr i} {
        lset matrix $i [lmap value [list {*}[lindex $matrix $i] [lindex $vector $i]] {expr {double($value)}}]
    }
    for {set col 0} {$col < $size} {incr col} {
        set best $col
        for {set row $col} {$row < $size} {incr row} {
            if {abs([lindex $matrix $row $col]) > abs([lindex $matrix $best $col])} { set best $row }
        }
        if {abs([lindex $matrix $best $col]) <= 1e-9 * $scale} { error "model: the training runs leave a term unresolved" }
        set swap [lindex $matrix $col]
        lset matrix $col [lindex $matrix $best]
        lset matrix $best $swap
        set pivot [lindex $matrix $col $col]
        for {set row 0} {$row < $size} {incr row} {
            if {$row == $col} { continue }
            set factor [expr {[lindex $matrix $row $col] / $pivot}]
            if {$factor == 0} { continue }
            set updated {}
            foreach value [lindex $matrix $row] top [lindex $matrix $col] {
                lappend updated [expr {$value - $factor * $top}]
            }
            lset matrix $row $updated
        }
    }
    set result {}
    for {set i 0} {$i < $size} {incr i} {
        lappend result [expr {[lindex $matrix $i end] / [lindex $matrix $i $i]}]
    }
    return $result
}

# Least-squares coefficients of values on rows of regressors, and the residuals
proc model::regress {rows values} {
    set width [llength [lindex $rows 0]]
    if {[llength $rows] <= $width} { error "model: [llength $rows] training runs for $width unknowns" }
    set normal {}
    set right {}
    for {set i 0} {$i < $width} {incr i} {
        set line {}
        for {set j 0} {$j < $width} {incr j} {
            lappend line [tcl::mathop::+ 0.0 {*}[lmap row $rows {expr {[lindex $row $i] * [lindex $row $j]}}]]
        }
        lappend normal $line
        lappend right [tcl::mathop::+ 0.0 {*}[lmap row $rows value $values {expr {[lindex $row $i] * $value}}]]
    }
    set coefficients [model::solve $normal $right]
    set residuals [lmap row $rows value $values {
        expr {$value - [tcl::mathop::+ 0.0 {*}[lmap x $row c $coefficients {expr {$x * $c}}]]}
    }]
    return [list $coefficients $residuals]
}

# Regressors of stage k's term (1 to 16) in one run, each {value product}: the term's own mean
# and bit, the next stage's bit, whose gates load the outputs, and the previous stage's bit
# times its own, through the slope that the previous gates give. product is the index m of the
# sign product s_m that the regressor gives the race once the term takes its own sign s_k.
proc model::regressors {bits k} {
    set own [expr {[lindex $bits $k-1] ? -1.0 : 1.0}]
    set result [list [list 1.0 $k] [list $own [expr {$k - 1}]]]
    if {$k < 16} { lappend result [list [expr {[lindex $bits $k] ? -1.0 : 1.0}] [expr {$k + 1}]] }
    if {$k > 1} { lappend result [list [expr {$own * ([lindex $bits $k-2] ? -1.0 : 1.0)}] [expr {$k - 2}]] }
    return $result
}

# Gain group of a term: the race a stage receives comes out scaled by a gain near 1, alike for
# stages of one edge, and different for stage 16, which drives the calmux, and the last inverter
proc model::group {k} {
    if {$k == 17} { return tail }
    if {$k == 16} { return last }
    return [expr {$k % 2 ? "odd" : "even"}]
}

# Least-squares fit of the model over training runs, each {bits races} with the races at the
# cut's points in order. Each term is fitted on its regressors and on the race it receives,
# whose gain is shared within a group. Unrolled, the gains scale each term by those of the
# stages after it, and the regressors of a neighbour's bit move into that neighbour's own term,
# so the fit ends in the model's own form: d0, delta_k for each bit and d_tail.
proc model::fit {cut runs} {
    switch -- $cut {
        outputs { set count 17; set last 16 }
        inputs { set count 18; set last 17 }
        default { error "model: no cut '$cut', only outputs or inputs" }
    }
    if {[llength $runs] < 2} { error "model: [llength $runs] training runs" }
    foreach run $runs {
        lassign $run bits races
        model::numbers bits $bits 16
        foreach bit $bits { if {$bit ni {0 1}} { error "model: challenge bit '$bit' is not 0 or 1" } }
        model::numbers races $races $count
    }

    # Regress each term and the race it receives
    set sums [dict create]
    for {set k 1} {$k <= $last} {incr k} {
        set rows {}
        set terms {}
        set received {}
        foreach run $runs {
            lassign $run bits races
            if {$k <= 16} {
                set regressors [model::regressors $bits $k]
                set sign [expr {[lindex $bits $k-1] ? -1.0 : 1.0}]
            } else {
                set regressors [list [list 1.0 16] [list [expr {[lindex $bits 15] ? -1.0 : 1.0}] 15]]
                set sign 1.0
            }
            lappend rows [lmap item $regressors {lindex $item 0}]
            lappend terms [expr {[lindex $races $k] - $sign * [lindex $races $k-1]}]
            lappend received [expr {$sign * [lindex $races $k-1]}]
        }
        set products($k) [lmap item $regressors {lindex $item 1}]
        lassign [model::regress $rows $terms] own($k) left
        lassign [model::regress $rows $received] through($k) spare
        set group [model::group $k]
        if {![dict exists $sums $group]} { dict set sums $group {cross 0.0 square 0.0} }
        dict set sums $group cross [expr {[dict get $sums $group cross] + [tcl::mathop::+ 0.0 {*}[lmap a $left b $spare {expr {$a * $b}}]]}]
        dict set sums $group square [expr {[dict get $sums $group square] + [tcl::mathop::+ 0.0 {*}[lmap b $spare {expr {$b * $b}}]]}]
    }

    # Gain of each group, then each term's coefficients without the received race
    set gains [dict create]
    dict for {group sum} $sums {
        if {[dict get $sum square] <= 1e-12} { error "model: the training runs give no spread of races into the $group stages" }
        dict set gains $group [expr {1.0 + [dict get $sum cross] / [dict get $sum square]}]
    }
    set scales [model::scales $cut $gains]

    # Fold every coefficient into d0, delta_k and d_tail
    set mean [lrepeat 17 0.0]
    set gap [lrepeat 17 0.0]
    lset mean 0 [expr {[lindex $scales 0] * [model::mean [lmap run $runs {lindex $run 1 0}]]}]
    set tail 0.0
    for {set k 1} {$k <= $last} {incr k} {
        set kappa [expr {[dict get $gains [model::group $k]] - 1.0}]
        foreach value $own($k) slope $through($k) product $products($k) {
            set weight [expr {[lindex $scales $k] * ($value - $kappa * $slope)}]
            if {$k == 17} {
                if {$product == 16} { set tail $weight } else { lset gap 16 [expr {[lindex $gap 16] + $weight}] }
            } elseif {$product == $k - 1} {
                lset gap $k [expr {[lindex $gap $k] + $weight}]
            } else {
                lset mean $product [expr {[lindex $mean $product] + $weight}]
            }
        }
    }
    set params [dict create d0 [lindex $mean 0] \
        delta0 [lmap a [lrange $mean 1 16] b [lrange $gap 1 16] {expr {$a + $b}}] \
        delta1 [lmap a [lrange $mean 1 16] b [lrange $gap 1 16] {expr {$a - $b}}] d_tail $tail]
    return [list $params $gains]
}

# Factor by which the gains of the stages after it scale each term at a cut, d0 first. The last
# term (stage 16 at the output cut, the last inverter at the input cut) keeps its own size.
proc model::scales {cut gains} {
    switch -- $cut {
        outputs { set last 16 }
        inputs { set last 17 }
        default { error "model: no cut '$cut', only outputs or inputs" }
    }
    set scales [lrepeat [expr {$last + 1}] 1.0]
    for {set k $last} {$k >= 1} {incr k -1} {
        set group [model::group $k]
        if {![dict exists $gains $group]} { error "model: no gain for the $group stages" }
        set gain [dict get $gains $group]
        model::numbers "gain of the $group stages" [list $gain] 1
        lset scales [expr {$k - 1}] [expr {[lindex $scales $k] * $gain}]
    }
    return $scales
}

# Terms of the netlist without mismatch in the model's form, from runs {bits races} at a cut's
# points and the sample's fitted gains. Each stage's own part is what it adds to the race less
# its gain times the race it receives, which is g(0) for the small races that a nominal chain
# carries, and the gains of the stages after it scale it as in the fit. Every stage must be
# seen with its bit low and high.
proc model::nominal {cut runs gains} {
    set scales [model::scales $cut $gains]
    set last [expr {[llength $scales] - 1}]
    if {![llength $runs]} { error "model: no nominal runs" }
    set launch {}
    set tails {}
    foreach run $runs {
        lassign $run bits races
        model::numbers bits $bits 16
        model::numbers races $races [expr {$last + 1}]
        lappend launch [expr {[lindex $scales 0] * [lindex $races 0]}]
        for {set k 1} {$k <= $last} {incr k} {
            set gain [dict get $gains [model::group $k]]
            if {$k == 17} {
                lappend tails [expr {[lindex $races 17] - $gain * [lindex $races 16]}]
                continue
            }
            set bit [lindex $bits $k-1]
            if {$bit ni {0 1}} { error "model: challenge bit '$bit' is not 0 or 1" }
            set sign [expr {$bit ? -1.0 : 1.0}]
            set own [expr {[lindex $races $k] - $gain * $sign * [lindex $races $k-1]}]
            lappend seen($bit,$k) [expr {[lindex $scales $k] * $own}]
        }
    }
    set result [dict create d0 [model::mean $launch] d_tail [expr {[llength $tails] ? [model::mean $tails] : 0.0}]]
    foreach bit {0 1} {
        set values {}
        for {set k 1} {$k <= 16} {incr k} {
            if {![info exists seen($bit,$k)]} { error "model: no nominal run has stage $k's bit at $bit" }
            lappend values [model::mean $seen($bit,$k)]
        }
        dict set result delta$bit $values
    }
    return $result
}

# Sigma of the stage terms for each challenge level and input edge, from one sample's terms
# less the nominal ones. Each difference is taken back to the stage's own output by the scale
# of the stages after it, so that the eight stages of one edge direction are alike, and the
# mean of the eight is removed. Returns sigmas in ps keyed {bit edge}.
proc model::stage_sigmas {cut params nominal gains} {
    set scales [model::scales $cut $gains]
    set sigmas [dict create]
    foreach bit {0 1} {
        model::numbers delta$bit [dict get $params delta$bit] 16
        model::numbers "nominal delta$bit" [dict get $nominal delta$bit] 16
        array unset group
        set k 1
        foreach value [dict get $params delta$bit] mean [dict get $nominal delta$bit] {
            lappend group([model::edge [expr {$k - 1}]]) [expr {($value - $mean) / [lindex $scales $k]}]
            incr k
        }
        foreach edge {rise fall} {
            set centre [model::mean $group($edge)]
            set square 0.0
            foreach value $group($edge) { set square [expr {$square + ($value - $centre) ** 2}] }
            dict set sigmas [list $bit $edge] [expr {sqrt($square / ([llength $group($edge)] - 1))}]
        }
    }
    return $sigmas
}

# Sigmas of d0 before the gains at each cut, of the last inverter and of d_cal at one corner,
# from the table that make model-sigmas writes, each {sigma_ps samples}, by term
proc model::sigma_table {path corner} {
    set result [dict create]
    foreach line [split [spice::slurp $path] \n] {
        if {[regexp {^\s*(#|$)} $line]} { continue }
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != 4} { error "model: unreadable line in $path: '$line'" }
        lassign $fields name term sigma samples
        if {$term ni {d0_outputs d0_inputs d_tail d_cal}} { error "model: unknown term '$term' in $path" }
        if {![string is double -strict $sigma] || [regexp -nocase {nan|inf} $sigma] || $sigma < 0} {
            error "model: sigma of $term at $name in $path is '$sigma', not a number of at least 0"
        }
        if {![string is integer -strict $samples] || $samples < 2} {
            error "model: $term at $name in $path comes from '$samples' samples, not 2 or more"
        }
        if {$name ne $corner} { continue }
        if {[dict exists $result $term]} { error "model: $term at $corner appears twice in $path" }
        dict set result $term [list $sigma $samples]
    }
    foreach term {d0_outputs d0_inputs d_tail d_cal} {
        if {![dict exists $result $term]} { error "model: no sigma of $term at $corner in $path" }
    }
    return $result
}

# Mean and sigma of every term that a generated instance draws, each {mean sigma}, from the
# nominal terms and d_cal, the sample's stage sigmas and the table's sigmas of the rest. The
# table's d0 sigma is scaled by this sample's gains, and the last inverter's is used at the
# input cut alone.
proc model::distribution {cut nominal d_cal stages table gains} {
    set scales [model::scales $cut $gains]
    set terms [dict create d0 [list [dict get $nominal d0] [expr {[lindex $scales 0] * [lindex [dict get $table d0_$cut] 0]}]]]
    foreach bit {0 1} {
        set k 1
        foreach mean [dict get $nominal delta$bit] {
            set sigma [dict get $stages [list $bit [model::edge [expr {$k - 1}]]]]
            dict set terms delta${bit}_[expr {$k - 1}] [list $mean [expr {[lindex $scales $k] * $sigma}]]
            incr k
        }
    }
    set tail [expr {$cut eq "inputs" ? [lindex [dict get $table d_tail] 0] : 0.0}]
    dict set terms d_tail [list [dict get $nominal d_tail] $tail]
    dict set terms d_cal [list $d_cal [lindex [dict get $table d_cal] 0]]
    return $terms
}

# Distribution file of the model report, one "name mean sigma" line a term
proc model::write_terms {path terms} {
    set lines {}
    dict for {name pair} $terms {
        model::numbers $name $pair 2
        lassign $pair mean sigma
        if {$sigma < 0} { error "model: sigma of $name is $sigma" }
        lappend lines [format "%s %.6f %.6f" $name $mean $sigma]
    }
    set handle [open $path w]
    puts $handle [join $lines \n]
    close $handle
}

# Neighbour-bit error of each term at a cut: how far the term moves when the neighbour's bit
# flips, the worse of its own bit low and high. At the output cut the neighbour is the next
# stage, whose gates load the outputs. At the input cut it is the previous stage, whose gates
# set the slope at the inverter input. Stage 16 (output cut) and stage 1 (input cut) have none.
# Returns the 16 stage errors and, at the input cut, the last inverter's, and needs runs that
# show every neighbour pair in all four states.
proc model::neighbour {cut runs} {
    if {$cut ni {outputs inputs}} { error "model: no cut '$cut', only outputs or inputs" }
    set offset [expr {$cut eq "outputs" ? 1 : -1}]
    array set seen {}
    foreach run $runs {
        lassign $run bits piece
        model::numbers bits $bits 16
        set k 0
        foreach term [dict get $piece terms] {
            set next [expr {$k + $offset}]
            if {$next >= 0 && $next < 16} {
                lappend seen($k,[lindex $bits $k],[lindex $bits $next]) $term
            }
            incr k
        }
        if {$cut eq "inputs"} { lappend seen(tail,[lindex $bits 15]) [dict get $piece tail] }
    }
    set errors {}
    for {set k 0} {$k < 16} {incr k} {
        set next [expr {$k + $offset}]
        if {$next < 0 || $next > 15} { lappend errors 0.0; continue }
        set worst 0.0
        foreach own {0 1} {
            foreach state {0 1} {
                if {![info exists seen($k,$own,$state)]} {
                    error "model: no run has bits $k and $next at $own and $state"
                }
            }
            set change [expr {abs([model::mean $seen($k,$own,1)] - [model::mean $seen($k,$own,0)])}]
            set worst [expr {max($worst, $change)}]
        }
        lappend errors $worst
    }
    set result [dict create stages $errors]
    if {$cut eq "inputs"} {
        foreach state {0 1} {
            if {![info exists seen(tail,$state)]} { error "model: no run has bit 15 at $state" }
        }
        dict set result tail [expr {abs([model::mean $seen(tail,1)] - [model::mean $seen(tail,0)])}]
    }
    return $result
}

# Root sum of squares of a cut's neighbour-bit errors, the size of its error on a challenge
# whose neighbour pairs all differ from the training's
proc model::neighbour_total {errors} {
    set values [dict get $errors stages]
    if {[dict exists $errors tail]} { lappend values [dict get $errors tail] }
    set sum 0.0
    foreach value $values { set sum [expr {$sum + $value * $value}] }
    return [expr {sqrt($sum)}]
}

# Cut with the smaller neighbour-bit error, the input cut on a tie
proc model::choose {outputs inputs} {
    return [expr {[model::neighbour_total $outputs] < [model::neighbour_total $inputs] ? "outputs" : "inputs"}]
}

# Worst ratio of |model - transistors| to the larger of 0.5 ps and 15% of the transistor race,
# and the index of the challenge that gives it
proc model::agreement {races models} {
    if {![llength $races]} { error "model: no races to compare" }
    model::numbers races $races [llength $races]
    model::numbers "model races" $models [llength $races]
    set worst -1.0
    set index -1
    set k 0
    foreach race $races value $models {
        set ratio [expr {abs($value - $race) / max(0.5, 0.15 * abs($race))}]
        if {$ratio > $worst} {
            set worst $ratio
            set index $k
        }
        incr k
    }
    return [list $worst $index]
}

# Trim steps of rail A and rail B from the calibration-mode skews at codes -7, 0 and +7.
# Loading rail A delays it, so both steps are positive on a working trim.
proc model::steps {minus zero plus} {
    model::numbers skews [list $minus $zero $plus] 3
    set step_a [expr {($zero - $plus) / 7.0}]
    set step_b [expr {($minus - $zero) / 7.0}]
    if {$step_a <= 0 || $step_b <= 0} {
        error [format "model: trim steps %.4f and %.4f ps are not both positive" $step_a $step_b]
    }
    return [list $step_a $step_b]
}

# Parameter file of the model, one "name value" line each
proc model::write {path params} {
    set lines {}
    dict for {name value} $params {
        if {$name in {delta0 delta1}} {
            model::numbers $name $value 16
            set k 0
            foreach item $value {
                lappend lines [format "%s_%d %.6f" $name $k $item]
                incr k
            }
        } else {
            model::numbers $name [list $value] 1
            lappend lines [format "%s %.6f" $name $value]
        }
    }
    set handle [open $path w]
    puts $handle [join $lines \n]
    close $handle
}

# Figures of the model report as a dict, with the model's races of the fixed challenges under
# races and their bit-aliasing under aliasing; a figure missing or not a number is an error
proc model::parse {text count} {
    variable figures
    set values [dict create]
    foreach line [split $text \n] {
        if {[regexp {^model: FAILED} $line]} { error "model: report says '$line'" }
        if {[regexp {^\s*(\w+) = (\S+)\s*$} $line -> name value]} { dict set values $name $value }
    }
    set result [dict create]
    foreach name $figures {
        if {![dict exists $values $name]} { error "model: report has no $name" }
        model::numbers $name [list [dict get $values $name]] 1
        dict set result $name [dict get $values $name]
    }
    foreach {key name} {races model%d_ps aliasing aliasing%d_pct} {
        set list {}
        for {set k 0} {$k < $count} {incr k} {
            set figure [format $name $k]
            if {![dict exists $values $figure]} { error "model: report has no $figure for challenge $k" }
            lappend list [dict get $values $figure]
        }
        model::numbers "model $key" $list $count
        dict set result $key $list
    }
    return $result
}

# Compile the model and its report into dir
proc model::compile {dir} {
    variable root
    set image [file join $dir model_report.vvp]
    exec iverilog -g2012 -o $image [file join $root model elkarb_model.sv] \
        [file join $root model elkarb_model_report.sv] 2>@1
    return $image
}

# Run the report on a parameter file and a distribution file; extra arguments go to vvp as plusargs
proc model::report {image params terms args} {
    set command [list vvp -n $image +params=$params +terms=$terms {*}$args]
    if {[catch {exec {*}$command 2>@1} text]} { error "model: vvp failed: $text" }
    return $text
}
