#!/usr/bin/env tclsh
# Traga bench measurements

source [file join [file dirname [file normalize [info script]]] complex.tcl]

proc fail {message} {
    puts stderr "measure: $message"
    exit 1
}

# read numeric rows, keeping comment lines apart
proc read_table {path columns} {
    if {![file readable $path]} {
        fail "cannot read $path"
    }
    set handle [open $path r]
    set rows {}
    set comments {}
    set number 0
    while {[gets $handle line] >= 0} {
        incr number
        set line [string trim $line]
        if {$line eq ""} {
            continue
        }
        if {[string index $line 0] eq "#"} {
            lappend comments [string trim [string range $line 1 end]]
            continue
        }
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] != $columns} {
            close $handle
            fail "$path line $number: expected $columns numbers, found '$line'"
        }
        foreach word $words {
            if {![string is double -strict $word] || [string match -nocase *nan* $word] || [string match -nocase *inf* $word]} {
                close $handle
                fail "$path line $number: '$word' is not a finite number"
            }
        }
        lappend rows $words
    }
    close $handle
    if {[llength $rows] == 0} {
        fail "$path holds no rows"
    }
    return [list $rows $comments]
}

proc figure {name value} {
    puts [format "%s = %.6g" $name $value]
}

# gain ladder: range code gain_db phase_deg bandwidth_mhz
# mute table: range gain_db, one row for each range
proc measure_gain {path mute_path} {
    lassign [read_table $path 5] rows
    foreach row $rows {
        lassign $row range code gain phase bandwidth
        if {$range ni {0 1} || $code != int($code) || $code < 0 || $code > 14} {
            fail "$path: row '$row' names no range 0/1 and code 0..14"
        }
        set key [expr {int($range)}],[expr {int($code)}]
        if {[info exists seen($key)]} {
            fail "$path: code $code of range $range appears twice"
        }
        set seen($key) 1
        set gains($key) $gain
        set phases($key) $phase
        set bandwidths($key) $bandwidth
    }
    foreach range {1 0} name {full half} {
        for {set code 0} {$code <= 14} {incr code} {
            if {![info exists gains($range,$code)]} {
                fail "$path: code $code of the $name range is missing"
            }
        }
    }
    foreach range {1 0} name {full half} {
        set worst_step 0.0
        set worst_phase 0.0
        for {set code 0} {$code < 14} {incr code} {
            set next [expr {$code + 1}]
            set step [expr {$gains($range,$next) - $gains($range,$code)}]
            set error [expr {abs($step - 3.0)}]
            if {$error > $worst_step} {
                set worst_step $error
            }
            set turn [expr {abs([wrap_degrees [expr {$phases($range,$next) - $phases($range,$code)}]])}]
            if {$turn > $worst_phase} {
                set worst_phase $turn
            }
        }
        set low $bandwidths($range,0)
        set high $low
        for {set code 0} {$code <= 14} {incr code} {
            set low [expr {min($low, $bandwidths($range,$code))}]
            set high [expr {max($high, $bandwidths($range,$code))}]
        }
        if {$low <= 0} {
            fail "$path: a bandwidth of the $name range is not positive"
        }
        if {$range == 1} {
            figure max_gain_db $gains(1,14)
        }
        figure range_${name}_db [expr {$gains($range,14) - $gains($range,0)}]
        figure step_error_${name}_db $worst_step
        figure phase_step_${name}_deg $worst_phase
        figure bandwidth_spread_${name}_pct [expr {100.0 * ($high - $low) / $low}]
    }

    # isolation in mute: code 0 gain less mute gain in each range
    lassign [read_table $mute_path 2] rows
    foreach row $rows {
        lassign $row range gain
        if {$range ni {0 1}} {
            fail "$mute_path: row '$row' names no range 0/1"
        }
        set range [expr {int($range)}]
        if {[info exists mutes($range)]} {
            fail "$mute_path: range $range appears twice"
        }
        set mutes($range) $gain
    }
    foreach range {1 0} name {full half} {
        if {![info exists mutes($range)]} {
            fail "$mute_path: the mute gain of the $name range is missing"
        }
        figure mute_isolation_${name}_db [expr {$gains($range,0) - $mutes($range)}]
    }
}

