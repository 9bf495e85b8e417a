# elkarb layout

set root [file dirname [file dirname [file normalize [info script]]]]
foreach folder {build/mag build/gds} { file mkdir [file join $root $folder] }
cd [file join $root build mag]
drc off
crashbackups stop
snap internal

namespace eval lay {
    # Generated devices by parameter set, and their terminals
    variable defs [dict create]
    variable count 0
}

# Round to the 5 nm grid
proc lay::grid {value} {
    return [format %.3f [expr {round($value / 0.005) * 0.005}]]
}

# Paint a rectangle of one layer
proc lay::rect {layer x1 y1 x2 y2} {
    set xa [lay::grid [expr {min($x1, $x2)}]]
    set xb [lay::grid [expr {max($x1, $x2)}]]
    set ya [lay::grid [expr {min($y1, $y2)}]]
    set yb [lay::grid [expr {max($y1, $y2)}]]
    box values ${xa}um ${ya}um ${xb}um ${yb}um
    paint $layer
}

# Horizontal and vertical wires by centre line
proc lay::hwire {layer y x1 x2 {width 0.3}} {
    set half [expr {$width / 2.0}]
    lay::rect $layer [expr {min($x1, $x2) - $half}] [expr {$y - $half}] [expr {max($x1, $x2) + $half}] [expr {$y + $half}]
}

proc lay::vwire {layer x y1 y2 {width 0.3}} {
    set half [expr {$width / 2.0}]
    lay::rect $layer [expr {$x - $half}] [expr {min($y1, $y2) - $half}] [expr {$x + $half}] [expr {max($y1, $y2) + $half}]
}

