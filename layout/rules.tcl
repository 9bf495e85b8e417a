# Latch-up and wide-metal spacing of the drawn layout

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
set folder [expr {$argc ? [lindex $argv 0] : "build/gds"}]

# Check the interpreter and the layouts
if {![info exists ::env(PYTHON_EXE)] || $::env(PYTHON_EXE) eq ""} {
    puts stderr "rules: PYTHON_EXE is not set, so the layout cannot be measured"
    exit 1
}
set python $::env(PYTHON_EXE)
if {[catch {exec $python -c "import klayout.db" 2>@1} message]} {
    puts stderr "rules: $python cannot import klayout.db: $message"
    exit 1
}
set layouts [lsort [glob -nocomplain -type f -directory $folder *.gds]]
if {![llength $layouts]} {
    puts stderr "rules: no GDS in $folder, so there is nothing to measure yet"
    exit 1
}

# Measure every layout and keep going past a failure
set failed {}
foreach gds $layouts {
    set name [file tail $gds]
    puts "rules: measuring $name"
    set status [catch {exec $python layout/rules.py $gds >@ stdout 2>@ stderr}]
    if {$status} {
        puts "rules: $name FAILED"
        lappend failed $name
    }
}

if {[llength $failed]} {
    puts "rules: [llength $failed] of [llength $layouts] layouts failed: [join $failed {, }]"
    exit 1
}
puts "rules: all [llength $layouts] layouts pass"
