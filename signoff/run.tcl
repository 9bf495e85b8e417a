# Run signoff on every configuration, then print what is still open

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root

set configurations {}
foreach path [lsort [glob -nocomplain signoff/*.toml]] {
    if {[string match *.limits.toml $path] || [string match signoff/wip_* $path]} { continue }
    lappend configurations $path
}
if {![llength $configurations]} { puts "signoff: no configuration in signoff/"; exit 1 }

set failed {}
foreach configuration $configurations {
    puts "signoff: run $configuration"
    if {[catch {exec signoff run $configuration >@ stdout 2>@ stderr}]} {
        lappend failed $configuration
    }
}

# Print the open items
puts "signoff: open items in signoff/pending"
set handle [open signoff/pending]
puts [read $handle]
close $handle

if {[llength $failed]} {
    puts "signoff: failed: [join $failed {, }]"
    exit 1
}
