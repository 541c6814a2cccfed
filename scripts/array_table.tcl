# Traga array sizing table

# Both scripts/make_array.tcl and layout/traga_array.tcl source this file, so
# a resized cell is written and drawn from the same numbers. Every width and
# length is in um, and every width is the total of one instance.

namespace eval array_table {
    variable rule
    array set rule {
        input_top 1200.0
        cascode_share 0.5
        protective_share 0.5
        mirror_top 60.0
        diode_width 40.0
        mirror_length 0.5
        unit 40.0
        input_finger 3.18
        cascode_finger 2.12
        width_step 1.4125375446227544
        current_step 1.445
        steer_width 10.0
        steer_length 0.45
        off_width 4.0
        off_length 0.45
        clamp_width 2.0
        clamp_length 0.45
        reference_ma 0.4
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
proc array_table::split {width finger} {
    variable rule
    set count [units $width $rule(unit)]
    set unit_width [expr {$width / $count}]
    set fingers [expr {max(1, [round_even [expr {$unit_width / $finger}]])}]
    return [dict create units $count w $unit_width l 0.45 ng $fingers]
}

# size every device of cell k
proc array_table::cell {k} {
    variable rule
    set input_width [expr {$rule(input_top) / pow($rule(width_step), 14 - $k)}]
    set ratio [expr {$rule(mirror_top) / pow($rule(current_step), 14 - $k)}]
    set tail_width [expr {$ratio * $rule(diode_width)}]
    set tail_fingers [expr {max(2, [round_even [expr {$tail_width / ($rule(diode_width) / 16.0)}]])}]
    incr tail_fingers [expr {$tail_fingers % 2}]

    set devices [dict create]
    dict set devices input [split $input_width $rule(input_finger)]
    dict set devices cascode [split [expr {$input_width * $rule(cascode_share)}] $rule(cascode_finger)]
    dict set devices protective [split [expr {$input_width * $rule(protective_share)}] $rule(cascode_finger)]
    dict set devices tail [dict create units 1 w $tail_width l $rule(mirror_length) ng $tail_fingers]
    dict set devices diode [dict create units 1 w $rule(diode_width) l $rule(mirror_length) ng 16]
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
