#!/usr/bin/env tclsh
# elkarb controller build

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
set out build/rtl
file mkdir $out

# Run one tool, keep its output in a log and stop on a failure
proc step {title log args} {
    puts "rtl: $title"
    set status [catch {exec {*}$args 2>@1} output]
    set handle [open $log w]
    puts $handle $output
    close $handle
    if {$status} {
        puts stderr [join [lrange [split $output \n] end-20 end] \n]
        puts stderr "rtl: FAILED $title (log in $log)"
        exit 1
    }
    return $output
}

# Compile the d_cosim image
# The wrapper goes first so that the controller inherits its timescale.
set vvp $out/elkarb_ctrl_cosim.vvp
file delete $vvp
set output [step "compiling $vvp with Icarus" $out/iverilog.log \
    iverilog -g2012 -Wall -Wno-timescale -o $vvp \
    rtl/elkarb_ctrl_cosim.sv rtl/elkarb_ctrl.sv]
if {[string trim $output] ne ""} {
    puts stderr $output
    puts stderr "rtl: FAILED Icarus printed warnings"
    exit 1
}
if {![file exists $vvp]} {
    puts stderr "rtl: FAILED $vvp was not written"
    exit 1
}

# Synthesise and check the controller
# abc can hang on a long TMPDIR, so Yosys gets /tmp.
set ::env(TMPDIR) /tmp
set script [join {
    "read_slang rtl/elkarb_ctrl.sv"
    "synth -top elkarb_ctrl"
    "check -assert"
    "select -assert-none t:\$_DLATCH* t:\$dlatch* t:\$_SR_* t:\$sr"
    "stat"
} "; "]
set output [step "synthesising elkarb_ctrl with Yosys" $out/yosys.log yosys -p $script]

# Report the size
set counts [regexp -all -inline -line {^\s*(\d+)\s+cells$} $output]
if {[llength $counts]} {
    puts "rtl: elkarb_ctrl has [lindex $counts end] cells after synth"
}
puts "rtl: done"
