# Parameters of the real-number model from the macro

namespace eval model {
    variable launch 1.5e-9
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

# Racing edge at the outputs of stage k: the launch rises and every stage inverts
proc model::edge {k} {
    return [expr {$k % 2 ? "fall" : "rise"}]
}

# One measure of t_B - t_A between the racing edges of a rail pair after td
proc model::meas {tag neta netb threshold edge td} {
    if {$edge ni {rise fall}} { error "model: edge must be rise or fall, not '$edge'" }
    return ".meas tran ${tag}_d trig v($neta) val=$threshold $edge=1 td=$td targ v($netb) val=$threshold $edge=1 td=$td"
}

# Probes of the launch driver and every stage output
proc model::stage_probes {} {
    set probes {}
    for {set k 0} {$k <= 16} {incr k} {
        lappend probes [list s$k {*}[model::rails $k] [model::edge $k]]
    }
    return $probes
}

# Deck of one launch. Every deck places the macro first and alike, so that each draws the same
# mismatch. The operating point is found with every line low, because it fails at ss_cold
# with every challenge bit high. c, cal and t then take their levels, en rises and the launch
# follows. Each probe is {tag rail_a rail_b edge}.
proc model::deck {corner name challenge mode code probes} {
    variable launch
    variable step
    set deck [list [macro::head "model bench, $name" [dict get $corner header] [dict get $corner netlist]] [macro::instance]]
    set levels [dict merge [dict create cal [expr {$mode eq "cal"}]] [trim::bits $code]]
    foreach bit [macro::bits $challenge] k [lsearch -all -inline -regexp $macro::pins {^c[0-9]+$}] {
        dict set levels $k $bit
    }
    dict for {line level} $levels { lappend deck [macro::drive $line [list 0 0 0.2e-9 $level]] }
    lappend deck [macro::drive en {0 0 0.5e-9 1}]
    lappend deck [macro::drive launch [list 0 0 $launch 1]]
    set saved {}
    set td [expr {$launch - 0.2e-9}]
    foreach probe $probes {
        lassign $probe tag neta netb edge
        lappend deck [model::meas $tag $neta $netb [expr {[dict get $corner vdd] / 2}] $edge $td]
        lappend saved v($neta) v($netb)
    }
    lappend deck ".save [join [lsort -unique $saved]]"
    set stop [expr {$launch + ($mode eq "cal" ? 1.5e-9 : [macro::race_window])}]
    lappend deck ".tran 2p [format %.4g $stop] 0 $step"
    return [join $deck \n]
}

# Simulate one launch in the corner's folder and return its races in ps, one per probe
proc model::launch {corner name challenge mode code probes} {
    set log [macro::simulate [dict get $corner dir] $name [model::deck $corner $name $challenge $mode $code $probes]]
    return [lmap probe $probes {race::ps $log [lindex $probe 0]}]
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

# Stage differences of one run from its challenge bits (c0 first) and its races D_0 to D_16
# at the launch driver and every stage output. A crossing stage turns the race it receives.
proc model::stage_deltas {bits races} {
    model::numbers bits $bits 16
    model::numbers races $races 17
    set deltas {}
    foreach bit $bits before [lrange $races 0 end-1] after [lrange $races 1 end] {
        if {$bit ni {0 1}} { error "model: challenge bit '$bit' is not 0 or 1" }
        lappend deltas [expr {$bit ? $after + $before : $after - $before}]
    }
    return $deltas
}

# Launch and stage differences from a run with every bit low and one with every bit high
proc model::deltas {low high} {
    return [dict create d0 [lindex $low 0] \
        delta0 [model::stage_deltas [lrepeat 16 0] $low] \
        delta1 [model::stage_deltas [lrepeat 16 1] $high]]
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
# races; a figure missing or not a number is an error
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
    set races {}
    for {set k 0} {$k < $count} {incr k} {
        if {![dict exists $values model${k}_ps]} { error "model: report has no race for challenge $k" }
        lappend races [dict get $values model${k}_ps]
    }
    model::numbers "model races" $races $count
    dict set result races $races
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

# Run the report on a parameter file; extra arguments go to vvp as plusargs
proc model::report {image params args} {
    set command [list vvp -n $image +params=$params {*}$args]
    if {[catch {exec {*}$command 2>@1} text]} { error "model: vvp failed: $text" }
    return $text
}
