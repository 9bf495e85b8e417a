# Function and Hadamard counts

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tests lib check.tcl]
source [file join $root benches lib count.tcl]

# A bit against a wide race counts, one against a narrow race does not, undecided always does
set result [count::against {1 0 1 0} {0 0 0 1} {-4.0 -2.0 5.0 7.0} 3.0]
check "against and undecided" [expr {$result eq {1 1}}] $result
set result [count::against [lreverse {1 0 1 0}] [lreverse {0 0 0 1}] [lreverse {-4.0 -2.0 5.0 7.0}] 3.0]
check "same cases in reverse order" [expr {$result eq {1 1}}] $result
set result [count::against {1 0} {0 0} {3.5 -3.5} 3.0]
check "bits with their races pass" [expr {$result eq {0 0}}] $result
set result [count::against {0} {0} {3.5} 3.0]
check "rail A first must give a high bit" [expr {$result eq {0 1}}] $result

# Flips counted only where the typical race is clear of the threshold
set result [count::flips {1 0 1 1} {0 0 0 0} {0 0 1 0} {2.0 -0.5 1.5 -3.0} 1.2]
check "two flips of three counted" [expr {$result eq {2 3}}] $result
set result [count::flips {1 0 1 1} {0 0 0 1} {1 0 1 1} {2.0 -0.5 1.5 -3.0} 1.2]
check "undecided counts as a flip" [expr {$result eq {1 3}}] $result

# Garbled or uneven input must fail
check "uneven lists fail" [catch {count::against {1 0} {0} {1.0 2.0} 3.0}] "error raised"
check "garbled race fails" [catch {count::against {1} {0} {x} 3.0}] "error raised"
check "garbled bit fails" [catch {count::flips {2} {0} {1} {2.0} 1.2}] "error raised"
check "empty input fails" [catch {count::against {} {} {} 3.0}] "error raised"

check::summary
