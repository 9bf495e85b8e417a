#!/usr/bin/env tclsh
# Controller in d_cosim against fixed responses

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tests lib check.tcl]
cd $root
if {![info exists ::env(PDK_ROOT)]} { set ::env(PDK_ROOT) /opt/pdk }
source benches/lib/spice.tcl
source benches/lib/ctrl.tcl

set vddd 1.2
set threshold [expr {$vddd / 2}]

# Stop on a setup failure
proc abort {message} {
    puts "ctrl_cosim: FAIL $message"
    puts "ctrl_cosim: 0 passed, 1 failed"
    exit 1
}

# Time in ns for the report
proc ns {seconds} { return [format %.3f [expr {$seconds * 1e9}]] }

# Check the image first
if {[catch {ctrl::image} image]} { abort $image }
puts "ctrl_cosim: using $image"

set work [file join $root build tests ctrl_cosim]
file delete -force $work
file mkdir $work
spice::init $work

# Write one deck with fixed resp and resp_n levels
proc run_case {name resp resp_n challenges} {
    global work vddd threshold
    set dir [file join $work $name]
    file mkdir $dir
    file copy -force [file join $work .spiceinit] $dir
    set plan [ctrl::schedule $challenges]
    set period [dict get $plan period]
    set release [dict get $plan release]
    set done [dict get $plan cal_done]

    set lines [list "ctrl_cosim $name: controller with resp=$resp resp_n=$resp_n"]
    lappend lines ".param vddd=$vddd"
        lappend lines "vvddd vddd 0 {vddd}"
    lappend lines "vresp resp 0 {[expr {$resp ? {vddd} : 0}]}"
    lappend lines "vresp_n resp_n 0 {[expr {$resp_n ? {vddd} : 0}]}"
    lappend lines [ctrl::netlist $dir $challenges]

    # Measure reset levels, calibration and the final code
    lappend lines ".options method=gear reltol=1e-4"
    lappend lines ".tran 20p [dict get $plan stop] 0 1n"
    foreach net [concat [lmap net $ctrl::controls {string cat ctrl_$net}] {cal_done valid bit_out undecided cal_undecided}] {
        lappend lines ".meas tran reset_$net max v($net) from=1n to=[expr {$release - 1e-9}]"
    }
    lappend lines ".meas tran done_time when v(cal_done)=$threshold rise=1"
    lappend lines ".meas tran en_last_cal when v(en)=$threshold rise=12"
    set settled [expr {$done + $period}]
    foreach net {t3 t2 t1 t0 cal cal_done cal_undecided} {
        lappend lines ".meas tran end_$net find v($net) at=$settled"
    }

    # Measure each query evaluation at the macro inputs
    set index 0
    foreach evaluation [dict get $plan evaluations] {
        set from [expr {[dict get $evaluation load] - $period / 4}]
        set sample [dict get $evaluation sample]
        set early [expr {[dict get $evaluation load] + 5e-9}]
        lappend lines ".meas tran q${index}_en when v(en)=$threshold rise=1 td=$from"
        # Back to back, the previous query's en, launch and valid end after this load
        set opened [expr {[dict get $evaluation rise] - $period / 4}]
        lappend lines ".meas tran q${index}_en_fall when v(en)=$threshold fall=1 td=$opened"
        lappend lines ".meas tran q${index}_launch when v(launch)=$threshold rise=1 td=$from"
        lappend lines ".meas tran q${index}_launch_fall when v(launch)=$threshold fall=1 td=$opened"
        lappend lines ".meas tran q${index}_negedge when v(clk)=$threshold fall=1 td=[dict get $evaluation rise]"
        lappend lines ".meas tran q${index}_valid when v(valid)=$threshold rise=1 td=$opened"
        for {set b 0} {$b < 16} {incr b} {
            lappend lines ".meas tran q${index}_c$b find v(c$b) when v(en)=$threshold rise=1 td=$from"
            lappend lines ".meas tran q${index}_early_c$b find v(c$b) at=$early"
        }
        foreach net {bit_out undecided} {
            lappend lines ".meas tran q${index}_$net find v($net) at=[expr {$sample + $period / 4}]"
        }
        incr index
    }

    # Measure the parked challenge during calibration and after the last query
    set parked_at {}
    lappend parked_at cal [expr {[dict get [lindex [dict get $plan calibration] end] launch]}]
    if {$index} {
        lappend parked_at rest [expr {[dict get [lindex [dict get $plan evaluations] end] sample] + $period / 2}]
    }
    foreach {tag time} $parked_at {
        for {set b 0} {$b < 16} {incr b} {
            lappend lines ".meas tran ${tag}_c$b find v(c$b) at=$time"
        }
    }
    lappend lines ".end"

    set deck ctrl_$name.cir
    set handle [open [file join $dir $deck] w]
    puts $handle [join $lines \n]
    close $handle
    return [list $dir $deck]
}

# Collect one case, failing it where ngspice failed
proc collect {name run} {
    puts "ctrl_cosim: simulating $name"
    if {[catch {spice::run {*}$run} log]} {
        check "$name simulation" 0 $log
        return ""
    }
    return $log
}

# Read one measured value, failing the check where it is missing
proc measured {log name} {
    if {[catch {spice::value $log $name} value]} {
        check $name 0 $value
        return ""
    }
    return $value
}

