# Residual and offset from a trim walk

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tests lib check.tcl]
source [file join $root benches lib residual.tcl]

# Walk of 15 codes, 1 ps per step, flip between codes +2 and +3 (indices 9 and 10)
set skews {}
set decisions {}
for {set s -7} {$s <= 7} {incr s} {
    lappend skews [expr {2.5 - $s * 1.0}]
    lappend decisions [expr {$s <= 2}]
}

# A correct search stops next to the flip and leaves one step
set value [residual::from $decisions $skews 9]
check "chosen code next to the flip" [expr {abs($value - 1.0) < 1e-9}] "$value ps"

# An inverted sign (code -2) leaves its whole error
set value [residual::from $decisions $skews 5]
check "wrong sign shows the whole error" [expr {abs($value - 5.0) < 1e-9}] "$value ps"

# The flip is found from either side, so the order of the walk does not matter
set value [residual::from [lreverse $decisions] [lreverse $skews] 5]
check "reversed walk, chosen code next to the flip" [expr {abs($value - 1.0) < 1e-9}] "$value ps"
set value [residual::from [lreverse $decisions] [lreverse $skews] 9]
check "reversed walk, wrong sign" [expr {abs($value - 5.0) < 1e-9}] "$value ps"

# Offset from code 0 to the middle of the flip
set value [residual::offset $decisions $skews 7]
check "offset from code 0" [expr {abs($value - 2.5) < 1e-9}] "$value ps"

# Of two flips at the same distance, the larger residual is reported, in both orders
set pair_decisions {1 0 1}
check "tie picks the worse side" [expr {abs([residual::from $pair_decisions {0.0 1.0 3.0} 1] - 2.0) < 1e-9}] "2 ps expected"
check "tie picks the worse side, reversed" [expr {abs([residual::from $pair_decisions {3.0 1.0 0.0} 1] - 2.0) < 1e-9}] "2 ps expected"

# No flip in range, garbled or short input must fail
check "no flip fails" [catch {residual::from {1 1 1} {0 1 2} 1}] "error raised"
check "garbled decision fails" [catch {residual::from {1 x 0} {0 1 2} 1}] "error raised"
check "garbled skew fails" [catch {residual::from {1 1 0} {0 nan? 2} 1}] "error raised"
check "length mismatch fails" [catch {residual::from {1 0} {0 1 2} 1}] "error raised"

check::summary
