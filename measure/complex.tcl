# ----------------------------------------------------------------------------
# complex.tcl : complex arithmetic on {real imaginary} pairs
# ----------------------------------------------------------------------------

namespace eval complex {
    namespace export add sub mul div magnitude
}

proc complex::add {a b} {
    return [list [expr {[lindex $a 0] + [lindex $b 0]}] [expr {[lindex $a 1] + [lindex $b 1]}]]
}

proc complex::sub {a b} {
    return [list [expr {[lindex $a 0] - [lindex $b 0]}] [expr {[lindex $a 1] - [lindex $b 1]}]]
}

proc complex::mul {a b} {
    lassign $a ar ai
    lassign $b br bi
    return [list [expr {$ar * $br - $ai * $bi}] [expr {$ar * $bi + $ai * $br}]]
}

proc complex::div {a b} {
    lassign $a ar ai
    lassign $b br bi
    set size [expr {$br * $br + $bi * $bi}]
    if {$size == 0} {
        error "division by a zero response"
    }
    return [list [expr {($ar * $br + $ai * $bi) / $size}] [expr {($ai * $br - $ar * $bi) / $size}]]
}

proc complex::magnitude {a} {
    return [expr {hypot([lindex $a 0], [lindex $a 1])}]
}
