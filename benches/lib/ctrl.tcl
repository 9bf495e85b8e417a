# elkarb controller in an ngspice deck

namespace eval ctrl {
    variable root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
    variable period 50e-9
    variable reset_clocks 4
    variable sync_clocks 2
    variable setup_clocks 1
    variable cal_evaluations 12
    variable controls {launch en cal c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 c11 c12 c13 c14 c15 t0 t1 t2 t3}
    variable status {cal_done valid bit_out undecided cal_undecided clk rst_n query}
}

# Absolute path of the compiled controller; a missing image is an error
proc ctrl::image {} {
    variable root
    set path [file join $root build rtl elkarb_ctrl_cosim.vvp]
    if {![file exists $path]} { error "ctrl: missing $path (run make rtl)" }
    return $path
}

# Nominal times in s: period, release, cal_done, stop, calibration {rise launch sample},
# evaluations {challenge apply load rise launch sample} and the bench's own trim walk
# {set rise launch sample}, which follows the queries
proc ctrl::schedule {challenges {walk 0}} {
    variable period
    variable reset_clocks
    variable sync_clocks
    variable setup_clocks
    variable cal_evaluations

    # Place posedge n at n periods and release reset on a falling edge
    set release [expr {($reset_clocks + 0.5) * $period}]
    set first [expr {$reset_clocks + $sync_clocks + $setup_clocks + 1}]
    set calibration {}
    for {set i 0} {$i < $cal_evaluations} {incr i} {
        set edge [expr {$first + 2 * $i}]
        lappend calibration [dict create rise [expr {$edge * $period}] \
            launch [expr {($edge + 0.5) * $period}] sample [expr {($edge + 1) * $period}]]
    }
    set done [expr {$first + 2 * $cal_evaluations - 1}]

    # Load c one posedge ahead of the first query evaluation, then run them back to back
    set evaluations {}
    set index 0
    foreach challenge $challenges {
        set edge [expr {$done + 2 + 2 * $index}]
        lappend evaluations [dict create challenge $challenge \
            apply [expr {($edge - 1.5) * $period}] load [expr {($edge - 1) * $period}] \
            rise [expr {$edge * $period}] launch [expr {($edge + 0.5) * $period}] \
            sample [expr {($edge + 1) * $period}]]
        incr index
    }
    # Walk the trim after the last query has closed, setting each code on the sampling edge
    # before its evaluation, as the controller does
    set last [expr {$done + 2 * [llength $challenges]}]
    set slots {}
    for {set k 0} {$k < $walk} {incr k} {
        set edge [expr {$last + 3 + 2 * $k}]
        lappend slots [dict create set [expr {($edge - 1) * $period}] rise [expr {$edge * $period}] \
            launch [expr {($edge + 0.5) * $period}] sample [expr {($edge + 1) * $period}]]
    }
    set stop [expr {($last + 4 + ($walk ? 2 * $walk + 1 : 0)) * $period}]
    return [dict create period $period release $release cal_done [expr {$done * $period}] \
        settled [expr {($last + 1.5) * $period}] stop $stop calibration $calibration \
        evaluations $evaluations walk $slots]
}

