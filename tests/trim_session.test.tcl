#!/usr/bin/env tclsh
# Control block of the trim deck

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tests lib check.tcl]
source [file join $root benches lib race.tcl]
source [file join $root benches lib trim.tcl]

# Tags of the end codes and zero
check tags [expr {[trim::tag -7] eq "code_m7" && [trim::tag 0] eq "code_p0" && [trim::tag 7] eq "code_p7"}] \
    "[trim::tag -7] [trim::tag 0] [trim::tag 7]"
fails tag_range {trim::tag 8} "*-7 to 7*"

# Two codes: each sets all four lines, then runs its own transient and race
set lines [split [trim::session {-6 5} 1.2 0.75e-9 4e-12] \n]
check framed [expr {[lindex $lines 0] eq ".control" && [lindex $lines end] eq ".endc"}] "[lindex $lines 0] ... [lindex $lines end]"
set first [lrange $lines 2 7]
set second [lrange $lines 8 13]
set expected_first [list "alter vt0 dc = 0" "alter vt1 dc = 1.2" "alter vt2 dc = 1.2" "alter vt3 dc = 0" \
    "tran 2p 0.75e-9 0 4e-12"]
check code_m6 [expr {[lrange $first 0 4] eq $expected_first}] [join [lrange $first 0 4] {; }]
set expected_second [list "alter vt0 dc = 1.2" "alter vt1 dc = 0" "alter vt2 dc = 1.2" "alter vt3 dc = 1.2" \
    "tran 2p 0.75e-9 0 4e-12"]
check code_p5 [expr {[lrange $second 0 4] eq $expected_second}] [join [lrange $second 0 4] {; }]

# Races run from rail A to rail B at half supply, named by code, after the launch
set meas [lindex $first 5]
check meas_m6 [string match "meas tran code_m6_d trig v(xm.xcore.ra) val=0.6 rise=1 td=0.25n targ v(xm.xcore.rb) val=0.6 rise=1 td=0.25n" $meas] $meas
check meas_p5 [string match "meas tran code_p5_d trig v(xm.xcore.ra)*" [lindex $second 5]] [lindex $second 5]
check one_tran_each [expr {[llength [lsearch -all $lines "tran *"]] == 2}] "[llength $lines] lines"

# Garbled settings fail
fails no_codes {trim::session {} 1.2 0.75e-9 4e-12} "*no codes*"
fails bad_code {trim::session {9} 1.2 0.75e-9 4e-12} "*-7 to 7*"
fails bad_stop {trim::session {0} 1.2 0.75ns 4e-12} "*stop*"
fails zero_step {trim::session {0} 1.2 0.75e-9 0} "*step*"

check::summary
