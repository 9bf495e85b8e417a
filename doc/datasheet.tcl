#!/usr/bin/env tclsh
# elkarb datasheet

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
set run [expr {[llength $argv] ? [lindex $argv 0] : "build/signoff/elkarb"}]
set spec [file join $run spec]
set work build/datasheet
file mkdir $work

# Stop on a missing input
proc fail {message} {
    puts stderr "datasheet: FAILED $message"
    exit 1
}

proc slurp {path} {
    if {![file exists $path]} { fail "missing $path" }
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

proc spit {path text} {
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

# Read the "name = number" figures that a bench printed
proc figures {log} {
    set result {}
    foreach line [split [slurp $log] \n] {
        if {[regexp {^\s*([A-Za-z0-9_]+)\s*=\s*([-+0-9.eE]+)\s*$} $line -> name value]} {
            dict set result $name $value
        }
    }
    return $result
}

proc figure {log name} {
    set values [figures $log]
    if {![dict exists $values $name]} { fail "no $name in $log" }
    return [dict get $values $name]
}

proc run_tool {args} {
    if {[catch {exec {*}$args 2>@1} message]} { fail "[lindex $args 0]: $message" }
    return $message
}

# Read the rows of the specification and the project's own
proc rows {paths} {
    set rows {}
    foreach path $paths {
        set row {}
        foreach line [split [slurp $path] \n] {
            if {[regexp {^\[\[} $line]} {
                if {[dict exists $row name]} { lappend rows $row }
                set row [expr {[string match {\[\[spec\]\]*} $line] ? [dict create kind spec] : {}}]
                continue
            }
            if {![dict exists $row kind]} { continue }
            if {[regexp {^(name|about|unit)\s*=\s*"(.*)"\s*$} $line -> key value]} { dict set row $key $value }
            if {[regexp {^(min|max)\s*=\s*([-0-9.]+)\s*$} $line -> key value]} { dict set row $key $value }
            if {[regexp {^stretch\s*=\s*true} $line]} { dict set row stretch 1 }
        }
        if {[dict exists $row name]} { lappend rows $row }
    }
    return $rows
}

# Read the sign-off values: row, where, value, unit, netlist
proc values {path} {
    set result {}
    set lines [lrange [split [string trim [slurp $path]] \n] 1 end]
    foreach line $lines {
        if {![regexp {^([a-z_0-9]+),("[^"]*"|[^,]*),([^,]*),([^,]*),([^,]*)$} $line -> row where value unit netlist]} {
            fail "unreadable line in $path: $line"
        }
        dict lappend result $row [list [string trim $where \"] $value]
    }
    return $result
}

# Status of each row as signoff wrote it, by its description
proc statuses {path} {
    set result {}
    foreach line [split [slurp $path] \n] {
        set line [string map {\\| {}} $line]
        set cells [split $line |]
        if {[llength $cells] < 9} { continue }
        dict set result [string map {{ } {}} [string trim [lindex $cells 1]]] [string trim [lindex $cells 8]]
    }
    return $result
}

proc limit_text {row} {
    set parts {}
    set unit [expr {[dict exists $row unit] ? " [dict get $row unit]" : ""}]
    if {[dict exists $row min]} { lappend parts "at least [dict get $row min]$unit" }
    if {[dict exists $row max]} { lappend parts "at most [dict get $row max]$unit" }
    if {![llength $parts]} { return "reported" }
    return [join $parts ", "]
}

# Where each row's figure comes from
proc source_of {name} {
    switch -glob $name {
        model_* { return "model, parameters from the extracted macro" }
        logic* { return "RTL in Icarus" }
        flow_* { return "OpenROAD flow" }
        default { return "extracted stage and core" }
    }
}

# Number with the digits that its size deserves
proc number {value} {
    set size [expr {abs($value)}]
    if {$size == 0} { return 0 }
    if {$size >= 100} { return [format %.0f $value] }
    if {$size >= 10} { return [format %.1f $value] }
    if {$size >= 1} { return [format %.2f $value] }
    return [format %.3f $value]
}

# Per-corner figures of a row, as the range over its samples
proc corner_text {entries unit} {
    set order {}
    set ranges {}
    foreach entry $entries {
        lassign $entry where value
        set corner [lindex [split $where " ,"] 0]
        if {![dict exists $ranges $corner]} {
            lappend order $corner
            dict set ranges $corner [list $value $value]
        }
        lassign [dict get $ranges $corner] low high
        dict set ranges $corner [list [expr {min($low, $value)}] [expr {max($high, $value)}]]
    }
    set parts {}
    foreach corner $order {
        lassign [dict get $ranges $corner] low high
        if {$low == $high} {
            lappend parts "[number $low]$unit ($corner)"
        } else {
            lappend parts "[number $low] to [number $high]$unit ($corner)"
        }
    }
    return [join $parts ", "]
}

proc rst_table {header rows} {
    set widths {}
    foreach cell $header { lappend widths [string length $cell] }
    foreach row $rows {
        set index 0
        foreach cell $row {
            lset widths $index [expr {max([lindex $widths $index], [string length $cell])}]
            incr index
        }
    }
    set rule [join [lmap width $widths { string repeat = $width }] " "]
    set lines [list $rule]
    lappend lines [join [lmap cell $header width $widths { format %-*s $width $cell }] " "]
    lappend lines $rule
    foreach row $rows {
        lappend lines [string trimright [join [lmap cell $row width $widths { format %-*s $width $cell }] " "]]
    }
    lappend lines $rule
    return [join $lines \n]
}

puts "datasheet: reading $run"
set rows [rows {signoff/elkarb.limits.toml signoff/elkarb.toml}]
set values [values [file join $spec values.csv]]
set statuses [statuses [file join $spec table.md]]

# Collect the chain race over the mismatch seeds
puts "datasheet: chain race over the seeds"
set races {}
foreach folder [glob -nocomplain -directory [file join $spec spread] tt_sample_*] {
    lappend races [figure [file join $folder command.log] diff_ps]
}
if {[llength $races] < 2} { fail "fewer than two spread runs in $spec/spread" }
set mean [expr {[tcl::mathop::+ {*}$races] / [llength $races]}]
set sum 0.0
foreach race $races { set sum [expr {$sum + ($race - $mean) ** 2}] }
set sigma [expr {sqrt($sum / ([llength $races] - 1))}]
spit $work/races.dat [join $races \n]\n

# Collect the trim transfer at every corner
puts "datasheet: trim transfer"
set corners {tt ss_cold ss_hot ff_hot}
set lines {}
for {set code -7} {$code <= 7} {incr code} {
    set name [expr {$code < 0 ? "skew_m[expr {-$code}]_ps" : ($code == 0 ? "skew_0_ps" : "skew_p${code}_ps")}]
    set line $code
    foreach corner $corners {
        append line " " [figure [file join $spec trim $corner command.log] $name]
    }
    lappend lines $line
}
spit $work/trim.dat [join $lines \n]\n

# Collect the noise contributions at ss_hot
puts "datasheet: noise at ss_hot"
set noise [figures [file join $spec noise ss_hot command.log]]
set lines {}
set index 0
foreach name [lsort -dictionary [dict keys $noise]] {
    if {![regexp {^(.+)a_fs$} $name -> block]} { continue }
    if {![dict exists $noise ${block}b_fs]} { fail "no ${block}b_fs beside $name" }
    lappend lines "$index $block [dict get $noise $name] [dict get $noise ${block}b_fs]"
    incr index
}
if {![dict exists $noise arbiter_fs] || ![dict exists $noise total_ps]} { fail "noise log lacks arbiter_fs or total_ps" }
lappend lines "$index arbiter [dict get $noise arbiter_fs] 0"
spit $work/noise.dat [join $lines \n]\n
set noise_total [dict get $noise total_ps]

# Read the bit error rate sweep from the model's records
puts "datasheet: model records"
set ber {}
foreach line [split [slurp doc/model_records.rst] \n] {
    if {![regexp {^([0-9.]+)( \(macro\))?\s+([0-9.]+)\s+[0-9.]+} $line -> ratio macro rate]} { continue }
    if {$macro ne ""} {
        set point_ratio $ratio
        set point_rate $rate
    } else {
        lappend ber "$ratio $rate"
    }
}
if {[llength $ber] < 3} { fail "no bit error rate table in doc/model_records.rst" }
if {![info exists point_ratio]} { fail "no macro's point in doc/model_records.rst" }
spit $work/ber.dat [join $ber \n]\n

# Draw the plots
puts "datasheet: plots"
set gnuplot [list "set terminal pngcairo size 720,420 font 'Sans,10' noenhanced" "set grid" "set key top left"]
spit $work/plots.gp [join [concat $gnuplot [list \
    "set output 'doc/chain_race.png'" \
    "set title 'Chain race at tt, challenge 0xAAAA, [llength $races] mismatch seeds (extracted)'" \
    "set xlabel 'race t_B - t_A at xa and xb (ps)'" "set ylabel 'seeds'" \
    "set style fill solid 0.6" "set boxwidth 4" \
    "plot '$work/races.dat' using (4*floor(\$1/4)+2):(1) smooth frequency with boxes title sprintf('sigma %.1f ps', $sigma)" \
    "set output 'doc/trim_transfer.png'" \
    "set title 'Trim transfer, skew at the arbiter inputs (extracted)'" \
    "set xlabel 'signed trim code (negative loads rail B)'" "set ylabel 'skew t_B - t_A (ps)'" "set key top right" \
    "plot for \[i=2:5\] '$work/trim.dat' using 1:i with linespoints title word('tt ss_cold ss_hot ff_hot', i-1)" \
    "set output 'doc/noise_ss_hot.png'" \
    "set title sprintf('Timing noise contributions at ss_hot, total %.2f ps (extracted)', $noise_total)" \
    "set xlabel ''" "set ylabel 'fs rms'" "set key top right" "set style data histograms" \
    "set style histogram clustered gap 1" "set boxwidth 0.9 relative" "set xtics rotate by -45" \
    "plot '$work/noise.dat' using 3:xtic(2) title 'rail A', '' using 4 title 'rail B'" \
    "unset xtics" "set xtics" "set style data lines" \
    "set output 'doc/model_ber.png'" "set logscale xy" \
    "set title 'Bit error rate against timing noise over spread (model, tt seed 1)'" \
    "set xlabel 'noise / spread'" "set ylabel 'bit error rate (%)'" "set key top left" \
    "plot '$work/ber.dat' using 1:2 with linespoints title 'model', '-' using 1:2 with points pt 7 ps 2 title 'this macro'" \
    "$point_ratio $point_rate" "e" \
]] \n]\n
run_tool gnuplot $work/plots.gp

# Draw the stage and arbiter schematics
set ::env(HOME) [expr {[info exists ::env(HOME)] && [file writable $::env(HOME)] ? $::env(HOME) : [file normalize $work/home]}]
file mkdir [file join $::env(HOME) .xschem]
set rc [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech xschem xschemrc]
foreach cell {stage arbiter} {
    run_tool xschem -x -q --rcfile $rc --tcl {set dark_colorscheme 0} \
        --svg --plotfile [file normalize $work/$cell.svg] xschem/elkarb_$cell.sch
    if {![file exists $work/$cell.svg]} { fail "xschem wrote no $work/$cell.svg" }
    run_tool rsvg-convert -b white -w 900 $work/$cell.svg -o doc/${cell}_schematic.png
}
if {![file exists doc/core_layout.png]} { fail "missing doc/core_layout.png (make layout-plot)" }

# Build the table of rows
set table {}
foreach row $rows {
    set name [dict get $row name]
    set about [dict get $row about]
    set key [string map {{ } {} | {}} $about]
    if {![dict exists $statuses $key]} { fail "row $name is not in the sign-off table" }
    set status [dict get $statuses $key]
    regsub {on the schematic} $status {} status
    set status [string trim [regsub -all {\s+} $status " "]]

    # Qualify cal_residual, which the bench takes on the calibration path and not the chain's
    if {$name eq "cal_residual" && $status eq "met"} { set status "met on the calibration path only" }

    set unit [expr {[dict exists $row unit] ? " [dict get $row unit]" : ""}]
    set figure [expr {[dict exists $values $name] ? [corner_text [dict get $values $name] $unit] : "not measured"}]
    lappend table [list $name [limit_text $row] $figure [source_of $name] $status]
}
set goal [expr {[lindex [lsort -real -index 1 [dict get $values timing_noise]] end 1]}]
set ratio [expr {$sigma / $goal}]

# Read the open items
set pending {}
foreach line [split [slurp signoff/pending] \n] {
    if {[regexp {^\s*(#|$)} $line]} { continue }
    regexp {^(\S+)\s+(.*)$} $line -> key reason
    lappend pending "- ``$key``: $reason"
}

# Write the datasheet
set text [slurp doc/datasheet.in]
set text [string map [list \
    @ROWS@ [rst_table {Row Limit Figure Source Status} $table] \
    @SPREAD@ [format %.1f $sigma] @NOISE@ [format %.2f $goal] @RATIO@ [format %.1f $ratio] \
    @SEEDS@ [llength $races] @PENDING@ [join $pending \n] @RUN@ $run \
] $text]
spit doc/datasheet.rst $text
puts "datasheet: wrote doc/datasheet.rst"
