# Icarus and Yosys runs of the controller's testbenches

namespace eval logic {
    variable root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
}

# Folder of one run: signoff's own, or build/NAME by hand
proc logic::workdir {name} {
    variable root
    if {[info exists ::env(SIGNOFF_DIR)] && $::env(SIGNOFF_DIR) ne ""} {
        set dir $::env(SIGNOFF_DIR)
    } else {
        set dir [file join $root build $name]
    }
    file mkdir $dir
    return [file normalize $dir]
}

# Absolute path of a project file; a missing file is an error
proc logic::source_file {path} {
    variable root
    set full [file join $root $path]
    if {![file exists $full]} { error "logic: missing $full" }
    return $full
}

# Kit's standard cells: Liberty and Verilog models
proc logic::kit {} {
    set pdk [expr {[info exists ::env(PDK_ROOT)] && $::env(PDK_ROOT) ne "" ? $::env(PDK_ROOT) : "/opt/pdk"}]
    set base [file join $pdk ihp-sg13g2 libs.ref sg13g2_stdcell]
    set kit [dict create \
        liberty [file join $base lib sg13g2_stdcell_typ_1p20V_25C.lib] \
        cells [file join $base verilog sg13g2_stdcell.v] \
        primitives [file join $base verilog sg13g2_udp.v]]
    dict for {key path} $kit {
        if {![file exists $path]} { error "logic: missing the kit's $key file $path" }
    }
    return $kit
}

# Run one tool with its output in a log, and return the output
# A missing tool, a non-zero exit or a crash is an error.
proc logic::run {tag title log args} {
    puts "$tag: $title"
    set status [catch {exec {*}$args >& $log} message]
    set text ""
    if {[file exists $log]} {
        set handle [open $log]
        set text [read $handle]
        close $handle
    }
    if {$status} {
        puts [join [lrange [split [string trimright $text] \n] end-20 end] \n]
        error "$tag: $title failed ($message), log in $log"
    }
    return $text
}

# Compile with Icarus; warnings other than Icarus's notes on unsupported specify paths fail
proc logic::compile {tag dir image files {allow {}}} {
    set log [file join $dir [file rootname [file tail $image]].iverilog.log]
    if {[catch {exec iverilog -V 2>@1} banner] || ![regexp {version (\S+)} $banner -> version]} {
        error "$tag: cannot run iverilog -V"
    }
    puts "$tag: Icarus Verilog $version at [auto_execok iverilog]"
    set text [logic::run $tag "compiling [file tail $image] with Icarus" $log \
        iverilog -g2012 -Wall -Wno-timescale -o $image {*}$files]
    set skipped 0
    foreach line [split [string trim $text] \n] {
        if {$line eq ""} { continue }
        set known 0
        foreach pattern $allow {
            if {[regexp $pattern $line]} { set known 1 }
        }
        if {$known} { incr skipped; continue }
        puts $line
        error "$tag: Icarus printed a warning for [file tail $image], log in $log"
    }
    if {$skipped} { puts "$tag: $skipped known notes of Icarus on the kit's cell models" }
    if {![file exists $image]} { error "$tag: $image was not written" }
}

# Simulate one image and pass its output through
proc logic::simulate {tag dir image {arguments {}}} {
    set log [file join $dir [file rootname [file tail $image]].log]
    set text [logic::run $tag "simulating [file tail $image]" $log vvp -n $image {*}$arguments]
    puts -nonewline $text
    if {![regexp -line {\$finish called} $text]} { error "$tag: [file tail $image] ended before \$finish" }
    return $text
}

# Synthesise the controller onto the kit's cells and write its netlist
proc logic::synthesise {tag dir} {
    set kit [logic::kit]
    set liberty [dict get $kit liberty]
    set netlist [file join $dir elkarb_ctrl_gates.v]
    file delete $netlist

    # abc can hang on a long TMPDIR, so Yosys gets /tmp
    set ::env(TMPDIR) /tmp
    set script [join [list \
        "read_liberty -lib $liberty" \
        "read_slang [logic::source_file rtl/elkarb_ctrl.sv]" \
        "synth -top elkarb_ctrl" \
        "dfflibmap -liberty $liberty" \
        "abc -liberty $liberty" \
        "hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO" \
        "opt_clean -purge" \
        "check -assert" \
        "select -assert-none t:\$_*" \
        "stat -liberty $liberty" \
        "write_verilog -noattr -noexpr $netlist"] "; "]
    set text [logic::run $tag "synthesising elkarb_ctrl onto sg13g2_stdcell with Yosys" \
        [file join $dir yosys.log] yosys -p $script]
    if {![file exists $netlist]} { error "$tag: Yosys wrote no $netlist" }
    set area [regexp -all -inline -line {Chip area for module '\\elkarb_ctrl': ([0-9.]+)} $text]
    if {[llength $area]} { puts "$tag: netlist of [format %.1f [lindex $area end]] um2 in cells" }
    return $netlist
}
