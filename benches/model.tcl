# Model parameters in situ and the model against the transistors

set root [pwd]
source [file join $root benches lib spice.tcl]
source [file join $root benches lib race.tcl]
source [file join $root benches lib macro.tcl]
source [file join $root benches lib trim.tcl]
source [file join $root benches lib model.tcl]
source [file join $root benches lib sweep.tcl]

set corner [macro::corner]
if {![info exists ::env(SIGNOFF_CORNER)] || $::env(SIGNOFF_CORNER) eq ""} {
    puts stderr "model: SIGNOFF_CORNER is not set"
    exit 1
}
set table [file join $root model elkarb_model_sigmas.txt]
set dir [dict get $corner dir]
set netlist [dict get $corner netlist]
spice::init $dir

# The macro bench's sixteen challenges, which the model is compared on
set challenges {0xAAAA 0x5555 0xCCCC 0x3333 0xF0F0 0x0F0F 0xFF00 0x00FF
                0x0000 0xFFFF 0x1234 0xEDCB 0x8421 0x7BDE 0x9669 0x6996}

# Training challenges, none of them compared. The first four put every pair of neighbouring
# bits in all four states and keep each term's regressors orthogonal, and the pseudo-random words
# after them add races of other sizes for the gains.
set neighbours {0x1111 0xEEEE 0x4444 0xBBBB}
set words {0x6289 0x0F66 0xD43C 0xB9D3 0x3B76 0x961B}
set training [list {*}$neighbours {*}$words]
foreach word $training {
    if {$word in $challenges} { puts stderr "model: training challenge $word is also compared"; exit 1 }
}
set codes {0 7 -7}

# Probes of both cuts, the chain outputs and the arbiter inputs
set cuts {outputs inputs}
set probes {}
foreach cut $cuts { lappend probes {*}[model::points $cut $netlist] }
set probes [lsort -unique -index 0 $probes]
set chain {o16 xm.xcore.xa xm.xcore.xb rise}
set arbiter {rails xm.xcore.ra xm.xcore.rb rise}

# Simulate the training runs, the compared challenges and calibration mode at three codes in one
# ngspice session
set parts [dict create training {} compared {} calibration {}]
foreach word $training {
    dict lappend parts training [list train_$word $word chain 0 [list {*}$probes $arbiter]]
}
foreach challenge $challenges {
    dict lappend parts compared [list chain_$challenge $challenge chain 0 [list $chain]]
}
foreach code $codes {
    dict lappend parts calibration [list cal_$code 0x0000 cal $code [list $arbiter]]
}
set cases [concat {*}[dict values $parts]]
puts "model: [llength $cases] cases at $::env(SIGNOFF_CORNER) in one ngspice session"
set started [clock milliseconds]
if {[catch {
    set log [macro::simulate $dir model [model::deck $corner $cases [model::nodesets $corner $dir]]]
    set results [model::results $log $cases]
} message]} {
    puts stderr "model: $message"
    exit 1
}
set elapsed [expr {([clock milliseconds] - $started) / 1000.0}]
puts [format "model: simulated in %.0f s" $elapsed]

# Report where the time went, then collect the races
set transients 0.0
dict for {part list} $parts {
    set simulated 0.0
    set settled 0.0
    set points 0
    set seconds 0.0
    foreach case $list {
        set result [dict get $results [lindex $case 0]]
        set simulated [expr {$simulated + [dict get $result stopped]}]
        set settled [expr {$settled + [dict get [model::timing [lindex $case 2]] launch]}]
        incr points [dict get $result points]
        set seconds [expr {$seconds + [dict get $result seconds]}]
        puts [format "model: %s stopped at %.3f ns, %d points, %.1f s" [lindex $case 0] \
            [expr {[dict get $result stopped] * 1e9}] [dict get $result points] [dict get $result seconds]]
    }
    puts [format "model: %s, %d cases, %.2f ns simulated with %.2f ns of settling, %d points, %.1f s" \
        $part [llength $list] [expr {$simulated * 1e9}] [expr {$settled * 1e9}] $points $seconds]
    set transients [expr {$transients + $seconds}]
}
puts [format "model: %.0f s went to parsing the netlist and finding %d operating points" \
    [expr {$elapsed - $transients}] [llength $cases]]