# Check reset levels and the calibration result
proc check_calibration {name log code undecided} {
    global threshold
    set plan [ctrl::schedule {}]
    set period [dict get $plan period]
    set release [dict get $plan release]

    set worst 0
    foreach net [concat [lmap net $ctrl::controls {string cat ctrl_$net}] {cal_done valid bit_out undecided cal_undecided}] {
        set level [measured $log reset_$net]
        if {$level eq ""} { return }
        set worst [expr {max($worst, $level)}]
    }
    check "$name outputs low in reset" [expr {$worst < 0.1}] "highest [format %.3f $worst] V"

    set done [measured $log done_time]
    set last [measured $log en_last_cal]
    if {$done eq "" || $last eq ""} { return }
    set clocks [expr {($done - $release) / $period}]
    check "$name cal_done within 64 clocks" [expr {$clocks > 0 && $clocks <= 64}] "[format %.2f $clocks] clocks after release"
    check "$name twelfth calibration evaluation before cal_done" [expr {$last < $done}] "en rise [ns $last] ns, cal_done [ns $done] ns"

    set bits ""
    foreach net {t3 t2 t1 t0} {
        set level [measured $log end_$net]
        if {$level eq ""} { return }
        append bits [expr {$level > $threshold}]
    }
    check "$name trim code" [expr {$bits eq $code}] "t = $bits, expected $code"
    set cal [measured $log end_cal]
    set flag [measured $log end_cal_done]
    set sticky [measured $log end_cal_undecided]
    if {$cal eq "" || $flag eq "" || $sticky eq ""} { return }
    check "$name cal low" [expr {$cal < 0.1}] "[format %.3f $cal] V"
    check "$name cal_done high" [expr {$flag > $threshold}] "[format %.3f $flag] V"
    check "$name cal_undecided" [expr {($sticky > $threshold) == $undecided}] "[format %.3f $sticky] V, expected $undecided"
}

# Check one query evaluation against the two-clock protocol
proc check_query {name log index challenge bit undecided} {
    global threshold
    set plan [ctrl::schedule [lrepeat [expr {$index + 1}] $challenge]]
    set evaluation [lindex [dict get $plan evaluations] $index]
    set period [dict get $plan period]
    set tag "$name query $index"

    set values {}
    foreach key {en en_fall launch launch_fall negedge valid bit_out undecided} {
        set value [measured $log q${index}_$key]
        if {$value eq ""} { return }
        dict set values $key $value
    }
    set rise [dict get $values en]
    set launch [dict get $values launch]

    set word 0
    set early 0
    for {set b 0} {$b < 16} {incr b} {
        set level [measured $log q${index}_c$b]
        set before [measured $log q${index}_early_c$b]
        if {$level eq "" || $before eq ""} { return }
        set word [expr {$word | (($level > $threshold) << $b)}]
        set early [expr {$early | (($before > $threshold) << $b)}]
    }
    check "$tag c at en rise" [expr {$word == $challenge}] [format "c = 0x%04X, expected 0x%04X" $word $challenge]
    check "$tag c a clock ahead" [expr {$early == $challenge}] [format "c = 0x%04X at [ns [expr {[dict get $evaluation load] + 5e-9}]] ns" $early]

    # Allow 1 ns for d_cosim, the bridge and the driver
    set lag [expr {$rise - [dict get $evaluation rise]}]
    check "$tag en rises at P0" [expr {$lag > 0 && $lag < 1e-9}] "[ns $rise] ns, [ns $lag] ns after the posedge"
    set gap [expr {$launch - $rise}]
    check "$tag launch 25 ns after en" [expr {abs($gap - 25e-9) < 0.5e-9}] "[ns $gap] ns"
    set lag [expr {$launch - [dict get $values negedge]}]
    check "$tag launch at a negedge" [expr {$lag > 0 && $lag < 1e-9}] "[ns $lag] ns after the falling clock"
    set width [expr {[dict get $values en_fall] - $rise}]
    check "$tag en high one clock" [expr {abs($width - $period) < 0.5e-9}] "[ns $width] ns"
    set width [expr {[dict get $values launch_fall] - $launch}]
    check "$tag launch high one clock" [expr {abs($width - $period) < 0.5e-9}] "[ns $width] ns"
    set lag [expr {[dict get $values valid] - [dict get $evaluation sample]}]
    check "$tag valid at P1" [expr {$lag > 0 && $lag < 1e-9}] "[ns $lag] ns after the posedge"
    set level [dict get $values bit_out]
    check "$tag bit_out" [expr {($level > $threshold) == $bit}] "[format %.3f $level] V, expected $bit"
    set level [dict get $values undecided]
    check "$tag undecided" [expr {($level > $threshold) == $undecided}] "[format %.3f $level] V, expected $undecided"
}

# Check that c holds the parked word while no query runs
proc check_parked {name log tag} {
    global threshold
    set word 0
    for {set b 0} {$b < 16} {incr b} {
        set level [measured $log ${tag}_c$b]
        if {$level eq ""} { return }
        set word [expr {$word | (($level > $threshold) << $b)}]
    }
    check "$name c parked ($tag)" [expr {$word == 0}] [format "c = 0x%04X, expected 0x0000" $word]
}

# Run the three response cases side by side
set runs [dict create]
dict set runs rail_a [run_case rail_a 1 0 {0xA5C3 0x3C5A}]
dict set runs rail_b [run_case rail_b 0 1 {}]
dict set runs undecided [run_case undecided 0 0 {0x5A3C}]

# Check them
set log [collect rail_a [dict get $runs rail_a]]
if {$log ne ""} {
    check_calibration rail_a $log 1111 0
    check_query rail_a $log 0 0xA5C3 1 0
    check_query rail_a $log 1 0x3C5A 1 0
    check_parked rail_a $log cal
    check_parked rail_a $log rest
}
set log [collect rail_b [dict get $runs rail_b]]
if {$log ne ""} {
    check_calibration rail_b $log 0111 0
}
set log [collect undecided [dict get $runs undecided]]
if {$log ne ""} {
    check_calibration undecided $log 0111 1
    check_query undecided $log 0 0x5A3C 0 1
    check_parked undecided $log rest
}

check::summary
