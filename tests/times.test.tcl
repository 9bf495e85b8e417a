#!/usr/bin/env tclsh
# Run times from run folders

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tests lib check.tcl]
source [file join $root benches lib times.tcl]

# Build two benches with known file times
set work [file join $root build tests times]
file delete -force $work
proc stamp {path seconds} {
    file mkdir [file dirname $path]
    close [open $path w]
    file mtime $path $seconds
}
stamp $work/spec/macro/tt_sample_1/command.log.cmd 1000
stamp $work/spec/macro/tt_sample_1/macro_run.log 1600
stamp $work/spec/macro/tt_sample_2/command.log.cmd 2000
stamp $work/spec/macro/tt_sample_2/deep/more.log 2900
stamp $work/spec/trim/tt/command.log.cmd 500
stamp $work/spec/trim/tt/code_+7.log 700
file mkdir $work/spec/empty/tt

# Spans, subfolders included
check span [expr {[times::span $work/spec/macro/tt_sample_1] == 600}] [times::span $work/spec/macro/tt_sample_1]
check span_deep [expr {[times::span $work/spec/macro/tt_sample_2] == 900}] [times::span $work/spec/macro/tt_sample_2]
fails span_missing {times::span /nonexistent/run} "*no run folder*"
fails span_empty "times::span $work/spec/empty/tt" "*holds no file*"
fails runs_empty_run "times::runs $work/spec" "*holds no file*"
file delete -force $work/spec/empty

# Totals per bench, largest first, whatever the order of the runs
set runs [times::runs $work/spec]
check runs [expr {[llength $runs] == 3}] $runs
set rows [times::benches $runs]
check totals [expr {$rows eq {{macro 2 1500 900} {trim 1 200 200}}}] $rows
check totals_reversed [expr {[times::benches [lreverse $runs]] eq $rows}] [times::benches [lreverse $runs]]
fails garbled_seconds {times::benches {{macro tt x}}} "*took 'x'*"
fails no_spec {times::runs /nonexistent/spec} "*no spec folder*"

file delete -force $work
check::summary
