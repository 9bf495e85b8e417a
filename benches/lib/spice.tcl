# ngspice runs for the command benches

namespace eval spice {}

# Write the start-up file that loads the kit's compact models
proc spice::init {dir} {
    if {![info exists ::env(PDK_ROOT)]} { error "spice: PDK_ROOT is not set" }
    set osdi [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice osdi]
    set handle [open [file join $dir .spiceinit] w]
    puts $handle "set num_threads=1"
    puts $handle "set ng_nomodcheck"
    puts $handle "set numdgt=10"
    foreach model {mosvar psp103 psp103_nqs r3_cmc} {
        set file [file join $osdi $model.osdi]
        if {![file exists $file]} { close $handle; error "spice: missing $file" }
        puts $handle "osdi $file"
    }
    close $handle
}

# Read a whole file
proc spice::slurp {path} {
    if {![file exists $path]} { error "spice: missing $path" }
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

# Numbers that ngspice draws for one of the kit's MOS devices under its mismatch libraries: four
# for each of the six device lines of the kit's subcircuit, inactive .if branches included
namespace eval spice { variable kit_draws 24 }

# Copy of a netlist in which every MOS device whose drain, gate, source and bulk are one net is
# replaced by a stand-in. The drawn dummies are such devices: they carry no current and load no
# other net, yet cost as much to evaluate as an active device, about a sixth of the extracted
# macro. The stand-in draws as many random numbers as the kit's device, so that every other
# device of a sampled netlist keeps its draw.
proc spice::active {netlist path} {
    variable kit_draws
    set kept {}
    set replaced 0
    foreach line [split [spice::slurp $netlist] \n] {
        if {[regexp -nocase {^(x\S*)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+sg13_lv_[np]mos(\s.*)?$} $line -> name d g s b rest]
                && $d eq $g && $g eq $s && $s eq $b} {
            lappend kept "$name $d elkarb_mos_stand_in$rest"
            incr replaced
            continue
        }
        lappend kept $line
    }
    set draws [join [lrepeat $kit_draws "agauss(0, 1, 1)"] " + "]
    lappend kept ".subckt elkarb_mos_stand_in n w=0.35u l=0.34u ng=1 m=1 mm_ok=1 as=0 ad=0 pd=0 ps=0 trise=0 z1=0.34e-6 z2=0.38e-6 wmin=0.15e-6 rfmode=0 pre_layout=1" \
        "rdraws n n r='1 + 0 * ($draws)'" ".ends"
    set handle [open $path w]
    puts $handle [join $kept \n]
    close $handle
    return [list $path $replaced]
}

# Include line for the core's schematic, or nothing when the netlist that signoff hands over
# already defines elkarb_core, as the extracted layout does. A second definition would
# replace the extracted core with the schematic.
proc spice::core_include {netlist root} {
    if {[regexp -nocase -line {^\s*\.subckt\s+elkarb_core\s} [spice::slurp $netlist]]} { return "" }
    return ".include [file join $root cells elkarb_core.spice]"
}

# Run one deck in its folder and return the log; a crash or an ngspice error fails
proc spice::run {dir deck {may_fail {}}} {
    set log [file rootname $deck].log
    set here [pwd]
    cd $dir
    set status [catch {exec ngspice -b -o $log $deck << "" 2>@1} message]
    cd $here
    set path [file join $dir $log]
    set text [expr {[file exists $path] ? [spice::slurp $path] : ""}]
    if {$status && ![file exists $path]} {
        error "spice: ngspice failed on $deck: $message"
    }
    foreach line [split $text \n] {
        if {![regexp -nocase {error|timestep too small|singular matrix} $line]} { continue }
        set allowed 0
        foreach name $may_fail {
            if {[string match -nocase "*measure*$name*" $line] || [string match -nocase "*$name*failed*" $line]} {
                set allowed 1
            }
        }
        if {!$allowed} { error "spice: $deck: $line" }
    }
    if {$status} { error "spice: ngspice exit on $deck: $message" }
    return $text
}

# Value printed as "name = number"; a missing or failed value is an error
proc spice::value {text name} {
    set quoted [regsub -all {\W} [string tolower $name] {\\&}]
    set pattern "(?n)^\\s*$quoted\\s*=\\s*(\\S+)"
    if {![regexp $pattern [string tolower $text] -> number]} {
        error "spice: no value for $name"
    }
    if {![string is double -strict $number]} {
        error "spice: value of $name is not a number: $number"
    }
    return $number
}

# Same, or an empty string where the measure failed
proc spice::maybe {text name} {
    if {[catch {spice::value $text $name} number]} { return "" }
    return $number
}
