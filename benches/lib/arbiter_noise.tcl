# Arbiter noise term

source [file join [file dirname [file normalize [info script]]] arbiter.tcl]

namespace eval arbiter_noise {
    variable source_ohms 100
    variable band {1meg 20g}
}

# Sensing half: en high and rb held low keep qb at vdda, so NAND A sees its cross-coupled input high.
# The sources are noiseless so that only the arbiter's own devices count, and the source on ra is
# kept low in resistance so that the gate's noise is not divided down.
proc arbiter_noise::deck {header netlist vdd analysis} {
    variable source_ohms
    set lines [list "* arbiter sensing half" ".include \"$header\"" ".include \"$netlist\"" \
        "vdd vdda 0 $vdd" "vss vssa 0 0" \
        "ven en_src 0 $vdd" "ren en_src en 300 noisy=0" \
        "vrb rb_src 0 0" "rrb rb_src rb 300 noisy=0" \
        "rra ra_src ra $source_ohms noisy=0" \
        "xarbiter ra rb en q qb vdda vssa elkarb_arbiter" \
        "xoutbuf q qb resp resp_n vdda vssa elkarb_outbuf" \
        "cresp resp vssa 5f" "cresp_n resp_n vssa 5f"]
    return [join [concat $lines $analysis {.end}] \n]
}

# Error unless q sits near half supply and qb at vdda
proc arbiter_noise::check {q qb vdd} {
    foreach {name value} [list q $q qb $qb vdd $vdd] {
        if {![string is double -strict $value]} { error "arbiter_noise: operating point $name is not a number: '$value'" }
    }
    if {abs($q - $vdd / 2.0) > 0.05 * $vdd || $qb < 0.95 * $vdd} {
        error "arbiter_noise: sensing half has latched (q = $q V, qb = $qb V at vdd = $vdd V)"
    }
}

# Input-referred noise in V, and timing noise in s, from output noise, gain and input slew
proc arbiter_noise::figures {output gain slew} {
    foreach {name value} [list output $output gain $gain slew $slew] {
        if {![string is double -strict $value] || $value <= 0} { error "arbiter_noise: $name must be a positive number, not '$value'" }
    }
    if {$gain < 1} { error "arbiter_noise: gain $gain at the switching point is below 1" }
    set input [expr {$output / $gain}]
    return [dict create input $input timing [expr {$input / $slew}]]
}

# Noise term of the arbiter at one corner. Returns timing_fs, input_mv and slew_v_ns, with
# bias_v, gain and output_mv beside them.
proc arbiter_noise::term {dir header {netlist {}}} {
    variable band
    if {$netlist eq ""} { set netlist $::env(SIGNOFF_NETLIST) }
    set vdd [arbiter_noise::supply $header]
    file mkdir $dir
    spice::init $dir
    set half [expr {$vdd / 2.0}]

    # Find the ra level that puts q at half supply
    set sweep [list "vra ra_src 0 0" ".dc vra 0 $vdd [expr {$vdd / 2000.0}]" ".meas dc bias when v(q)=$half fall=1"]
    arbiter_noise::write $dir arbiter_bias.cir [arbiter_noise::deck $header $netlist $vdd $sweep]
    set bias [spice::value [spice::run $dir arbiter_bias.cir] bias]

    # Check the point, then take the gain and the output noise there
    lassign $band start stop
    set analysis [list "vra ra_src 0 dc $bias ac 1" ".control" "op" \
        "let q_op = v(q)" "let qb_op = v(qb)" "print q_op qb_op" \
        "ac dec 1 $start $start" "let gain = mag(v(q))" "print gain" \
        "noise v(q) vra dec 50 $start $stop" "print onoise_total" ".endc"]
    arbiter_noise::write $dir arbiter_noise.cir [arbiter_noise::deck $header $netlist $vdd $analysis]
    set log [spice::run $dir arbiter_noise.cir]
    arbiter_noise::check [spice::value $log q_op] [spice::value $log qb_op] $vdd
    set gain [spice::value $log gain]
    set output [spice::value $log onoise_total]

    # Take the input slew from a race of the core
    arbiter_noise::write $dir arbiter_slew.cir [arbiter::race_deck $header $netlist $vdd 0 [arbiter::short_stop $vdd]]
    set values [arbiter::values [spice::run $dir arbiter_slew.cir [arbiter::optional]]]
    set slew [arbiter::slew $values $vdd]

    set figures [arbiter_noise::figures $output $gain $slew]
    return [dict create timing_fs [expr {[dict get $figures timing] * 1e15}] \
        input_mv [expr {[dict get $figures input] * 1e3}] slew_v_ns [expr {$slew * 1e-9}] \
        bias_v $bias gain $gain output_mv [expr {$output * 1e3}]]
}

# Supply of the corner, from the header's vdd parameter
proc arbiter_noise::supply {header} {
    if {![regexp -nocase -line {^\s*\.param\s+vdd\s*=\s*([0-9.eE+-]+)\s*$} [spice::slurp $header] -> vdd]} {
        error "arbiter_noise: no vdd parameter in $header"
    }
    return $vdd
}

# Write one deck
proc arbiter_noise::write {dir name text} {
    set handle [open [file join $dir $name] w]
    puts $handle $text
    close $handle
}
