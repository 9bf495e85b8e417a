# Race probe: D = t_B - t_A at a pair of rail nets

namespace eval race {}

# One measure from the first rising crossing of rail A to that of rail B after time td.
# Measuring the difference directly keeps its precision late in a long transient, where
# printed absolute times carry only six digits.
proc race::meas {tag neta netb threshold {td 0}} {
    return ".meas tran ${tag}_d trig v($neta) val=$threshold rise=1 td=$td targ v($netb) val=$threshold rise=1 td=$td"
}

# Race in ps from a log; positive when rail A arrived first
proc race::ps {text tag} {
    return [expr {[spice::value $text ${tag}_d] * 1e12}]
}

# Time in s from launch to a crossing measured as NAME; a crossing within guard of the end of
# its fine-grid window, or past it, is an error, because the race was then integrated coarsely
proc race::within {text name launch window {guard 0.3e-9}} {
    set late [expr {[spice::value $text $name] - $launch}]
    if {$late <= 0 || $late > $window - $guard} {
        error [format "race: %s came %.3f ns after launch, outside the %.3f ns window less %.3f ns" \
            $name [expr {$late * 1e9}] [expr {$window * 1e9}] [expr {$guard * 1e9}]]
    }
    return $late
}
