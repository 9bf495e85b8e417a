# Stage delay sensitivity to each device's threshold

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches lib spice.tcl]

# Corners of the specification, without mismatch
set corners {
    tt      {mos mos_tt cap cap_typ res res_typ vdd 1.2  temp 27}
    ss_cold {mos mos_ss cap cap_wcs res res_wcs vdd 1.08 temp -40}
    ss_hot  {mos mos_ss cap cap_wcs res res_wcs vdd 1.08 temp 85}
    ff_hot  {mos mos_ff cap cap_bcs res res_bcs vdd 1.32 temp 85}
}

# Rail A devices of the stage that carry the edge with c low, and the kit's Avt in V um
set probed {MSAN MSAP MIAN MIAP}
set avt {sg13_lv_nmos 0.0039 sg13_lv_pmos 0.0022}
set shift 0.005

if {![info exists ::env(PDK_ROOT)]} { set ::env(PDK_ROOT) /opt/pdk }
set models [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models]
set stage [file normalize [expr {[llength $argv] ? [lindex $argv 0] : [file join $root build xschem elkarb_stage.spice]}]]
if {![file exists $stage]} { puts stderr "sensitivity: missing $stage (run make netlist)"; exit 1 }
set dir [file join $root build sensitivity [file rootname [file tail $stage]]]
file delete -force $dir
file mkdir $dir
spice::init $dir

# Take each probed device's gate net, model and threshold sigma (Avt over the root of its gate area)
set text [spice::slurp $stage]
set devices {}
foreach name $probed {
    if {![regexp -line "^X$name \\S+ (\\S+) \\S+ \\S+ (sg13_lv_\\w+) w=(\\S+)u l=(\\S+)u" $text -> gate model width length]} {
        puts stderr "sensitivity: no device $name in $stage"
        exit 1
    }
    lappend devices $name $gate $model [expr {[dict get $avt $model] / sqrt($width * $length)}]
}

# Copy the stage with a source in series with each probed gate, so that its threshold can be moved
set probe {}
set params {}
foreach {name gate model sigma} $devices {
    lappend params "d[string tolower $name]=0"
}
foreach line [split $text \n] {
    if {[regexp {^\.subckt elkarb_stage (.*)$} $line -> ports]} {
        lappend probe ".subckt elkarb_stage_probe $ports [join $params]"
        foreach {name gate model sigma} $devices {
            set lower [string tolower $name]
            lappend probe "vg_$lower g_$lower $gate dc {d$lower}"
        }
        continue
    }
    if {[regexp {^X(\S+) (\S+) (\S+) (.*)$} $line -> name drain gate rest] && $name in $probed} {
        set line "X$name $drain g_[string tolower $name] $rest"
    }
    lappend probe $line
}
set probe [join $probe \n]

# Deck of one chain per device plus the nominal one, at one corner; a raised gate source lowers
# an NMOS threshold and raises a PMOS one, so the shift is signed as a threshold shift
proc deck {corner} {
    global models stage probe devices shift corners
    set values [dict get $corners $corner]
    set vdd [dict get $values vdd]
    set lines [list "* stage sensitivity at $corner" \
        ".lib [file join $models cornerMOSlv.lib] [dict get $values mos]" \
        ".lib [file join $models cornerCAP.lib] [dict get $values cap]" \
        ".lib [file join $models cornerRES.lib] [dict get $values res]" \
        ".temp [dict get $values temp]" ".include $stage" $probe \
        "vdda vdda 0 $vdd" "vsrc src0 0 pwl(0 0 1n 0 1.05n $vdd 4n $vdd 4.05n 0)" "rsrc src0 src 500"]
    set chains [list nominal {}]
    foreach {name gate model sigma} $devices {
        set sign [expr {[string match *nmos $model] ? -1 : 1}]
        lappend chains $name "d[string tolower $name]=[expr {$sign * $shift}]"
    }
    foreach {chain override} $chains {
        lappend lines "x0$chain src src 0 i$chain ib$chain vdda 0 elkarb_stage" \
            "x1$chain i$chain ib$chain 0 o$chain ob$chain vdda 0 elkarb_stage_probe $override" \
            "x2$chain o$chain ob$chain 0 l$chain lb$chain vdda 0 elkarb_stage"
        set half [expr {$vdd / 2}]
        lappend lines ".meas tran rise_$chain trig v(i$chain) val=$half rise=1 targ v(o$chain) val=$half fall=1" \
            ".meas tran fall_$chain trig v(i$chain) val=$half fall=1 targ v(o$chain) val=$half rise=1"
    }
    lappend lines ".option method=gear reltol=1e-5" ".tran 0.5p 7n" ".end"
    return [join $lines \n]
}

# Run every corner
set table {}
foreach corner [dict keys $corners] {
    set path [file join $dir $corner.sp]
    set handle [open $path w]
    puts $handle [deck $corner]
    close $handle
    puts stderr "sensitivity: simulating $corner"
    set log [spice::run $dir $corner.sp]
    foreach edge {rise fall} {
        set nominal [spice::value $log ${edge}_nominal]
        dict set table $corner $edge delay $nominal
        foreach {name gate model sigma} $devices {
            set moved [spice::value $log ${edge}_[string tolower $name]]
            dict set table $corner $edge $name [expr {($moved - $nominal) / $shift * $sigma * 1e12}]
        }
    }
}

# Report each device's delay shift for one sigma of threshold, in ps, then the correlation of
# the chain race between each corner and tt, with every rail taking rising and falling inputs
# in turn along the chain
set header "corner   input  delay_ps"
foreach {name gate model sigma} $devices { append header [format "  %8s" $name] }
puts $header
foreach corner [dict keys $corners] {
    foreach edge {rise fall} {
        set row [format "%-8s %-6s %8.2f" $corner $edge [expr {[dict get $table $corner $edge delay] * 1e12}]]
        foreach {name gate model sigma} $devices {
            append row [format "  %8.4f" [dict get $table $corner $edge $name]]
        }
        puts $row
    }
}
foreach corner [dict keys $corners] {
    set cross 0.0
    set own 0.0
    set typical 0.0
    foreach edge {rise fall} {
        foreach {name gate model sigma} $devices {
            set a [dict get $table tt $edge $name]
            set b [dict get $table $corner $edge $name]
            set cross [expr {$cross + $a * $b}]
            set own [expr {$own + $b * $b}]
            set typical [expr {$typical + $a * $a}]
        }
    }
    puts [format "correlation_%s = %.5f" $corner [expr {$cross / sqrt($own * $typical)}]]
    puts [format "rail_sigma_%s_ps = %.4f" $corner [expr {sqrt(($own) / 2)}]]
}
