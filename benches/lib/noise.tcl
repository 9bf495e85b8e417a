# Noise estimate at a switching point

namespace eval noise {
    # Components that PSP and the resistors report per device in a noise summary
    variable parts {flicker ibd ibs idid ididedge igd igig igs rbulk rdrain rgate rjund rjuns rsource rwell}
}

# Sources that drive node src, and control lines that set it so that a net sits at the threshold,
# then run .noise there. Three sources in series hold the coarse, fine and finest parts of the
# level, because ngspice hands a measured value on with six digits only, and four inverters in
# series need the level to about 1e-10 V. The 1 mV sweep leaves the level within one step and
# the 5 uV sweep within about 0.1 uV, so each finer sweep spans only a little more than that.
proc noise::control {net threshold low high} {
    set lines [list "vsrc1 src src1 dc 0 ac 1" "vsrc2 src1 src2 dc 0" "vsrc3 src2 0 dc 0"]
    lappend lines ".control" "set noaskquit"
    lappend lines "dc vsrc1 $low $high 1m"
    lappend lines "meas dc level1 find v-sweep when v($net)=$threshold"
    lappend lines "set level = \"\$&level1\"" "alter vsrc1 dc = \$level"
    lappend lines "dc vsrc2 -1.1m 1.1m 5u"
    lappend lines "meas dc level2 find v-sweep when v($net)=$threshold"
    lappend lines "set level = \"\$&level2\"" "alter vsrc2 dc = \$level"
    lappend lines "dc vsrc3 -1u 1u 5n"
    lappend lines "meas dc level3 find v-sweep when v($net)=$threshold"
    lappend lines "set level = \"\$&level3\"" "alter vsrc3 dc = \$level"
    lappend lines "op" "print v($net)"
    lappend lines "noise v($net) vsrc1 dec 20 1meg 20g 1"
    lappend lines "print onoise_total" "print all" ".endc"
    return [join $lines \n]
}

# Rms noise in V from the devices whose instance path matches one of the glob patterns
proc noise::own {text patterns} {
    variable parts
    set entry "(?n)^onoise_total_n\\.(\\S+)_([join $parts |])\\s*=\\s*(\\S+)\\s*$"
    set sum 0.0
    set found 0
    foreach {line path part value} [regexp -all -inline $entry $text] {
        if {![string is double -strict $value]} { error "noise: garbled value for $path: $value" }
        foreach pattern $patterns {
            if {[string match -nocase $pattern $path]} {
                set sum [expr {$sum + $value * $value}]
                incr found
                break
            }
        }
    }
    if {!$found} { error "noise: no noise contribution from [join $patterns {, }]" }
    return [expr {sqrt($sum)}]
}

# Check that the bias point really sits at the threshold and has not latched
proc noise::biased {text net threshold tolerance} {
    set level [spice::value $text "v($net)"]
    if {abs($level - $threshold) > $tolerance} {
        error "noise: v($net) is $level, not at its switching point $threshold"
    }
    return $level
}
