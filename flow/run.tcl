#!/usr/bin/env tclsh
# elkarb controller flow

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root

proc fail {message} {
    puts stderr "flow: FAILED $message"
    exit 1
}

# Pick the work folder, the flow and the core count
if {[info exists env(SIGNOFF_DIR)] && $env(SIGNOFF_DIR) ne ""} {
    set work [file normalize $env(SIGNOFF_DIR)]
} else {
    set work [file normalize build/flow]
}
if {[info exists env(FLOW_HOME)] && $env(FLOW_HOME) ne ""} {
    set flow_home $env(FLOW_HOME)
} else {
    set flow_home /opt/orfs/flow
}
set jobs 1
if {[info exists env(JOBS)] && $env(JOBS) ne ""} {
    set jobs $env(JOBS)
}
if {![string is integer -strict $jobs] || $jobs < 1} {
    fail "JOBS must be a positive whole number, not '$jobs'"
}
foreach tool {make openroad yosys} {
    if {[auto_execok $tool] eq ""} {
        fail "$tool is not installed"
    }
}
if {![file exists $flow_home/Makefile]} {
    fail "no OpenROAD flow at $flow_home"
}

set platform ihp-sg13g2
set design elkarb_ctrl
set results $work/results/$platform/$design/base
set logs $work/logs/$platform/$design/base
puts "flow: work folder $work, $jobs core(s)"

# Start from an empty design folder
# make only sees the sources' dates, so a changed config.mk would otherwise leave old results.
foreach folder {results logs reports objects} {
    file delete -force $work/$folder/$platform/$design
}
file mkdir $work

# Keep the outer make's flags and the project's Python away from the flow
# abc can hang on a long TMPDIR, so every tool gets /tmp.
foreach name {MAKEFLAGS MFLAGS MAKELEVEL MAKEFILES PYTHON_EXE} {
    catch {unset env($name)}
}
set env(TMPDIR) /tmp
set env(FLOW_HOME) $flow_home

# Run the stock flow one stage at a time
set make_args [list make -C $flow_home \
    DESIGN_CONFIG=$root/flow/config.mk WORK_HOME=$work NUM_CORES=$jobs]
foreach stage {synth floorplan place cts route finish} {
    puts "flow: running $stage"
    set log $work/flow_$stage.log
    set start [clock seconds]
    if {[catch {exec {*}$make_args $stage >& $log} message]} {
        if {[file exists $log]} {
            set handle [open $log]
            set lines [split [read $handle] \n]
            close $handle
            puts stderr [join [lrange $lines end-25 end] \n]
        }
        fail "$stage (log in $log)"
    }
    puts "flow: $stage done in [expr {[clock seconds] - $start}] s"
}

# Read one file whole
proc slurp {path} {
    if {![file exists $path]} {
        fail "$path is missing"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

# Count the violations left by detailed route
set route_log [slurp $logs/5_2_route.log]
set counts [regexp -all -inline {Number of violations = (\d+)\.} $route_log]
if {![llength $counts]} {
    fail "no violation count in $logs/5_2_route.log"
}
set route_violations [lindex $counts end]
set metrics [slurp $logs/5_2_route.json]
if {![regexp {"detailedroute__route__drc_errors"\s*:\s*(\d+)} $metrics -> metric_violations]} {
    fail "no detailedroute__route__drc_errors in $logs/5_2_route.json"
}
if {$metric_violations != $route_violations} {
    fail "detailed route log says $route_violations violations and its metrics $metric_violations"
}
puts "flow: detailed route left $route_violations violation(s)"

# Time one corner alone
# A session with both corners mixes their clock latencies, so each corner gets its own run.
foreach path [list $results/6_final.odb $results/6_final.spef] {
    if {![file exists $path]} {
        fail "$path is missing"
    }
}
array set liberty [list \
    slow $flow_home/platforms/$platform/lib/sg13g2_stdcell_slow_1p08V_125C.lib \
    fast $flow_home/platforms/$platform/lib/sg13g2_stdcell_fast_1p32V_m40C.lib]
set setup_slacks {}
set hold_slacks {}
foreach corner {slow fast} {
    puts "flow: timing the $corner corner"
    set script $work/sta_$corner.tcl
    set log $work/sta_$corner.log
    set handle [open $script w]
    puts $handle [join [list \
        "read_liberty $liberty($corner)" \
        "read_db $results/6_final.odb" \
        "read_sdc $root/flow/constraint.sdc" \
        "set_propagated_clock \[all_clocks\]" \
        "read_spef $results/6_final.spef" \
        "report_checks -path_delay max -digits 3" \
        "report_checks -path_delay min -digits 3" \
        "report_check_types -max_slew -max_capacitance -max_fanout -violators" \
        "report_worst_slack -max -digits 4" \
        "report_worst_slack -min -digits 4" \
        ] \n]
    close $handle
    if {[catch {exec openroad -exit -no_init -threads $jobs $script >& $log} message]} {
        fail "timing at the $corner corner (log in $log)"
    }
    set text [slurp $log]

    # Refuse a run that warned
    # OpenSTA only warns about an SDC line that names an unknown object, so any warning fails the corner.
    set warnings [regexp -all -inline -line {^\[(?:WARNING|ERROR) .*$} $text]
    if {[llength $warnings]} {
        puts stderr [join $warnings \n]
        fail "timing at the $corner corner warned (log in $log)"
    }

    # Read the worst slacks
    if {![regexp -line {^worst slack max (\S+)$} $text -> setup]
        || ![string is double -strict $setup] || abs($setup) > 1e6} {
        fail "no setup slack in $log"
    }
    if {![regexp -line {^worst slack min (\S+)$} $text -> hold]
        || ![string is double -strict $hold] || abs($hold) > 1e6} {
        fail "no hold slack in $log"
    }
    puts "flow: $corner corner setup slack $setup ns, hold slack $hold ns"
    lappend setup_slacks $setup
    lappend hold_slacks $hold
}

# Print the figures
puts "route_violations = $route_violations"
puts "setup_slack_ns = [tcl::mathfunc::min {*}$setup_slacks]"
puts "hold_slack_ns = [tcl::mathfunc::min {*}$hold_slacks]"
