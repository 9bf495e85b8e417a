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
