# Hadamard challenges at the corner against the same sample at tt

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches lib spice.tcl]
source [file join $root benches lib race.tcl]
source [file join $root benches lib macro.tcl]
source [file join $root benches lib ctrl.tcl]
source [file join $root benches lib count.tcl]

set corner [macro::corner]
set dir [dict get $corner dir]
set netlist [dict get $corner netlist]
spice::init $dir

# Rows 1, 2, 4 and 8 of the Sylvester matrix and their complements
set challenges {0xAAAA 0xCCCC 0xF0F0 0xFF00 0x5555 0x3333 0x0F0F 0x00FF}

# Run at the corner, then the same seed at tt
puts "hadamard: controller run at $::env(SIGNOFF_CORNER)"
set here [macro::controlled $dir hadamard_corner [dict get $corner header] $netlist $challenges]
set typical_header [macro::typical_header [dict get $corner header] [file join $dir typical.spice]]
if {[spice::slurp $typical_header] eq [spice::slurp [dict get $corner header]]} {
    puts "hadamard: the corner is tt, so its run serves as the typical run"
    set typical $here
} else {
    set saved [list $::env(SIGNOFF_VDD) $::env(SIGNOFF_VDDD)]
    set ::env(SIGNOFF_VDD) 1.2
    set ::env(SIGNOFF_VDDD) 1.2
    puts "hadamard: controller run at tt with the same seed"
    set typical [macro::controlled $dir hadamard_typical $typical_header $netlist $challenges]
    lassign $saved ::env(SIGNOFF_VDD) ::env(SIGNOFF_VDDD)
}

# Count flips where the typical race is clear of 0.4 times the specification's 3 ps spread
lassign [count::flips [dict get $here bits] [dict get $here undecided] \
    [dict get $typical bits] [dict get $typical races] 1.2] flips counted
set index 0
foreach challenge $challenges bit [dict get $here bits] race [dict get $here races] \
        bit_tt [dict get $typical bits] race_tt [dict get $typical races] {
    puts [format "race%d_ps = %.4f" $index $race]
    puts [format "race%d_tt_ps = %.4f" $index $race_tt]
    puts [format "challenge %s: resp %d (tt %d), race %.3f ps (tt %.3f ps)" $challenge $bit $bit_tt $race $race_tt]
    incr index
}
puts "flips = $flips"
puts "counted = $counted"
puts "code = [dict get $here code]"
puts "code_tt = [dict get $typical code]"
