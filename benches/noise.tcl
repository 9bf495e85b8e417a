# Estimated timing noise of one evaluation

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches lib spice.tcl]
source [file join $root benches lib race.tcl]
source [file join $root benches lib macro.tcl]
source [file join $root benches lib noise.tcl]
source [file join $root benches lib arbiter_noise.tcl]

set corner [macro::corner]
set dir [dict get $corner dir]
set vdd [dict get $corner vdd]
set mid [expr {$vdd / 2}]
set header [dict get $corner header]
set netlist [dict get $corner netlist]
spice::init $dir

# Slews of every racing node, chain mode, all challenge bits low
set launch_at 3e-9
set deck [list [macro::head "noise bench, slews" $header $netlist] [macro::instance]]
foreach net [lrange $macro::pins 2 end] { lappend deck [macro::tie $net 0] }
lappend deck [macro::drive en {0 0 1e-9 1}]
lappend deck [macro::drive launch [list 0 0 $launch_at 1]]
set probes {launch1a xm.xlaunch.ba launch1b xm.xlaunch.bb launch2a xm.la launch2b xm.lb}
for {set k 1} {$k <= 16} {incr k} {
    foreach side {a b} {
        if {$k <= 11} {
            set net xm.n$k$side
        } elseif {$k == 12} {
            set net xm.x${side}13
        } elseif {$k <= 15} {
            set net xm.xcore.n$k$side
        } else {
            set net xm.xcore.x$side
        }
        lappend probes stage$k$side $net
    }
}
lappend probes calmux1a [macro::core_net $netlist xcalmux.da] calmux1b [macro::core_net $netlist xcalmux.db]
lappend probes calmux2a xm.xcore.ra calmux2b xm.xcore.rb
set nets {}
foreach {name net} $probes { lappend nets $net }
lappend deck [macro::saves $nets]

# Stop once the arbiter inputs have crossed, by 7.6 ns at ss_cold and 5.7 ns at tt
lappend deck ".tran 2p [expr {$vdd < 1.1 ? "8.2n" : "6.2n"}] 0 5p" ".control" "run"
foreach {name net} $probes {
    lappend deck "let slope_$name = deriv(v($net))"
    lappend deck "meas tran slew_$name find slope_$name when v($net)=$mid cross=1 td=$launch_at"
}
lappend deck ".endc"
puts "noise: slews at $::env(SIGNOFF_CORNER)"
set log [macro::simulate $dir noise_slews [join $deck \n]]
set slews {}
foreach {name net} $probes {
    dict set slews $name [expr {abs([spice::value $log slew_$name])}]
}

# Title, models, cells and supply of a block deck
proc block_head {title header netlist} {
    set lines [list "* $title" ".include $header" ".include $netlist"]
    lappend lines ".option method=gear reltol=1e-4" "vdda vdda 0 {vdd}"
    return $lines
}

# Stage biased at its switching point between a driving stage and a load
proc stage_deck {title header netlist load} {
    set lines [block_head "$title" $header $netlist]
    lappend lines "x0 src src 0 s0a s0b vdda 0 elkarb_stage"
    lappend lines "x1 s0a s0b 0 s1a s1b vdda 0 elkarb_stage"
    lappend lines "cw0a s0a 0 2f" "cw0b s0b 0 2f" "cw1a s1a 0 2f" "cw1b s1b 0 2f"
    lappend lines $load
    return [join $lines \n]
}

# Own noise of an inner stage, loaded by the next stage
set deck [stage_deck "noise bench, inner stage" $header $netlist "x2 s1a s1b 0 s2a s2b vdda 0 elkarb_stage"]
append deck \n[noise::control s1a $mid 0 $vdd]
puts "noise: inner stage"
set log [macro::simulate $dir noise_stage $deck]
noise::biased $log s1a $mid 0.02
set vn_stage [noise::own $log {x1.*}]

# Own noise of the last stage, loaded by the calibration mux, trim and arbiter
set load [join {
    "xcalmux s1a s1b 0 0 ra rb vdda 0 elkarb_calmux"
    "xtrim ra rb 0 0 0 0 vdda 0 elkarb_trim"
    "xarbiter ra rb vdda q qb vdda 0 elkarb_arbiter"
    "cwra ra 0 4f" "cwrb rb 0 4f"
} \n]
set deck [stage_deck "noise bench, last stage" $header $netlist $load]
append deck \n[noise::control s1a $mid 0 $vdd]
puts "noise: last stage"
set log [macro::simulate $dir noise_last $deck]
noise::biased $log s1a $mid 0.02
set vn_last [noise::own $log {x1.*}]

