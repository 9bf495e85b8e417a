# Self-checking testbench of the controller around the real-number model

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches lib logic.tcl]

# Stop on a run that cannot be judged
proc abort {message} {
    puts "logic: FAILED $message"
    exit 1
}

if {[catch {
    set dir [logic::workdir logic]
    set files [lmap path {tb/elkarb_ctrl_tb.sv model/elkarb_model.sv rtl/elkarb_ctrl.sv} {logic::source_file $path}]
    set image [file join $dir elkarb_ctrl_tb.vvp]
    file delete $image
    logic::compile logic $dir $image $files
    set output [logic::simulate logic $dir $image]
} message]} {
    abort $message
}

# Read the figure and cross-check it against the printed failures
set figures [regexp -all -inline -line {^failures = (\d+)$} $output]
if {[llength $figures] != 2} { abort "expected one 'failures = N' line, found [expr {[llength $figures] / 2}]" }
set failures [lindex $figures 1]
set listed [llength [regexp -all -inline -line {^\S+: FAIL } $output]]
foreach line [split $output \n] {
    if {[string match {* = *} $line] && ![regexp {^failures = \d+$} $line]} { abort "unparsed line: $line" }
    if {[string match {model: FAILED*} $line]} { abort "the model stopped: $line" }
}
if {![regexp -line {^tb: (\d+) checks,} $output -> checks] || $checks == 0} { abort "the testbench reported no checks" }
if {$listed > $failures || ($listed == 0) != ($failures == 0)} {
    abort "$listed failed checks printed against failures = $failures"
}
puts "logic: $checks checks, $failures failed"
