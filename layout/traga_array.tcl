# Traga cell array layout

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts array_table.tcl]

# Rows and tracks (um)
set line_max 200.0
set unit_gap 0.6
set row_gap 0.5
set sd_width 0.6
set sd_pitch 0.9
set gate_width 0.4
set gate_pitch 0.8
set over_width 0.5
set over_pitch 0.8
set inner_pitch 0.75
set gate_lift 1.2
set output_clearance 2.2
set cut 0.2
set riser_width 0.6
set tap_height 0.36
set tap_margin 1.2
set tie_span 20.0
set contact_span 1.5
set compact_pitch 1.2

# Vertical buses on metal5: x of the centre, width. The gate buses sit next
# to vprot, nearest the middle of the lines, so that the short lines of the
# small cells reach them with the least track. A vss bus sits between each
# output bus and its gate bus to keep the gate-to-drain feedthrough of the
# layout below that of the devices. Every gap is about 6 um, because a bus
# loads its neighbours through its side walls at closer spacing. The gate
# buses carry no current, so they are narrow.
set buses {
    vprot {{0.0 1.0}}
    gp {{-7.0 1.0}}
    gn {{7.0 1.0}}
    vss {{-15.5 1.5} {15.5 1.5}}
    outp {{-23.0 2.0}}
    outn {{23.0 2.0}}
    iref {{-33.0 0.6}}
    vcm {{33.0 0.6}}
}

# Riser groups on metal4, repeated outwards from the buses on both sides
set riser_start 37.0
set riser_period 12.0
set riser_roles {d 0.0 c 1.4 tail 2.8 mg 4.2}

# round to the 5 nm grid
proc snap {value} {
    return [format %.3f [expr {round($value / 0.005) * 0.005}]]
}

proc rect {layer x1 y1 x2 y2} {
    box [snap $x1] [snap $y1] [snap $x2] [snap $y2]
    paint $layer
}

