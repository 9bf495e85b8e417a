# Skew trim bench

set root [pwd]
source [file join $root benches lib spice.tcl]
source [file join $root benches lib race.tcl]
source [file join $root benches lib macro.tcl]
source [file join $root benches lib trim.tcl]

# Read the corner
set corner [macro::corner]
set dir [dict get $corner dir]
set vdd [dict get $corner vdd]
spice::init $dir

# Deck of one launch per code, with the trim lines driven from the control block
proc codes_deck {codes stop step} {
    global root vdd env
    set lines [list "* trim codes" ".include \"$env(SIGNOFF_HEADER)\"" ".include \"$env(SIGNOFF_NETLIST)\"" \
        [spice::core_include $env(SIGNOFF_NETLIST) $root] ".include \"[file join $root cells elkarb.spice]\"" \
        "vdd vdda 0 $vdd" "vss vssa 0 0"]

    # Trim lines, challenge low, cal high
    foreach line {t0 t1 t2 t3} {
        lappend lines "v$line ${line}_src 0 0" "r$line ${line}_src $line 1k"
    }
    set challenge {}
    for {set i 0} {$i < 16} {incr i} {
        lappend lines "vc$i c${i}_src 0 0" "rc$i c${i}_src c$i 1k"
        lappend challenge c$i
    }
    lappend lines "vcal cal_src 0 $vdd" "rcal cal_src cal 1k"

    # Enable, then launch
    lappend lines "ven en_src 0 pwl(0 0 0.05n 0 0.1n $vdd)" "ren en_src en 300" \
        "vlaunch launch_src 0 pwl(0 0 0.25n 0 0.3n $vdd)" "rlaunch launch_src launch 300"

    # Macro, the controller's inputs and the probe at the arbiter inputs
    lappend lines "xm launch en cal [join $challenge { }] t0 t1 t2 t3 resp resp_n vdda vssa elkarb" \
        "cresp resp vssa 5f" "cresp_n resp_n vssa 5f" [macro::saves {xm.xcore.ra xm.xcore.rb}] \
        [trim::session $codes $vdd $stop $step] ".end"
    return [join $lines \n]
}

# Walk the codes. The races cross by 0.72 ns at ss_cold and 0.55 ns at tt. A largest step of
# 4 ps keeps every skew within 0.031 ps of a 2 ps step at all four corners, while 6 ps moved
# the end codes by 0.057 ps at tt.
if {[catch {
    set stop [expr {$vdd < 1.1 ? 0.9e-9 : 0.75e-9}]
    set handle [open [file join $dir codes.cir] w]
    puts $handle [codes_deck [trim::codes] $stop 4e-12]
    close $handle
    puts stderr "trim: simulating [llength [trim::codes]] codes at $::env(SIGNOFF_CORNER)"
    set log [spice::run $dir codes.cir]
    set skews {}
    foreach code [trim::codes] {
        set skew [race::ps $log [trim::tag $code]]
        puts stderr [format "trim: code %+d, skew %.4f ps" $code $skew]
        lappend skews $skew
    }
    set summary [trim::summary $skews]
} message]} {
    puts stderr "trim: $message"
    exit 1
}

# Report
puts [format "lsb_max_ps = %.4f" [dict get $summary lsb_max]]
puts [format "range_a_ps = %.4f" [dict get $summary range_a]]
puts [format "range_b_ps = %.4f" [dict get $summary range_b]]
puts "nonmonotonic = [dict get $summary nonmonotonic]"
foreach code [trim::codes] skew $skews {
    puts [format "%s = %.4f" [trim::name $code] $skew]
}
