# Calibration mux bench windows

namespace eval calmux {
    variable step 7.5e-12
}

# Fine-grid lengths from launch for the chain-mode and calibration-mode races, by supply. Each
# holds the latest rb crossing over the ten seeds of its corner, race::within's 0.3 ns guard and
# about 0.1 ns more. The latest crossings are 2.06 and 0.51 ns at ss_cold, 1.21 and 0.34 ns at tt,
# and 0.83 and 0.26 ns at ff_hot.
proc calmux::windows {vdd} {
    if {![string is double -strict $vdd] || $vdd <= 0} { error "calmux: supply is not a voltage: '$vdd'" }
    if {$vdd < 1.1} { return {chain 2.5e-9 cal 0.95e-9} }
    if {$vdd < 1.25} { return {chain 1.65e-9 cal 0.75e-9} }
    return {chain 1.25e-9 cal 0.7e-9}
}
