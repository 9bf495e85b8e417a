# Deck pieces shared by the macro benches

namespace eval macro {
    variable root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
    variable pins {launch en cal c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 c11 c12 c13 c14 c15 t0 t1 t2 t3}
    variable walk_slots 3

    # Grid of a chain race in a controller run. Against transients at a 0.5 ps largest step, four
    # challenges of one sample race within 0.08 ps at tt and 0.25 ps at ss_cold on a 25 ps grid,
    # and within 0.18 ps at both on a 20 ps grid, with a fifth fewer time points.
    variable chain_step 25e-12
}

# Read the corner from the environment that signoff sets
proc macro::corner {} {
    foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_VDD SIGNOFF_VDDD} {
        if {![info exists ::env($name)] || $::env($name) eq ""} { error "macro: $name is not set" }
    }
    set active [file join $::env(SIGNOFF_DIR) active.spice]
    lassign [spice::active $::env(SIGNOFF_NETLIST) $active] netlist replaced
    puts "macro: $replaced dummy device lines of the netlist replaced by stand-ins"
    return [dict create header $::env(SIGNOFF_HEADER) netlist $netlist \
        dir $::env(SIGNOFF_DIR) vdd $::env(SIGNOFF_VDD) vddd $::env(SIGNOFF_VDDD)]
}

# Same corner file moved to tt at 1.2 V and 27 C, keeping the seed and mismatch
proc macro::typical_header {header path} {
    set text [spice::slurp $header]
    set text [regsub -all -line {(cornerMOS[lh]v\.lib )mos_[a-z]+} $text {\1mos_tt}]
    set text [regsub -all -line {(cornerRES\.lib )res_[a-z]+} $text {\1res_typ}]
    set text [regsub -all -line {(cornerCAP\.lib )cap_[a-z]+} $text {\1cap_typ}]
    set text [regsub -all -line {(cornerHBT\.lib )hbt_[a-z]+} $text {\1hbt_typ}]
    set text [regsub -all -line {(cornerDIO\.lib )dio_[a-z]+} $text {\1dio_tt}]
    set text [regsub -all -line {^\.temp .*$} $text {.temp 27}]
    set text [regsub -all -line {^\.param vdd=.*$} $text {.param vdd=1.2}]
    set text [regsub -all -line {^\.param vddd=.*$} $text {.param vddd=1.2}]
    if {![regexp {mos_tt} $text]} { error "macro: no MOS corner in $header" }
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
    return $path
}

# Title, models, cells and supplies of a deck
proc macro::head {title header netlist} {
    variable root
    set lines [list "* $title" ".include $header" ".include $netlist"]
    lappend lines [spice::core_include $netlist $root]
    lappend lines ".include [file join $root cells elkarb.spice]"
    set cells [file join $::env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell spice sg13g2_stdcell.spice]
    if {![file exists $cells]} { error "macro: missing $cells" }
    lappend lines ".include $cells"
    # Trapezoidal integration on a 10 ps grid puts the chain race within about 0.15 ps of a
    # 2 ps gear run, at a third of gear's time over a whole controller run.
    lappend lines ".option method=trap reltol=1e-3"
    lappend lines "vdda vdda 0 {vdd}" "vddd vddd 0 {vddd}"
    return [join $lines \n]
}

# Probe path of a net inside a core subcell (xcalmux.da), which the flat extracted core names xcalmux_da
proc macro::core_net {netlist path} {
    if {[spice::core_include $netlist ""] eq ""} { return xm.xcore.[string map {. _} $path] }
    return xm.xcore.$path
}

# The macro with its outputs loaded like the controller's inputs
proc macro::instance {} {
    variable pins
    set lines [list "xm [join $pins] resp resp_n vdda 0 elkarb"]
    lappend lines "xload_resp load_resp resp vddd 0 sg13g2_buf_1" "xload_resp_n load_resp_n resp_n vddd 0 sg13g2_buf_1"
    return [join $lines \n]
}

# A logic input driven with 100 ps edges through the 1 kOhm source resistance of a logic driver,
# from a list of {time level}
proc macro::drive {net points} {
    set pwl {}
    set last 0
    foreach {time level} $points {
        set value [expr {$level ? "{vddd}" : 0}]
        if {$time > 0} {
            lappend pwl [format %.6g $time] [expr {$last ? "{vddd}" : 0}]
            lappend pwl [format %.6g [expr {$time + 100e-12}]] $value
        } else {
            lappend pwl 0 $value
        }
        set last $level
    }
    if {![llength $pwl]} { set pwl {0 0} }
    return "vsrc_$net src_$net 0 pwl([join $pwl])\nrsrc_$net src_$net $net 1k"
}

