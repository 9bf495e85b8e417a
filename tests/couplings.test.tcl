# Coupling table of an extracted stage

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tests lib check.tcl]
source [file join $root benches lib couplings.tcl]

set work [file join $root build tests couplings]
file delete -force $work
file mkdir $work

# Write a netlist from its lines
proc netlist {name lines} {
    set path [file join $::work $name.spice]
    set handle [open $path w]
    puts $handle [join [concat [list "* $name" ".subckt stage ia ib c oa ob vdda vssa"] $lines [list ".ends"]] \n]
    close $handle
    return $path
}

# Find a row by its first fields
proc row {rows args} {
    foreach row $rows {
        if {[lrange $row 0 [llength $args]-1] eq $args} { return $row }
    }
    return {}
}

# Read a made-up stage with known couplings in several notations
puts "couplings.test: reading a made-up netlist"
set path [netlist known {
    "X0 ya cb_a ia vssa sg13_lv_nmos w=0.9u l=0.13u"
    "C0 ia ya 0.14f"
    "C1 ya ia 1.0e-16"
    "C2 ia yb 2.5e-16"
    "C3 ib yb 0.25f"
    "C4 ib ya 200a"
    "C5 c_a yb 3e-17"
    "C6 c_b ya 3e-17"
    "C7 cb_a ib 0"
    "C8 cb_b ia 6e-17"
    "C9 c_a ya 0.30f"
    "C10 c_b yb 0.10f"
    "C11 cb_a oa 0.08f"
    "C12 cb_b ob 0.20f"
    "C13 oa ya 1.0f"
    "C14 ob yb 1.0f"
    "C15 ya yb 0.5f"
    "C16 qa oa 0.09f"
    "C17 ya vssa 5f"
    "C18 yb vssa 3f"
    "+ "
    "C19 c ia 0.07f"
    "C20 c ib"
    "+ 0.07f"
    "C21 ob ia 0.01f"
    "C22 ob c_a 0.01f"
}]
set pairs [couplings::load $path]
check sum [expr {abs([dict get $pairs {ia ya}] - 0.24) < 1e-9}] [dict get $pairs {ia ya}]
check atto [expr {abs([dict get $pairs {ib ya}] - 0.2) < 1e-9}] [dict get $pairs {ib ya}]
check continued [expr {abs([dict get $pairs {c ib}] - 0.07) < 1e-9}] [dict get $pairs {c ib}]
check twin_names [expr {[couplings::twin cb_a] eq "cb_b" && [couplings::twin ib] eq "ia" && [couplings::twin c] eq "c"}] \
    "[couplings::twin cb_a] [couplings::twin ib] [couplings::twin c]"

# Check twin rows: equal, unequal in both orders, self twins, a net without its twin
set twins [couplings::twins $pairs]
set equal [row $twins oa ya]
check twin_equal [expr {[lindex $equal 2] == 1.0 && [lindex $equal 5] == 1.0 && [lindex $equal 7] eq "ok"}] $equal
set larger [row $twins c_a ya]
check twin_a_larger [expr {abs([lindex $larger 6] - 0.2) < 1e-9 && [lindex $larger 7] eq "off"}] $larger
set smaller [row $twins cb_a oa]
check twin_b_larger [expr {abs([lindex $smaller 6] + 0.12) < 1e-9 && [lindex $smaller 7] eq "off"}] $smaller
check twin_self [expr {[lindex [row $twins ya yb] 7] eq "self"}] [row $twins ya yb]
check twin_missing [expr {[lindex [row $twins oa qa] 7] eq "no twin"}] [row $twins oa qa]
check twin_supplies [expr {[row $twins vssa ya] eq {} && [row $twins ya vssa] eq {}}] "no supply rows"
check twin_small [expr {[row $twins c_a yb] eq {} && [row $twins c ia] ne {}}] "0.03 fF left out, 0.07 fF kept"
check twin_once [expr {[row $twins c_b yb] eq {} && [row $twins ob yb] eq {}}] "each pair of pairs once"

# Check the inputs to the y nodes: within 5 % passes, a wide spread misses, in either order
set inputs [couplings::inputs $pairs]
set a [row $inputs ia]
check input_a [expr {abs([lindex $a 3] - 0.01 / 0.245) < 1e-9 && [lindex $a 4] eq "PASS"}] $a
set b [row $inputs ib]
check input_b [expr {abs([lindex $b 3] - 0.05 / 0.225) < 1e-9 && [lindex $b 4] eq "MISS"}] $b

# Check the select lines to the other rail: every pair listed, zero where absent
set selects [couplings::selects $pairs]
check select_count [expr {[llength $selects] == 12}] [llength $selects]
check select_pass [expr {[lindex [row $selects c_a yb] 3] eq "PASS"}] [row $selects c_a yb]
check select_miss [expr {[lindex [row $selects cb_b ia] 3] eq "MISS"}] [row $selects cb_b ia]
check select_absent [expr {[lindex [row $selects c_a ob] 2] == 0.01 && [lindex [row $selects cb_a ob] 2] == 0.0}] \
    "[row $selects c_a ob] [row $selects cb_a ob]"

# Run the table script: misses give a non-zero exit, a clean stage exits zero
set status [catch {exec tclsh [file join $root benches couplings.tcl] $path} output]
check script_misses [expr {$status == 1 && [string match "*couplings: * budgets missed*" $output]}] [lindex [split $output \n] end]
set clean [netlist clean {
    "C0 ia ya 0.25f" "C1 ia yb 0.25f" "C2 ib yb 0.25f" "C3 ib ya 0.25f"
    "C4 c_a ya 0.2f" "C5 c_b yb 0.2f" "C6 cb_a ia 0.1f" "C7 cb_b ib 0.1f"
    "C8 oa ya 1f" "C9 ob yb 1f" "C10 c_a yb 0.02f" "C11 c_b ya 0.02f"
}]
set status [catch {exec tclsh [file join $root benches couplings.tcl] $clean} output]
check script_clean [expr {$status == 0 && [string match "*couplings: 0 of * budgets missed*" $output]}] [lindex [split $output \n] end]

# Fail on missing or garbled input
fails missing_file [list couplings::load [file join $work none.spice]] "*no extracted netlist*"
fails no_capacitors [list couplings::load [netlist empty {"X0 ya cb_a ia vssa sg13_lv_nmos w=0.9u l=0.13u"}]] "*holds no coupling capacitor*"
fails short_line [list couplings::load [netlist short {"C0 ia ya 0.1f" "C1 ia"}]] "*unreadable capacitor line*"
fails garbled_value [list couplings::load [netlist garbled {"C0 ia ya 0.1f" "C1 ia yb abc"}]] "*not a capacitance*"
fails parameter_value [list couplings::load [netlist parameter {"C0 ia ya c=0.1f"}]] "*unreadable capacitor line*"
fails missing_net [list couplings::inputs [couplings::load [netlist partial {"C0 ia ya 0.1f" "C1 ib ya 0.1f"}]]] "*net yb is not in the netlist*"
set status [catch {exec tclsh [file join $root benches couplings.tcl] [file join $work none.spice]} output]
check script_missing [expr {$status == 1 && [string match "*no extracted netlist*" $output]}] $output

file delete -force $work
check::summary