# Simulate the netlist without mismatch, for the terms that every chip shares: every stage at
# both challenge levels and calibration mode at code 0, from its own operating point
set nominal_cases {}
foreach word {0x0000 0xFFFF} {
    lappend nominal_cases [list nominal_$word $word chain 0 [list {*}$probes $arbiter]]
}
lappend nominal_cases [list nominal_cal_0 0x0000 cal 0 [list $arbiter]]
set started [clock milliseconds]
if {[catch {
    set nominal_corner [dict replace $corner header [sweep::nominal_header [dict get $corner header] [file join $dir nominal.spice]]]
    set nodesets [model::nodesets $nominal_corner $dir nominal_point]
    set log [macro::simulate $dir nominal [model::deck $nominal_corner $nominal_cases $nodesets]]
    set nominal_results [model::results $log $nominal_cases]
} message]} {
    puts stderr "model: $message"
    exit 1
}
puts [format "model: nominal netlist, %d cases simulated in %.0f s" [llength $nominal_cases] \
    [expr {([clock milliseconds] - $started) / 1000.0}]]

set trained {}
foreach word $training { lappend trained $word [dict get $results train_$word races] }
set races [lmap challenge $challenges {dict get $results chain_$challenge races o16}]
set skews [lmap code $codes {dict get $results cal_$code races rails}]

# Split each training run into terms at both cuts, measure the neighbour-bit errors and fit
if {[catch {
    set fits [dict create]
    set gains [dict create]
    set errors [dict create]
    foreach cut $cuts {
        set tags [lmap probe [model::points $cut $netlist] {lindex $probe 0}]
        set runs {}
        set pieces {}
        dict for {word measured} $trained {
            set bits [macro::bits $word]
            set values [lmap tag $tags {dict get $measured $tag}]
            lappend runs [list $bits $values]
            lappend pieces [list $bits [model::pieces $cut $bits $values]]
        }
        dict set errors $cut [model::neighbour $cut $pieces]
        lassign [model::fit $cut $runs] fit gain
        dict set fits $cut $fit
        dict set gains $cut $gain
    }
    set cut [model::choose [dict get $errors outputs] [dict get $errors inputs]]
    set through [model::mean [lmap {word measured} $trained {
        expr {[dict get $measured rails] - [dict get $measured o16]}
    }]]
    lassign [model::steps [lindex $skews 2] [lindex $skews 0] [lindex $skews 1]] lsb_a lsb_b
    foreach name $cuts {
        dict set fits $name d_cal [expr {$through - [lindex $skews 0]}]
        dict set fits $name lsb_a $lsb_a
        dict set fits $name lsb_b $lsb_b
        model::write [file join $dir model_$name.params] [dict get $fits $name]
    }
    file copy -force [file join $dir model_$cut.params] [file join $dir model.params]
    set params [dict get $fits $cut]
} message]} {
    puts stderr "model: $message"
    exit 1
}

# Print d0 before the gains at both cuts, the last inverter's term and d_cal before the sigma
# table is read, because make model-sigmas builds that table from them
foreach name $cuts {
    puts [format "d0_%s_unscaled_ps = %.4f" $name [expr {[dict get $fits $name d0] / [lindex [model::scales $name [dict get $gains $name]] 0]}]]
}
puts [format "d_tail_inputs_ps = %.4f" [dict get $fits inputs d_tail]]
puts [format "d_cal_ps = %.4f" [dict get $params d_cal]]
puts [format "launch_ps = %.4f" [model::mean [lmap {word measured} $trained {dict get $measured b0}]]]

