#!/usr/bin/env tclsh
# Dummy devices replaced by stand-ins

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tests lib check.tcl]
source [file join $root benches lib spice.tcl]

set dir [file join $root build tests active]
file delete -force $dir
file mkdir $dir
proc write {path text} {
    set handle [open $path w]
    puts $handle $text
    close $handle
    return $path
}

# Replace the devices on one net, keep one with a terminal elsewhere and the lines around them
set netlist [write [file join $dir cells.spice] [join {
    ".subckt cell a b vdda vssa"
    "X0 b a vssa vssa sg13_lv_nmos w=1u l=0.13u"
    "X1 vssa vssa vssa vssa sg13_lv_nmos ad=1.02p pd=6.68u as=40.835p ps=0.16774m w=3u l=0.13u pre_layout=0"
    "X2 vdda vdda vdda vdda sg13_lv_pmos w=3u l=0.13u"
    "X3 vdda vdda b vdda sg13_lv_pmos w=3u l=0.13u"
    "C0 a vssa 1f"
    ".ends cell"} \n]]
lassign [spice::active $netlist [file join $dir active.spice]] path replaced
set text [spice::slurp $path]
check replaced_count [expr {$replaced == 2}] $replaced
check replaced_lines [expr {[regexp -line {^X1 vssa elkarb_mos_stand_in ad=1.02p .* pre_layout=0$} $text] && [regexp -line {^X2 vdda elkarb_mos_stand_in w=3u l=0.13u$} $text]}] "X1 and X2"
check kept_lines [expr {[regexp -line {^X0 b a vssa vssa sg13_lv_nmos} $text] && [regexp -line {^X3 vdda vdda b vdda sg13_lv_pmos} $text] && [regexp -line {^C0 } $text]}] "X0, X3 and C0"
check stand_in [expr {[regexp -all {agauss\(0, 1, 1\)} $text] == $spice::kit_draws}] "[regexp -all {agauss} $text] draws"
fails missing_netlist {spice::active [file join $dir none.spice] [file join $dir out.spice]} "*missing*"

# A resistor drawn after the dummies must take the same number with the kit's devices as with
# their stand-ins, under the kit's mismatch libraries
set models [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models]
set header [write [file join $dir header.spice] ".lib $models/cornerMOSlv.lib mos_tt_mismatch"]
spice::init $dir
proc drawn {name cells} {
    global dir header
    set deck [write [file join $dir $name.sp] [join [list "* draws after the dummies" ".include $header" \
        ".include $cells" ".option seed=3" "xcell a b vdda 0 cell" "vdda vdda 0 1.2" "va a 0 0" \
        "rafter t 0 r='1000 + 100 * agauss(0, 1, 1)'" "vt t 0 1" ".op" ".control" "op" \
        "print @rafter\[resistance\]" ".endc" ".end"] \n]]
    set log [spice::run $dir [file tail $deck]]
    if {![regexp {@rafter\[resistance\]\s*=\s*(\S+)} $log -> value]} { error "no resistance in $name" }
    return $value
}
set kit [drawn kit $netlist]
set stand_in [drawn stand_in $path]
check draws_kept [expr {$kit == $stand_in}] "$kit and $stand_in ohm"

# Without the stand-ins the draw moves, which is what they are for
set bare [write [file join $dir bare.spice] [regsub -all -line {^X[12] .*$} [spice::slurp $netlist] ""]]
set moved [drawn bare $bare]
check draws_move_without_stand_in [expr {$moved != $kit}] "$moved against $kit ohm"

# Without mismatch the stand-ins must still read
set nominal [write [file join $dir nominal.spice] ".lib $models/cornerMOSlv.lib mos_tt"]
set deck [write [file join $dir nominal.sp] [join [list "* stand-ins without mismatch" ".include $nominal" \
    ".include $path" "xcell a b vdda 0 cell" "vdda vdda 0 1.2" "va a 0 0" ".op" ".end"] \n]]
set status [catch {spice::run $dir nominal.sp} message]
check nominal_reads [expr {!$status}] [expr {$status ? $message : "operating point found"}]

check::summary
