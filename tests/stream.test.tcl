# Challenge stream of the power bench

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tests lib check.tcl]
source [file join $root benches lib stream.tcl]

# Count changed bits of known words
set result [stream::changed {0x000F 0x00F0 0x00F1 0xFFFF}]
check "changed bits of known words" [expr {$result eq {4 8 1 11}}] $result
set result [stream::changed {0xFFFF 0x0000} 0xFFFF]
check "changed bits from another parked word" [expr {$result eq {0 16}}] $result

# Every word of a burst changes exactly the asked number of bits
set words [stream::words 12 1 8]
set result [stream::changed $words]
check "eight bits change at every query" [expr {$result eq [lrepeat 12 8]}] $result
set result [stream::changed [stream::words 5 1 3]]
check "three bits change at every query" [expr {$result eq [lrepeat 5 3]}] $result

# A fixed seed gives one burst, another seed another
check "same seed, same burst" [expr {[stream::words 6 7 8] eq [stream::words 6 7 8]}] "repeatable"
check "other seed, other burst" [expr {[stream::words 6 7 8] ne [stream::words 6 8 8]}] "differs"
set distinct [llength [lsort -unique $words]]
check "burst words are not all alike" [expr {$distinct > 6}] "$distinct distinct words of 12"

# Garbled input must fail
check "garbled word fails" [catch {stream::changed {0x10000}}] "error raised"
check "word that is no number fails" [catch {stream::changed {x}}] "error raised"
check "too many changed bits fail" [catch {stream::words 3 1 17}] "error raised"
check "garbled count fails" [catch {stream::words three 1 8}] "error raised"

check::summary