# Fold the nominal runs into terms with this sample's gains, then take each term's mean from
# them and its sigma from this sample's stages or from the table
if {[catch {
    set nominals [dict create]
    foreach name $cuts {
        set tags [lmap probe [model::points $name $netlist] {lindex $probe 0}]
        set runs {}
        foreach word {0x0000 0xFFFF} {
            set measured [dict get $nominal_results nominal_$word races]
            lappend runs [list [macro::bits $word] [lmap tag $tags {dict get $measured $tag}]]
        }
        dict set nominals $name [model::nominal $name $runs [dict get $gains $name]]
    }
    set nominal [dict get $nominals $cut]
    set nominal_races [lmap word {0x0000 0xFFFF} {dict get $nominal_results nominal_$word races}]
    set nominal_launch [model::mean [lmap measured $nominal_races {dict get $measured b0}]]
    set nominal_through [model::mean [lmap measured $nominal_races {
        expr {[dict get $measured rails] - [dict get $measured o16]}
    }]]
    set nominal_cal [expr {$nominal_through - [dict get $nominal_results nominal_cal_0 races rails]}]
    set stages [model::stage_sigmas $cut $params $nominal [dict get $gains $cut]]
    set sigmas [model::sigma_table $table $::env(SIGNOFF_CORNER)]
    set terms [model::distribution $cut $nominal $nominal_cal $stages $sigmas [dict get $gains $cut]]
    model::write_terms [file join $dir model_terms.txt] $terms
} message]} {
    puts stderr "model: $message"
    exit 1
}
set scales [model::scales $cut [dict get $gains $cut]]
set samples [lindex [dict get $sigmas d_cal] 1]
set source "the table in [file tail $table] ($::env(SIGNOFF_CORNER), $samples samples)"
puts [format "model: d0 from the nominal netlist, %.3f ps, sigma %.3f ps, %.3f ps before the gains from %s scaled by %.4f" \
    [lindex [dict get $terms d0] 0] [lindex [dict get $terms d0] 1] [lindex [dict get $sigmas d0_$cut] 0] $source [lindex $scales 0]]
foreach bit {0 1} {
    foreach edge {rise fall} {
        puts [format "model: stages with c %s and a %s input, sigma %.3f ps at their outputs from this sample less the nominal terms, mean removed" \
            [expr {$bit ? "high" : "low"}] [expr {$edge eq "rise" ? "rising" : "falling"}] [dict get $stages [list $bit $edge]]]
    }
}
for {set k 0} {$k < 16} {incr k} {
    lassign [dict get $terms delta0_$k] mean0 sigma0
    lassign [dict get $terms delta1_$k] mean1 sigma1
    puts [format "model: stage %d from the nominal netlist, c low %.3f ps, c high %.3f ps, sigma %.3f and %.3f ps scaled by %.4f" \
        [expr {$k + 1}] $mean0 $mean1 $sigma0 $sigma1 [lindex $scales $k+1]]
}
if {$cut eq "inputs"} {
    puts [format "model: d_tail from the nominal netlist, %.3f ps, sigma %.3f ps from %s" {*}[dict get $terms d_tail] $source]
} else {
    puts "model: no d_tail at the stage outputs"
}
puts [format "model: d_cal from the nominal netlist, %.3f ps, sigma %.3f ps from %s" {*}[dict get $terms d_cal] $source]
puts "model: trained on [join $training {, }]"
puts "model: neighbour-bit error [format %.3f [model::neighbour_total [dict get $errors outputs]]] ps at the stage outputs,\
    [format %.3f [model::neighbour_total [dict get $errors inputs]]] ps at the inverter inputs (root sum of squares)"
puts "model: the model cuts the chain at the [dict get {outputs {stage outputs} inputs {inverter inputs}} $cut]"

# Run the model: its own races of the challenges, then 1,000 generated instances over 1,000
# random challenges. An instance draws every term from a Gaussian of the mean and sigma above.
# Its arbiter is taken as calibrated: the offset left after trim is drawn uniform within half a
# measured trim step either side.
puts "model: running the model on the fitted parameters"
set started [clock milliseconds]
if {[catch {
    set handle [open [file join $dir challenges.txt] w]
    foreach challenge $challenges { puts $handle [format %04X $challenge] }
    close $handle
    set image [model::compile $dir]
    set fixed +challenges=[file join $dir challenges.txt]
    set distribution [file join $dir model_terms.txt]
    set text [model::report $image [file join $dir model.params] $distribution $fixed]
    set report [model::parse $text [llength $challenges]]
    lassign [model::agreement $races [dict get $report races]] err_ratio worst

    # Compare the other cut on the challenges alone
    set ratios [dict create]
    foreach name $cuts {
        set brief [model::report $image [file join $dir model_$name.params] $distribution $fixed +instances=2 +queries=1]
        dict set ratios $name [lindex [model::agreement $races [dict get [model::parse $brief [llength $challenges]] races]] 0]
    }
} message]} {
    puts stderr "model: $message"
    exit 1
}
puts [format "model: model ran in %.0f s" [expr {([clock milliseconds] - $started) / 1000.0}]]

