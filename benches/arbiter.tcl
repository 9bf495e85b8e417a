# Arbiter decision and settling bench

set root [pwd]
source [file join $root benches lib spice.tcl]
source [file join $root benches lib race.tcl]
source [file join $root benches lib macro.tcl]
source [file join $root benches lib bisect.tcl]
source [file join $root benches lib arbiter.tcl]

# Read the corner
set corner [macro::corner]
set dir [dict get $corner dir]
set vdd [dict get $corner vdd]
spice::init $dir
set runs 0

# Run one race and return its log and stop time. A race that is still undecided at the short
# stop runs again over the whole window, so that an undecided race keeps its full settling time.
proc race {skew} {
    global dir vdd runs
    incr runs
    foreach stop [list [arbiter::short_stop $vdd] $arbiter::stop] suffix {"" _full} {
        set deck [format race_%02d%s.cir $runs $suffix]
        set handle [open [file join $dir $deck] w]
        puts $handle [arbiter::race_deck $::env(SIGNOFF_HEADER) $::env(SIGNOFF_NETLIST) $vdd $skew $stop]
        close $handle
        set log [spice::run $dir $deck [arbiter::optional]]
        if {[arbiter::winner [arbiter::values $log] $vdd] ne ""} { break }
    }
    return [list $log $stop]
}

# True when rail A wins, judged by which output ended lower
proc a_wins {skew} {
    set values [arbiter::values [lindex [race $skew] 0]]
    set outcome [expr {[dict get $values q_end] < [dict get $values qb_end]}]
    puts stderr "arbiter: skew [format %+.4f $skew] ps, [expr {$outcome ? "A" : "B"}] wins"
    return $outcome
}

if {[catch {
    # Find the switching point to 0.01 ps over +-10 ps. An arbiter that decides the same way
    # across the whole bracket has no switching point, so it is judged around zero skew,
    # where one of its two decisions is wrong.
    if {[catch {bisect::edge a_wins -10.0 10.0 [bisect::steps 20.0 0.01]} switch]} {
        if {![string match "*nothing switches*" $switch]} { error $switch }
        puts stderr "arbiter: $switch"
        puts "arbiter: no switching point within 10 ps, judged at zero skew"
        set switch 0.0
    }

    # Decide 1 ps either side of it
    set wrong 0
    foreach side {a b} offset {1.0 -1.0} {
        lassign [race [expr {$switch + $offset}]] log stop
        set result [arbiter::judge [arbiter::values $log] $vdd $stop]

        # An undecided race must still show a settling time above the limit
        if {[dict get $result later] > $arbiter::stop - 2.2e-9} {
            error "the later input arrives at [dict get $result later] s, too late for the window"
        }
        if {[dict get $result winner] ne $side} { incr wrong }
        set settle($side) [expr {[dict get $result settle] * 1e9}]
        set skew($side) [race::ps $log r]
        puts stderr "arbiter: skew [format %+.4f [expr {$switch + $offset}]] ps, winner '[dict get $result winner]'"
    }
} message]} {
    puts stderr "arbiter: $message"
    exit 1
}

# Report
puts "wrong = $wrong"
puts [format "settle_ns = %.4f" [expr {max($settle(a), $settle(b))}]]
puts [format "switch_ps = %.4f" $switch]
puts [format "settle_a_ns = %.4f" $settle(a)]
puts [format "settle_b_ns = %.4f" $settle(b)]
puts [format "skew_a_ps = %.4f" $skew(a)]
puts [format "skew_b_ps = %.4f" $skew(b)]
