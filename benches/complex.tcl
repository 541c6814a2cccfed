# Traga complex and phase arithmetic

# complex numbers as {re im}
# cdiv calls the sourcing script's own fail on a zero divisor.
proc cadd {a b} { list [expr {[lindex $a 0] + [lindex $b 0]}] [expr {[lindex $a 1] + [lindex $b 1]}] }
proc csub {a b} { list [expr {[lindex $a 0] - [lindex $b 0]}] [expr {[lindex $a 1] - [lindex $b 1]}] }
proc cmul {a b} {
    lassign $a ar ai
    lassign $b br bi
    list [expr {$ar * $br - $ai * $bi}] [expr {$ar * $bi + $ai * $br}]
}
proc cdiv {a b} {
    lassign $a ar ai
    lassign $b br bi
    set denominator [expr {$br * $br + $bi * $bi}]
    if {$denominator == 0} {
        fail "complex division by zero"
    }
    list [expr {($ar * $br + $ai * $bi) / $denominator}] [expr {($ai * $br - $ar * $bi) / $denominator}]
}
proc cabs {a} { expr {hypot([lindex $a 0], [lindex $a 1])} }
proc cconj {a} { list [lindex $a 0] [expr {-[lindex $a 1]}] }
proc cscale {a factor} { list [expr {[lindex $a 0] * $factor}] [expr {[lindex $a 1] * $factor}] }

# fold an angle into -180 to 180 degrees
proc wrap_degrees {angle} {
    while {$angle > 180.0} {
        set angle [expr {$angle - 360.0}]
    }
    while {$angle <= -180.0} {
        set angle [expr {$angle + 360.0}]
    }
    return $angle
}