# Deck of the launch driver, driven through a logic driver's source resistance and loaded by
# stage 1 and the mux
proc launch_deck {header netlist} {
    set lines [block_head "noise bench, launch driver" $header $netlist]
    lappend lines "rdrv src launch 1k noisy=0"
    lappend lines "xlaunch launch la lb lc vdda 0 0 elkarb_launch"
    lappend lines "x1 la lb 0 s1a s1b vdda 0 elkarb_stage"
    lappend lines "xcalmux 0 0 lc 0 ra rb vdda 0 elkarb_calmux"
    lappend lines "cwla la 0 2f" "cwlb lb 0 2f" "cwlc lc 0 30f"
    return [join $lines \n]
}

# Deck of the calibration mux in chain mode, driven by stage 16 and loaded by the trim and arbiter
proc calmux_deck {header netlist} {
    set lines [block_head "noise bench, calibration mux" $header $netlist]
    lappend lines "x16 src src 0 xa xb vdda 0 elkarb_stage"
    lappend lines "xcalmux xa xb 0 0 ra rb vdda 0 elkarb_calmux"
    lappend lines "xtrim ra rb 0 0 0 0 vdda 0 elkarb_trim"
    lappend lines "xarbiter ra rb 0 q qb vdda 0 elkarb_arbiter"
    lappend lines "cwxa xa 0 2f" "cwxb xb 0 2f" "cwra ra 0 4f" "cwrb rb 0 4f"
    return [join $lines \n]
}

# Each inverter outside the chain is its own term: its devices' noise at its output, biased at
# the switching point, over the slew of that output in the race. Name, deck, node, devices.
set outer {}
foreach side {a b} {
    set rail [string toupper $side]
    lappend outer launch1$side launch_deck xlaunch.b$side [list xlaunch.xm${rail}1*]
    lappend outer launch2$side launch_deck l$side [list xlaunch.xm${rail}2*]
    lappend outer calmux1$side calmux_deck xcalmux.d$side \
        [list xcalmux.xmxn$side.* xcalmux.xmxp$side.* xcalmux.xmln$side.* xcalmux.xmlp$side.* xcalmux.xmd1?$side.*]
    lappend outer calmux2$side calmux_deck r$side [list xcalmux.xmd2?$side.*]
}
set vn_outer {}
foreach {name builder node patterns} $outer {
    set deck [$builder $header $netlist]
    append deck \n[noise::control $node $mid 0 $vdd]
    puts "noise: $name"
    set log [macro::simulate $dir noise_$name $deck]
    noise::biased $log $node $mid 0.02
    dict set vn_outer $name [noise::own $log $patterns]
}

# Arbiter term on its sensing half
puts "noise: arbiter"
set arbiter [arbiter_noise::term $dir $header $netlist]
set arbiter_fs [dict get $arbiter timing_fs]

# Sum the rail terms in quadrature
set terms {}
for {set k 1} {$k <= 16} {incr k} {
    set vn [expr {$k == 16 ? $vn_last : $vn_stage}]
    foreach side {a b} {
        dict set terms stage$k$side [expr {$vn / [dict get $slews stage$k$side] * 1e15}]
    }
}
foreach {name builder node patterns} $outer {
    dict set terms $name [expr {[dict get $vn_outer $name] / [dict get $slews $name] * 1e15}]
}
dict set terms arbiter $arbiter_fs
set sum 0.0
dict for {name fs} $terms { set sum [expr {$sum + $fs * $fs}] }

# Report the total, then every contribution
puts [format "total_ps = %.4f" [expr {sqrt($sum) / 1000}]]
puts [format "vn_stage_mv = %.4f" [expr {$vn_stage * 1e3}]]
puts [format "vn_last_mv = %.4f" [expr {$vn_last * 1e3}]]
dict for {name fs} $terms { puts [format "%s_fs = %.2f" $name $fs] }
dict for {name slew} $slews { puts [format "slew_%s_vns = %.3f" $name [expr {$slew * 1e-9}]] }
