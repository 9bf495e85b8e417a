# Own-device noise from a noise summary

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tests lib check.tcl]
if {![info exists ::env(PDK_ROOT)]} { set ::env(PDK_ROOT) /opt/pdk }
source [file join $root benches lib spice.tcl]
source [file join $root benches lib noise.tcl]

# Summary with known parts: 3 and 4 uV in x1, 12 uV in x2, a device total that must be skipped
set summary {
onoise_total = 1.3e-05
onoise_total_n.x1.xmn.nsg13_lv_nmos = 9.9e-03
onoise_total_n.x1.xmn.nsg13_lv_nmos_idid = 3.0e-06
onoise_total_n.x1.xmn.nsg13_lv_nmos_flicker = 0.0e+00
onoise_total_n.x1.xmp.nsg13_lv_pmos_ididedge = 4.0e-06
onoise_total_n.x2.xmn.nsg13_lv_nmos_idid = 1.2e-05
}
set own [noise::own $summary {x1.*}]
check "own parts add in quadrature" [expr {abs($own - 5.0e-6) < 1e-12}] "$own V"
set other [noise::own $summary {x2.*}]
check "other block kept apart" [expr {abs($other - 1.2e-5) < 1e-12}] "$other V"
set both [noise::own $summary {x2.* x1.*}]
check "two patterns in either order" [expr {abs($both - 1.3e-5) < 1e-12}] "$both V"

# Missing or garbled contributions must fail
check "no match fails" [catch {noise::own $summary {x3.*}}] "error raised"
check "garbled value fails" [catch {noise::own "onoise_total_n.x1.xm.nsg13_lv_nmos_idid = 1.0e-0x6" {x1.*}}] "error raised"

# Switching point of two inverters in series, found by the control lines
set work [file join $root build tests noise]
file delete -force $work
file mkdir $work
spice::init $work
set deck [list "* noise bias test" \
    ".lib $::env(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt" \
    "vdd vdd 0 1.2" \
    "x1 mid src 0 0 sg13_lv_nmos w=1u l=0.13u" "x2 mid src vdd vdd sg13_lv_pmos w=2u l=0.13u" \
    "x3 out mid 0 0 sg13_lv_nmos w=1u l=0.13u" "x4 out mid vdd vdd sg13_lv_pmos w=2u l=0.13u" \
    [noise::control out 0.6 0 1.2] ".end"]
set handle [open [file join $work bias.sp] w]
puts $handle [join $deck \n]
close $handle
set log [spice::run $work bias.sp]
check "bias lands on the switching point" [expr {![catch {noise::biased $log out 0.6 0.005} level]}] "$level V"
set total [spice::value $log onoise_total]
set parts [noise::own $log {x1.* x2.* x3.* x4.*}]
check "parts add up to the total" [expr {abs($parts - $total) < 1e-3 * $total}] "$parts against $total V"
check "a latched point fails" [catch {noise::biased "v(out) = 1.19" out 0.6 0.005}] "error raised"

# Four inverters in series, whose gain puts the switching point within a few uV of src
set deck [list "* noise bias test, four inverters" \
    ".lib $::env(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt" \
    "vdd vdd 0 1.2"]
foreach input {src n1 n2 n3} output {n1 n2 n3 out} {
    lappend deck "xn$output $output $input 0 0 sg13_lv_nmos w=1u l=0.13u" "xp$output $output $input vdd vdd sg13_lv_pmos w=2u l=0.13u"
}
lappend deck [noise::control out 0.6 0 1.2] ".end"
set handle [open [file join $work chain.sp] w]
puts $handle [join $deck \n]
close $handle
set log [spice::run $work chain.sp]
check "four inverters land on the switching point" [expr {![catch {noise::biased $log out 0.6 0.001} level]}] "$level V"

check::summary
