#!/usr/bin/env tclsh
# Arbiter noise term arithmetic and checks

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tests lib check.tcl]
source [file join $root benches lib arbiter_noise.tcl]


# 1.8 mV at the output over a gain of 18 is 0.1 mV at ra; at 30 V/ns that is 3.33 fs
set figures [arbiter_noise::figures 1.8e-3 18.0 30e9]
set input [dict get $figures input]
set timing [dict get $figures timing]
check input_referred [expr {abs($input - 1e-4) < 1e-9}] "$input V"
check timing [expr {abs($timing - 3.3333e-15) < 1e-18}] "$timing s"

# Doubling the slew halves the timing noise, doubling the gain halves both
set faster [dict get [arbiter_noise::figures 1.8e-3 18.0 60e9] timing]
check slew_scaling [expr {abs($faster * 2 - $timing) < 1e-20}] "$faster s"
set steeper [dict get [arbiter_noise::figures 1.8e-3 36.0 30e9] input]
check gain_scaling [expr {abs($steeper * 2 - $input) < 1e-12}] "$steeper V"

# A gain below 1, a zero slew or a garbled figure must fail
fails low_gain {arbiter_noise::figures 1.8e-3 0.5 30e9} "*below 1*"
fails zero_slew {arbiter_noise::figures 1.8e-3 18.0 0} "*slew*"
fails garbled_output {arbiter_noise::figures 1.8mV 18.0 30e9} "*output*"

# The operating point must be the sensing half, not a latched state
set ok [expr {![catch {arbiter_noise::check 0.541 1.0799 1.08}]}]
check point_sensing $ok "q 0.541 V, qb 1.0799 V"
fails point_q_low {arbiter_noise::check 0.02 1.08 1.08} "*latched*"
fails point_q_high {arbiter_noise::check 1.07 1.08 1.08} "*latched*"
fails point_qb_low {arbiter_noise::check 0.54 0.30 1.08} "*latched*"
fails point_garbled {arbiter_noise::check {} 1.08 1.08} "*not a number*"

# The deck keeps en high and rb low, and every bench resistor is quiet
set deck [arbiter_noise::deck header.spice cells.spice 1.08 {".op"}]
check deck_en_high [regexp {(?n)^ven en_src 0 1\.08$} $deck] "en at vdd"
check deck_rb_low [regexp {(?n)^vrb rb_src 0 0$} $deck] "rb at 0"
set loud 0
foreach line [split $deck \n] {
    if {[string match r* $line] && ![string match "* noisy=0" $line]} { incr loud }
}
check deck_quiet [expr {$loud == 0}] "$loud resistors with noise"

# The supply comes from the header's vdd parameter, and a header without one fails
set header [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] arbiter_noise_[pid].spice]
set handle [open $header w]
puts $handle "* corner\n.temp 85\n.param vdd=1.08\n.param vddd=1.32"
close $handle
check supply [expr {[arbiter_noise::supply $header] == 1.08}] "[arbiter_noise::supply $header] V"
set handle [open $header w]
puts $handle "* corner\n.temp 85\n.param vddd=1.32"
close $handle
fails supply_missing {arbiter_noise::supply $header} "*no vdd*"
file delete $header
fails header_missing {arbiter_noise::supply /nonexistent/header.spice} "*missing*"

check::summary
