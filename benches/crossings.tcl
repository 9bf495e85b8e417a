# Shortest bench of each block at the crossings of the specification's ranges

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
set configuration signoff/crossings/elkarb.toml
set corners {slow_cold fast_hot_low slow_passives_fast fast_passives_slow}
set jobs [expr {[info exists ::env(JOBS)] && $::env(JOBS) ne "" ? $::env(JOBS) : 1}]

# Bench and mismatch samples; the chain and the calibration mux need mismatch to show a race
set benches {stage 0 spread 2 calmux 2 trim 0 arbiter 0}

set out [file join $root build crossings]
file mkdir $out
set rows {}
set failed 0

# Run every bench at every crossing, keeping each log
foreach corner $corners {
    foreach {bench samples} $benches {
        set log [file join $out $bench.$corner.log]
        set command [list signoff sim $configuration $bench --corner $corner -j $jobs]
        if {$samples} { lappend command --samples $samples }
        puts "crossings: $bench at $corner"
        set status [catch {exec {*}$command > $log 2>@1}]
        set text [read [set handle [open $log]]]
        close $handle

        # Keep the figures line and the verdict of every row
        set figures [lindex [regexp -all -inline -line "^$bench $corner\[^:\]*: (.*)$" $text] end]
        set judged [regexp -all -inline -line {^row (\S+), (met|missed|measured)[^:]*: (.*)$} $text]
        set verdicts {}
        foreach {line row verdict detail} $judged { lappend verdicts "$row $verdict" }
        if {$status || $figures eq "" || [string match *missed* $verdicts]} {
            set failed 1
            set result "FAILED"
        } else {
            set result "ok"
        }
        puts "crossings: $bench at $corner: $result"
        lappend rows [list $corner $bench $result [string range $figures 0 150] [join $verdicts {, }]]
    }
}

# Write the table for the design notes
set handle [open [file join $out results.rst] w]
puts $handle ".. list-table::\n   :header-rows: 1\n"
puts $handle "   * - Corner\n     - Bench\n     - Result\n     - Figures\n     - Rows"
foreach row $rows {
    lassign $row corner bench result figures verdicts
    puts $handle "   * - $corner\n     - $bench\n     - $result\n     - $figures\n     - $verdicts"
}
close $handle
puts "crossings: table in [file join $out results.rst]"
exit $failed