# Static level on a logic input, through the same source resistance
proc macro::tie {net level} {
    return [macro::drive $net [list 0 $level]]
}

# Challenge bits of a 16-bit word, c0 first
proc macro::bits {word} {
    set bits {}
    for {set j 0} {$j < 16} {incr j} { lappend bits [expr {($word >> $j) & 1}] }
    return $bits
}

# Write a deck and run it in the bench folder
proc macro::simulate {dir name text {may_fail {}}} {
    set handle [open [file join $dir $name.sp] w]
    puts $handle $text
    puts $handle ".end"
    close $handle
    return [spice::run $dir $name.sp $may_fail]
}

# Length of the chain race window, from 0.2 ns before the launch. The chain outputs cross up to
# 1.91 ns after the launch at ff_hot, 2.79 ns at tt, 4.46 ns at ss_hot and 4.76 ns at ss_cold
# (controller runs of the sign-off), and the arbiter inputs 0.3 to 0.5 ns later. The window ends
# once the arbiter inputs have crossed.
proc macro::race_window {} {
    set vdd $::env(SIGNOFF_VDD)
    if {$vdd < 1.1} { return 5.5e-9 }
    if {$vdd > 1.25} { return 2.4e-9 }
    return 3.3e-9
}

# Save line for the nets that a deck measures; ngspice otherwise keeps every node of the
# macro at every time point
proc macro::saves {nets} {
    if {![llength $nets]} { error "macro: no net to save" }
    set vectors {}
    foreach net $nets { lappend vectors "v($net)" }
    return ".save [join $vectors]"
}

# Fine grid of a chain race in a controller run, from the launch to where the race window ends
proc macro::chain_grid {launch} {
    variable chain_step
    return [list $launch [expr {[macro::race_window] - 0.2e-9}] $chain_step]
}

# Fine grid of a calibration-mode race, from the launch until the arbiter has settled. The
# arbiter inputs cross 0.26 ns after the launch at ff_hot, 0.34 ns at tt and 0.51 ns at ss_cold,
# and the arbiter settles 0.11, 0.19 and 0.54 ns later. The path from lc to the arbiter is three
# gates long, so a 20 ps grid keeps its skew within about 0.02 ps of a 10 ps grid.
proc macro::cal_grid {launch} {
    set length [expr {$::env(SIGNOFF_VDD) < 1.1 ? 1.15e-9 : 0.65e-9}]
    return [list $launch $length 20e-12]
}

