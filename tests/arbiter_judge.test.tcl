#!/usr/bin/env tclsh
# Arbiter race deck, decision and settling

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tests lib check.tcl]
source [file join $root benches lib arbiter.tcl]


proc near {a b {tolerance 1e-15}} { return [expr {abs($a - $b) <= $tolerance}] }

# Race with A at 1.00 ns and B 1 ps later; q falls through 0.12 V at 1.30 ns
set vdd 1.2
set stop 4.2e-9
set race_a [dict create ra_mid 1.000e-9 rb_mid 1.001e-9 ra_40 0.995e-9 ra_60 1.005e-9 \
    q_end 0.001 qb_end 1.199 q_min 0.0009 qb_min 1.15 q_fall 1.30e-9 q_rise "" qb_fall "" qb_rise ""]

# Rail A first: q falls, settling counts from B's crossing
set result [arbiter::judge $race_a $vdd $stop]
check winner_a [expr {[dict get $result winner] eq "a"}] "winner '[dict get $result winner]'"
check later_is_b [near [dict get $result later] 1.001e-9] "later [dict get $result later]"
check settle_a [near [dict get $result settle] 0.299e-9] "settle [dict get $result settle]"

# Mirror image: rail B first, qb falls, and q dipped and recovered at 1.45 ns
set race_b [dict create ra_mid 1.002e-9 rb_mid 1.000e-9 ra_40 0.995e-9 ra_60 1.005e-9 \
    q_end 1.199 qb_end 0.001 q_min 0.60 qb_min 0.0009 q_fall "" q_rise 1.45e-9 qb_fall 1.20e-9 qb_rise ""]
set result [arbiter::judge $race_b $vdd $stop]
check winner_b [expr {[dict get $result winner] eq "b"}] "winner '[dict get $result winner]'"
check later_is_a [near [dict get $result later] 1.002e-9] "later [dict get $result later]"
check settle_takes_dip [near [dict get $result settle] 0.448e-9] "settle [dict get $result settle]"

# The larger of the two crossings sets the settling time, in either order
dict set race_b qb_fall 1.60e-9
set result [arbiter::judge $race_b $vdd $stop]
check settle_takes_fall [near [dict get $result settle] 0.598e-9] "settle [dict get $result settle]"

# Both low or both halfway is undecided and gets the whole window
foreach {name q qb} {both_low 0.01 0.02 metastable 0.6 0.6 both_high 1.19 1.19} {
    set values [dict replace $race_a q_end $q qb_end $qb]
    set result [arbiter::judge $values $vdd $stop]
    check undecided_$name [expr {[dict get $result winner] eq "" && [near [dict get $result settle] [expr {$stop - 1.001e-9}]]}] \
        "winner '[dict get $result winner]', settle [dict get $result settle]"
}

# Missing or garbled values must fail
fails missing_end {arbiter::judge [dict remove $race_a q_end] 1.2 4.2e-9} "*q_end*"
fails garbled_crossing {arbiter::judge [dict replace $race_a rb_mid nan?] 1.2 4.2e-9} "*rb_mid*"
fails no_fall {arbiter::judge [dict replace $race_a q_fall ""] 1.2 4.2e-9} "*no falling crossing*"

# Winner from the final levels alone, in both orders, and none while an output is between bands
check winner_levels_a [expr {[arbiter::winner $race_a $vdd] eq "a"}] "'[arbiter::winner $race_a $vdd]'"
check winner_levels_b [expr {[arbiter::winner $race_b $vdd] eq "b"}] "'[arbiter::winner $race_b $vdd]'"
set halfway [dict replace $race_a q_end 0.2]
check winner_levels_none [expr {[arbiter::winner $halfway $vdd] eq ""}] "'[arbiter::winner $halfway $vdd]'"
fails winner_garbled {arbiter::winner [dict replace $race_a qb_end high] 1.2} "*qb_end*"

# The short stop holds the latest latching of its corner (3.29 ns at ss_cold, 1.58 ns at tt,
# 1.17 ns at ff_hot) and stays below the whole window
foreach supply {1.08 1.2 1.32} latched {3.29e-9 1.58e-9 1.17e-9} {
    set short [arbiter::short_stop $supply]
    check short_stop_$supply [expr {$short > $latched + 0.05e-9 && $short < $arbiter::stop}] "$short s at $supply V"
}
fails short_stop_garbled {arbiter::short_stop 1.2V} "*not a voltage*"