# gain against temperature: temp gain_db
proc measure_drift {path} {
    lassign [read_table $path 2] rows
    if {[llength $rows] < 2} {
        fail "$path: drift needs at least two temperatures"
    }
    set low [lindex $rows 0 1]
    set high $low
    foreach row $rows {
        set low [expr {min($low, [lindex $row 1])}]
        set high [expr {max($high, [lindex $row 1])}]
    }
    figure gain_drift_db [expr {$high - $low}]
}

# power sweep: pin_dbm pout_dbm and any further columns named in
# '# columns ...', rising input. Each further column is reported at the
# first level that reaches 3 dBm out and at the first level at or past P1dB.
proc measure_compression {path} {
    if {![file readable $path]} {
        fail "cannot read $path"
    }
    set handle [open $path r]
    set names {pin_dbm pout_dbm}
    while {[gets $handle line] >= 0} {
        if {[regexp {^#\s*columns\s+(.*)$} [string trim $line] -> listed]} {
            set names [regexp -all -inline {\S+} $listed]
        }
    }
    close $handle
    if {[lrange $names 0 1] ne {pin_dbm pout_dbm}} {
        fail "$path: the columns must begin with pin_dbm pout_dbm"
    }
    lassign [read_table $path [llength $names]] rows
    if {[llength $rows] < 3} {
        fail "$path: compression needs at least three input levels"
    }
    set previous {}
    foreach row $rows {
        if {$previous ne "" && [lindex $row 0] <= [lindex $previous 0]} {
            fail "$path: input power must rise from row to row"
        }
        set previous $row
    }
    lassign [lindex $rows 0] pin pout
    set small_signal [expr {$pout - $pin}]
    set previous_compression 0.0
    set previous_row [lindex $rows 0]
    set at_3dbm ""
    foreach row [lrange $rows 1 end] {
        lassign $row pin pout
        if {$at_3dbm eq "" && $pout >= 3.0} {
            set at_3dbm $row
        }
        set compression [expr {$small_signal - ($pout - $pin)}]
        if {$compression >= 1.0} {
            set share [expr {(1.0 - $previous_compression) / ($compression - $previous_compression)}]
            lassign $previous_row pin_before pout_before
            figure ip1db_dbm [expr {$pin_before + $share * ($pin - $pin_before)}]
            figure op1db_dbm [expr {$pout_before + $share * ($pout - $pout_before)}]
            foreach name [lrange $names 2 end] index [lsort -integer [lrange [lsearch -all $names *] 2 end]] {
                if {$at_3dbm ne ""} {
                    figure ${name}_at_3dbm [lindex $at_3dbm $index]
                }
                figure ${name}_at_p1db [lindex $row $index]
            }
            return
        }
        set previous_compression $compression
        set previous_row $row
    }
    fail "$path: gain never fell by 1 dB within the sweep"
}

# start-up: '# reference AMPS ramp_end SECONDS', then time current
proc measure_settle {paths {name settle_us}} {
    set worst 0.0
    foreach path $paths {
        lassign [read_table $path 2] rows comments
        set reference ""
        foreach comment $comments {
            if {[regexp {^reference\s+(\S+)\s+ramp_end\s+(\S+)$} $comment -> reference ramp_end]} {
                break
            }
        }
        if {$reference eq "" || ![string is double -strict $reference] || ![string is double -strict $ramp_end] || $reference == 0} {
            fail "$path: no usable '# reference A ramp_end S' line"
        }
        set last_outside ""
        set last_time ""
        foreach row $rows {
            lassign $row time current
            if {$last_time ne "" && $time <= $last_time} {
                fail "$path: time must rise from row to row"
            }
            set last_time $time
            if {abs($current - $reference) > 0.02 * abs($reference)} {
                set last_outside $time
                set outside_at_end 1
            } else {
                set outside_at_end 0
            }
        }
        if {$last_time < $ramp_end} {
            fail "$path: the run ends before the ramp does"
        }
        if {$outside_at_end} {
            fail "$path: the core current never settled within 2% of $reference A"
        }
        set settle [expr {$last_outside eq "" ? 0.0 : max(0.0, $last_outside - $ramp_end)}]
        set worst [expr {max($worst, $settle)}]
    }
    figure $name [expr {$worst * 1e6}]
}

# Edwards-Sinsky mu: freq z11 z12 z21 z22 as re im pairs, reference ohms
proc measure_mu {reference paths {name mu_min}} {
    if {![string is double -strict $reference] || $reference <= 0} {
        fail "reference impedance '$reference' is not a positive number"
    }
    set worst ""
    set one {1.0 0.0}
    foreach path $paths {
        lassign [read_table $path 9] rows
        foreach row $rows {
            lassign $row frequency z11r z11i z12r z12i z21r z21i z22r z22i
            set z11 [cscale [list $z11r $z11i] [expr {1.0 / $reference}]]
            set z12 [cscale [list $z12r $z12i] [expr {1.0 / $reference}]]
            set z21 [cscale [list $z21r $z21i] [expr {1.0 / $reference}]]
            set z22 [cscale [list $z22r $z22i] [expr {1.0 / $reference}]]
            set cross [cmul $z12 $z21]
            set delta_z [csub [cmul [cadd $z11 $one] [cadd $z22 $one]] $cross]
            set s11 [cdiv [csub [cmul [csub $z11 $one] [cadd $z22 $one]] $cross] $delta_z]
            set s22 [cdiv [csub [cmul [cadd $z11 $one] [csub $z22 $one]] $cross] $delta_z]
            set s12 [cdiv [cscale $z12 2.0] $delta_z]
            set s21 [cdiv [cscale $z21 2.0] $delta_z]
            set delta_s [csub [cmul $s11 $s22] [cmul $s12 $s21]]
            set denominator [expr {[cabs [csub $s22 [cmul $delta_s [cconj $s11]]]] + [cabs [cmul $s12 $s21]]}]
            if {$denominator == 0} {
                fail "$path: mu is undefined at $frequency Hz"
            }
            set mu [expr {(1.0 - pow([cabs $s11], 2)) / $denominator}]
            if {$worst eq "" || $mu < $worst} {
                set worst $mu
                set worst_frequency $frequency
                set worst_path $path
            }
        }
    }
    puts "$name: least mu in [file tail $worst_path]"
    figure $name $worst
    figure ${name}_freq_ghz [expr {$worst_frequency / 1e9}]
}

# codes through the decoder: code gain_db select_fraction
# The ideal ladder steps by 3 dB and is placed through the median offset of the codes, so
# neither one broken code nor the extra tenths of a dB per step that the range margin asks
# for moves it. A code counts only if the decoder drove its select to at least 0.9 of vdig.
proc measure_function {path} {
    lassign [read_table $path 3] rows
    foreach row $rows {
        lassign $row code gain fraction
        if {$code != int($code) || $code < 0 || $code > 14} {
            fail "$path: '$code' is no code 0..14"
        }
        set code [expr {int($code)}]
        if {[info exists gains($code)]} {
            fail "$path: code $code appears twice"
        }
        set gains($code) $gain
        set selected($code) [expr {$fraction >= 0.9}]
    }
    set offsets {}
    for {set code 0} {$code <= 14} {incr code} {
        if {![info exists gains($code)]} {
            fail "$path: code $code is missing"
        }
        lappend offsets [expr {$gains($code) - 3.0 * $code}]
    }
    set offset [lindex [lsort -real $offsets] 7]
    set working 0
    set driven 0
    set worst 0.0
    for {set code 0} {$code <= 14} {incr code} {
        if {!$selected($code)} {
            continue
        }
        incr driven
        set error [expr {abs($gains($code) - $offset - 3.0 * $code)}]
        if {$error <= 1.0} {
            incr working
            set worst [expr {max($worst, $error)}]
        }
    }
    figure codes_selected $driven
    figure codes_working $working
    figure ladder_error_db $worst
}

# steps of the array alone: code gm_db gm_deg, one table per reference current
proc measure_array_step {paths} {
    if {[llength $paths] != 2} {
        fail "array_step needs the full and the half table"
    }
    set worst ""
    foreach path $paths range {full half} {
        lassign [read_table $path 3] rows
        array unset gains
        foreach row $rows {
            set code [lindex $row 0]
            if {$code != int($code) || $code < 0 || $code > 14} {
                fail "$path: '$code' is no code 0..14"
            }
            set code [expr {int($code)}]
            if {[info exists gains($code)]} {
                fail "$path: code $code appears twice"
            }
            set gains($code) [lindex $row 1]
        }
        set range_worst ""
        for {set code 0} {$code < 14} {incr code} {
            set next [expr {$code + 1}]
            if {![info exists gains($code)] || ![info exists gains($next)]} {
                fail "$path: the step from code $code to $next has no value"
            }
            set error [expr {abs($gains($next) - $gains($code) - 3.0)}]
            if {$range_worst eq "" || $error > $range_worst} {
                set range_worst $error
            }
        }
        figure step_error_${range}_db $range_worst
        if {$worst eq "" || $range_worst > $worst} {
            set worst $range_worst
        }
    }
    figure step_error_db $worst
}

# gain after leaving mute: '# mute_level FRACTION', then ns_after_edge gain_db select_fraction
# The latest row is the settled reference. The mute level is the fraction of vdig on the
# mute pin before the edge and the select fraction that on the top select in each window,
# which together show that the decoder muted and then selected the top code.
proc measure_mute_exit {path} {
    lassign [read_table $path 3] rows comments
    set level ""
    foreach comment $comments {
        regexp {^mute_level\s+(\S+)$} $comment -> level
    }
    if {![string is double -strict $level]} {
        fail "$path: no usable '# mute_level FRACTION' line"
    }
    if {$level < 0.9} {
        fail "$path: the mute pin sat at [format %.3g $level] of vdig before the edge, so the decoder never muted"
    }
    set at_30 ""
    set reference ""
    foreach row $rows {
        lassign $row time gain fraction
        if {$fraction < 0.9} {
            fail "$path: the top select sat at [format %.3g $fraction] of vdig $time ns after the edge"
        }
        if {abs($time - 30.0) <= 0.5} {
            if {$at_30 ne ""} {
                fail "$path: two rows at 30 ns"
            }
            set at_30 $gain
        }
        if {$reference eq "" || $time > $reference_time} {
            set reference $gain
            set reference_time $time
        }
    }
    if {$at_30 eq ""} {
        fail "$path: no row at 30 ns after the edge"
    }
    if {$reference_time < 50.0} {
        fail "$path: the settled reference at $reference_time ns is too close to the edge"
    }
    figure mute_exit_gain_30ns_db $at_30
    figure mute_exit_settled_db $reference
    figure mute_exit_offset_db [expr {$at_30 - $reference}]
    figure mute_exit_error_db [expr {abs($at_30 - $reference)}]
}

# gain after a range change: range ns_since_range_set gain_db rng_fraction
# For each range the row at 30 ns is held to the latest row of the same range, which must
# lie at least 50 ns after the range was set. The range pin's level in every window and a
# full range above the half show that the decoder moved the range the right way.
proc measure_range_settle {path} {
    lassign [read_table $path 4] rows
    set windows {}
    foreach row $rows {
        lassign $row range time gain fraction
        if {$range ni {0 1}} {
            fail "$path: range '$range' is neither 0 nor 1"
        }
        if {($range == 1 && $fraction < 0.9) || ($range == 0 && $fraction > 0.1)} {
            fail "$path: the range pin sat at [format %.3g $fraction] of vdig $time ns into range $range"
        }
        if {abs($time - 30.0) <= 0.5} {
            if {[dict exists $windows $range early]} {
                fail "$path: two rows at 30 ns in range $range"
            }
            dict set windows $range early $gain
        } elseif {![dict exists $windows $range late] || $time > [dict get $windows $range late_time]} {
            dict set windows $range late $gain
            dict set windows $range late_time $time
        }
    }
    set errors {}
    foreach range {1 0} name {up down} {
        if {![dict exists $windows $range early]} {
            fail "$path: no row 30 ns into range $range"
        }
        if {![dict exists $windows $range late] || [dict get $windows $range late_time] < 50.0} {
            fail "$path: no settled row at least 50 ns into range $range"
        }
        set offset [expr {[dict get $windows $range early] - [dict get $windows $range late]}]
        figure range_settle_${name}_db $offset
        lappend errors [expr {abs($offset)}]
    }
    if {[dict get $windows 1 late] <= [dict get $windows 0 late]} {
        fail "$path: the full range settled no higher than the half range"
    }
    figure range_settle_error_db [tcl::mathfunc::max {*}$errors]
}

# operating-point listings of 'show n : l vgs vds' with altshow set, one per state
# A MOS counts once if any terminal pair (g-s, g-d, d-s) carries more than the rated 3.3 V
# while its L is below the length rated for that voltage (0.6 um NMOS, 0.5 um PMOS).
proc read_show {path} {
    if {![file readable $path]} {
        fail "cannot read $path"
    }
    set handle [open $path r]
    set devices {}
    set name ""
    set kind ""
    set number 0
    while {[gets $handle line] >= 0} {
        incr number
        if {[regexp {^(\S+):$} $line -> found]} {
            set name $found
            set kind ""
            continue
        }
        if {[regexp {^\s+model\s*=\s*(\S+)$} $line -> model]} {
            if {$name eq ""} {
                close $handle
                fail "$path line $number: a model with no device"
            }
            if {[regexp {_hv_(n|p)mos} $model -> kind]} {
                dict set devices $name kind $kind
            } elseif {[regexp -nocase {(n|p)mos} $model]} {
                close $handle
                fail "$path: $name is a MOS of unrated kind ($model)"
            }
            continue
        }
        if {[regexp {^\s+(l|vgs|vds)\s+(\S+)$} $line -> key value] && $kind ne ""} {
            if {![string is double -strict $value]} {
                close $handle
                fail "$path line $number: $key of $name is '$value'"
            }
            dict set devices $name $key $value
        }
    }
    close $handle
    if {[dict size $devices] == 0} {
        fail "$path holds no MOS"
    }
    dict for {name device} $devices {
        foreach key {l vgs vds} {
            if {![dict exists $device $key]} {
                fail "$path: $name has no $key"
            }
        }
    }
    return $devices
}

proc measure_stress {paths} {
    set rating 3.3
    array set rated_length {n 0.6e-6 p 0.5e-6}
    set flagged {}
    set worst 0.0
    foreach path $paths {
        set count 0
        dict for {name device} [read_show $path] {
            set kind [dict get $device kind]
            set length [dict get $device l]
            set vgs [dict get $device vgs]
            set vds [dict get $device vds]
            set peak [expr {max(abs($vgs), abs($vds), abs($vgs - $vds))}]
            if {$length >= $rated_length($kind) * (1 - 1e-6)} {
                continue
            }
            set worst [expr {max($worst, $peak)}]
            if {$peak > $rating} {
                incr count
                if {$name ni $flagged} {
                    lappend flagged $name
                }
                puts [format "overstressed in %s: %s, L %.3g um, %.3f V" [file tail $path] $name [expr {$length * 1e6}] $peak]
            }
        }
        figure overstress_devices_[file rootname [file tail $path]] $count
    }
    figure short_channel_peak_v $worst
    figure overstress_devices [llength $flagged]
}

# driver alone: code rng vdd vcas cg0..14 selh0..14 selhb0..14 rngh rnghb muteh muteb, one row
# per window, code 15 for mute
# A code works when every off cascode gate lies below 0.1 V, the selected one within 0.1 V of
# vcas, and every shifted output within 0.1 V of the rail that the code and range ask for.
proc measure_driver {path} {
    lassign [read_table $path 53] rows
    set worst_off 0.0
    set worst_on 0.0
    set worst_output 0.0
    set working 0
    foreach row $rows {
        set code [lindex $row 0]
        set range [lindex $row 1]
        if {$code != int($code) || $code < 0 || $code > 15} {
            fail "$path: '$code' is no code 0..15"
        }
        if {$range ni {0 1}} {
            fail "$path: '$range' is no range 0 or 1"
        }
        set code [expr {int($code)}]
        if {[info exists seen($code)]} {
            fail "$path: code $code appears twice"
        }
        set seen($code) 1
        lassign [lrange $row 2 3] vdd vcas
        if {$vdd < 1.0} {
            fail "$path: code $code has vdd at $vdd V"
        }
        set good 1
        for {set k 0} {$k < 15} {incr k} {
            set cg [lindex $row [expr {4 + $k}]]
            set selh [lindex $row [expr {19 + $k}]]
            set selhb [lindex $row [expr {34 + $k}]]
            if {$k == $code} {
                set error [expr {abs($cg - $vcas)}]
                set worst_on [expr {max($worst_on, $error)}]
                set expected {1 0}
            } else {
                set error [expr {$cg}]
                set worst_off [expr {max($worst_off, $error)}]
                set expected {0 1}
            }
            if {$error > 0.1} {
                set good 0
            }
            foreach level [list $selh $selhb] high $expected {
                set error [expr {abs($level - $high * $vdd)}]
                set worst_output [expr {max($worst_output, $error)}]
                if {$error > 0.1} {
                    set good 0
                }
            }
        }
        set muted [expr {$code == 15}]
        foreach level [lrange $row 49 52] high [list $range [expr {1 - $range}] $muted [expr {1 - $muted}]] {
            set error [expr {abs($level - $high * $vdd)}]
            set worst_output [expr {max($worst_output, $error)}]
            if {$error > 0.1} {
                set good 0
            }
        }
        incr working $good
    }
    for {set code 0} {$code <= 15} {incr code} {
        if {![info exists seen($code)]} {
            fail "$path: code $code is missing"
        }
    }
    figure cg_off_worst_v $worst_off
    figure cg_on_error_v $worst_on
    figure output_error_v $worst_output
    figure codes_working $working
}

set usage "usage: measure.tcl gain LADDER MUTE, drift|compression FILE, function CODES MUTE RANGE, settle \[--name FIGURE\] FILE..., stress|array_step FILE..., mu|mu_all OHMS FILE..., driver FILE"
if {$argc < 2} {
    fail $usage
}
set paths [lrange $argv 1 end]
switch -- [lindex $argv 0] {
    gain {
        if {$argc != 3} {
            fail $usage
        }
        measure_gain [lindex $paths 0] [lindex $paths 1]
    }
    drift       { measure_drift [lindex $paths 0] }
    compression { measure_compression [lindex $paths 0] }
    function {
        if {$argc != 4} {
            fail $usage
        }
        measure_function [lindex $paths 0]
        measure_mute_exit [lindex $paths 1]
        measure_range_settle [lindex $paths 2]
    }
    stress      { measure_stress $paths }
    array_step  { measure_array_step $paths }
    driver {
        if {$argc != 2} {
            fail $usage
        }
        measure_driver [lindex $paths 0]
    }
    settle {
        if {[lindex $paths 0] eq "--name"} {
            if {[llength $paths] < 3 || ![regexp {^[a-z][a-z0-9_]*$} [lindex $paths 1]]} {
                fail $usage
            }
            measure_settle [lrange $paths 2 end] [lindex $paths 1]
        } else {
            measure_settle $paths
        }
    }
    mu {
        if {$argc < 3} {
            fail $usage
        }
        measure_mu [lindex $paths 0] [lrange $paths 1 end]
    }
    mu_all {
        if {$argc < 3} {
            fail $usage
        }
        measure_mu [lindex $paths 0] [lrange $paths 1 end] mu_all_min
    }
    default { fail $usage }
}
