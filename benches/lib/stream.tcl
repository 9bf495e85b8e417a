# Challenge stream of the power bench

namespace eval stream {}

# Linear congruential step, 31 bits
proc stream::next {state} {
    return [expr {(1103515245 * $state + 12345) & 0x7fffffff}]
}

# Words of a burst from a fixed seed: each word differs from the one before in exactly `flips`
# of its 16 bits, chosen pseudo-randomly, starting from the parked word
proc stream::words {count seed flips {parked 0}} {
    foreach {name value} [list count $count seed $seed flips $flips parked $parked] {
        if {![string is integer -strict $value] || $value < 0} { error "stream: $name is not a count: '$value'" }
    }
    if {$flips < 1 || $flips > 16} { error "stream: $flips changed bits do not fit a 16-bit word" }
    set state $seed
    set word $parked
    set words {}
    for {set k 0} {$k < $count} {incr k} {
        set free {0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15}
        set mask 0
        for {set j 0} {$j < $flips} {incr j} {
            set state [stream::next $state]
            set pick [expr {($state >> 8) % [llength $free]}]
            set mask [expr {$mask | (1 << [lindex $free $pick])}]
            set free [lreplace $free $pick $pick]
        }
        set word [expr {$word ^ $mask}]
        lappend words $word
    }
    return $words
}

# Bits that change from each word to the next, from the parked word on
proc stream::changed {words {parked 0}} {
    set counts {}
    set last $parked
    foreach word $words {
        if {![string is integer -strict $word] || $word < 0 || $word > 0xFFFF} {
            error "stream: '$word' is not a 16-bit word"
        }
        set diff [expr {$last ^ $word}]
        set ones 0
        while {$diff} {
            incr ones [expr {$diff & 1}]
            set diff [expr {$diff >> 1}]
        }
        lappend counts $ones
        set last $word
    }
    return $counts
}