# One via between metal N and N+1, with square pads on both metals
proc lay::via {level x y {pad 0.3}} {
    set lower [expr {$level == 0 ? "" : "metal$level"}]
    set upper metal[expr {$level + 1}]
    set half [expr {$pad / 2.0}]
    if {$lower ne ""} { lay::rect $lower [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}] }
    lay::rect $upper [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    lay::rect via$level [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# Vias from metal `from` up to metal `to` at one point. The pads are 0.3 by 0.5 um, long in y
# or in x, because a square pad of the via's own size is under the minimum metal area.
proc lay::stack {x y from to {long y}} {
    set dx [expr {$long eq "y" ? 0.15 : 0.25}]
    set dy [expr {$long eq "y" ? 0.25 : 0.15}]
    for {set level $from} {$level < $to} {incr level} {
        lay::via $level $x $y
        foreach metal [list $level [expr {$level + 1}]] {
            if {$metal > 0} { lay::rect metal$metal [expr {$x - $dx}] [expr {$y - $dy}] [expr {$x + $dx}] [expr {$y + $dy}] }
        }
    }
}

# Port label on a metal, in the order the ports are made. A small piece of the metal is drawn
# under every label, because a label counts only on a shape of the top cell itself.
proc lay::port {name layer x y} {
    lay::rect $layer [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    box values [lay::grid $x]um [lay::grid $y]um [lay::grid $x]um [lay::grid $y]um
    label $name c $layer
    select area label
    magic::port make
    select clear
}

# Net label for probes, not a port
proc lay::tag {name layer x y} {
    lay::rect $layer [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    box values [lay::grid $x]um [lay::grid $y]um [lay::grid $x]um [lay::grid $y]um
    label $name c $layer
}

# Read a generated cell's contacts: diffusion columns, gate contacts, diffusion extent
proc lay::terminals {def} {
    set handle [open $def.mag]
    set text [read $handle]
    close $handle
    set scale [expr {[regexp {magscale 1 2} $text] ? 0.005 : 0.01}]
    set columns [dict create]
    set gates {}
    set ylo 1e9
    set yhi -1e9
    set layer ""
    foreach line [split $text \n] {
        if {[regexp {^<< (\S+) >>} $line -> layer]} { continue }
        if {![regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> x1 y1 x2 y2]} { continue }
        foreach name {x1 y1 x2 y2} { set $name [expr {[set $name] * $scale}] }
        switch -- $layer {
            ndiffc - pdiffc {
                set key [format %.3f [expr {($x1 + $x2) / 2.0}]]
                if {[dict exists $columns $key]} {
                    lassign [dict get $columns $key] low high
                    dict set columns $key [list [expr {min($low, $y1)}] [expr {max($high, $y2)}]]
                } else {
                    dict set columns $key [list $y1 $y2]
                }
            }
            polycont { lappend gates [list [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}]] }
            ndiff - pdiff - nmos - pmos {
                set ylo [expr {min($ylo, $y1)}]
                set yhi [expr {max($yhi, $y2)}]
            }
        }
    }
    set list {}
    foreach key [lsort -real [dict keys $columns]] { lappend list [list $key {*}[dict get $columns $key]] }
    return [dict create columns $list gates [lsort -real -index 0 $gates] ylo $ylo yhi $yhi]
}

# Generate a device once per parameter set and return its cell and terminals
proc lay::generate {type params} {
    variable defs
    variable count
    set key [list $type $params]
    if {[dict exists $defs $key]} { return [dict get $defs $key] }
    incr count
    box values 0 0 0 0
    magic::gencell sg13g2::$type gen$count {*}$params
    set def [instance list celldef gen$count]
    select cell gen$count
    delete
    select clear
    writeall force $def
    set entry [dict create def $def {*}[lay::terminals $def]]
    dict set defs $key $entry
    return $entry
}

# Place a generated device by its origin, flipped about x when flip is set, and return
# its terminals in the parent: column centres with their spans, gate contacts, diffusion span
proc lay::place {name entry x y {flip 0}} {
    set orient [expr {$flip ? "v" : ""}]
    getcell [dict get $entry def] {*}$orient child 0 0 parent [lay::grid $x]um [lay::grid $y]um
    identify $name
    select clear
    set sign [expr {$flip ? -1 : 1}]
    set columns {}
    foreach column [dict get $entry columns] {
        lassign $column cx low high
        set a [expr {$y + $sign * $low}]
        set b [expr {$y + $sign * $high}]
        lappend columns [list [expr {$x + $cx}] [expr {min($a, $b)}] [expr {max($a, $b)}]]
    }
    set gates {}
    foreach gate [dict get $entry gates] {
        lassign $gate gx gy
        lappend gates [list [expr {$x + $gx}] [expr {$y + $sign * $gy}]]
    }
    set a [expr {$y + $sign * [dict get $entry ylo]}]
    set b [expr {$y + $sign * [dict get $entry yhi]}]
    return [dict create columns $columns gates $gates ylo [expr {min($a, $b)}] yhi [expr {max($a, $b)}]]
}

# Place a MOS device so that its diffusion starts `edge` from the axis, on side s (+1 or -1).
# The gate contact faces away from the axis on NMOS and toward it on PMOS.
proc lay::mos {name type w nf x edge s {extra {}}} {
    set up [expr {$type eq "sg13_lv_nmos"}]
    set params [list w $w l 0.13 nf $nf topc $up botc [expr {!$up}] viasrc 0 viadrn 0 viagate 0 \
        conn_gates [expr {$nf > 1}] {*}$extra]
    set entry [lay::generate $type $params]
    set origin [expr {$s * ($edge - [dict get $entry ylo])}]
    return [lay::place $name $entry $x $origin [expr {$s < 0}]]
}

# Column k of a placed device: x, y low, y high, y middle
proc lay::column {device k} {
    lassign [lindex [dict get $device columns] $k] x low high
    return [list $x $low $high [expr {($low + $high) / 2.0}]]
}

# Metal1 over a gate contact, stretched sideways to x1 and x2
proc lay::gatepad {device k x1 x2} {
    lassign [lindex [dict get $device gates] $k] gx gy
    lay::rect metal1 [expr {min($x1, $gx - 0.2)}] [expr {$gy - 0.08}] [expr {max($x2, $gx + 0.2)}] [expr {$gy + 0.08}]
    return $gy
}

# Metal1 strap over every gate contact on one side of a multi-finger device
proc lay::gatestrap {device} {
    set xs {}
    foreach gate [dict get $device gates] { lappend xs [lindex $gate 0] }
    set gy [lindex [dict get $device gates] 0 1]
    lay::rect metal1 [expr {[tcl::mathfunc::min {*}$xs] - 0.2}] [expr {$gy - 0.08}] \
        [expr {[tcl::mathfunc::max {*}$xs] + 0.2}] [expr {$gy + 0.08}]
    return $gy
}

# Metal1 from a column to a rail edge at y
proc lay::torail {device k y} {
    lassign [lay::column $device $k] x low high
    lay::rect metal1 [expr {$x - 0.13}] [expr {$y > $high ? $low : $y}] [expr {$x + 0.13}] [expr {$y > $high ? $y : $high}]
}

# Tie a dummy: both columns and the gate to the rail at y
proc lay::dummy {device y} {
    lassign [lay::column $device 0] x0 low high
    lassign [lay::column $device end] x1
    lassign [lindex [dict get $device gates] 0] gx gy
    lay::torail $device 0 $y
    lay::torail $device end $y
    if {$gy > $high} {
        lay::rect metal1 [expr {$x0 - 0.13}] [expr {$high - 0.3}] [expr {$x1 + 0.13}] [expr {$gy + 0.08}]
    } else {
        lay::rect metal1 [expr {$x0 - 0.13}] [expr {$gy - 0.08}] [expr {$x1 + 0.13}] [expr {$low + 0.3}]
    }
}

# Substrate tie strip: ptap under a metal1 rail
proc lay::ptap {x1 x2 yc height} {
    set half [expr {$height / 2.0}]
    lay::rect ptap $x1 [expr {$yc - $half}] $x2 [expr {$yc + $half}]
    lay::rect ptapc [expr {$x1 + 0.1}] [expr {$yc - $half + 0.1}] [expr {$x2 - 0.1}] [expr {$yc + $half - 0.1}]
}

# Well tie strip: ntap in the well under a metal1 rail
proc lay::ntap {x1 x2 yc height} {
    set half [expr {$height / 2.0}]
    lay::rect ntap $x1 [expr {$yc - $half}] $x2 [expr {$yc + $half}]
    lay::rect ntapc [expr {$x1 + 0.1}] [expr {$yc - $half + 0.1}] [expr {$x2 - 0.1}] [expr {$yc + $half - 0.1}]
}

# Start a new top cell
proc lay::begin {cell} {
    file delete -force $cell.mag
    load $cell -silent
    cellname writeable $cell true
    select top cell
    select clear
    box values 0 0 0 0
}

# Write the cell's .mag and GDS
proc lay::finish {cell} {
    global root
    select top cell
    select clear
    writeall force $cell
    gds write [file join $root build gds $cell.gds]
    puts "layout: wrote build/gds/$cell.gds"
}

# ---------------------------------------------------------------- stage

# One racing stage. Rail A lies above the axis (y = 0) and rail B below it, each half
# drawn by the same code with y mirrored. vssa runs on the axis, vdda on both outer edges.
# Each half holds the four gates that its own input feeds (the straight gate to its own y
# node and the crossed gate to the other rail's y node), its select buffer and its restoring
# inverter. The select lines then stay in their own half, and the y nodes cross the axis instead.
proc stage {} {
    # Device sizes
    set gate_w 0.9
    set buffer_nw 1.5
    set buffer_pw 3
    set inverter_nw 3
    set inverter_nf 4
    set inverter_pw 3
    set inverter_pf 5
    set cap_side 1.65

    # Rows and tracks, distances from the axis
    set rail_half 0.6
    set n_edge 1.2
    set gate_edge 4.9
    set p_edge 7.6
    set well_edge 7.0
    set vdd_y 11.8
    set top 12.7
    set twist_y 0.6
    set twist_gap 1.2
    set c_low_y 3.3
    set bar_low_y 4.0
    set branch_y 1.0
    set branch_high_y 7.0
    set c_y 5.0
    set bar_y 5.5
    set link_y 6.85
    set c_high_y 9.3
    set bar_high_y 9.9
    set port_y 10.5
    set cap_y 6.0
    set plate_low [expr {$twist_y + $twist_gap + 0.45}]
    set plate_high 2.9

    # Columns
    set width 19.2
    set x_mid 2.5
    set gate_offset 0.655
    set pad_offset 0.35
    set bridge 0.8
    set loop 2.0
    set shield_offset 0.91
    set x_c 6.0
    set x_first 6.6
    set x_tap 7.4
    set x_second 8.0
    set x_inv 11.7
    set x_land 10.35
    set x_strap 9.45
    set x_tab 15.8
    set x_cap 16.9
    set x_other [expr {$x_mid - $loop}]
    set x_own [expr {$x_mid + $loop}]

    lay::begin elkarb_stage

    # Supply rails, ties and wells
    lay::rect metal1 0 -$rail_half $width $rail_half
    lay::ptap 0.5 [expr {$width - 0.5}] 0 0.6
    foreach s {1 -1} {
        lay::rect nwell 0 [expr {$s * $well_edge}] $width [expr {$s * $top}]
        lay::rect metal1 0 [expr {$s * ($vdd_y - 0.6)}] $width [expr {$s * ($vdd_y + 0.6)}]
        lay::ntap 0.5 [expr {$width - 0.5}] [expr {$s * $vdd_y}] 1.0
        lay::via 1 $x_strap [expr {$s * $vdd_y}]
    }
    lay::vwire metal2 $x_strap -$vdd_y $vdd_y

    # Challenge input crosses the axis to both buffers
    lay::vwire metal2 $x_c -$top $top

    # Grounded metal2 between the gates and the y risers, above the twist, with metal3 over it
    # between the select lines
    foreach x [list [expr {$x_mid - $shield_offset}] [expr {$x_mid + $shield_offset}]] {
        foreach s {1 -1} {
            lay::vwire metal2 $x [expr {$s * $plate_low}] [expr {$s * $port_y}] 0.2
            lay::rect metal3 [expr {$x - 0.15}] [expr {$s * ($bar_low_y + 0.4)}] [expr {$x + 0.15}] [expr {$s * ($c_high_y - 0.4)}]
            lay::via 2 $x [expr {$s * $link_y}]
        }
    }

    foreach s {1 -1} own {ia ib} out {oa ob} {
        set vss_edge [expr {$s * $rail_half}]
        set vdd_edge [expr {$s * ($vdd_y - 0.6)}]

        # Select buffer of this rail: c to the inverted line, then to the true line
        set drains {}
        foreach x [list $x_first $x_second] name {first second} {
            set bn [lay::mos bn$name$s sg13_lv_nmos $buffer_nw 1 $x $n_edge $s]
            set bp [lay::mos bp$name$s sg13_lv_pmos $buffer_pw 1 $x $p_edge $s]
            set n_gate [lay::gatepad $bn 0 $x $x]
            set p_gate [lay::gatepad $bp 0 $x $x]
            lay::rect metal1 [expr {$x - 0.15}] $n_gate [expr {$x + 0.15}] $p_gate
            foreach device [list $bn $bp] rail [list $vss_edge $vdd_edge] {
                lay::torail $device 0 $rail
                lassign [lay::column $device 1] x_drain - - mid
                lay::via 1 $x_drain $mid
            }
            lappend drains $x_drain [lindex [lay::column $bn 1] 3]
        }
        lassign $drains x_bar bar_end x_true true_end
        lay::vwire metal2 $x_bar $bar_end [expr {$s * $bar_high_y}]
        lay::vwire metal2 $x_true $true_end [expr {$s * $c_high_y}]
        lay::via 1 $x_c [expr {$s * $c_y}]
        lay::hwire metal1 [expr {$s * $c_y}] $x_c $x_first
        lay::stack $x_tap [expr {$s * $bar_low_y}] 1 3
        lay::hwire metal1 [expr {$s * $bar_low_y}] $x_tap $x_second

        # Transmission gates: crossed on the left, straight on the right, the own input between
        # them. Gate contacts face outward, so that the select lines reach them from above and
        # below, at their inner ends, away from the other rail's y node.
        set n_face {topc 0 botc 1}
        set p_face {topc 1 botc 0}
        set x_cross [expr {$x_mid - $gate_offset}]
        set x_straight [expr {$x_mid + $gate_offset}]
        set nx [lay::mos nx$s sg13_lv_nmos $gate_w 1 $x_cross $gate_edge $s $n_face]
        set ns [lay::mos ns$s sg13_lv_nmos $gate_w 1 $x_straight $gate_edge $s $n_face]
        set px [lay::mos px$s sg13_lv_pmos $gate_w 1 $x_cross $p_edge $s $p_face]
        set ps [lay::mos ps$s sg13_lv_pmos $gate_w 1 $x_straight $p_edge $s $p_face]

        # Select lines: the true line to the crossed NMOS and straight PMOS, the inverted line
        # to the others. The lines under the gates pass the own y riser on metal4, over a
        # grounded metal3 patch.
        foreach device [list $nx $ns $ps $px] side {-1 1 1 -1} y [list $c_low_y $bar_low_y $c_high_y $bar_high_y] \
            x_line [list $x_true $x_tap $x_true $x_bar] x_drain [list $x_true $x_bar $x_true $x_bar] {
            set x [expr {$x_mid + $side * $pad_offset}]
            set gy [lay::gatepad $device 0 [expr {$x - 0.15}] [expr {$x + 0.15}]]
            set line_y [expr {$s * $y}]
            lay::rect metal1 [expr {$x - 0.15}] [expr {$gy + ($line_y > $gy ? -0.08 : 0.08)}] [expr {$x + 0.15}] $line_y
            lay::stack $x $line_y 1 3 x
            lay::via 2 $x_drain $line_y
            if {$y > $gate_edge} {
                lay::hwire metal3 $line_y $x $x_line
                continue
            }
            set left [expr {$x_own - $bridge}]
            set right [expr {$x_own + $bridge}]
            lay::hwire metal3 $line_y $x $left
            lay::stack $left $line_y 3 4 x
            lay::hwire metal4 $line_y $left $right
            lay::stack $right $line_y 3 4 x
            lay::hwire metal3 $line_y $right $x_line
        }
        lay::rect metal3 [expr {$x_own - 0.3}] [expr {$s * $plate_high}] [expr {$x_own + 0.3}] [expr {$s * ($bar_low_y + 0.35)}]

        # Own input: one metal1 link between the middle columns, dropped from metal4
        lassign [lay::column $nx 1] x_left n_low n_high
        lassign [lay::column $ns 0] x_right
        lassign [lay::column $px 1] - p_low p_high
        set inner [expr {$s > 0 ? $n_high : $n_low}]
        set outer [expr {$s > 0 ? $p_low : $p_high}]
        lay::rect metal1 [expr {$x_left - 0.13}] [expr {$inner - $s * 0.1}] [expr {$x_right + 0.13}] [expr {$outer + $s * 0.1}]
        lay::stack $x_mid [expr {$s * $link_y}] 1 4
        lay::vwire metal4 $x_mid [expr {$s * $link_y}] [expr {$s * $port_y}]
        lay::hwire metal4 [expr {$s * $port_y}] 0 [expr {2 * $x_mid}]

        # Grounded metal3 under the input's run, tied to the shields
        lay::rect metal3 0 [expr {$s * ($port_y - 0.2)}] [expr {2 * $x_mid + 0.3}] [expr {$s * ($port_y + 0.24)}]
        foreach x [list [expr {$x_mid - $shield_offset}] [expr {$x_mid + $shield_offset}]] {
            lay::via 2 $x [expr {$s * $port_y}]
        }

        # Outer columns: the other rail's y to the left riser, the own y to the right one
        foreach device [list $nx $px $ns $ps] k {0 0 1 1} x_riser [list $x_other $x_other $x_own $x_own] {
            lassign [lay::column $device $k] x - - mid
            lay::hwire metal1 $mid $x $x_riser
            lay::via 1 $x_riser $mid
            lappend risers($x_riser) $mid
        }
        set p_mid [lindex $risers($x_own) end]
        lay::vwire metal2 $x_own $p_mid [expr {$s * $twist_y}]

        # Restoring inverter with a dummy at each end of both rows
        set in [lay::mos in$s sg13_lv_nmos $inverter_nw $inverter_nf $x_inv $n_edge $s]
        set ip [lay::mos ip$s sg13_lv_pmos $inverter_pw $inverter_pf $x_inv $p_edge $s]
        set n_pitch [expr {([lindex [lay::column $in end] 0] - [lindex [lay::column $in 0] 0]) / 2.0 + 1.0}]
        set p_pitch [expr {([lindex [lay::column $ip end] 0] - [lindex [lay::column $ip 0] 0]) / 2.0 + 1.0}]
        foreach side {-1 1} tag {l r} {
            lay::dummy [lay::mos dn$tag$s sg13_lv_nmos $inverter_nw 1 [expr {$x_inv + $side * $n_pitch}] $n_edge $s] $vss_edge
            lay::dummy [lay::mos dp$tag$s sg13_lv_pmos $inverter_pw 1 [expr {$x_inv + $side * $p_pitch}] $p_edge $s] $vdd_edge
        }
        set n_gate [lay::gatestrap $in]
        set p_gate [lay::gatestrap $ip]
        lay::rect metal1 [expr {$x_inv - 0.15}] $n_gate [expr {$x_inv + 0.15}] $p_gate

        # Own y to the inverter's PMOS gate strap, from the twist under the buffer
        lay::rect metal3 [expr {$x_own - 0.25}] [expr {$s * $twist_y}] [expr {$x_own + 0.25}] [expr {$s * $branch_y}]
        lay::hwire metal3 [expr {$s * $branch_y}] $x_own $x_land
        lay::vwire metal3 $x_land [expr {$s * $branch_y}] [expr {$s * $branch_high_y}]
        lay::stack $x_land [expr {$s * $branch_high_y}] 1 3
        lay::rect metal1 [expr {$x_land - 0.15}] [expr {$s * $branch_high_y}] [expr {$x_inv - 1.0}] [expr {$p_gate + $s * 0.08}]

        # Sources to the rails, drains to the output bar
        set drains {}
        for {set k 0} {$k < [llength [dict get $in columns]]} {incr k} {
            if {$k % 2 == 0} { lay::torail $in $k $vss_edge; continue }
            lassign [lay::column $in $k] x low high
            set y [expr {$s > 0 ? $high - 0.2 : $low + 0.2}]
            lay::via 1 $x $y
            lay::vwire metal2 $x $y [expr {$s * $bar_y}]
            lappend drains $x
        }
        for {set k 0} {$k < [llength [dict get $ip columns]]} {incr k} {
            if {$k % 2 == 0} { lay::torail $ip $k $vdd_edge; continue }
            lassign [lay::column $ip $k] x low high
            set y [expr {$s > 0 ? $low + 0.2 : $high - 0.2}]
            lay::via 1 $x $y
            lay::vwire metal2 $x $y [expr {$s * $bar_y}]
            lappend drains $x
        }
        set x_drop [tcl::mathfunc::max {*}$drains]
        lay::hwire metal2 [expr {$s * $bar_y}] [tcl::mathfunc::min {*}$drains] $x_drop
        lay::vwire metal2 $x_drop [expr {$s * $bar_y}] [expr {$s * $port_y}]
        lay::stack $x_drop [expr {$s * $port_y}] 2 4 x
        lay::hwire metal4 [expr {$s * $port_y}] $x_drop $width

        # Load capacitor: top plate to the output, bottom plate to vssa on the axis
        set entry [lay::generate cap_cmim [list w $cap_side l $cap_side wmin 1.15 lmin 1.15]]
        lay::place cap$s $entry $x_cap [expr {$s * $cap_y}] [expr {$s < 0}]
        set plate [expr {$cap_side / 2.0 + 0.6}]
        lay::rect metal5 [expr {$x_tab - 0.3}] 0 [expr {$x_tab + 0.3}] [expr {$s * ($cap_y - $plate + 0.1)}]
        lay::rect metal6 [expr {$x_cap - 0.82}] [expr {$s * ($cap_y - 0.82)}] [expr {$x_cap + 0.82}] [expr {$s * ($port_y + 0.67)}]
        lay::rect metal5 [expr {$x_cap - 0.36}] [expr {$s * ($port_y - 0.36)}] [expr {$x_cap + 0.36}] [expr {$s * ($port_y + 0.36)}]
        lay::rect via5 [expr {$x_cap - 0.31}] [expr {$s * ($port_y - 0.31)}] [expr {$x_cap + 0.31}] [expr {$s * ($port_y + 0.31)}]
        lay::stack $x_cap [expr {$s * $port_y}] 4 5 x

        # Ports of this half
        lappend ports($own) [list metal4 0.15 [expr {$s * $port_y}]]
        lappend ports($out) [list metal4 [expr {$width - 0.15}] [expr {$s * $port_y}]]
    }
    lay::stack $x_tab 0 1 5

    # Twisted y nodes: each rises on the right riser in its own half and on the left one in the
    # other half. Both jog on metal3 toward the middle and on metal4 beyond it, ya above the axis
    # and yb below it. ya keeps metal2 down the left riser through the axis, so yb passes over
    # it on metal5.
    set other_low [tcl::mathfunc::min {*}$risers($x_other)]
    set other_high [tcl::mathfunc::max {*}$risers($x_other)]
    lay::stack $x_own $twist_y 2 3 x
    lay::stack $x_own -$twist_y 2 3 x
    lay::hwire metal3 $twist_y $x_own $x_mid
    lay::hwire metal3 -$twist_y $x_own $x_mid
    lay::via 3 $x_mid $twist_y
    lay::via 3 $x_mid -$twist_y
    lay::hwire metal4 $twist_y $x_mid $x_other
    lay::hwire metal4 -$twist_y $x_mid $x_other
    lay::stack $x_other $twist_y 2 4 x
    lay::vwire metal2 $x_other $twist_y $other_low
    lay::stack $x_other -$twist_y 4 5 x
    set far [expr {$twist_y + $twist_gap}]
    lay::vwire metal5 $x_other -$twist_y $far
    lay::stack $x_other $far 2 5 x
    lay::vwire metal2 $x_other $far $other_high

    # ya's turn carries a stack up to metal5 like yb's bridge, which balances their ground
    # capacitance
    lay::stack $x_own $twist_y 3 5 x
    lay::vwire metal5 $x_own $twist_y -0.2

    # Grounded metal3 and metal4 between the twist and the gates, tied down to the axis and to
    # the metal2 shields
    set tie [expr {($plate_low + $plate_high) / 2.0}]
    lay::vwire metal1 $x_mid -$tie $tie
    foreach s {1 -1} {
        lay::stack $x_mid [expr {$s * $tie}] 1 4 x
        foreach metal {metal3 metal4} {
            lay::rect $metal [expr {$x_other - 0.5}] [expr {$s * $plate_low}] [expr {$x_own + 0.5}] [expr {$s * $plate_high}]
        }
        foreach x [list [expr {$x_mid - $shield_offset}] [expr {$x_mid + $shield_offset}]] {
            lay::via 2 $x [expr {$s * $tie}]
            lay::via 3 $x [expr {$s * $tie}]
        }
    }

    # Ports
    lay::port ia {*}[lindex $ports(ia) 0]
    lay::port ib {*}[lindex $ports(ib) 0]
    lay::port c metal2 $x_c [expr {$top - 0.3}]
    lay::port oa {*}[lindex $ports(oa) 0]
    lay::port ob {*}[lindex $ports(ob) 0]
    lay::port vdda metal1 [expr {$width / 2.0}] $vdd_y
    lay::port vssa metal1 [expr {$width / 2.0}] 0

    lay::finish elkarb_stage
    set ::stage_width $width
    set ::stage_c_x $x_c
    set ::stage_port_y $port_y
}

# ---------------------------------------------------------------- blocks of the core

# The calmux, trim and arbiter are drawn in rows like the stage: vssa on the axis, NMOS above it,
# PMOS under vdda at the outer edge, rail A above the axis and rail B mirrored below it.
# Each NMOS terminal rises on metal2 at its own column to a metal3 track of its net, and each
# PMOS terminal comes down on metal4, so that the two rows never share a riser layer. Tracks
# lie below the PMOS gate contacts. A net used in both halves joins its two tracks with a
# metal4 line across the axis.
namespace eval row {
    variable n_edge 1.2
    variable p_edge 7.6
    variable well_edge 7.0
    variable vdd_y 11.8
    variable top 12.7
    variable rail_half 0.6
    variable gap 1.3
    variable risers {}
    variable wires {}
    variable placed [dict create]
}

# Empty the record of one block's wiring
proc row::reset {} {
    variable risers {}
    variable wires {}
    variable placed [dict create]
}

# Record a vertical wire of a row's riser layer (n: metal2, p: metal4), refusing one that
# comes too close to another net's wire
proc row::claim {kind net x y1 y2} {
    variable wires
    foreach other $wires {
        lassign $other kind2 net2 x2 z1 z2
        if {$kind ne $kind2 || $net eq $net2 || abs($x - $x2) >= 0.505} { continue }
        if {$y1 < $z2 + 0.51 && $z1 < $y2 + 0.51} { error "row: wire of $net at x $x meets $net2 at x $x2 (y $y1 to $y2, $z1 to $z2)" }
    }
    lappend wires [list $kind $net $x $y1 $y2]
}

# Supply rails, ties and wells from x1 to x2
proc row::rails {x1 x2} {
    variable rail_half
    variable well_edge
    variable vdd_y
    variable top
    lay::rect metal1 $x1 -$rail_half $x2 $rail_half
    lay::ptap [expr {$x1 + 0.5}] [expr {$x2 - 0.5}] 0 0.6
    foreach s {1 -1} {
        lay::rect nwell $x1 [expr {$s * $well_edge}] $x2 [expr {$s * $top}]
        lay::rect metal1 $x1 [expr {$s * ($vdd_y - 0.6)}] $x2 [expr {$s * ($vdd_y + 0.6)}]
        lay::ntap [expr {$x1 + 0.5}] [expr {$x2 - 0.5}] [expr {$s * $vdd_y}] 1.0
    }
}

# Width in x of a device's diffusion, from its generated terminals
proc row::span {type w nf} {
    set up [expr {$type eq "sg13_lv_nmos"}]
    set params [list w $w l 0.13 nf $nf topc $up botc [expr {!$up}] viasrc 0 viadrn 0 viagate 0 conn_gates [expr {$nf > 1}]]
    set entry [lay::generate $type $params]
    set xs [lmap column [dict get $entry columns] { lindex $column 0 }]
    return [expr {[tcl::mathfunc::max {*}$xs] - [tcl::mathfunc::min {*}$xs] + 0.3}]
}

# Place one row of devices from x on side s and wire their terminals. Each device is
# {name w nf nets gate}, nets naming the columns from left to right; a dummy is {dummy w}
# and {space dx} leaves room. Returns the x after the row.
proc row::place {s kind x devices} {
    variable n_edge
    variable p_edge
    variable gap
    variable rail_half
    variable vdd_y
    set type [expr {$kind eq "n" ? "sg13_lv_nmos" : "sg13_lv_pmos"}]
    set edge [expr {$kind eq "n" ? $n_edge : $p_edge}]
    set rail [expr {$kind eq "n" ? "vssa" : "vdda"}]
    set rail_y [expr {$kind eq "n" ? $s * $rail_half : $s * ($vdd_y - 0.6)}]
    foreach spec $devices {
        if {[lindex $spec 0] eq "space"} {
            set x [expr {$x + [lindex $spec 1]}]
            continue
        }
        if {[lindex $spec 0] eq "dummy"} {
            set w [lindex $spec 1]
            set width [row::span $type $w 1]
            set device [lay::mos dummy[incr ::row::dummies] $type $w 1 [expr {$x + $width / 2.0}] $edge $s]
            lay::dummy $device $rail_y
            set x [expr {$x + $width + $gap}]
            continue
        }
        lassign $spec name w nf nets gate
        set width [row::span $type $w $nf]
        set device [lay::mos $name$s $type $w $nf [expr {$x + $width / 2.0}] $edge $s]
        dict set ::row::placed $name $device
        set right [expr {$x + $width}]

        # Source and drain columns: to the rail, or up on metal2 to the net's track
        set columns [dict get $device columns]
        if {[llength $nets] != [llength $columns]} { error "row: $name has [llength $columns] columns, [llength $nets] nets given" }
        foreach net $nets column $columns {
            lassign $column cx low high
            if {$net eq $rail} {
                set k [lsearch -exact $columns $column]
                lay::torail $device $k $rail_y
                continue
            }
            # The via sits on the column's end away from the gate contact, where its pad
            # keeps clear of the gate's metal1 on narrow devices
            # (the longer pad of a PMOS stack moves outward by 0.1 um for the same reason)
            set cy [expr {($kind eq "n") == ($s > 0) ? $low : $high}]
            if {$kind eq "p"} { set cy [expr {$cy + $s * 0.1}] }
            row::riser $kind $net $cx $cy
        }

        # Gate: strap the contacts, run metal1 into the gap on the right and rise there
        if {$nf > 1} { set gy [lay::gatestrap $device] } else { set gy [lindex [dict get $device gates] 0 1] }
        set tap [expr {$right + $gap / 2.0}]
        lay::gatepad $device 0 [lindex [dict get $device gates] 0 0] [expr {$tap + 0.15}]
        row::riser $kind $gate $tap $gy
        set x [expr {$right + $gap}]
    }
    return $x
}

# A terminal at (x, y) that rises to the track of its net, recorded for the tracks
proc row::riser {kind net x y} {
    variable risers
    if {$kind eq "n"} { lay::via 1 $x $y } else { lay::stack $x $y 1 4 }
    lappend risers [list $kind $net $x $y]
}

# Draw the tracks of one half: every riser of a net rises to the net's track y (given for
# rail A and mirrored for rail B), and the track spans its risers and any extra points.
# Two risers or two tracks of different nets that would come too close stop the script.
proc row::tracks {s heights {extra {}}} {
    variable risers
    set spans [dict create]
    foreach riser $risers {
        lassign $riser kind net x y
        if {($s > 0) != ($y > 0)} { continue }
        if {![dict exists $heights $net]} { error "row: net $net has no track" }
        set ty [expr {$s * [dict get $heights $net]}]
        set metal [expr {$kind eq "n" ? "metal2" : "metal4"}]
        lay::vwire $metal $x $y $ty
        if {abs($ty - $y) < 0.2} {
            set mid [expr {($y + $ty) / 2.0}]
            lay::rect $metal [expr {$x - 0.15}] [expr {$mid - 0.25}] [expr {$x + 0.15}] [expr {$mid + 0.25}]
        }
        lay::via [expr {$kind eq "n" ? 2 : 3}] $x $ty
        dict lappend spans $net $x
        row::claim $kind $net $x [expr {min($y, $ty)}] [expr {max($y, $ty)}]
    }
    foreach {net x} $extra { dict lappend spans $net $x }
    set lines {}
    dict for {net xs} $spans {
        set ty [expr {$s * [dict get $heights $net]}]
        set x1 [tcl::mathfunc::min {*}$xs]
        set x2 [expr {max([tcl::mathfunc::max {*}$xs], $x1 + 0.2)}]
        lay::hwire metal3 $ty $x1 $x2
        lappend lines [list $net $ty $x1 $x2]
    }

    # Clearance of metal3 tracks
    foreach one $lines {
        foreach other $lines {
            lassign $one net y a1 a2
            lassign $other net2 y2 b1 b2
            if {$net eq $net2 || abs($y - $y2) >= 0.505} { continue }
            if {$a1 < $b2 + 0.51 && $b1 < $a2 + 0.51} { error "row: metal3 of $net at y $y ($a1 to $a2) meets $net2 at y $y2 ($b1 to $b2)" }
        }
    }
}

# Join a net's tracks of the two halves with metal4 at x
proc row::cross {x ya yb} {
    lay::vwire metal4 $x $ya $yb
    lay::via 3 $x $ya
    lay::via 3 $x $yb
}

# One half of a block: both rows from x, the PMOS row optionally shifted, then the tracks,
# where an extra point at x "end" lies after the longer row. Returns that x.
proc row::half {s x nrow prow heights extra {shift 0}} {
    row::reset
    set n_end [row::place $s n $x $nrow]
    set p_end [row::place $s p [expr {$x + $shift}] $prow]
    set end [expr {max($n_end, $p_end)}]
    row::tracks $s $heights [string map [list end $end] $extra]
    return $end
}

# ---------------------------------------------------------------- calmux

# Calibration mux from x0; returns its right edge. Per rail a transmission-gate mux chooses
# the chain (cal low) or lc (cal high), and two inverters drive the rail node. The two select
# inverters (cal to calb, calb to cals) are split into equal halves, one under each rail.
proc calmux {x0} {
    # Device sizes, widths per finger
    set gate_nw 2
    set gate_pw 2
    set gate_nf 4
    set first_nw 2
    set first_nf 2
    set first_pw 3
    set first_pf 2
    set drive_nw 0.5
    set drive_nf 2
    set drive_pw 3
    set drive_pf 3
    set select_nw 1
    set select_pw 2

    # Tracks (rail A side) and the lines that cross the axis
    set heights {xa 3.0 ra 3.0 cals 3.6 ma 4.2 da 4.8 lc 5.4 cal 6.0 calb 6.6}
    set x_lc [expr {$x0 + 1.0}]
    set x_cal [expr {$x0 + 1.6}]
    set x_calb [expr {$x0 + 2.2}]
    set x_cals [expr {$x0 + 2.8}]
    set start [expr {$x0 + 3.4}]

    foreach s {1 -1} r {a b} {
        # Gate columns alternate between the input and the mux node, which takes the inner ones
        set chain {}
        set calibration {}
        for {set k 0} {$k <= $gate_nf} {incr k} {
            lappend chain [expr {$k % 2 ? "m$r" : "x$r"}]
            lappend calibration [expr {$k % 2 ? "m$r" : "lc"}]
        }
        set nrow [list {dummy 2} \
            [list mxn $gate_nw $gate_nf $chain calb] \
            [list mln $gate_nw $gate_nf $calibration cals] \
            [list md1n $first_nw $first_nf [list vssa d$r vssa] m$r] \
            [list md2n $drive_nw $drive_nf [list vssa r$r vssa] d$r] \
            [list mcn $select_nw 1 [list vssa calb] cal] \
            [list msn $select_nw 1 [list vssa cals] calb] \
            {dummy 0.5}]
        set prow [list {dummy 2} \
            [list mxp $gate_pw $gate_nf $chain cals] \
            [list mlp $gate_pw $gate_nf $calibration calb] \
            [list md1p $first_pw $first_pf [list vdda d$r vdda] m$r] \
            [list md2p $drive_pw $drive_pf [list vdda r$r vdda r$r] d$r] \
            [list mcp $select_pw 1 [list vdda calb] cal] \
            [list msp $select_pw 1 [list vdda cals] calb] \
            {dummy 0.5}]
        set map [dict create xa x$r ra r$r ma m$r da d$r lc lc cal cal calb calb cals cals]
        set own [dict create]
        dict for {net y} $heights { dict set own [dict get $map $net] $y }
        set end [row::half $s $start $nrow $prow $own \
            [list x$r $x0 r$r end lc $x_lc cal $x_cal calb $x_calb cals $x_cals]]
        foreach net [list m$r d$r] device {mxn md1n} {
            set x [lindex [dict get $::row::placed $device] 1 1 0]
            lay::tag xcalmux/$net metal3 $x [expr {$s * [dict get $own $net]}]
        }
        lay::tag r$r metal3 $end [expr {$s * 3.0}]
        lay::tag x$r metal3 [expr {$x0 + 0.2}] [expr {$s * 3.0}]
    }
    lay::tag xcalmux/calb metal3 $x_calb 6.6
    lay::tag xcalmux/cals metal3 $x_cals 3.6

    # Lines across the axis; lc and cal reach both edges for their ports
    set right $end
    row::rails $x0 $right
    row::cross $x_calb 6.6 -6.6
    row::cross $x_cals 3.6 -3.6
    foreach net {lc cal} x [list $x_lc $x_cal] {
        set y [dict get $heights $net]
        row::cross $x $y -$y
        lay::vwire metal4 $x -$::row::top $::row::top
    }
    return $right
}

# ---------------------------------------------------------------- trim

# Skew trim from x0; returns its right edge. Per rail three binary-weighted groups of
# cap_cmim units hang on the rail node, each switched to vssa by an NMOS that a NAND of
# its bit and the rail select (t3 on rail A, t3b on rail B) turns off. The caps lie over
# the devices with their top plates on one TopMetal1 strip along the rail track.
proc trim {x0} {
    # Device sizes
    set logic_w 0.3
    set inverter_pw 0.6
    # Switch finger width of bits 0 to 2, one finger per unit
    set switch_w {0.55 0.4 0.34}
    set units {1 2 4}
    set unit_side 1.15
    set select_nw 0.15
    set select_pw 0.3

    # Tracks (rail A side), lines across the axis, cap row
    set heights {t0 1.2 t1 1.8 t2 2.4 ra 3.0 select 3.6 unused 4.2 m 4.8 n 5.4 g 6.0 p 6.6}
    set lines {t0 1.0 t1 1.6 t2 2.2 t3 2.8 t3b 3.4}
    set start [expr {$x0 + 5.2}]
    set cap_pitch 2.7
    set cap_y 3.0
    set plate [expr {$unit_side + 1.2}]

    foreach s {1 -1} r {a b} select {t3 t3b} unused {t3b t3} {
        # Rows: the select inverter half, then one group per bit. Each rail's own select line
        # takes the track next to the rail node, so that both rail nodes see the same neighbour.
        set nrow [list {dummy 0.3} [list min $select_nw 1 {vssa t3b} t3]]
        set prow [list {dummy 0.3} [list mip $select_pw 1 {vdda t3b} t3]]
        set own [dict create ra$r 3.0 t0 1.2 t1 1.8 t2 2.4 $select 3.6 $unused 4.2]
        set extra [list ra$r $x0 ra$r end]
        foreach {net x} $lines { lappend extra $net [expr {$x0 + $x}] }
        foreach k {0 1 2} {
            # One switch finger per cap unit. The fingers narrow from bit 0 to bit 2, because
            # the wiring of a larger group loads each of its units less, and the widths keep the
            # extracted steps binary.
            set fingers [lindex $units $k]
            set nets [expr {$fingers == 1 ? [list p$r$k vssa] : [list vssa]}]
            for {set f 0} {$f < $fingers / 2} {incr f} { lappend nets p$r$k vssa }
            lappend nrow [list mnn1$k $logic_w 1 [list n$r$k m$r$k] t$k] \
                [list mnn2$k $logic_w 1 [list m$r$k vssa] $select] \
                [list mgn$k $logic_w 1 [list vssa g$r$k] n$r$k] \
                [list ms$k [lindex $switch_w $k] $fingers $nets g$r$k]
            lappend prow [list mnp1$k $logic_w 1 [list vdda n$r$k] t$k] \
                [list mnp2$k $logic_w 1 [list vdda n$r$k] $select] \
                [list mgp$k $inverter_pw 1 [list vdda g$r$k] n$r$k] {space 2.1}
            foreach net {m n g p} { dict set own $net$r$k [dict get $heights $net] }
            if {$k == 1} { lappend nrow {space 4.5} }
        }
        lappend nrow {dummy 2.4}
        lappend prow {dummy 0.6}

        set end [row::half $s $start $nrow $prow $own $extra]

        # Caps: bit k's units end over its switch's first drain, bottom plates down to the p track
        set caps {}
        foreach k {0 1 2} count $units {
            set x_switch [lindex [dict get $::row::placed ms$k] 1 [expr {$count > 1}] 0]
            set xs {}
            for {set u 0} {$u < $count} {incr u} {
                # Move a unit to the right, off any PMOS riser below it
                set via_y [expr {$s * ($cap_y + $plate / 2.0 - 0.3)}]
                set low [expr {min($via_y, $s * 6.6)}]
                set high [expr {max($via_y, $s * 6.6)}]
                set x [expr {$x_switch - ($count - 1 - $u) * $cap_pitch}]
                if {[llength $caps]} { set x [expr {max($x, [lindex $caps end] + $plate + 0.25)}] }
                set found 0
                for {set step 0} {$step < 30} {incr step} {
                    if {![catch {row::claim p p$r$k $x $low $high}]} { set found 1; break }
                    set x [expr {$x + 0.1}]
                }
                if {!$found} { error "trim: no room for cap $k.$u of rail $r" }
                # A unit this small gets its Vmim only when the contact covers the whole MIM
                set entry [lay::generate cap_cmim [list w $unit_side l $unit_side wmin 1.15 lmin 1.15 cap_surround 0]]
                lay::place cap$r$k$u $entry $x [expr {$s * $cap_y}] [expr {$s < 0}]
                lay::rect metal4 [expr {$x - 0.15}] $via_y [expr {$x + 0.15}] [expr {$s * 6.6}]
                lay::via 4 $x $via_y
                lay::via 3 $x [expr {$s * 6.6}]
                lappend caps $x
                lappend xs $x
            }
            set x1 [tcl::mathfunc::min {*}$xs $x_switch]
            lay::hwire metal3 [expr {$s * 6.6}] $x1 [expr {max([tcl::mathfunc::max {*}$xs $x_switch], $x1 + 0.2)}]
        }

        # Top plates: one TopMetal1 strip, down to the rail track at its left end
        set first [lindex $caps 0]
        set last [lindex $caps end]
        set island [expr {$first - $plate / 2.0 - 0.9}]
        lay::rect metal6 [expr {$island - 0.82}] [expr {$s * ($cap_y - 0.82)}] [expr {$last + 0.82}] [expr {$s * ($cap_y + 0.82)}]
        lay::rect metal5 [expr {$island - 0.36}] [expr {$s * $cap_y - 0.36}] [expr {$island + 0.36}] [expr {$s * $cap_y + 0.36}]
        lay::rect via5 [expr {$island - 0.31}] [expr {$s * $cap_y - 0.31}] [expr {$island + 0.31}] [expr {$s * $cap_y + 0.31}]
        lay::stack $island [expr {$s * $cap_y}] 3 5 x
        lay::tag ra$r metal3 [expr {$x0 + 0.2}] [expr {$s * 3.0}]
    }

    # Lines across the axis; the trim bits and t3 reach both edges for their ports
    row::rails $x0 $end
    foreach {net x} $lines ya {1.2 1.8 2.4 3.6 4.2} yb {1.2 1.8 2.4 4.2 3.6} {
        row::cross [expr {$x0 + $x}] $ya -$yb
        if {$net ne "t3b"} { lay::vwire metal4 [expr {$x0 + $x}] -$::row::top $::row::top }
    }
    return $end
}

# ---------------------------------------------------------------- arbiter

# Gated NAND-latch arbiter from x0; returns its right edge. Per rail a transmission gate
# passes the rail node to the latch input while en is high and a small NMOS holds that input
# low while en is low. The en inverter is split into halves, and q and qb each cross the
# axis once to reach the other half's cross-coupled pair.
proc arbiter {x0} {
    # Device sizes
    set gate_w 3
    set hold_w 0.3
    set sense_pw 0.5
    set latch_w 3
    set latch_nf 2
    set enable_nw 0.25
    set enable_pw 0.5

    set heights {r 3.0 en 1.8 enb 2.4 s 3.6 n 4.2 own 4.8 other 5.4}
    set x_en [expr {$x0 + 1.0}]
    set x_enb [expr {$x0 + 1.6}]
    set start [expr {$x0 + 2.2}]

    foreach s {1 -1} r {a b} own {q qb} other {qb q} {
        set nrow [list {dummy 0.5} \
            [list mtn $gate_w 1 [list r$r s$r] en] \
            [list mpd $hold_w 1 [list s$r vssa] enb] \
            [list mns $latch_w $latch_nf [list n$r $own n$r] s$r] \
            [list mnx $latch_w $latch_nf [list vssa n$r vssa] $other] \
            [list men $enable_nw 1 {vssa enb} en] \
            {dummy 0.5}]
        set prow [list {dummy 0.5} \
            [list mtp $gate_w 1 [list s$r r$r] enb] \
            [list mps $sense_pw 1 [list vdda $own] s$r] \
            [list mpx $latch_w $latch_nf [list vdda $own vdda] $other] \
            [list mep $enable_pw 1 {vdda enb} en] \
            {dummy 0.5}]
        set map [dict create r r$r en en enb enb s s$r n n$r own $own other $other]
        set tracks [dict create]
        dict for {net y} $heights { dict set tracks [dict get $map $net] $y }
        set end [row::half $s $start $nrow $prow $tracks \
            [list r$r $x0 en $x_en enb $x_enb $own end $other end]]
        lay::tag r$r metal3 [expr {$x0 + 0.2}] [expr {$s * 3.0}]
    }

    # en crosses to both edges for its port, enb joins the halves, q and qb cross once each
    set right [expr {$end + 1.6}]
    row::rails $x0 $right
    row::cross $x_en 1.8 -1.8
    lay::vwire metal4 $x_en -$::row::top $::row::top
    row::cross $x_enb 2.4 -2.4
    row::cross $end 4.8 -5.4
    row::cross [expr {$end + 0.8}] 5.4 -4.8
    lay::hwire metal3 4.8 $end $right
    lay::hwire metal3 -4.8 $end $right
    lay::hwire metal3 5.4 $end [expr {$end + 0.8}]
    lay::hwire metal3 -5.4 $end [expr {$end + 0.8}]
    return $right
}

# ---------------------------------------------------------------- core

# Stages 13 to 16 in a row along the axis, then the calmux, trim and arbiter
proc core {} {
    set stage_width $::stage_width

    lay::begin elkarb_core
    for {set k 0} {$k < 4} {incr k} {
        set x [expr {$k * $stage_width}]
        getcell elkarb_stage child 0 0 parent ${x}um 0um
        identify xs[expr {13 + $k}]
        select clear
    }
    set x [expr {4 * $stage_width}]
    set x_calmux $x

    # Last stage's outputs down to the calmux inputs
    foreach s {1 -1} {
        lay::hwire metal4 [expr {$s * $::stage_port_y}] $x [expr {$x + 0.3}]
        lay::vwire metal4 [expr {$x + 0.3}] [expr {$s * $::stage_port_y}] [expr {$s * 3.0}]
        lay::via 3 [expr {$x + 0.3}] [expr {$s * 3.0}]
    }
    set x [calmux $x]
    set x_trim $x
    set x [trim $x]
    set x_arbiter $x
    set right [arbiter $x]

    # Ports in the schematic's order
    lay::port xa13 metal4 0.15 $::stage_port_y
    lay::port xb13 metal4 0.15 -$::stage_port_y
    for {set k 0} {$k < 4} {incr k} {
        lay::port c[expr {12 + $k}] metal2 [expr {$k * $stage_width + $::stage_c_x}] [expr {$::row::top - 0.3}]
    }
    lay::port lc metal4 [expr {$x_calmux + 1.0}] [expr {$::row::top - 0.3}]
    lay::port cal metal4 [expr {$x_calmux + 1.6}] [expr {$::row::top - 0.3}]
    foreach net {t0 t1 t2 t3} dx {1.0 1.6 2.2 2.8} {
        lay::port $net metal4 [expr {$x_trim + $dx}] [expr {$::row::top - 0.3}]
    }
    lay::port en metal4 [expr {$x_arbiter + 1.0}] [expr {$::row::top - 0.3}]
    lay::port q metal3 [expr {$right - 0.15}] 4.8
    lay::port qb metal3 [expr {$right - 0.15}] -4.8
    lay::port vdda metal1 [expr {$right / 2.0}] $::row::vdd_y
    lay::port vssa metal1 [expr {$right / 2.0}] 0

    # Nets between the stages, for probes
    foreach net {n13 n14 n15} k {1 2 3} {
        lay::tag ${net}a metal4 [expr {$k * $stage_width}] $::stage_port_y
        lay::tag ${net}b metal4 [expr {$k * $stage_width}] -$::stage_port_y
    }
    lay::finish elkarb_core
}

# ---------------------------------------------------------------- main

if {[catch {
    stage
    core
} message]} {
    puts stderr "layout: $message\n$::errorInfo"
    exit 1
}
quit -noprompt
