# Checks shared by the tests

namespace eval check {
    variable tag [file rootname [file rootname [file tail $::argv0]]]
    variable passes 0
    variable failures 0
}

# Record one check
proc check {name ok detail} {
    if {$ok} {
        incr check::passes
        puts "$check::tag: ok   $name ($detail)"
    } else {
        incr check::failures
        puts "$check::tag: FAIL $name ($detail)"
    }
}

# Expect an error whose message matches a pattern
proc fails {name script pattern} {
    set status [catch {uplevel #0 $script} message]
    check $name [expr {$status == 1 && [string match $pattern $message]}] $message
}

# Print the tally and exit non-zero on any failure
proc check::summary {} {
    variable passes
    variable failures
    puts "$check::tag: $passes passed, $failures failed"
    exit [expr {$failures > 0}]
}