# Slew at the middle of the edge: 0.24 V in 10 ps
check slew [near [arbiter::slew $race_a $vdd] 24e9 1e3] "[arbiter::slew $race_a $vdd] V/s"
fails flat_edge {arbiter::slew [dict replace $race_a ra_60 0.99e-9] 1.2} "*does not rise*"

# Values from a log, with a failed optional measure left empty
set log "ra_mid                =   1.00000e-09\nrb_mid                =   1.00100e-09\nra_40 = 9.95e-10\nra_60 = 1.005e-09
q_end               =  1.000000e-03\nqb_end = 1.199\nq_min = 9e-4\nqb_min = 1.15\nq_fall = 1.3e-09
Error: measure  q_rise  when(WHEN) : out of interval\nqb_fall failed!\n"
set values [arbiter::values $log]
check values_parsed [expr {[near [dict get $values rb_mid] 1.001e-9] && [dict get $values q_rise] eq ""}] "rb_mid [dict get $values rb_mid]"
fails values_missing {arbiter::values [string map {"q_end " "q_gone "} $log]} "*q_end*"

# The deck puts rail A's edge first for a positive skew, and the other way round
proc edge_time {deck rail} {
    regexp "vedge$rail edge${rail}_src 0 pwl\\(0 0 (\\S+) 0" $deck -> time
    return $time
}
# Netlists as signoff hands them over: leaf schematics only, or with the extracted core
set folder [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] arbiter_judge_[pid]]
file mkdir $folder
set leaves [file join $folder leaves.spice]
set extracted [file join $folder extracted.spice]
set handle [open $leaves w]
puts $handle ".subckt elkarb_outbuf q qb resp resp_n vdda vssa\n.ends"
close $handle
set handle [open $extracted w]
puts $handle "* elkarb_core, extracted by Magic\n.subckt elkarb_core xa13 xb13 c12 c13 c14 c15 lc cal t0 t1 t2 t3 en q qb vdda vssa\n.ends elkarb_core"
close $handle

# The core's schematic comes in only where the netlist has no core of its own
set with_schematic [arbiter::race_deck header.spice $leaves 1.2 2.0]
set with_layout [arbiter::race_deck header.spice $extracted 1.2 2.0]
check core_schematic [string match "*cells/elkarb_core.spice*" $with_schematic] "schematic core included"
check core_extracted [expr {![string match "*elkarb_core.spice*" $with_layout]}] "extracted core kept alone"
fails core_no_netlist {arbiter::race_deck header.spice [file join $folder none.spice] 1.2 2.0} "*missing*"

set deck [arbiter::race_deck header.spice $leaves 1.2 2.0]
set lead [expr {[edge_time $deck b] - [edge_time $deck a]}]
check deck_positive [near $lead 2e-12 1e-18] "B after A by $lead s"
set deck [arbiter::race_deck header.spice $leaves 1.2 -0.5]
set lead [expr {[edge_time $deck b] - [edge_time $deck a]}]
check deck_negative [near $lead -0.5e-12 1e-18] "B after A by $lead s"
check deck_probes [expr {[regexp {(?n)^\.meas tran r_d trig v\(xcore\.ra\)} $deck] && [regexp {targ v\(xcore\.rb\)} $deck]}] "race from xcore.ra to xcore.rb"

# A shorter stop moves the transient and the final readings with it, and the full window is the default
check deck_full_stop [regexp {(?n)^\.tran 2p 4.2e-9 0 3e-12$} $deck] "full window"
set deck [arbiter::race_deck header.spice $leaves 1.2 0.5 2e-9]
check deck_short_stop [expr {[regexp {(?n)^\.tran 2p 2e-9 0 3e-12$} $deck] && [regexp {q_end find v\(q\) at=1.998e-9} $deck]}] "stop 2 ns"
check deck_saves [regexp {(?n)^\.save v\(xcore\.ra\) v\(xcore\.rb\) v\(q\) v\(qb\)$} $deck] "saved nets"
fails deck_garbled_stop {arbiter::race_deck header.spice $leaves 1.2 0.5 2ns} "*stop*"
fails deck_garbled {arbiter::race_deck header.spice $leaves 1.2 one} "*skew*"
file delete -force $folder

check::summary
