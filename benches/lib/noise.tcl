# Noise estimate at a switching point

namespace eval noise {
    # Components that PSP and the resistors report per device in a noise summary
    variable parts {flicker ibd ibs idid ididedge igd igig igs rbulk rdrain rgate rjund rjuns rsource rwell}
}

# Control lines that set a DC source so that a net sits at the threshold, then run .noise there.
# Three sweeps narrow the level from 1 mV to 1 nV steps, which is enough for four inverters in series.
proc noise::control {source net threshold low high} {
    set lines [list ".control" "set noaskquit"]
    lappend lines "dc $source $low $high 1m"
    lappend lines "meas dc level1 find v-sweep when v($net)=$threshold"
    set previous level1
    foreach {index step span} {2 1u 1m 3 1n 1u} {
        lappend lines "let low = $previous - $span" "let high = $previous + $span"
        lappend lines "set lows = \"\$&low\"" "set highs = \"\$&high\""
        lappend lines "dc $source \$lows \$highs $step"
        lappend lines "meas dc level$index find v-sweep when v($net)=$threshold"
        set previous level$index
    }
    lappend lines "set levels = \"\$&$previous\"" "alter $source dc = \$levels" "op"
    lappend lines "print v($net)"
    lappend lines "noise v($net) $source dec 20 1meg 20g 1"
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
