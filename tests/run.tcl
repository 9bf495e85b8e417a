# Run the project's own tests

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root

# Read the listed misses: a test name and its reason on each line
set misses {}
if {[file exists tests/misses]} {
    set handle [open tests/misses]
    foreach line [split [read $handle] \n] {
        if {[regexp {^\s*(#|$)} $line]} { continue }
        if {![regexp {^\s*(\S+)\s+(.+)$} $line -> name reason]} { error "tests: unreadable line in tests/misses: $line" }
        dict set misses $name $reason
    }
    close $handle
}

set failed {}
set tests [lsort [glob -nocomplain tests/*.test.tcl]]
if {![llength $tests]} { puts "tests: no tests found"; exit 1 }
foreach test $tests {
    set name [file rootname [file rootname [file tail $test]]]
    puts "tests: running $name"
    set status [catch {exec tclsh $test >@ stdout 2>@ stderr}]
    if {!$status} {
        if {[dict exists $misses $name]} { puts "tests: $name passes but is still listed in tests/misses" }
        continue
    }
    if {[dict exists $misses $name]} {
        puts "tests: $name failed, a listed miss: [dict get $misses $name]"
    } else {
        puts "tests: $name FAILED"
        lappend failed $name
    }
}

if {[llength $failed]} {
    puts "tests: [llength $failed] failed: [join $failed {, }]"
    exit 1
}
puts "tests: all [llength $tests] passed or listed"