# Reset, calibrate and query with the controller in d_cosim; returns the clocks, code, bits and races.
# With walk set, the same deck then walks the trim codes of trim::walk around the code that
# calibration chose, in calibration mode, and also returns, per code, the decision and the probed
# skew at the arbiter inputs. Deciding the walk on the controller's own deck and time grid keeps it
# in step with calibration near the switching point. The transient ends at the last sample read.
proc macro::controlled {dir name header netlist challenges {walk 0}} {
    variable walk_slots
    set vddd $::env(SIGNOFF_VDDD)
    set mid [expr {$::env(SIGNOFF_VDD) / 2}]
    set logic [expr {$vddd / 2}]
    set slots [expr {$walk ? $walk_slots : 0}]
    set plan [ctrl::schedule $challenges $slots]
    set period [dict get $plan period]

    # Place the macro first so that its mismatch draws do not depend on the bench around it
    set deck [list [macro::head "$name, controller run" $header $netlist] [macro::instance]]
    set mixed [expr {$walk ? {launch en cal t0 t1 t2 t3} : {}}]
    lappend deck [ctrl::netlist $dir $challenges $slots $mixed 0]
    lappend deck ".meas tran cal_off when v(cal)=$logic fall=1"
    foreach bit {t0 t1 t2 t3} {
        lappend deck ".meas tran code_$bit find v($bit) at=[dict get $plan settled]"
    }
    set windows {}
    foreach evaluation [dict get $plan calibration] {
        lappend windows {*}[macro::cal_grid [dict get $evaluation launch]]
    }
    set index 0
    set last [dict get $plan settled]
    foreach evaluation [dict get $plan evaluations] {
        lappend windows {*}[macro::chain_grid [dict get $evaluation launch]]
        set sample [expr {[dict get $evaluation sample] - 1e-9}]
        lappend deck ".meas tran resp_$index find v(resp) at=$sample"
        lappend deck ".meas tran respn_$index find v(resp_n) at=$sample"
        lappend deck [race::meas eval$index xm.xcore.xa xm.xcore.xb $mid [expr {[dict get $evaluation launch] - 1e-9}]]
        foreach rail {xa xb} {
            lappend deck ".meas tran eval${index}_$rail when v(xm.xcore.$rail)=$mid rise=1 td=[expr {[dict get $evaluation launch] - 1e-9}]"
        }
        set last [expr {max($last, [dict get $evaluation sample])}]
        incr index
    }
    if {$walk} {
        lappend deck [macro::walk_logic $dir [dict get $plan walk]]
        set slot 0
        foreach evaluation [dict get $plan walk] {
            set sample [expr {[dict get $evaluation sample] - 1e-9}]
            lappend windows {*}[macro::cal_grid [dict get $evaluation launch]]
            lappend deck ".meas tran walk_resp_$slot find v(resp) at=$sample"
            foreach bit {t0 t1 t2 t3} {
                lappend deck ".meas tran walk_${bit}_$slot find v($bit) at=$sample"
            }
            lappend deck [race::meas walk$slot xm.xcore.ra xm.xcore.rb $mid [expr {[dict get $evaluation launch] - 1e-9}]]
            set last [expr {max($last, [dict get $evaluation sample])}]
            incr slot
        }
    }
    lappend deck [macro::grid $windows]
    set probes {cal t0 t1 t2 t3 resp resp_n xm.xcore.xa xm.xcore.xb}
    if {$walk} { lappend probes xm.xcore.ra xm.xcore.rb }
    lappend deck [macro::saves $probes]
    lappend deck ".tran 1n [format %.6e $last] 0 5n"
    set log [macro::simulate $dir $name [join $deck \n] {cal_off}]

    # Read the calibration, then each evaluation
    set release [dict get $plan release]
    set off [spice::maybe $log cal_off]
    set clocks [expr {$off eq "" ? "" : int(ceil(($off - $release) / $period - 1e-6))}]
    set code [macro::code $log code_%s $logic]
    set bits {}
    set undecided {}
    set races {}
    for {set k 0} {$k < $index} {incr k} {
        set resp [expr {[spice::value $log resp_$k] > $logic}]
        set resp_n [expr {[spice::value $log respn_$k] > $logic}]
        lappend bits $resp
        lappend undecided [expr {$resp == $resp_n}]
        lappend races [race::ps $log eval$k]
        lassign [macro::chain_grid [dict get [lindex [dict get $plan evaluations] $k] launch]] launch length
        foreach rail {xa xb} {
            race::within $log eval${k}_$rail $launch $length 0.1e-9
        }
    }
    set result [dict create clocks $clocks code $code bits $bits undecided $undecided races $races]

    # Read the walk, and refuse one that did not hold the codes it was built for
    if {$walk} {
        set codes [trim::walk [macro::signed $code] $slots]
        set decisions {}
        set skews {}
        for {set slot 0} {$slot < $slots} {incr slot} {
            set held [macro::signed [macro::code $log walk_%s_$slot $logic]]
            if {$held != [lindex $codes $slot]} {
                error "macro: walk slot $slot held code $held, not [lindex $codes $slot]"
            }
            lappend decisions [expr {[spice::value $log walk_resp_$slot] > $logic}]
            lappend skews [race::ps $log walk$slot]
        }
        dict set result codes $codes
        dict set result decisions $decisions
        dict set result skews $skews
    }
    return $result
}

# Unsigned trim code from the levels of t0 to t3, read as measures named by a format with %s
proc macro::code {log pattern logic} {
    set code 0
    foreach bit {t0 t1 t2 t3} weight {1 2 4 8} {
        if {[spice::value $log [format $pattern $bit]] > $logic} { incr code $weight }
    }
    return $code
}

# Lookup table of the walk: the trim lines of the code in each slot, from the controller's code
# on t0 to t3 and the slot number on s0 to s2, first input least significant, as d_genlut takes
# it. The table for t0 comes first, then those of t1, t2 and t3. Slots past the walk hold code 0.
proc macro::walk_table {slots} {
    set table ""
    foreach line {t0 t1 t2 t3} {
        for {set index 0} {$index < 128} {incr index} {
            set slot [expr {$index >> 4}]
            set code 0
            if {$slot < $slots} {
                set code [lindex [trim::walk [macro::signed [expr {$index & 15}]] $slots] $slot]
            }
            append table [dict get [trim::bits $code] $line]
        }
    }
    return $table
}

