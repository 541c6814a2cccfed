# Traga array sizing table

# Both scripts/make_array.tcl and layout/traga_array.tcl source this file, so
# a resized cell is written and drawn from the same numbers. Every width and
# length is in um, and every width is the total of one instance.

namespace eval array_table {
    variable rule
    array set rule {
        input_top 1500.0
        cascode_share 0.8
        protective_share 0.4
        unit 40.0
        input_finger 4.0
        cascode_finger 4.0
        width_step 1.4125375446227544
        current_step 1.4272
        mirror_top 48.4
        pole_trim_db 2.78
        mirror_clm_1 0.0756
        mirror_clm_2 0.0112
        finger_trim 0.185
        mirror_finger 2.5
        mirror_density 100.0
        mirror_length_top 0.45
        mirror_length_max 2.0
        mirror_length_grid 0.05
        steer_width 10.0
        steer_length 0.6
        off_width 4.0
        off_length 0.6
        clamp_width 2.0
        clamp_length 0.6
        reference_ma 0.5
    }
}

# round half to even, as the sizing rules were first written
proc array_table::round_even {value} {
    set floor [expr {floor($value)}]
    set rest [expr {$value - $floor}]
    if {abs($rest - 0.5) < 1e-12} {
        return [expr {int($floor) % 2 == 0 ? int($floor) : int($floor) + 1}]
    }
    return [expr {int(round($value))}]
}

# count units of at most one unit width
proc array_table::units {width limit} {
    return [expr {max(1, int(ceil($width / $limit - 1e-9)))}]
}

# size one device split into equal units
# The finger count sets the finger width, and the model's gm moves with finger
# width, more so when cold. Of the splits into units of at most one unit width
# and at least two fingers, take the one whose finger lies nearest the rule. A
# finger wider than the rule counts half again as far, because a wide finger in
# a small cell costs more gm at 2 GHz than a narrow one gains, and each unit
# above the fewest costs as much as 0.4% of finger error.
proc array_table::split {width finger} {
    variable rule
    set fewest [units $width $rule(unit)]
    set nominal [expr {max(1, int(round($width / $finger)))}]
    set best {}
    set best_error 1e9
    for {set total [expr {max(2, $nominal - 3)}]} {$total <= $nominal + 3} {incr total} {
        for {set count 1} {$count <= $total} {incr count} {
            if {$total % $count != 0 || $width / $count > $rule(unit) + 1e-9} {
                continue
            }
            set spread [expr {log($width / $total / $finger)}]
            set error [expr {($spread > 0 ? 1.5 * $spread : -$spread) + 4e-3 * ($count - $fewest)}]
            if {$error < $best_error} {
                set best_error $error
                set best [list $count [expr {$total / $count}]]
            }
        }
    }
    lassign $best count fingers
    return [dict create units $count w [expr {$width / $count}] l 0.45 ng $fingers]
}

# ladder ratio of cell k, before the corrections of array_table::ratio
proc array_table::target_ratio {k} {
    variable rule
    return [expr {$rule(mirror_top) / pow($rule(current_step), 14 - $k)}]
}

# mirror ratio error against its drawn ratio at a mirror length
# The tail sits near 0.4 V while its diode sits at its Vgs, so the tail runs
# short by its output conductance, more at short L. The fit comes from the array
# testbench at tt, 27 C, full range.
proc array_table::mirror_error {length} {
    variable rule
    return [expr {-$rule(mirror_clm_1) / $length + $rule(mirror_clm_2) / ($length * $length)}]
}

# corrected tail-to-diode ratio of cell k
# The selected pair's channel loads the gate lines, so the input divider loses
# more in the wider cells, about in proportion to the width: pole_trim_db is the
# extra tail current that cell 14 gets for it over a cell of no width. The
# output conductance error of each mirror is undone against cell 14, and the
# model gives narrow input fingers more gm, which the tail takes back.
proc array_table::ratio {k length finger} {
    variable rule
    set share [expr {pow($rule(width_step), $k - 14)}]
    set pole [expr {pow(10.0, $rule(pole_trim_db) * ($share - 1.0) / 20.0)}]
    set output [expr {(1.0 + [mirror_error $rule(mirror_length_top)]) / (1.0 + [mirror_error $length])}]
    set fingers [expr {pow($finger / $rule(input_finger), $rule(finger_trim))}]
    return [expr {[target_ratio $k] * $pole * $output * $fingers}]
}

# mirror length of cell k
# The gate capacitance of a mirror at fixed density goes as (1 + ratio) L^2, so
# this length gives every cell about the settling of cell 14, capped where the
# area already matches well enough.
proc array_table::mirror_length {k} {
    variable rule
    set top [expr {1.0 + [target_ratio 14]}]
    set own [expr {1.0 + [target_ratio $k]}]
    set length [expr {$rule(mirror_length_top) * sqrt($top / $own)}]
    set length [expr {floor($length / $rule(mirror_length_grid) + 1e-9) * $rule(mirror_length_grid)}]
    return [expr {min($rule(mirror_length_max), max($rule(mirror_length_top), $length))}]
}

# finger counts of a diode and its tail
# Both use the same finger, so the ratio is a ratio of finger counts. The diode
# count may move by a tenth from its nominal to bring that ratio nearest the target.
proc array_table::mirror_fingers {ratio length} {
    variable rule
    set nominal [expr {$rule(mirror_density) * $length / $rule(mirror_finger)}]
    set best {}
    set best_error 1e9
    for {set diode [expr {int(floor(0.9 * $nominal))}]} {$diode <= int(ceil(1.1 * $nominal))} {incr diode} {
        set tail [expr {max(1, int(round($ratio * $diode)))}]
        set error [expr {abs(double($tail) / $diode / $ratio - 1.0) + 1e-4 * abs($diode - $nominal)}]
        if {$error < $best_error} {
            set best_error $error
            set best [list $diode $tail]
        }
    }
    return $best
}

# size every device of cell k
proc array_table::cell {k} {
    variable rule
    set input_width [expr {$rule(input_top) / pow($rule(width_step), 14 - $k)}]
    set input [split $input_width $rule(input_finger)]
    set finger [expr {[dict get $input w] / [dict get $input ng]}]
    set length [mirror_length $k]
    lassign [mirror_fingers [ratio $k $length $finger] $length] diode_fingers tail_fingers
    set ratio [expr {double($tail_fingers) / $diode_fingers}]

    set devices [dict create]
    dict set devices input $input
    dict set devices cascode [split [expr {$input_width * $rule(cascode_share)}] $rule(cascode_finger)]
    dict set devices protective [split [expr {$input_width * $rule(protective_share)}] $rule(cascode_finger)]
    dict set devices tail [dict create units 1 w [expr {$tail_fingers * $rule(mirror_finger)}] l $length ng $tail_fingers]
    dict set devices diode [dict create units 1 w [expr {$diode_fingers * $rule(mirror_finger)}] l $length ng $diode_fingers]
    dict set devices steer [dict create units 1 w $rule(steer_width) l $rule(steer_length) ng 2]
    dict set devices off [dict create units 1 w $rule(off_width) l $rule(off_length) ng 2]
    dict set devices clamp [dict create units 1 w $rule(clamp_width) l $rule(clamp_length) ng 2]
    return [dict create k $k input_width $input_width ratio $ratio \
        current_ma [expr {$rule(reference_ma) * $ratio}] devices $devices]
}

# list the cells from 0 to 14
proc array_table::cells {} {
    set result {}
    for {set k 0} {$k < 15} {incr k} {
        lappend result [cell $k]
    }
    return $result
}
