# Reset test of the controller, RTL and synthesised netlist

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches lib logic.tcl]

# Stop on a run that cannot be judged
proc abort {message} {
    puts "logic_reset: FAILED $message"
    exit 1
}

# Read the unknown output bits of one run
proc unknown_bits {view output} {
    foreach line [split $output \n] {
        if {[string match {* = *} $line]} { abort "$view: unparsed line: $line" }
        if {[regexp {^reset: FAIL} $line]} { abort "$view: $line" }
    }
    if {![regexp -line {^reset: (\d+) samples,} $output -> samples] || $samples == 0} {
        abort "$view: the testbench reported no samples"
    }
    set counts [regexp -all -inline -line {^reset: (\d+) of (\d+) output bits unknown$} $output]
    if {[llength $counts] != 3} { abort "$view: no single count of unknown output bits" }
    return [lindex $counts 1]
}

set total 0
if {[catch {
    set dir [logic::workdir logic_reset]
    set bench [logic::source_file tb/elkarb_ctrl_reset_tb.sv]

    # Run the RTL
    set image [file join $dir reset_rtl.vvp]
    file delete $image
    logic::compile logic_reset $dir $image [list $bench [logic::source_file rtl/elkarb_ctrl.sv]]
    set count [unknown_bits rtl [logic::simulate logic_reset $dir $image]]
    puts "logic_reset: rtl run, $count unknown output bits"
    incr total $count

    # Run the netlist on the kit's cell models
    # Icarus does not model the edge-sensitive ifnone paths of the flip-flops, and the
    # kit's sg13g2_sighold model declares an implicit wire; neither affects the function.
    set netlist [logic::synthesise logic_reset $dir]
    set kit [logic::kit]
    set image [file join $dir reset_gates.vvp]
    file delete $image
    logic::compile logic_reset $dir $image \
        [list $bench $netlist [dict get $kit cells] [dict get $kit primitives]] \
        {{sorry: ifnone with an edge-sensitive path is not supported} {sg13g2_stdcell\.v:\d+: warning: implicit definition of wire 'n1'}}
    set count [unknown_bits gates [logic::simulate logic_reset $dir $image]]
    puts "logic_reset: netlist run, $count unknown output bits"
    incr total $count
} message]} {
    abort $message
}
puts "unknown_outputs = $total"
