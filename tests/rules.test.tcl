# Latch-up and wide-metal spacing measurement

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tests lib check.tcl]
cd $root

# Stop when the measurement cannot run
proc abort {message} {
    check "setup" 0 $message
    check::summary
}

# Check the interpreter
if {![info exists ::env(PYTHON_EXE)] || $::env(PYTHON_EXE) eq ""} { abort "PYTHON_EXE is not set" }
set python $::env(PYTHON_EXE)
if {[catch {exec $python -c "import klayout.db" 2>@1} message]} { abort "$python cannot import klayout.db: $message" }

# Write the cases
set work [file join $root build tests rules]
file delete -force $work
file mkdir $work
puts "rules: writing the cases in $work"
if {[catch {exec $python tests/cases/rules_cases.py $work 2>@ stderr} message]} { abort "case writer failed: $message" }

proc slurp {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

# Run the measurement on one case and return its exit status and figures
proc measure {name args} {
    global python work
    set gds [file join $work $name.gds]
    set stem [file join $work [join [concat $name $args] _]]
    set status 0
    if {[catch {exec $python layout/rules.py $gds {*}$args > $stem.out 2> $stem.log} message options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} { error "rules.py did not run: $message" }
        set status [lindex $code 2]
    }

    set figures {}
    foreach line [split [string trim [slurp $stem.out]] \n] {
        if {$line eq ""} { continue }
        if {![regexp {^(\w+) = (\S+)$} $line -> key value] || ![string is double -strict $value] || [string match -nocase *nan* $value]} {
            error "unparsed line: $line"
        }
        if {[dict exists $figures $key]} { error "figure printed twice: $key" }
        dict set figures $key $value
    }

    if {$status == 2} {
        if {[dict size $figures]} { error "figures printed for an unmeasurable layout" }
        set reason [lsearch -inline -glob [split [slurp $stem.log] \n] "*ERROR*"]
        error "unmeasurable: $reason"
    }
    if {$status ni {0 1}} { error "rules.py exited with $status" }
    if {![dict exists $figures spacing_violations] || ![dict exists $figures lub_violations]} {
        error "rules.py printed no totals"
    }
    return [list $status $figures]
}

# Compare one figure: none means absent, inf and counts exactly, lengths within 2 nm
proc expect {label figures key expected} {
    set found [dict exists $figures $key]
    set value [expr {$found ? [dict get $figures $key] : "none"}]
    if {$expected eq "none"} {
        set ok [expr {!$found}]
    } elseif {!$found} {
        set ok 0
    } elseif {$expected eq "inf" || [string is integer -strict $expected]} {
        set ok [expr {[string tolower $value] eq $expected}]
    } else {
        set ok [expr {abs($value - $expected) <= 0.002}]
    }
    check "$label $key $expected" $ok "got $value"
}

# Case, cell, exit status and expected figures
set cases {
    lub_19p5 {} 0 {lub_nplus_pieces 1 lub_ties 1 lub_worst_um 19.5 lub_violations 0 spacing_violations 0}
    lub_20p5 {} 1 {lub_worst_um 20.5 lub_violations 1 spacing_violations 0}
    lub_diagonal_19p5 {} 0 {lub_worst_um 19.5 lub_violations 0}
    lub_diagonal_20p5 {} 1 {lub_worst_um 20.5 lub_violations 1}
    lub_two_near_first {} 1 {lub_nplus_pieces 2 lub_worst_um 22.0 lub_violations 1}
    lub_two_far_first {} 1 {lub_nplus_pieces 2 lub_worst_um 22.0 lub_violations 1}
    lub_nwell {} 0 {lub_nplus_pieces 1 lub_worst_um 9.0 lub_violations 0}
    lub_tie_in_nwell {} 1 {lub_ties 1 lub_worst_um 25.0 lub_violations 1}
    lub_no_tie {} 1 {lub_ties 0 lub_worst_um inf lub_violations 1}
    lub_hierarchy {} 1 {lub_nplus_pieces 1 lub_worst_um 20.5 lub_violations 1}
    lub_hierarchy nplus_leaf 1 {lub_ties 0 lub_worst_um inf lub_violations 1}
    m1_wide_0p21 {} 1 {lub_nplus_pieces 0 lub_worst_um none lub_violations 0 metal1_wide_space_min_um 0.21 metal1_wide_space_violations 1 spacing_violations 1}
    m1_wide_0p23 {} 0 {metal1_wide_space_min_um 0.23 metal1_wide_space_violations 0 spacing_violations 0}
    m1_narrow_0p21 {} 0 {metal1_wide_space_min_um none metal1_wide_space_violations 0 spacing_violations 0}
    m1_short_0p21 {} 0 {metal1_wide_space_min_um none metal1_wide_space_violations 0 spacing_violations 0}
    m1_both_wide_0p21 {} 1 {metal1_wide_space_min_um 0.21 metal1_wide_space_violations 1 spacing_violations 1}
    m1_gaps_right_near {} 1 {metal1_wide_space_min_um 0.19 metal1_wide_space_violations 1}
    m1_gaps_left_near {} 1 {metal1_wide_space_min_um 0.19 metal1_wide_space_violations 1}
    m1_two_gaps_right_near {} 1 {metal1_wide_space_min_um 0.19 metal1_wide_space_violations 2 spacing_violations 2}
    m1_two_gaps_left_near {} 1 {metal1_wide_space_min_um 0.19 metal1_wide_space_violations 2 spacing_violations 2}
    m2_wide_0p23 {} 1 {metal2_wide_space_min_um 0.23 metal2_wide_space_violations 1 metal1_wide_space_min_um none spacing_violations 1}
    m2_wide_0p25 {} 0 {metal2_wide_space_min_um 0.25 metal2_wide_space_violations 0}
    m3_wide_0p23 {} 1 {metal3_wide_space_min_um 0.23 metal3_wide_space_violations 1 spacing_violations 1}
    m3_wide_0p25 {} 0 {metal3_wide_space_min_um 0.25 metal3_wide_space_violations 0}
    m4_wide_0p23 {} 1 {metal4_wide_space_min_um 0.23 metal4_wide_space_violations 1 spacing_violations 1}
    m4_wide_0p25 {} 0 {metal4_wide_space_min_um 0.25 metal4_wide_space_violations 0}
    m5_wide_0p23 {} 1 {metal5_wide_space_min_um 0.23 metal5_wide_space_violations 1 spacing_violations 1}
    m5_wide_0p25 {} 0 {metal5_wide_space_min_um 0.25 metal5_wide_space_violations 0}
    m1_very_wide_0p55 {} 1 {metal1_very_wide_space_min_um 0.55 metal1_very_wide_space_violations 1 metal1_wide_space_violations 0 spacing_violations 1}
    m1_very_wide_0p65 {} 0 {metal1_very_wide_space_min_um 0.65 metal1_very_wide_space_violations 0}
    m1_very_wide_short_0p55 {} 0 {metal1_very_wide_space_min_um none metal1_very_wide_space_violations 0}
    m3_very_wide_0p55 {} 1 {metal3_very_wide_space_min_um 0.55 metal3_very_wide_space_violations 1 spacing_violations 1}
    m3_very_wide_0p65 {} 0 {metal3_very_wide_space_min_um 0.65 metal3_very_wide_space_violations 0}
    tm2_wide_4p9 {} 1 {topmetal2_wide_space_min_um 4.9 topmetal2_wide_space_violations 1 spacing_violations 1}
    tm2_wide_5p1 {} 0 {topmetal2_wide_space_min_um 5.1 topmetal2_wide_space_violations 0}
    tm2_inductor_4p9 {} 0 {topmetal2_wide_space_min_um none topmetal2_wide_space_violations 0}
    two_tops top 0 {metal1_wide_space_min_um 0.23 spacing_violations 0}
}

# Measure each case against its known figures
foreach {name cell status expected} $cases {
    set label [join [concat $name $cell] /]
    puts "rules: measuring $label"
    if {[catch {measure $name {*}$cell} result]} {
        check "$label measured" 0 $result
        continue
    }
    lassign $result got figures
    check "$label exit status $status" [expr {$got == $status}] "got $got"
    dict for {key value} $expected {
        expect $label $figures $key $value
    }
}

# Unreadable input must fail
fails "garbled GDS fails" {measure garbled} "unmeasurable: *cannot read*"
fails "junk file fails" {measure junk} "unmeasurable: *not a GDS stream*"
fails "missing path fails" {measure missing} "unmeasurable: *no GDS file*"
fails "empty layout fails" {measure empty} "unmeasurable: *no shapes*"
fails "missing cell fails" {measure lub_19p5 nocell} "unmeasurable: *no cell nocell*"
fails "two top cells without a name fail" {measure two_tops} "unmeasurable: *one top cell*"

# Run the layout script on folders of cases and return its exit status
proc sweep {folder args} {
    global work
    set target [file join $work $folder]
    file mkdir $target
    foreach name $args {
        file copy -force [file join $work $name.gds] $target
    }
    puts "rules: layout script on $folder"
    return [catch {exec tclsh layout/rules.tcl $target > $target.out 2>@1}]
}

# Fail on an empty folder, pass clean layouts, fail on a violation or a garbled file
set status [sweep sweep_none]
set said [string match "*no GDS*" [slurp [file join $work sweep_none.out]]]
check "layout script fails on a folder without GDS" [expr {$status && $said}] "exit status $status"
set status [sweep sweep_clean lub_19p5 m1_wide_0p23]
check "layout script passes clean layouts" [expr {!$status}] "exit status $status"
set status [sweep sweep_mixed lub_19p5 m1_wide_0p21]
check "layout script fails on one violation" $status "exit status $status"
set status [sweep sweep_garbled lub_19p5 garbled]
check "layout script fails on a garbled GDS" $status "exit status $status"

check::summary
