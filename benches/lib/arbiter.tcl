# Arbiter races on the core

foreach library {spice race} {
    source [file join [file dirname [file normalize [info script]]] $library.tcl]
}

namespace eval arbiter {
    variable root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
    variable edge 0.4e-9
    variable stop 4.2e-9
    variable band 0.1
    variable largest_step 3e-12
}

# Deck of one race of the core; skew is t_B - t_A at the core inputs in ps
proc arbiter::race_deck {header netlist vdd skew {stop {}}} {
    variable root
    variable edge
    variable band
    variable largest_step
    if {$stop eq ""} { set stop $arbiter::stop }
    foreach {name value} [list vdd $vdd skew $skew stop $stop] {
        if {![string is double -strict $value]} { error "arbiter: $name is not a number: '$value'" }
    }
    set half [expr {$vdd / 2.0}]
    set low [expr {$band * $vdd}]
    set high [expr {(1 - $band) * $vdd}]
    set edge_a [expr {$edge - $skew * 0.5e-12}]
    set edge_b [expr {$edge + $skew * 0.5e-12}]
    set lines [list "* arbiter race, skew $skew ps" \
        ".include \"$header\"" ".include \"$netlist\"" [spice::core_include $netlist $root] ""]

    # Supplies and rail drivers sized like a launch branch
    lappend lines "vdd vdda 0 $vdd" "vss vssa 0 0" \
        ".subckt race_driver in out vdda vssa" \
        "xn1 mid in vssa vssa sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u" \
        "xp1 mid in vdda vdda sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u" \
        "xn2 out mid vssa vssa sg13_lv_nmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u" \
        "xp2 out mid vdda vdda sg13_lv_pmos w=12u l=0.13u ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u" \
        ".ends race_driver"
    foreach rail {a b} start [list $edge_a $edge_b] {
        lappend lines "vedge$rail edge${rail}_src 0 pwl(0 0 $start 0 [expr {$start + 30e-12}] $vdd)" \
            "redge$rail edge${rail}_src edge$rail 300" \
            "xdrive$rail edge$rail x${rail}13 vdda vssa race_driver" \
            "cw${rail}13 x${rail}13 vssa 2f"
    }

    # Static controls low, en rising well before the race
    foreach name {c12 c13 c14 c15 lc cal t0 t1 t2 t3} {
        lappend lines "v$name ${name}_src 0 0" "r$name ${name}_src $name 1k"
    }
    lappend lines "ven en_src 0 pwl(0 0 0.2n 0 0.25n $vdd)" "ren en_src en 300"

    # Core, output buffer and the controller's inputs
    lappend lines "xcore xa13 xb13 c12 c13 c14 c15 lc cal t0 t1 t2 t3 en q qb vdda vssa elkarb_core" \
        "xoutbuf q qb resp resp_n vdda vssa elkarb_outbuf" \
        "cresp resp vssa 5f" "cresp_n resp_n vssa 5f"

    # Probes. A 3 ps largest step keeps the skews within 0.02 ps and the settling times within
    # 0.6 % of a 2 ps step at tt and ss_cold, while 4 ps moved settle_ns by 0.95 % at ss_cold.
    lappend lines ".save v(xcore.ra) v(xcore.rb) v(q) v(qb)" ".tran 2p $stop 0 $largest_step" \
        [race::meas r xcore.ra xcore.rb $half] \
        ".meas tran ra_mid when v(xcore.ra)=$half rise=1" \
        ".meas tran rb_mid when v(xcore.rb)=$half rise=1" \
        ".meas tran ra_40 when v(xcore.ra)=[expr {0.4 * $vdd}] rise=1" \
        ".meas tran ra_60 when v(xcore.ra)=[expr {0.6 * $vdd}] rise=1"
    foreach out {q qb} {
        lappend lines ".meas tran ${out}_end find v($out) at=[expr {$stop - 2e-12}]" \
            ".meas tran ${out}_min min v($out) from=0 to=$stop" \
            ".meas tran ${out}_fall when v($out)=$low fall=last" \
            ".meas tran ${out}_rise when v($out)=$high rise=last"
    }
    lappend lines ".end"
    return [join $lines \n]
}

# Stop of a first, shorter run of a race. Every race of the bisection has latched by 3.3 ns at
# ss_cold, 2.7 ns at ss_hot and 1.6 ns at tt, so only a race that is still undecided here needs
# the whole window.
proc arbiter::short_stop {vdd} {
    if {![string is double -strict $vdd] || $vdd <= 0} { error "arbiter: supply is not a voltage: '$vdd'" }
    return [expr {$vdd < 1.1 ? 3.4e-9 : 2.0e-9}]
}

# Measures of a race that may fail without voiding it
proc arbiter::optional {} { return {q_fall q_rise qb_fall qb_rise} }

# Measured values of a race log as a dict; optional ones are empty where they failed
proc arbiter::values {log} {
    set values [dict create]
    foreach name {ra_mid rb_mid ra_40 ra_60 q_end qb_end q_min qb_min} {
        dict set values $name [spice::value $log $name]
    }
    foreach name [arbiter::optional] {
        dict set values $name [spice::maybe $log $name]
    }
    return $values
}

# Winner (a, b, or empty when undecided), later input crossing, and settling time in s.
# An undecided race gets the whole window after the later crossing as its settling time.
proc arbiter::judge {values vdd stop} {
    variable band
    foreach name {ra_mid rb_mid q_end qb_end q_min qb_min} {
        if {![dict exists $values $name] || ![string is double -strict [dict get $values $name]]} {
            error "arbiter: no usable value for $name"
        }
    }
    set high [expr {(1 - $band) * $vdd}]
    set later [expr {max([dict get $values ra_mid], [dict get $values rb_mid])}]

    # Decide from the final levels
    set winner [arbiter::winner $values $vdd]
    if {$winner eq "a"} {
        set falling q
        set holding qb
    } elseif {$winner eq "b"} {
        set falling qb
        set holding q
    } else {
        return [dict create winner "" later $later settle [expr {$stop - $later}]]
    }

    # Winner's output falls into its band; the other one settles when it last rises into its own
    set fall [dict get $values ${falling}_fall]
    if {![string is double -strict $fall]} { error "arbiter: $falling ended low but has no falling crossing" }
    set settled $fall
    if {[dict get $values ${holding}_min] < $high} {
        set rise [dict get $values ${holding}_rise]
        if {![string is double -strict $rise]} { error "arbiter: $holding dipped but has no rising crossing" }
        set settled [expr {max($settled, $rise)}]
    }
    return [dict create winner $winner later $later settle [expr {max(0.0, $settled - $later)}]]
}

# Winner from the final output levels: a where q ended low and qb high, b the other way round,
# and empty while neither output has reached its band
proc arbiter::winner {values vdd} {
    variable band
    foreach name {q_end qb_end} {
        if {![dict exists $values $name] || ![string is double -strict [dict get $values $name]]} {
            error "arbiter: no usable value for $name"
        }
    }
    set low [expr {$band * $vdd}]
    set high [expr {(1 - $band) * $vdd}]
    set q [dict get $values q_end]
    set qb [dict get $values qb_end]
    if {$q < $low && $qb > $high} { return a }
    if {$qb < $low && $q > $high} { return b }
    return ""
}

# Slew in V/s at the middle of rail A's rising edge
proc arbiter::slew {values vdd} {
    set span [expr {[dict get $values ra_60] - [dict get $values ra_40]}]
    if {$span <= 0} { error "arbiter: rail A does not rise through the middle of the supply" }
    return [expr {0.2 * $vdd / $span}]
}