# Bench logic that takes the mode, enable, launch and trim lines from the controller while
# select is low, and from the walk while it is high. The controller idles with cal, en and launch
# low once its queries are done, so those lines are ORed, and the trim lines are multiplexed. The
# walk's trim code comes from a lookup table on the controller's own code and the slot number.
proc macro::walk_logic {dir slots} {
    if {[llength $slots] > 8} { error "macro: a walk takes at most 8 slots, not [llength $slots]" }
    set path [file join [file normalize $dir] walk_stimulus.txt]
    set columns {select cal en launch s0 s1 s2}
    set rows [list "* time [join $columns]"]
    set events {}
    set number 0
    foreach slot $slots {
        dict lappend events [format %.6e [dict get $slot set]] \
            s0 [expr {$number & 1}] s1 [expr {($number >> 1) & 1}] s2 [expr {($number >> 2) & 1}]
        dict lappend events [format %.6e [dict get $slot rise]] en 1
        dict lappend events [format %.6e [dict get $slot launch]] launch 1
        dict lappend events [format %.6e [dict get $slot sample]] en 0
        dict lappend events [format %.6e [expr {[dict get $slot sample] + 25e-9}]] launch 0
        incr number
    }
    set state [dict create]
    foreach key $columns { dict set state $key 0 }
    lappend rows "0[string repeat { 0s} [llength $columns]]"
    dict set state select 1
    dict set state cal 1
    foreach time [lsort -real [dict keys $events]] {
        set state [dict merge $state [dict get $events $time]]
        set row $time
        foreach key $columns { append row " [dict get $state $key]s" }
        lappend rows $row
    }
    set handle [open $path w]
    puts $handle [join $rows \n]
    close $handle

    set lines [list "* trim walk" \
        "awalk_source \[d_select d_walk_cal d_walk_en d_walk_launch d_slot0 d_slot1 d_slot2\] walk_source" \
        ".model walk_source d_source(input_file=\"$path\")" \
        "awalk_code \[d_t0 d_t1 d_t2 d_t3 d_slot0 d_slot1 d_slot2\] \[d_walk_t0 d_walk_t1 d_walk_t2 d_walk_t3\] walk_code" \
        ".model walk_code d_genlut(rise_delay=\[[lrepeat 4 1e-12]\] fall_delay=\[[lrepeat 4 1e-12]\]\
+ input_load=\[[lrepeat 7 1e-15]\] table_values=\"[macro::walk_table [llength $slots]]\")" \
        ".model walk_or d_or(rise_delay=1e-12 fall_delay=1e-12 input_load=1e-15)" \
        ".model walk_and d_and(rise_delay=1e-12 fall_delay=1e-12 input_load=1e-15)" \
        ".model walk_not d_inverter(rise_delay=1e-12 fall_delay=1e-12 input_load=1e-15)" \
        "awalk_keep d_select d_keep walk_not"]
    foreach net {cal en launch} {
        lappend lines "awalk_$net \[d_$net d_walk_$net\] d_mix_$net walk_or"
    }
    foreach net {t0 t1 t2 t3} {
        lappend lines "awalk_${net}_ctrl \[d_$net d_keep\] d_ctrl_$net walk_and" \
            "awalk_${net}_walk \[d_walk_$net d_select\] d_own_$net walk_and" \
            "awalk_$net \[d_ctrl_$net d_own_$net\] d_mix_$net walk_or"
    }
    return [join $lines \n]
}

# Breakpoints every step inside each {start length step} window, so that races are integrated
# finely while the rest of a long transient runs at its own step. Each breakpoint restarts the
# integration at first order with a tenth of the step, so a grid costs about four time points a
# step.
proc macro::grid {windows} {
    set points {}
    set level 0
    set last -1
    foreach {start length step} [lsort -real -stride 3 -index 0 $windows] {
        set count [expr {int(ceil($length / $step))}]
        for {set k 0} {$k <= $count} {incr k} {
            set time [expr {$start + $k * $step}]
            if {$time <= $last} { continue }
            lappend points [format %.6e $time] [expr {$level ? "1u" : "0"}]
            set level [expr {!$level}]
            set last $time
        }
    }
    if {![llength $points]} { error "macro: no race window for the grid" }
    return "vgrid grid 0 pwl(0 0 $points)\nrgrid grid 0 1meg"
}

# Signed trim code: positive loads rail A
proc macro::signed {code} {
    return [expr {($code & 8 ? 1 : -1) * ($code & 7)}]
}
