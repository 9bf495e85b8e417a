# Model parameters in situ and the model against the transistors

set root [pwd]
source [file join $root benches lib spice.tcl]
source [file join $root benches lib race.tcl]
source [file join $root benches lib macro.tcl]
source [file join $root benches lib trim.tcl]
source [file join $root benches lib model.tcl]

set corner [macro::corner]
set dir [dict get $corner dir]
spice::init $dir

# The macro bench's sixteen challenges, the two extraction runs among them
set challenges {0xAAAA 0x5555 0xCCCC 0x3333 0xF0F0 0x0F0F 0xFF00 0x00FF
                0x0000 0xFFFF 0x1234 0xEDCB 0x8421 0x7BDE 0x9669 0x6996}
set codes {0 7 -7}

# Probes of every stage, and of the chain and arbiter inputs
set stages [model::stage_probes]
set chain {chain xm.xcore.xa xm.xcore.xb rise}
set arbiter {rails xm.xcore.ra xm.xcore.rb rise}

# Simulate the extraction runs, the other chain runs and calibration mode at three codes
set started [clock milliseconds]
if {[catch {
    puts "model: every bit low at $::env(SIGNOFF_CORNER)"
    set low [model::launch $corner low 0x0000 chain 0 [list {*}$stages $arbiter]]
    set through [expr {[lindex $low end] - [lindex $low end-1]}]
    set low [lrange $low 0 end-1]
    puts "model: every bit high"
    set high [model::launch $corner high 0xFFFF chain 0 $stages]
    set races {}
    foreach challenge $challenges {
        if {$challenge eq "0x0000"} {
            lappend races [lindex $low end]
        } elseif {$challenge eq "0xFFFF"} {
            lappend races [lindex $high end]
        } else {
            puts "model: challenge $challenge"
            lappend races [lindex [model::launch $corner chain_$challenge $challenge chain 0 [list $chain]] 0]
        }
    }
    set skews {}
    foreach code $codes {
        puts "model: calibration mode at code $code"
        lappend skews [lindex [model::launch $corner cal_$code 0x0000 cal $code [list $arbiter]] 0]
    }
} message]} {
    puts stderr "model: $message"
    exit 1
}
puts [format "model: simulated in %.0f s" [expr {([clock milliseconds] - $started) / 1000.0}]]

# Extract the parameters
if {[catch {
    set params [model::deltas $low $high]
    dict set params d_cal [expr {$through - [lindex $skews 0]}]
    lassign [model::steps [lindex $skews 2] [lindex $skews 0] [lindex $skews 1]] lsb_a lsb_b
    dict set params lsb_a $lsb_a
    dict set params lsb_b $lsb_b
    model::write [file join $dir model.params] $params
} message]} {
    puts stderr "model: $message"
    exit 1
}

# Run the model: its own races of the challenges, then 1,000 generated instances over 1,000
# random challenges. An instance keeps this sample's launch and calmux differences and draws
# each stage's difference for c low and high from a Gaussian of this sample's mean and sigma
# over its 16 stages. Its arbiter is taken as calibrated: the offset left after trim is drawn
# uniform within half a measured trim step either side.
puts "model: running the model on the extracted parameters"
set started [clock milliseconds]
if {[catch {
    set handle [open [file join $dir challenges.txt] w]
    foreach challenge $challenges { puts $handle [format %04X $challenge] }
    close $handle
    set image [model::compile $dir]
    set text [model::report $image [file join $dir model.params] +challenges=[file join $dir challenges.txt]]
    set report [model::parse $text [llength $challenges]]
    lassign [model::agreement $races [dict get $report races]] err_ratio worst
} message]} {
    puts stderr "model: $message"
    exit 1
}
puts [format "model: model ran in %.0f s" [expr {([clock milliseconds] - $started) / 1000.0}]]

# Report the figures, then what they came from
puts [format "err_ratio = %.4f" $err_ratio]
puts "model: worst challenge [lindex $challenges $worst]"
foreach name {uniformity_pct uniformity_sigma_pct aliasing_mean_pct aliasing_worst_pct ber_pct
        noise_ratio noise_ps spread_ps drift_flips_pct drift_ratio instances queries
        delta0_mean_ps delta0_sigma_ps delta1_mean_ps delta1_sigma_ps} {
    puts "$name = [dict get $report $name]"
}
puts [format "d0_ps = %.4f" [dict get $params d0]]
puts [format "d0_high_ps = %.4f" [lindex $high 0]]
foreach name {delta0 delta1} {
    set k 0
    foreach value [dict get $params $name] {
        puts [format "%s_%d_ps = %.4f" $name $k $value]
        incr k
    }
}
puts [format "d_cal_ps = %.4f" [dict get $params d_cal]]
puts [format "lsb_a_ps = %.4f" $lsb_a]
puts [format "lsb_b_ps = %.4f" $lsb_b]
set k 0
foreach challenge $challenges race $races value [dict get $report races] {
    puts [format "race%d_ps = %.4f" $k $race]
    puts [format "model%d_ps = %.4f" $k $value]
    puts [format "model: challenge %s, transistors %.3f ps, model %.3f ps" $challenge $race $value]
    incr k
}