proc via {layer x y} {
    global cut
    set half [expr {$cut / 2.0}]
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# Devices

# finger pitch of the kit's MOS generator at this length
proc pitch {length} {
    return [expr {$length + 0.38}]
}

# round a finger width to 10 nm, as the kit's generators expect
proc finger_width {total fingers} {
    return [format %.2f [expr {double($total) / $fingers}]]
}

# generate one device cell per size and reuse it
proc device_cell {width length fingers straps bare} {
    global device_cells
    set key "$width/$length/$fingers/$straps/$bare"
    if {[info exists device_cells($key)]} {
        return $device_cells($key)
    }
    if {$fingers < 2} {
        error "traga_array: a device of one finger has no gate strap ($key)"
    }

    # Only the top gate contact is drawn, so the source and drain straps
    # leave the device downwards. Contacts and vias cover 80% of the finger
    # to keep metal1 and metal2 0.21 um clear of the gate strap (M1.b, M2.b).
    set coverage {diffcov 80 viasrc 80 viadrn 80}

    # Split straps put the source vias on the lower third of the strip and
    # the drain vias in the middle, so the two metal2 strips hardly run side
    # by side. Full contacts are needed for that (M1.b holds from 2 um up).
    # The generator's drains are the even strips, which this script uses as
    # sources, so its viadrn sets the source vias.
    if {$straps eq "split"} {
        set coverage {diffcov 100 viasrc 45 viadrn +35}
    }

    # Compact straps contact only the middle of each finger, where both
    # tracks cross it, and leave the vias to draw_line. A contact strip
    # beside a gate finger couples to it by about 40 aF per um of strip.
    if {$straps eq "compact"} {
        global contact_span
        set cover [expr {min(100, int(ceil(100.0 * $contact_span / ($width - 0.14))))}]
        set coverage [list diffcov $cover viasrc 0 viadrn 0]
    }

    # A bare gate strap is metal1 alone. Its metal2 would add about a sixth
    # to the gate's own wiring capacitance, and a few stubs reach it instead.
    if {$bare} {
        lappend coverage viagate 0
    }
    set parameters [dict merge [sg13g2::sg13_hv_nmos_defaults] [list \
        w $width l $length nf $fingers conn_gates 1 guard 0 topc 1 botc 0 {*}$coverage]]
    box 0 0 0 0
    magic::gencell sg13g2::sg13_hv_nmos generated {*}$parameters
    set name [instance list celldef generated]
    select cell generated
    delete
    set device_cells($key) $name
    return $name
}

# make one line item: a unit with its nets, upside down when flipped, with a
# bare gate strap when bare
proc item {width length fingers source drain gate {straps full} {flip 0} {bare 0}} {
    return [dict create w $width l [format %.2f $length] nf $fingers source $source drain $drain gate $gate \
        straps $straps flip $flip bare $bare]
}

proc item_length {item} {
    return [expr {[dict get $item nf] * [pitch [dict get $item l]] + 0.3}]
}

proc line_length {items} {
    global unit_gap
    set total [expr {-$unit_gap}]
    foreach item $items {
        set total [expr {$total + [item_length $item] + $unit_gap}]
    }
    return $total
}

# split a count over lines as evenly as possible
proc spread {count lines} {
    set result {}
    for {set i 0} {$i < $lines} {incr i} {
        lappend result [expr {($count * ($i + 1)) / $lines - ($count * $i) / $lines}]
    }
    return $result
}

# units of one side that fit on half a line
proc per_half {item} {
    global line_max unit_gap
    return [expr {max(1, int(($line_max / 2.0 + $unit_gap) / ([item_length $item] + $unit_gap)))}]
}

# Device groups

# protective or switched cascode pairs: the p side left, the n side mirrored right
proc pair_lines {size units source drain gate k {bare 0} {straps ""}} {
    set width [finger_width [dict get $size w] [dict get $size ng]]
    if {$straps eq ""} {
        set straps [expr {$width >= 2.0 ? "split" : "full"}]
    }
    set unit_p [item $width [dict get $size l] [dict get $size ng] ${source}p ${drain}p $gate $straps 0 $bare]
    set unit_n [item $width [dict get $size l] [dict get $size ng] ${source}n ${drain}n $gate $straps 0 $bare]
    set lines {}
    foreach count [spread $units [expr {int(ceil(double($units) / [per_half $unit_p]))}]] {
        lappend lines [concat [lrepeat $count $unit_p] [lrepeat $count $unit_n]]
    }
    return $lines
}

# Input pairs: ABBA by unit on every line, so each line has its own
# centroid. One side has its gate strap on top and the other, drawn upside
# down, at the bottom, so the gp and gn tracks never run side by side. The
# side on top alternates from line to line, so facing tracks of neighbouring
# lines belong to the same net.
proc input_lines {size units k} {
    set width [finger_width [dict get $size w] [dict get $size ng]]
    set fingers [dict get $size ng]
    set length [dict get $size l]

    if {$units >= 2} {
        # Each side on lines of its own, in the order p n n p, so that a line's
        # gate strap and bridges belong to one net and no gate track crosses the
        # other side's fingers. An odd count of lines per side splits the first
        # p line over both ends instead (p/2 n p n ... n p/2).
        set units_of [dict create]
        foreach side {p n} {
            dict set units_of $side [item $width $length $fingers tail$k d$k$side g$side compact 0 1]
        }
        set count [expr {int(ceil(double($units) / (2 * [per_half [dict get $units_of p]])))}]
        set shares [spread $units $count]
        set order {}
        if {$count % 2 == 0} {
            for {set i 0} {$i < 2 * $count} {incr i} {
                lappend order [expr {$i % 4 == 0 || $i % 4 == 3 ? "p" : "n"}] [lindex $shares [expr {$i / 2}]]
            }
        } else {
            lassign [spread [lindex $shares 0] 2] first last
            lappend order p $first
            for {set i 0} {$i < $count} {incr i} {
                lappend order n [lindex $shares $i]
                if {$i + 1 < $count} {
                    lappend order p [lindex $shares [expr {$i + 1}]]
                }
            }
            lappend order p $last
        }
        set lines {}
        foreach {side share} $order {
            lappend lines [lrepeat $share [dict get $units_of $side]]
        }
        return $lines
    }

    # split a lone unit into two, so that it can be drawn ABBA too
    if {$units == 1 && $fingers >= 4} {
        set first [expr {$fingers / 2}]
        set parts [list $first [expr {$fingers - $first}]]
        set line {}
        foreach {side flip} {p 0 n 1 n 1 p 0} index {0 0 1 1} {
            lappend line [item $width $length [lindex $parts $index] tail$k d$k$side g$side full $flip 1]
        }
        return [list $line]
    }

    set per_line [per_half [item $width $length $fingers tail$k d${k}p gp]]
    if {$per_line > 1} {
        set per_line [expr {$per_line - $per_line % 2}]
    }
    # Use an odd number of lines, so that gp and gn each face one neighbour
    # line of the band.
    set count [expr {int(ceil(double($units) / $per_line))}]
    set count [expr {$count + 1 - $count % 2}]
    set lines {}
    foreach count [spread $units $count] {
        set top [expr {[llength $lines] % 2 ? "n" : "p"}]
        set units_of [dict create]
        foreach side {p n} {
            dict set units_of $side [item $width $length $fingers tail$k d$k$side g$side full [expr {$side ne $top}] 1]
        }
        set line {}
        for {set i 0} {$i < 2 * $count} {incr i} {
            set first [expr {$i % 4 == 0 || $i % 4 == 3}]
            lappend line [dict get $units_of [expr {$first == [llength $lines] % 2 ? "n" : "p"}]]
        }
        lappend lines $line
    }
    return $lines
}

# tail mirror: the diode between the two halves of the tail on the middle
# line, a dummy at both ends of every line
proc mirror_lines {tail diode k} {
    global line_max unit_gap
    set tail_fingers [dict get $tail ng]
    set tail_width [finger_width [dict get $tail w] $tail_fingers]
    set diode_fingers [dict get $diode ng]
    set diode_width [finger_width [dict get $diode w] $diode_fingers]
    set tail_pitch [pitch [dict get $tail l]]
    set dummy [item $tail_width [dict get $tail l] 2 vss vss vss]

    # fingers that fit between the dummies
    set room [expr {$line_max - 2 * ([item_length $dummy] + $unit_gap) - 2 * $unit_gap - 0.3}]
    set per_line [expr {max(2, int($room / $tail_pitch))}]
    set diode_share [expr {int(ceil(([dict get $diode ng] * [pitch [dict get $diode l]] + 0.9) / $tail_pitch))}]
    set count [expr {int(ceil(double($tail_fingers + $diode_share) / $per_line))}]
    set middle [expr {$count / 2}]

    # take the diode's room from the middle line only
    set shares [spread $tail_fingers $count]
    set lines {}
    for {set i 0} {$i < $count} {incr i} {
        set fingers [lindex $shares $i]
        set line [list $dummy]
        if {$i == $middle} {
            set left [expr {$fingers / 2}]
            set right [expr {$fingers - $left}]
            if {$left > 0} {
                lappend line [item $tail_width [dict get $tail l] $left vss tail$k mg$k]
            }
            lappend line [item $diode_width [dict get $diode l] $diode_fingers vss mg$k mg$k]
            if {$right > 0} {
                lappend line [item $tail_width [dict get $tail l] $right vss tail$k mg$k]
            }
        } else {
            lappend line [item $tail_width [dict get $tail l] $fingers vss tail$k mg$k]
        }
        lappend line $dummy
        lappend lines $line
    }
    return $lines
}

# steering, mirror-gate pull-down and tail clamp
proc switch_lines {devices k} {
    set line {}
    foreach {name source drain gate} [list steer mg$k iref selh$k off vss mg$k selhb$k clamp vcm tail$k selhb$k] {
        set size [dict get $devices $name]
        lappend line [item [finger_width [dict get $size w] [dict get $size ng]] [dict get $size l] [dict get $size ng] $source $drain $gate]
    }
    return [list $line]
}

# Nets

proc riser_role {net} {
    if {[regexp {^(d|c)[0-9]+(p|n)$} $net -> role side]} {
        return [list $role $side]
    }
    if {[regexp {^(tail|mg)[0-9]+$} $net -> role]} {
        return [list $role both]
    }
    return {}
}

proc is_pin {net} {
    return [regexp {^(cg|selh|selhb)[0-9]+$} $net]
}

# x of every riser slot of a role on one side, within reach
proc riser_slots {role side reach} {
    global riser_start riser_period riser_roles
    set offset [dict get $riser_roles $role]
    set result {}
    for {set x [expr {$riser_start + $offset}]} {$x <= $reach} {set x [expr {$x + $riser_period}]} {
        if {$side ne "n"} {
            lappend result [expr {-$x}]
        }
        if {$side ne "p"} {
            lappend result $x
        }
    }
    if {[llength $result] == 0} {
        set x [expr {$riser_start + $offset}]
        set result [expr {$side eq "n" ? $x : -$x}]
    }
    return $result
}

# the riser that every track of a net reaches
proc home_slot {net} {
    global riser_start riser_roles
    lassign [riser_role $net] role side
    set x [expr {$riser_start + [dict get $riser_roles $role]}]
    return [expr {$side eq "n" ? $x : -$x}]
}

proc pin_slot {net} {
    global pin_x
    regexp {^(cg|selh|selhb)} $net -> role
    return $pin_x($role)
}

# Placement

# Place one line of items with its gate tracks above, its drain tracks over
# the fingers where they fit and the rest of its tracks below; return the y
# below the line. Flipped items have their gate tracks below the line, and
# then every strip of the line goes to a track over the fingers.
proc draw_line {items top} {
    global unit_gap row_gap sd_pitch gate_pitch over_pitch inner_pitch gate_lift output_clearance tracks compact_pitch buses
    global gate_width over_width

    # gate nets above and below, drain nets and source nets with the strips of each
    set gates_above {}
    set gates_below {}
    set strips [dict create]
    set drains_above {}
    set drains_below {}
    set sources {}
    set widest 0.0
    set narrowest ""
    set x [snap [expr {-[line_length $items] / 2.0}]]
    set placed {}
    foreach item $items {
        set half [expr {[item_length $item] / 2.0}]
        set origin_x [expr {$x + $half}]
        lappend placed $origin_x
        set flip [dict get $item flip]
        set gate [dict get $item gate]
        set drain [dict get $item drain]
        if {$flip} {
            if {$gate ni $gates_below} {
                lappend gates_below $gate
            }
            if {$drain ni $drains_below} {
                lappend drains_below $drain
            }
        } else {
            if {$gate ni $gates_above} {
                lappend gates_above $gate
            }
            if {$drain ni $drains_above} {
                lappend drains_above $drain
            }
        }
        if {[dict get $item source] ni $sources} {
            lappend sources [dict get $item source]
        }
        set fingers [dict get $item nf]
        set step [pitch [dict get $item l]]
        for {set i 0} {$i <= $fingers} {incr i} {
            set net [dict get $item [expr {$i % 2 == 0 ? "source" : "drain"}]]
            dict lappend strips $net [expr {$origin_x + ($i - $fingers / 2.0) * $step}]
        }
        set widest [expr {max($widest, [dict get $item w])}]
        set narrowest [expr {$narrowest eq "" ? [dict get $item w] : min($narrowest, [dict get $item w])}]
        set x [expr {$x + 2 * $half + $unit_gap}]
    }
    set sandwich [expr {[llength $gates_below] > 0}]
    set compact [expr {[dict get [lindex $items 0] straps] eq "compact"}]
    if {$compact && ($sandwich || $widest != $narrowest
            || [lsearch -not -exact [lmap item $items {dict get $item straps}] compact] >= 0)} {
        error "traga_array: a line with compact straps needs them on every item, one finger width and no flipped items"
    }

    if {$sandwich && ([llength $gates_above] == 0 || $widest != $narrowest
            || [lsearch -exact [lmap item $items {dict get $item bare}] 0] >= 0)} {
        error "traga_array: a line with flipped items needs a gate above, one finger width and bare straps"
    }

    # Align every gate top on the line. Gate tracks of a line with flipped
    # items stand off from their straps, so that they keep clear of the
    # tracks over the fingers.
    set lift [expr {$sandwich ? $gate_lift : 0.0}]
    set bare [expr {[lsearch -exact [lmap item $items {dict get $item bare}] 1] >= 0}]
    set gate_top [expr {$top - 0.2 - 0.22 - ($bare ? max($lift, 0.1) : 0.0) - ([llength $gates_above] - 1) * $gate_pitch}]
    set strap [expr {$gate_top + 0.22}]
    set strap_below [expr {$gate_top - $widest - 0.22}]

    set over [dict create]
    set below {}
    set stubs [dict create]
    if {$sandwich} {
        # Put the tracks in the middle of the fingers, away from both gate
        # straps, with the sources between the drains of the two sides. The
        # drains of a selected pair carry its signal current at the cascode
        # sources, so they are kept apart, from each other above all.
        set margin [expr {0.1 * $widest + 0.16}]
        set room [expr {$widest - 2.0 * $margin}]
        set order [concat $drains_above $sources $drains_below]
        set spacing [expr {min($room / max(1, [llength $order] - 1), $inner_pitch * 1.6)}]
        if {$spacing < $inner_pitch} {
            error "traga_array: no room for [llength $order] tracks over fingers of [format %.2f $widest] um"
        }
        set high [expr {$gate_top - $widest / 2.0 + ([llength $order] - 1) * $spacing / 2.0}]
        set slot 0
        foreach net $order {
            dict lappend over $net [expr {$high - $slot * $spacing}]
            incr slot
        }
        set bottom [expr {$strap_below - $lift - ([llength $gates_below] - 1) * $gate_pitch - 0.2}]
    } elseif {$compact} {
        # Put the drains on a track just above the middle of the fingers and
        # the sources just below it. Nets on one track must not overlap.
        set middle [expr {$gate_top - $widest / 2.0}]
        foreach nets [list $drains_above $sources] y [list [expr {$middle + $compact_pitch / 2.0}] [expr {$middle - $compact_pitch / 2.0}]] {
            set taken {}
            foreach net $nets {
                lassign [track_extent $net [dict get $strips $net]] low high
                foreach extent $taken {
                    if {$low < [lindex $extent 1] + 0.8 && $high > [lindex $extent 0] - 0.8} {
                        error "traga_array: tracks of $nets overlap on one compact line"
                    }
                }
                lappend taken [list $low $high]
                dict set over $net [list $y]
            }
        }
        set bottom [expr {$gate_top - $widest - 0.4}]
    } else {
        # Drain tracks run over the fingers, so a drain strip never runs beside
        # a source strip outside the device. Each via2 keeps its 0.05 um endcap
        # (V2.c1) inside the metal2 of the shortest and the longest strip, whose
        # vias cover 80% of the finger. A drain net that finds no room goes below.
        # The first drain track keeps at least 0.24 um from the gate track on
        # the strap (M3.e: both are wider than 0.39 um and run side by side
        # for more than 1 um).
        set first_over [expr {min($strap - $gate_width / 2.0 - 0.24 - $over_width / 2.0, $gate_top - 0.1 * $widest - 0.16)}]
        set room [expr {$gate_top - 0.9 * $narrowest + 0.16}]

        # split straps leave room for one drain track, in the middle of the finger
        if {[dict get [lindex $items 0] straps] eq "split"} {
            set first_over [expr {$gate_top - $narrowest / 2.0}]
            set room $first_over
        }
        set ends {}
        foreach net $drains_above {
            if {$net in $sources} {
                continue
            }
            lassign [track_extent $net [dict get $strips $net]] low high
            for {set j 0} {1} {incr j} {
                set y [expr {$first_over - $j * $over_pitch}]
                if {$y < $room} {
                    break
                }
                if {$j >= [llength $ends] || [lindex $ends $j] + 1.0 < $low} {
                    dict set over $net [list $y]
                    if {$j >= [llength $ends]} {
                        lappend ends $high
                    } else {
                        lset ends $j $high
                    }
                    break
                }
            }
        }
        dict for {net xs} $strips {
            if {![dict exists $over $net]} {
                lappend below $net
            }
        }
        set first_sd [expr {$gate_top - $widest - 0.68}]

        # an output track keeps clear of the sd tracks below it
        dict for {net ys} $over {
            if {$net in {outp outn}} {
                set first_sd [expr {min($first_sd, [lindex $ys 0] - $output_clearance)}]
            }
        }
        set bottom [expr {$first_sd - ([llength $below] - 1) * $sd_pitch - 0.3}]
    }

    foreach item $items origin_x $placed {
        set width [dict get $item w]
        set fingers [dict get $item nf]
        set step [pitch [dict get $item l]]
        set flip [dict get $item flip]
        set name [device_cell $width [dict get $item l] $fingers [dict get $item straps] [dict get $item bare]]
        if {$flip} {
            set origin_y [expr {$gate_top - $width / 2.0 - 0.095}]
            box [snap $origin_x] [snap $origin_y] [snap $origin_x] [snap $origin_y]
            getcell $name v child 0 0 parent [snap $origin_x] [snap $origin_y]
        } else {
            set origin_y [expr {$gate_top - $width / 2.0 + 0.095}]
            box [snap $origin_x] [snap $origin_y] [snap $origin_x] [snap $origin_y]
            getcell $name child 0 0 parent [snap $origin_x] [snap $origin_y]
        }

        # straps to the tracks, sources on the even strips
        set middle [expr {$gate_top - $width / 2.0}]
        for {set i 0} {$i <= $fingers} {incr i} {
            set strip_x [expr {$origin_x + ($i - $fingers / 2.0) * $step}]
            set net [dict get $item [expr {$i % 2 == 0 ? "source" : "drain"}]]
            if {[dict exists $over $net]} {
                foreach y [dict get $over $net] {
                    if {$compact} {
                        rect m1 [expr {$strip_x - 0.105}] [expr {$y - 0.145}] [expr {$strip_x + 0.105}] [expr {$y + 0.145}]
                        via via1 $strip_x $y
                        rect m2 [expr {$strip_x - 0.105}] [expr {$y - 0.35}] [expr {$strip_x + 0.105}] [expr {$y + 0.35}]
                    }
                    via via2 $strip_x $y
                }
                continue
            }
            set y [expr {$first_sd - [lsearch $below $net] * $sd_pitch}]
            set start [expr {[dict get $item straps] eq "split" ? $middle - 0.4 * ($width - 0.15) : $middle}]
            rect m2 [expr {$strip_x - 0.1}] [expr {$y - 0.15}] [expr {$strip_x + 0.1}] $start
            via via2 $strip_x $y
        }

        # gate on its track: through the strap between the end strips, or up
        # (down when flipped) a stub over the first and last gate contacts
        set gate [dict get $item gate]
        set rise [expr {[dict get $item bare] ? max($lift, 0.1) : 0.0}]
        if {$flip} {
            set index [lsearch $gates_below $gate]
            set own_strap $strap_below
            set y [expr {$strap_below - $rise - $index * $gate_pitch}]
        } else {
            set index [lsearch $gates_above $gate]
            set own_strap $strap
            set y [expr {$strap + $rise + $index * $gate_pitch}]
        }
        if {[dict get $item bare]} {
            set pair {}
            foreach i [list 0 [expr {$fingers - 1}]] {
                lappend pair [expr {$origin_x + ($i + 0.5 - $fingers / 2.0) * $step}]
            }
            dict lappend stubs $gate:$y:$own_strap $pair
        } elseif {$index == 0} {
            for {set i 1} {$i < $fingers} {incr i} {
                via via2 [expr {$origin_x + ($i - $fingers / 2.0) * $step}] $own_strap
            }
        } else {
            foreach i [list 0 [expr {$fingers - 1}]] {
                set gate_x [expr {$origin_x + ($i + 0.5 - $fingers / 2.0) * $step}]
                rect m2 [expr {$gate_x - 0.1}] [expr {$strap - 0.1}] [expr {$gate_x + 0.1}] [expr {$y + 0.15}]
                via via2 $gate_x $y
            }
        }
        set half [expr {[item_length $item] / 2.0}]
        dict lappend strips gate:$gate [expr {$origin_x - $half + 0.15}] [expr {$origin_x + $half - 0.15}]
    }

    # record the tracks for the risers and buses
    set kind [expr {$compact ? "compact" : "over"}]
    dict for {net ys} $over {
        foreach y $ys {
            lappend tracks [list $net $y $kind [track_extent $net [dict get $strips $net]]]
        }
    }
    foreach net $below {
        lappend tracks [list $net [expr {$first_sd - [lsearch $below $net] * $sd_pitch}] sd [track_extent $net [dict get $strips $net]]]
    }
    # Join the straps of a compact line in metal1 and reach its bus from the
    # one gate nearest to it, which leaves no gate track along the line.
    if {$compact} {
        dict for {key pairs} $stubs {
            lassign [split $key :] net y own_strap
            set edges [lsort -real [concat {*}$pairs]]
            foreach {left right} [lrange $edges 1 end-1] {
                rect m1 $left [expr {$own_strap - 0.08}] $right [expr {$own_strap + 0.08}]
            }
            set center [lindex [dict get $buses $net] 0 0]
            set nearest [lindex $edges 0]
            foreach x $edges {
                if {abs($x - $center) < abs($nearest - $center)} {
                    set nearest $x
                }
            }
            dict set stubs $key [list [list $nearest $nearest]]
        }
    }

    # Stubs from bare gate straps, where a bridge ends. The metal1 strap is
    # only as wide as the via1, so a pad outwards gives the via its
    # enclosure (V1.c, V1.c1). Without lift the stub is a pad of the minimum
    # metal2 area (M2.d) and the bridge sits just outside the strap.
    dict for {key pairs} $stubs {
        lassign [split $key :] net y own_strap
        set outward [expr {$y >= $own_strap ? 1.0 : -1.0}]
        set segments [gate_segments $net $pairs]
        set via1_y [expr {$own_strap + 0.05 * $outward}]
        set m1_ends [list [expr {$own_strap - 0.1 * $outward}] [expr {$own_strap + 0.2 * $outward}]]
        if {$lift > 0.0} {
            set half 0.1
            set m2_ends [list [expr {$own_strap - 0.1 * $outward}] [expr {$y + 0.15 * $outward}]]
        } else {
            set half 0.3
            set m2_ends [list [expr {$own_strap - 0.1 * $outward}] [expr {$own_strap + 0.25 * $outward}]]
        }
        foreach gate_x [concat {*}$pairs] {
            foreach segment $segments {
                lassign $segment low high
                if {$gate_x >= $low - 1e-6 && $gate_x <= $high + 1e-6} {
                    rect m1 [expr {$gate_x - 0.15}] [tcl::mathfunc::min {*}$m1_ends] [expr {$gate_x + 0.15}] [tcl::mathfunc::max {*}$m1_ends]
                    via via1 $gate_x $via1_y
                    rect m2 [expr {$gate_x - $half}] [tcl::mathfunc::min {*}$m2_ends] [expr {$gate_x + $half}] [tcl::mathfunc::max {*}$m2_ends]
                    via via2 $gate_x $y
                    break
                }
            }
        }
        foreach segment $segments {
            lappend tracks [list $net $y gate $segment]
        }
    }
    foreach net $gates_above {
        if {[lsearch -glob [dict keys $stubs] $net:*] >= 0} {
            continue
        }
        lappend tracks [list $net [expr {$strap + [lsearch $gates_above $net] * $gate_pitch}] gate [track_extent $net [dict get $strips gate:$net]]]
    }
    return [expr {$bottom - $row_gap}]
}

# Wiring

# Gate track of a line with flipped items: the strap of each unit joins its
# two stubs, so the track only bridges from one unit to the next of its net
# and reaches over to the nearest bus.
proc gate_segments {net pairs} {
    global buses
    set segments {}
    set previous ""
    foreach pair $pairs {
        lassign $pair left right
        if {$previous ne ""} {
            lappend segments [list $previous $left]
        }
        set previous $right
    }

    # bus nearest the middle of the stubs
    set edges [concat {*}$pairs]
    set middle [expr {([tcl::mathfunc::min {*}$edges] + [tcl::mathfunc::max {*}$edges]) / 2.0}]
    set nearest ""
    foreach bus [dict get $buses $net] {
        if {$nearest eq "" || abs([lindex $bus 0] - $middle) < abs([lindex $nearest 0] - $middle)} {
            set nearest $bus
        }
    }
    lassign $nearest center width

    # reach the bus from the nearest stub unless a bridge already crosses it
    set crossing [lsearch -exact [lmap segment $segments {
        expr {$center >= [lindex $segment 0] && $center <= [lindex $segment 1]}
    }] 1]
    if {$crossing < 0} {
        set stub [lindex $edges 0]
        foreach x $edges {
            if {abs($x - $center) < abs($stub - $center)} {
                set stub $x
            }
        }
        lappend segments [list [expr {min($stub, $center)}] [expr {max($stub, $center)}]]
        set crossing [expr {[llength $segments] - 1}]
    }
    lassign [lindex $segments $crossing] low high
    lset segments $crossing [list [expr {min($low, $center - $width / 2.0 + 0.3)}] [expr {max($high, $center + $width / 2.0 - 0.3)}]]
    return $segments
}

# every x that a track must reach: its strips, its riser, bus or pin
proc track_targets {net} {
    global buses
    if {[dict exists $buses $net]} {
        set result {}
        foreach bus [dict get $buses $net] {
            lappend result [lindex $bus 0]
        }
        return $result
    }
    if {[is_pin $net]} {
        return [list [pin_slot $net]]
    }
    return [list [home_slot $net]]
}

# x range of a track: its strips and the nearest bus of the net, or its
# riser or pin, taking in the whole width of every bus that it reaches
proc track_extent {net xs} {
    global buses
    set low [tcl::mathfunc::min {*}$xs]
    set high [tcl::mathfunc::max {*}$xs]
    set targets [track_targets $net]
    if {![dict exists $buses $net]} {
        foreach target $targets {
            set low [expr {min($low, $target)}]
            set high [expr {max($high, $target)}]
        }
        return [list $low $high]
    }
    set middle [expr {($low + $high) / 2.0}]
    set nearest [lindex $targets 0]
    foreach target $targets {
        if {abs($target - $middle) < abs($nearest - $middle)} {
            set nearest $target
        }
    }
    set low [expr {min($low, $nearest)}]
    set high [expr {max($high, $nearest)}]
    foreach bus [dict get $buses $net] {
        lassign $bus center width
        if {$center >= $low && $center <= $high} {
            set low [expr {min($low, $center - $width / 2.0 + 0.3)}]
            set high [expr {max($high, $center + $width / 2.0 - 0.3)}]
        }
    }
    return [list $low $high]
}

# draw the tracks of one band, its risers and its stacks to the buses
proc wire_band {reach} {
    global tracks buses spans sd_width gate_width over_width riser_width cut labels

    set risers [dict create]
    foreach track $tracks {
        lassign $track net y kind xs
        lassign $xs low high
        set half [expr {[dict get [list gate $gate_width over $over_width compact $gate_width sd $sd_width] $kind] / 2.0}]
        rect m3 [expr {$low - 0.3}] [expr {$y - $half}] [expr {$high + 0.3}] [expr {$y + $half}]

        # stack down from every bus of the net that the track crosses
        if {[dict exists $buses $net]} {
            foreach bus [dict get $buses $net] {
                lassign $bus center width
                if {$center >= $low && $center <= $high} {
                    bus_stack $center $width $y
                    if {[dict exists $spans $net]} {
                        lassign [dict get $spans $net] bus_low bus_high
                        dict set spans $net [list [expr {min($bus_low, $y)}] [expr {max($bus_high, $y)}]]
                    } else {
                        dict set spans $net [list $y $y]
                    }
                }
            }
            continue
        }

        # note where each riser of the net meets this track
        if {[is_pin $net]} {
            set slots [list [pin_slot $net]]
        } else {
            lassign [riser_role $net] role side
            set slots [riser_slots $role $side $reach]
        }
        foreach x $slots {
            if {$x >= $low - 1e-6 && $x <= $high + 1e-6} {
                dict lappend risers "$net $x" $y
            }
        }
    }

    # risers join the tracks of one net; the home riser and the pin carry the label
    dict for {key ys} $risers {
        lassign $key net x
        set home [expr {[is_pin $net] || abs($x - [home_slot $net]) < 1e-6}]
        if {[llength $ys] < 2 && !$home} {
            continue
        }
        set low [expr {[tcl::mathfunc::min {*}$ys] - 0.5}]
        set high [expr {[tcl::mathfunc::max {*}$ys] + 0.5}]
        rect m4 [expr {$x - $riser_width / 2.0}] $low [expr {$x + $riser_width / 2.0}] $high
        foreach y $ys {
            via via3 $x $y
        }
        if {$home} {
            lappend labels [list $net m4 $x [expr {($low + $high) / 2.0}]]
        }
    }
    set tracks {}
}

# metal3 track up to a metal5 bus
proc bus_stack {center width y} {
    set left [expr {$center - $width / 2.0 + 0.1}]
    set right [expr {$center + $width / 2.0 - 0.1}]
    rect m4 $left [expr {$y - 0.2}] $right [expr {$y + 0.2}]
    for {set x [expr {$left + 0.2}]} {$x <= $right - 0.2 + 1e-6} {set x [expr {$x + 0.5}]} {
        via via3 $x $y
        via via4 $x $y
    }
}

# substrate tie from metal1 up to a metal5 bus, just above the stripe
proc tap_stack {center width stripe_top} {
    set left [expr {$center - $width / 2.0 + 0.1}]
    set right [expr {$center + $width / 2.0 - 0.1}]
    set y [expr {$stripe_top + 0.35}]
    rect m1 $left [expr {$stripe_top - 0.2}] $right [expr {$y + 0.25}]
    foreach layer {m2 m3 m4} {
        rect $layer $left [expr {$y - 0.2}] $right [expr {$y + 0.2}]
    }
    for {set x [expr {$left + 0.2}]} {$x <= $right - 0.2 + 1e-6} {set x [expr {$x + 0.5}]} {
        foreach layer {via1 via2 via3 via4} {
            via $layer $x $y
        }
    }
}

# p+ substrate ties on vss
proc tap_stripe {x1 y1 x2 y2} {
    box [snap $x1] [snap $y1] [snap $x2] [snap $y2]
    sg13g2::hvsubconn_draw
}

# Drawing

set cells [array_table::cells]

# lines of every band, from the smallest cell down
set bands {}
set reach 0.0
foreach cell $cells {
    set k [dict get $cell k]
    set devices [dict get $cell devices]
    set lines {}
    lappend lines {*}[pair_lines [dict get $devices protective] [dict get $devices protective units] c$k out vprot $k 1 compact]
    lappend lines {*}[pair_lines [dict get $devices cascode] [dict get $devices cascode units] d$k c$k cg$k $k]
    lappend lines {*}[input_lines [dict get $devices input] [dict get $devices input units] $k]
    lappend lines {*}[mirror_lines [dict get $devices tail] [dict get $devices diode] $k]
    lappend lines {*}[switch_lines $devices $k]
    foreach line $lines {
        set reach [expr {max($reach, [line_length $line] / 2.0)}]
    }
    lappend bands $k $lines
}

# column edges: pins on the left beyond the widest line
set pin_x(cg) [expr {-($reach + 1.2)}]
set pin_x(selh) [expr {-($reach + 2.6)}]
set pin_x(selhb) [expr {-($reach + 4.0)}]
set left_edge [expr {-($reach + 5.5)}]
set right_edge [expr {$reach + 1.5}]

cellname create traga_array
load traga_array
tech unlock *
drc off
catch {undo disable}

set tracks {}
set labels {}
set spans [dict create]
set stripes {}
set top 0.0
lappend stripes $top
set top [expr {$top - $tap_height - $tap_margin}]
# A new tie stripe starts once the lines since the last one pass tie_span,
# which keeps each active area well within 20 um of a substrate tie (LU.b).
foreach {k lines} $bands {
    set stripe [lindex $stripes end]
    foreach line $lines {
        if {$stripe - $top > $tie_span} {
            set top [expr {$top + $row_gap - $tap_margin}]
            lappend stripes $top
            set stripe $top
            set top [expr {$top - $tap_height - $tap_margin}]
        }
        set top [draw_line $line $top]
    }
    wire_band $reach
    set top [expr {$top + $row_gap - $tap_margin}]
    lappend stripes $top
    set top [expr {$top - $tap_height - $tap_margin}]
}
set bottom [lindex $stripes end]

# guard rings: stripes between the bands and along both edges
foreach y $stripes {
    tap_stripe $left_edge [expr {$y - $tap_height}] $right_edge $y
    foreach bus [dict get $buses vss] {
        tap_stack {*}$bus $y
    }
}
foreach x [list $left_edge $right_edge] {
    tap_stripe [expr {$x - $tap_height / 2.0}] [expr {$bottom - $tap_height}] [expr {$x + $tap_height / 2.0}] 0.0
}

# Buses end at the last track that they serve, and both sides of a pair
# get the same length. The vss buses run the whole column for the ties.
dict set spans vss [list [expr {$bottom - $tap_height}] 0.3]
foreach pair {{outp outn} {gp gn} {iref vcm}} {
    set ends [concat {*}[lmap net $pair {dict get $spans $net}]]
    foreach net $pair {
        dict set spans $net [list [tcl::mathfunc::min {*}$ends] [tcl::mathfunc::max {*}$ends]]
    }
}
dict for {net list} $buses {
    lassign [dict get $spans $net] low high
    foreach bus $list {
        lassign $bus center width
        rect m5 [expr {$center - $width / 2.0}] [expr {$low - 0.5}] [expr {$center + $width / 2.0}] [expr {$high + 0.5}]
    }
    lappend labels [list $net m5 [lindex $list 0 0] [expr {$high}]]
}

# ports in the schematic's order, then the inner nets
set ports [list gp gn outp outn iref vprot vcm]
foreach prefix {cg selh selhb} {
    for {set k 0} {$k < 15} {incr k} {
        lappend ports $prefix$k
    }
}
lappend ports vss
set index 0
foreach port $ports {
    set found [lsearch -index 0 -inline $labels $port]
    if {$found eq ""} {
        error "traga_array: port $port has no metal"
    }
    lassign $found net layer x y
    box [snap $x] [snap $y] [snap $x] [snap $y]
    label $net c $layer
    select area label
    port make [incr index]
    select clear
}
foreach found $labels {
    lassign $found net layer x y
    if {$net in $ports} {
        continue
    }
    box [snap $x] [snap $y] [snap $x] [snap $y]
    label $net c $layer
}

# save under build/layout
file mkdir [file join $root build layout]
cd [file join $root build layout]
select top cell
puts "traga_array: [llength [cellname list allcells]] cells, box [box values]"
writeall force
gds write traga_array.gds
quit -noprompt