# Report the figures, then what they came from
puts [format "err_ratio = %.4f" $err_ratio]
puts "model: worst challenge [lindex $challenges $worst]"
foreach name {uniformity_pct uniformity_sigma_pct aliasing_mean_pct aliasing_worst_pct ber_pct
        noise_ratio noise_ps spread_ps drift_flips_pct drift_ratio instances queries
        delta0_mean_ps delta0_sigma_ps delta1_mean_ps delta1_sigma_ps} {
    puts "$name = [dict get $report $name]"
}
puts "cut_inputs = [expr {$cut eq "inputs"}]"
foreach name $cuts {
    puts [format "err_ratio_%s = %.4f" $name [dict get $ratios $name]]
    puts [format "neighbour_%s_ps = %.4f" $name [model::neighbour_total [dict get $errors $name]]]
    set k 1
    foreach value [dict get [dict get $errors $name] stages] {
        puts [format "neighbour_%s_%d_ps = %.4f" $name $k $value]
        incr k
    }
}
puts [format "neighbour_inputs_tail_ps = %.4f" [dict get [dict get $errors inputs] tail]]
dict for {group gain} [dict get $gains $cut] { puts [format "gain_%s = %.5f" $group $gain] }
puts [format "d0_ps = %.4f" [dict get $params d0]]
foreach name {delta0 delta1} {
    set k 0
    foreach value [dict get $params $name] {
        puts [format "%s_%d_ps = %.4f" $name $k $value]
        incr k
    }
}
puts [format "d_tail_ps = %.4f" [dict get $params d_tail]]
puts [format "launch_nominal_ps = %.4f" $nominal_launch]
puts [format "d0_nominal_ps = %.4f" [dict get $nominal d0]]
foreach bit {0 1} {
    set k 0
    foreach value [dict get $nominal delta$bit] {
        puts [format "delta%d_%d_nominal_ps = %.4f" $bit $k $value]
        incr k
    }
}
puts [format "d_tail_nominal_ps = %.4f" [dict get $nominal d_tail]]
puts [format "d_tail_inputs_nominal_ps = %.4f" [dict get $nominals inputs d_tail]]
puts [format "d_cal_nominal_ps = %.4f" $nominal_cal]
foreach word {0x0000 0xFFFF} measured $nominal_races {
    puts [format "nominal_race_%s_ps = %.4f" [string range $word 2 end] [dict get $measured o16]]
}
puts [format "d0_sigma_ps = %.4f" [lindex [dict get $terms d0] 1]]
foreach bit {0 1} {
    foreach edge {rise fall} {
        puts [format "stage_sigma_c%d_%s_ps = %.4f" $bit $edge [dict get $stages [list $bit $edge]]]
    }
}
puts [format "d_tail_sigma_ps = %.4f" [lindex [dict get $terms d_tail] 1]]
puts [format "d_cal_sigma_ps = %.4f" [lindex [dict get $terms d_cal] 1]]
puts [format "lsb_a_ps = %.4f" $lsb_a]
puts [format "lsb_b_ps = %.4f" $lsb_b]
set k 0
foreach challenge $challenges race $races value [dict get $report races] aliasing [dict get $report aliasing] {
    puts [format "race%d_ps = %.4f" $k $race]
    puts [format "model%d_ps = %.4f" $k $value]
    puts [format "aliasing%d_pct = %.4f" $k $aliasing]
    puts [format "model: challenge %s, transistors %.3f ps, model %.3f ps, bit-aliasing %.1f%%" $challenge $race $value $aliasing]
    incr k
}