# d_source text for clk, rst_n, query and challenge; writes ctrl_stimulus.txt into dir
proc ctrl::stimulus {dir challenges {walk 0}} {
    variable period
    set plan [ctrl::schedule $challenges $walk]
    set release [dict get $plan release]
    set evaluations [dict get $plan evaluations]
    set count [llength $evaluations]

    # Change query and challenge on falling edges, away from the sampling edge
    set query_on [expr {$count ? [dict get [lindex $evaluations 0] apply] : Inf}]
    set query_off [expr {$query_on + 2 * $count * $period}]
    set half [expr {$period / 2}]
    set steps [expr {int(round([dict get $plan stop] / $half))}]
    set lines [list "* time clk rst_n query challenge\[15:0\]"]
    set value 0
    for {set k 0} {$k <= $steps} {incr k} {
        set time [expr {$k * $half}]
        set clock [expr {$k % 2 == 0 && $k > 0}]
        set reset [expr {$time >= $release - $half / 4}]
        set query [expr {$time >= $query_on - $half / 4 && $time < $query_off - $half / 4}]
        foreach evaluation $evaluations {
            if {abs([dict get $evaluation apply] - $time) < $half / 4} {
                set value [expr {[dict get $evaluation challenge]}]
            }
        }
        set row [format %.6e $time]
        foreach bit [list $clock $reset $query] { append row " ${bit}s" }
        for {set b 15} {$b >= 0} {incr b -1} { append row " [expr {($value >> $b) & 1}]s" }
        lappend lines $row
    }
    set path [file join [file normalize $dir] ctrl_stimulus.txt]
    set handle [open $path w]
    puts $handle [join $lines \n]
    close $handle

    set nodes {d_clk d_rst_n d_query}
    for {set b 15} {$b >= 0} {incr b -1} { lappend nodes d_ch$b }
    return [join [list \
        "* controller stimulus" \
        "actrl_stimulus \[[join $nodes]\] ctrl_stimulus" \
        ".model ctrl_stimulus d_source(input_file=\"$path\")"] \n]
}

# d_cosim controller and bridges; each macro input is fed through a 1 kOhm source resistance, like a logic driver's.
# The bridge of a net listed in mixed takes d_mix_NET, which the bench makes from the controller's d_NET.
# The status outputs get analog copies only with status set, because the clock's copy alone puts
# eight breakpoints into every 100 ns of a macro run.
proc ctrl::controller {{mixed {}} {status 1}} {
    variable controls
    set image [ctrl::image]

    # Order the vectors MSB first, which is how d_cosim fills them
    set inputs {}
    for {set b 15} {$b >= 0} {incr b -1} { lappend inputs d_ch$b }
    lappend inputs d_query d_resp_n d_resp d_rst_n d_clk
    set outputs {d_cal_undecided d_undecided d_bit_out d_valid d_cal_done d_t3 d_t2 d_t1 d_t0}
    for {set b 15} {$b >= 0} {incr b -1} { lappend outputs d_c$b }
    lappend outputs d_cal d_en d_launch

    set lines {}
    lappend lines "* elkarb controller"
    lappend lines "actrl \[[join $inputs]\] \[[join $outputs]\] ctrl_logic"
    lappend lines ".model ctrl_logic d_cosim simulation=\"ivlng\" sim_args=\[\"$image\"\] delay=100p"

    lappend lines "* controller inputs"
    lappend lines "actrl_resp \[resp resp_n\] \[d_resp d_resp_n\] ctrl_adc"
    lappend lines ".model ctrl_adc adc_bridge(in_low={vddd/2} in_high={vddd/2} rise_delay=10p fall_delay=10p)"

    lappend lines "* controller outputs"
    lappend lines ".model ctrl_dac dac_bridge(out_low=0 out_high={vddd} out_undef={vddd/2} input_load=1f t_rise=100p t_fall=100p)"
    set digital {}
    set analog {}
    foreach net $controls {
        lappend digital [expr {$net in $mixed ? "d_mix_$net" : "d_$net"}]
        lappend analog ctrl_$net
    }
    lappend lines "actrl_controls \[[join $digital]\] \[[join $analog]\] ctrl_dac"
    if {$status} {
        set digital {}
        foreach net $ctrl::status { lappend digital d_$net }
        lappend lines "actrl_status \[[join $digital]\] \[[join $ctrl::status]\] ctrl_dac"
    }

    lappend lines "* macro input drivers"
    foreach net $controls {
        lappend lines "rctrl_$net ctrl_$net $net 1k"
    }
    return [join $lines \n]
}

# Stimulus and controller together
proc ctrl::netlist {dir challenges {walk 0} {mixed {}} {status 1}} {
    return [join [list [ctrl::stimulus $dir $challenges $walk] [ctrl::controller $mixed $status]] \n]
}
