# Traga driver layout

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts driver_table.tcl]

# Slices are stacked upwards, one per shifted signal. Each slice is two rows
# of devices: NMOS below with its gate strap on top, PMOS above, flipped, with
# its gate strap below, so both rows share one gate channel between them. The
# source and drain tracks (metal3) run below the NMOS row and above the PMOS
# row, the gate tracks in the channel, and metal4 risers join the tracks of
# one net. The cascode-gate switches of a select sit right of its shifter on
# the same rows, and each MIM lies over the devices that it serves.

# Rows and tracks (um)
set track_pitch 0.6
set track_width 0.3
set riser_pitch 0.8
set riser_width 0.3
set column_gap 1.0
set well_gap 2.0
set cut 0.2
set tap_height 0.36
set finger_max $driver_table::rule(finger)
set channel_tracks {nsd 6 gate 7 psd 6}
set mim_island 1.0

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

# finger pitch of the kit's MOS generator at this length
proc pitch {length} {
    return [expr {$length + 0.38}]
}

proc device_length {device} {
    return [expr {[dict get $device ng] * [pitch [dict get $device l]] + 0.3}]
}

# Device cells

# generate one MOS cell per size and reuse it
# The generator's own vias on the strips reach within 0.15 um of the gate
# strap's metal2 on narrow fingers (M2.b), so each strip gets one via1 in its
# middle from draw_columns instead.
proc mos_cell {kind width length fingers} {
    global mos_cells
    set key "$kind/$width/$length/$fingers"
    if {[info exists mos_cells($key)]} {
        return $mos_cells($key)
    }
    set finger [format %.2f [expr {double($width) / $fingers}]]
    set parameters [dict merge [sg13g2::sg13_hv_${kind}mos_defaults] [list \
        w $finger l $length nf $fingers conn_gates 1 guard 0 topc 1 botc 0 \
        viasrc 0 viadrn 0]]
    box 0 0 0 0
    magic::gencell sg13g2::sg13_hv_${kind}mos generated {*}$parameters
    set name [instance list celldef generated]
    select cell generated
    delete
    set mos_cells($key) $name
    return $name
}

proc mim_cell {side} {
    global mim_cells
    if {[info exists mim_cells($side)]} {
        return $mim_cells($side)
    }
    set parameters [dict merge [sg13g2::cap_cmim_defaults] [list w $side l $side]]
    box 0 0 0 0
    magic::gencell sg13g2::cap_cmim generated {*}$parameters
    set name [instance list celldef generated]
    select cell generated
    delete
    set mim_cells($side) $name
    return $name
}

proc rppd_cell {width length} {
    set parameters [dict merge [sg13g2::rppd_defaults] [list w $width l $length bar 0 guard 0]]
    box 0 0 0 0
    magic::gencell sg13g2::rppd generated {*}$parameters
    set name [instance list celldef generated]
    select cell generated
    delete
    return $name
}

# Slice rows

# y of every row and channel in a slice, from its bottom
proc slice_rows {} {
    global track_pitch tap_height finger_max channel_tracks
    set rows [dict create]
    dict set rows resistor 0.9
    dict set rows ptap [list 2.0 [expr {2.0 + $tap_height}]]
    set y 3.1
    dict set rows nsd $y
    set y [expr {$y + ([dict get $channel_tracks nsd] - 1) * $track_pitch + 0.7}]
    dict set rows ndiff_top [expr {$y + $finger_max}]
    dict set rows nstrap [expr {$y + $finger_max + 0.22}]
    set y [expr {$y + $finger_max + 0.22 + 0.7}]
    dict set rows gate $y
    set y [expr {$y + ([dict get $channel_tracks gate] - 1) * $track_pitch + 0.7}]
    dict set rows pstrap $y
    dict set rows pdiff_bottom [expr {$y + 0.22}]
    set y [expr {$y + 0.22 + $finger_max + 0.7}]
    dict set rows psd $y
    set y [expr {$y + ([dict get $channel_tracks psd] - 1) * $track_pitch + 0.7}]
    dict set rows ntap [list $y [expr {$y + $tap_height}]]
    dict set rows well_top [expr {$y + $tap_height + 0.75}]
    dict set rows height [expr {$y + $tap_height + 1.45}]
    return $rows
}

proc track_y {channel index} {
    global rows track_pitch
    set base [dict get $rows $channel]
    if {$channel eq "nsd"} {
        return [expr {$base + $index * $track_pitch}]
    }
    return [expr {$base + $index * $track_pitch}]
}

# Columns

# Place the columns of one slice part from x, each an NMOS below and a PMOS
# above or either alone. The PMOS of a pair shifts by up to half a finger so
# that one gate finger of each lies on one x, where a single stub joins both
# straps to their track. Returns the right edge and records every terminal as
# net -> {channel x}.
proc place_columns {columns x} {
    global column_gap rows terminals stubs wells placed
    foreach column $columns {
        lassign $column nmos pmos well
        set shift 0.0
        set width 0.0
        set aligned ""
        if {$nmos ne "" && $pmos ne ""} {
            if {[dict get $nmos gate] ne [dict get $pmos gate]} {
                error "traga_driver: a column's devices need one gate net"
            }
            set gate_n [nearest [gate_fingers $nmos 0.0] 0.0]
            set shift [expr {$gate_n - [nearest [gate_fingers $pmos 0.0] $gate_n]}]
            set aligned $gate_n
        }
        foreach device [list $nmos $pmos] offset [list 0.0 $shift] {
            if {$device ne ""} {
                set width [expr {max($width, [device_length $device] + 2.0 * abs($offset))}]
            }
        }
        set center [expr {$x + $width / 2.0}]
        set gate_net ""
        set points {}
        foreach device [list $nmos $pmos] kind {n p} offset [list 0.0 $shift] {
            if {$device eq ""} {
                continue
            }
            set own [expr {$center + $offset}]
            lappend placed [list $device $kind $own]
            set gate_net [dict get $device gate]
            set fingers [dict get $device ng]
            set step [pitch [dict get $device l]]
            for {set i 0} {$i <= $fingers} {incr i} {
                set net [dict get $device [expr {$i % 2 == 0 ? "source" : "drain"}]]
                dict lappend terminals $net [list ${kind}sd [expr {$own + ($i - $fingers / 2.0) * $step}]]
            }
            set point [expr {$aligned eq "" ? [nearest [gate_fingers $device $own] $center] : $center + $aligned}]
            lappend stubs [list $gate_net $point $kind]
            lappend points $point
            if {$kind eq "p"} {
                dict lappend wells $well [expr {$own - [device_length $device] / 2.0}] [expr {$own + [device_length $device] / 2.0}]
            }
        }
        if {[llength $points] == 2 && abs([lindex $points 0] - [lindex $points 1]) > 0.01} {
            error "traga_driver: the gate stubs of a column miss each other"
        }
        dict lappend terminals $gate_net [list gate [lindex $points 0]]
        set x [expr {$x + $width + $column_gap}]
    }
    return [expr {$x - $column_gap}]
}

proc nearest {values target} {
    set best [lindex $values 0]
    foreach value $values {
        if {abs($value - $target) < abs($best - $target)} {
            set best $value
        }
    }
    return $best
}

# gate finger centres of a device centred on x
proc gate_fingers {device center} {
    set fingers [dict get $device ng]
    set step [pitch [dict get $device l]]
    set result {}
    for {set i 0} {$i < $fingers} {incr i} {
        lappend result [expr {$center + ($i + 0.5 - $fingers / 2.0) * $step}]
    }
    return $result
}

# Gate stubs leave a strap over a gate contact, where its metal2 is widest,
# since a stub beside a contact leaves a notch under 0.21 um (M2.b).

# draw the placed devices, their source and drain stubs and gate stubs
proc draw_columns {} {
    global rows placed stubs tracks
    foreach item $placed {
        lassign $item device kind center
        set width [dict get $device w]
        set fingers [dict get $device ng]
        set finger [expr {double($width) / $fingers}]
        set step [pitch [dict get $device l]]
        set name [mos_cell $kind $width [dict get $device l] $fingers]
        if {$kind eq "n"} {
            set top [dict get $rows ndiff_top]
            set middle [expr {$top - $finger / 2.0}]
            set origin_y [expr {$middle + 0.095}]
            box [snap $center] [snap $origin_y] [snap $center] [snap $origin_y]
            getcell $name child 0 0 parent [snap $center] [snap $origin_y]
        } else {
            set bottom [dict get $rows pdiff_bottom]
            set middle [expr {$bottom + $finger / 2.0}]
            set origin_y [expr {$middle - 0.095}]
            box [snap $center] [snap $origin_y] [snap $center] [snap $origin_y]
            getcell $name v child 0 0 parent [snap $center] [snap $origin_y]
        }
        for {set i 0} {$i <= $fingers} {incr i} {
            set net [dict get $device [expr {$i % 2 == 0 ? "source" : "drain"}]]
            set x [expr {$center + ($i - $fingers / 2.0) * $step}]
            set y [dict get $tracks $net ${kind}sd]
            if {$kind eq "n"} {
                rect m2 [expr {$x - 0.1}] [expr {$y - 0.15}] [expr {$x + 0.1}] [expr {$middle + 0.15}]
            } else {
                rect m2 [expr {$x - 0.1}] [expr {$middle - 0.15}] [expr {$x + 0.1}] [expr {$y + 0.15}]
            }
            via via1 $x $middle
            via via2 $x $y
        }
    }
    foreach stub $stubs {
        lassign $stub net x kind
        set y [dict get $tracks $net gate]
        if {$kind eq "n"} {
            rect m2 [expr {$x - 0.1}] [dict get $rows nstrap] [expr {$x + 0.1}] [expr {$y + 0.15}]
        } else {
            rect m2 [expr {$x - 0.1}] [expr {$y - 0.15}] [expr {$x + 0.1}] [dict get $rows pstrap]
        }
        via via2 $x $y
    }
}

# Tracks and risers

# Give every net a track in each channel that it reaches, packing nets whose
# extents do not overlap onto one track. Reserved nets take fixed tracks.
# Returns net -> channel -> y and records the extent of every track.
proc assign_tracks {reserved {limits {}}} {
    global terminals risers channel_tracks extents
    set result [dict create]
    foreach channel {nsd gate psd} {
        set wanted {}
        dict for {net list} $terminals {
            set xs {}
            foreach terminal $list {
                lassign $terminal where x
                if {$where eq $channel} {
                    lappend xs $x
                }
            }
            if {[llength $xs] == 0} {
                continue
            }
            if {[dict exists $risers $net]} {
                lappend xs [dict get $risers $net]
            }
            if {[dict exists $limits $net]} {
                lappend xs {*}[dict get $limits $net]
            }
            lappend wanted [list $net [expr {[tcl::mathfunc::min {*}$xs] - 0.3}] [expr {[tcl::mathfunc::max {*}$xs] + 0.3}]]
        }
        set used {}
        foreach item [lsort -real -index 1 $wanted] {
            lassign $item net low high
            if {[dict exists $reserved $channel $net]} {
                set index [dict get $reserved $channel $net]
            } else {
                set index [llength [dict keys [dict get $reserved $channel]]]
                while {1} {
                    set free 1
                    foreach taken $used {
                        lassign $taken other other_low other_high
                        if {$other == $index && $low < $other_high + 0.6 && $high > $other_low - 0.6} {
                            set free 0
                            break
                        }
                    }
                    if {$free} {
                        break
                    }
                    incr index
                }
            }
            if {$index >= [dict get $channel_tracks $channel]} {
                error "traga_driver: channel $channel needs more than [dict get $channel_tracks $channel] tracks"
            }
            lappend used [list $index $low $high]
            set y [track_y $channel $index]
            dict set result $net $channel $y
            lappend extents [list $net $y $low $high]
        }
    }
    return $result
}

# nets that need a riser: more than one channel, or a forced place
proc riser_nets {forced} {
    global terminals
    set result {}
    dict for {net list} $terminals {
        set channels [lsort -unique [lmap terminal $list {lindex $terminal 0}]]
        if {[llength $channels] > 1 && ![dict exists $forced $net]} {
            set xs [lmap terminal $list {lindex $terminal 1}]
            set xs [lsort -real $xs]
            lappend result $net [lindex $xs [expr {[llength $xs] / 2}]]
        }
    }
    return $result
}

# choose a free riser x nearest each net's median terminal
proc place_risers {forced low high} {
    global risers riser_pitch
    set risers $forced
    foreach {net target} [riser_nets $forced] {
        set best ""
        for {set x $low} {$x <= $high} {set x [expr {$x + 0.05}]} {
            set free 1
            dict for {other taken} $risers {
                if {abs($taken - $x) < $riser_pitch} {
                    set free 0
                    break
                }
            }
            if {$free && ($best eq "" || abs($x - $target) < abs($best - $target))} {
                set best $x
            }
        }
        if {$best eq ""} {
            error "traga_driver: no room for the riser of $net"
        }
        dict set risers $net [snap $best]
    }
}

# draw the tracks, and each riser from its lowest to its highest point
proc draw_wiring {spans} {
    global extents risers tracks track_width riser_width
    foreach extent $extents {
        lassign $extent net y low high
        rect m3 $low [expr {$y - $track_width / 2.0}] $high [expr {$y + $track_width / 2.0}]
    }
    dict for {net x} $risers {
        set ys {}
        if {[dict exists $tracks $net]} {
            dict for {channel y} [dict get $tracks $net] {
                lappend ys $y
                via via3 $x $y
            }
        }
        if {[dict exists $spans $net]} {
            lappend ys {*}[dict get $spans $net]
        }
        if {[llength $ys] == 0} {
            continue
        }
        rect m4 [expr {$x - $riser_width / 2.0}] [expr {[tcl::mathfunc::min {*}$ys] - 0.25}] \
            [expr {$x + $riser_width / 2.0}] [expr {[tcl::mathfunc::max {*}$ys] + 0.25}]
    }
}

# stack from metal1 to a metal4 riser, or from metal2 where a generated
# cell brings its own via1
proc stack {x y {from m1}} {
    if {$from eq "m1"} {
        rect m1 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
        via via1 $x $y
    }
    rect m2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect m3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    via via2 $x $y
    via via3 $x $y
}

# Wells and ties

proc ptap {x1 x2} {
    global rows
    lassign [dict get $rows ptap] y1 y2
    box [snap $x1] [snap $y1] [snap $x2] [snap $y2]
    sg13g2::hvsubconn_draw
}

# n+ well tie along the top of a well
proc ntap {x1 x2} {
    global rows
    lassign [dict get $rows ntap] y1 y2
    box [snap $x1] [snap $y1] [snap $x2] [snap $y2]
    paint hvnsc
    box [snap [expr {$x1 - 0.07}]] [snap [expr {$y1 - 0.07}]] [snap [expr {$x2 + 0.07}]] [snap [expr {$y2 + 0.07}]]
    paint hvnsd
    box [snap [expr {$x1 - 0.05}]] [snap $y1] [snap [expr {$x2 + 0.05}]] [snap $y2]
    paint m1
}

proc well {x1 x2} {
    global rows
    rect nwell [expr {$x1 - 0.62}] [expr {[dict get $rows pdiff_bottom] - 0.62}] [expr {$x2 + 0.62}] [dict get $rows well_top]
}

# MIM with its bottom plate on a power riser and its top plate taken over
# TopMetal1 to a metal5 island on the riser of its own net
proc mim {side x y} {
    global mim_island
    set name [mim_cell $side]
    box [snap $x] [snap $y] [snap $x] [snap $y]
    getcell $name child 0 0 parent [snap $x] [snap $y]
    set island [expr {$x + $side / 2.0 + 0.6 + $mim_island / 2.0 + 0.4}]
    rect m6 [expr {$x - $side / 2.0 + 0.2}] [expr {$y - 0.82}] [expr {$island + 0.82}] [expr {$y + 0.82}]
    rect m5 [expr {$island - $mim_island / 2.0}] [expr {$y - $mim_island / 2.0}] [expr {$island + $mim_island / 2.0}] [expr {$y + $mim_island / 2.0}]
    rect via5 [expr {$island - 0.31}] [expr {$y - 0.31}] [expr {$island + 0.31}] [expr {$y + 0.31}]
    via via4 $island $y
    return $island
}

# the x of a MIM's island for a MIM centred on x
proc island_x {side x} {
    global mim_island
    return [expr {$x + $side / 2.0 + 0.6 + $mim_island / 2.0 + 0.4}]
}

# bottom plate to its riser
proc plate_vias {x y} {
    foreach dy {-0.6 0.0 0.6} {
        via via4 $x [expr {$y + $dy}]
    }
}

# Shifter

# Columns left to right: the input inverter in its own vdig well, then the
# latch, the select inverter, the delay and the output gates.
proc shifter_columns {devices} {
    foreach device $devices {
        set by([dict get $device name]) $device
    }
    set columns {}
    lappend columns [list $by(xmni) $by(xmpi) vdig]
    foreach pair {{xmn1 ""} {xmn2 ""} {xmk1 xmp1} {xmk2 xmp2} {xnselect xpselect} {xnlate xplate}
                  {xndonea xpdonea} {xndoneb xpdoneb} {xndrive xpdrive} {xnholda xpholda} {xnholdb xpholdb}} {
        lassign $pair nmos pmos
        lappend columns [list [expr {$nmos eq "" ? "" : $by($nmos)}] [expr {$pmos eq "" ? "" : $by($pmos)}] vdd]
    }
    return $columns
}

# Draw one shifter cell. The left edge holds the power risers and both MIMs
# sit over the latch, with the delay resistor along the bottom.
proc draw_shifter {state cell} {
    global rows terminals stubs wells placed extents risers tracks well_gap
    set devices [driver_table::shifter $state]
    foreach device $devices {
        set by([dict get $device name]) $device
    }
    cellname create $cell
    load $cell
    set terminals [dict create]
    set stubs {}
    set wells [dict create]
    set placed {}
    set extents {}

    # place the columns, the vdig well apart from the vdd well
    set columns [shifter_columns $devices]
    set x [place_columns [lrange $columns 0 0] 1.0]
    set right [place_columns [lrange $columns 1 end] [expr {$x + $well_gap + 1.24}]]
    set width [expr {$right + 1.0}]

    # MIMs over the latch and their risers
    set tied [dict get $by(xcpower) top]
    set power_side [dict get $by(xcpower) side]
    set late_side [dict get $by(xclate) side]
    set mid [expr {[dict get $rows height] / 2.0}]
    set late_x [expr {[lindex [dict get $wells vdd] 0] + $late_side / 2.0 + 0.3}]
    set power_x [expr {[island_x $late_side $late_x] + 0.82 + 1.7 + $power_side / 2.0 - 0.2}]
    set forced [dict create vss [expr {$late_x - 1.0}] vdd [expr {$power_x - 1.0}] \
        vdig [expr {([lindex [dict get $wells vdig] 0] + [lindex [dict get $wells vdig] 1]) / 2.0}] \
        late [island_x $late_side $late_x] $tied [island_x $power_side $power_x]]

    # resistor along the bottom from the late riser
    set resistor $by(xrlate)
    set ends [expr {[dict get $resistor l] / 2.0 + 0.28}]
    set resistor_x [expr {[dict get $forced late] + $ends}]
    dict set forced late_top [expr {$resistor_x + $ends}]
    dict lappend terminals late_top [list resistor [dict get $forced late_top]]
    dict lappend terminals late [list resistor [dict get $forced late]]
    dict lappend terminals outh [list gate $width]

    place_risers $forced 0.5 [expr {$width - 0.5}]
    set reserved [dict create nsd {} gate {outhb 0 outh 1} psd {}]
    set tracks [assign_tracks $reserved [dict create outhb [list $width] outh [list $width] in [list 0.3]]]

    # devices, wiring and power
    draw_columns
    set y_res [dict get $rows resistor]
    set name [rppd_cell [dict get $resistor w] [dict get $resistor l]]
    box [snap $resistor_x] [snap $y_res] [snap $resistor_x] [snap $y_res]
    getcell $name 90 child 0 0 parent [snap $resistor_x] [snap $y_res]
    foreach net {late late_top} {
        stack [dict get $risers $net] $y_res m2
    }
    set ptap_y [expr {[lindex [dict get $rows ptap] 0] + 0.18}]
    set ntap_y [expr {[lindex [dict get $rows ntap] 0] + 0.18}]
    set spans [dict create vss [list 0.0 [dict get $rows height]] vdd [list 0.0 [dict get $rows height]] \
        vdig [list 0.0 [dict get $rows height]] late [list $y_res $mid] late_top [list $y_res] $tied [list $mid]]
    draw_wiring $spans
    ptap 0.3 [expr {$width - 0.3}]
    stack [dict get $risers vss] $ptap_y
    dict for {net span} $wells {
        set low [tcl::mathfunc::min {*}$span]
        set high [tcl::mathfunc::max {*}$span]
        well $low $high
        ntap [expr {$low + 0.2}] [expr {$high - 0.2}]
        stack [dict get $risers $net] $ntap_y
    }

    # a point on every inner net, for its label in the top cell
    set points {}
    foreach extent $extents {
        lassign $extent net y low high
        if {$net ni {in outh outhb vdd vss vdig} && ![info exists labelled($net)]} {
            set labelled($net) 1
            lappend points [list $net [expr {($low + $high) / 2.0}] $y]
        }
    }

    # MIMs
    mim $late_side $late_x $mid
    plate_vias [dict get $risers vss] $mid
    mim $power_side $power_x $mid
    plate_vias [dict get $risers vdd] $mid
    return [list $width $tracks $risers $points]
}

# Switches

# draw the cascode-gate switches and decap of cell k right of its shifter
proc draw_switch {k x0 base} {
    global rows terminals stubs wells placed extents risers tracks well_gap right_edge
    set switch [driver_table::switch $k]
    set terminals [dict create]
    set stubs {}
    set wells [dict create]
    set placed {}
    set extents {}
    set nmos [dict merge [dict get $switch n] [dict create name xmcn$k drain cg source vss gate outhb]]
    set pmos [dict merge [dict get $switch p] [dict create name xmcp$k drain cg source vcas gate outhb]]
    set side [dict get $switch side]
    set start [expr {$x0 + 1.0}]
    set right [place_columns [list [list $nmos $pmos vcas]] [expr {$start + 2.4}]]
    set mim_x [expr {$right + 1.0 + $side / 2.0}]
    set island [island_x $side $mim_x]
    set forced [dict create vss [expr {$mim_x - 0.4}] vcas [expr {$start + 1.2}] cg $island]
    dict lappend terminals cg [list gate $island]
    dict lappend terminals outh [list gate $x0]
    place_risers $forced $start [expr {$island + 1.0}]
    set reserved [dict create nsd {} gate {outhb 0 outh 1 cg 2} psd {}]
    set tracks [assign_tracks $reserved [dict create outhb [list $x0 $right_edge] outh [list $x0 $right_edge] cg [list $right_edge]]]
    draw_columns
    set height [dict get $rows height]
    set mid [expr {$base + $height / 2.0}]
    draw_wiring [dict create vss [list [expr {$base + 2.2}] [expr {$mid + 0.9}]] vcas [list $base [expr {$base + $height}]] cg [list $mid]]

    # ties, the vcas well and the decap
    set well_low [expr {min([lindex [dict get $wells vcas] 0], [dict get $risers vcas] - 0.4)}]
    set well_high [lindex [dict get $wells vcas] 1]
    # Join the tie stripe to the shifter's in metal1 only, since two stripes
    # of contacts that overlap put their cuts too close (Cnt.b).
    ptap [expr {$x0 + 0.4}] [expr {$island + 0.6}]
    lassign [dict get $rows ptap] tie_low tie_high
    rect m1 [expr {$x0 - 0.6}] $tie_low [expr {$x0 + 0.6}] $tie_high
    stack [dict get $risers vss] [expr {[lindex [dict get $rows ptap] 0] + 0.18}]
    well $well_low $well_high
    ntap [expr {$well_low + 0.2}] [expr {$well_high - 0.2}]
    stack [dict get $risers vcas] [expr {[lindex [dict get $rows ntap] 0] + 0.18}]
    mim $side $mim_x $mid
    plate_vias [dict get $risers vss] $mid
    return [list $tracks $risers $island]
}

# Drawing

set rows [slice_rows]
set height [dict get $rows height]
tech unlock *
drc off
catch {undo disable}

# both shifter cells
lassign [draw_shifter deselected traga_driver_shifter] shifter_width shifter_tracks shifter_risers points(deselected)
lassign [draw_shifter muted traga_driver_shifter_muted] muted_width muted_tracks muted_risers points(muted)
if {$muted_width != $shifter_width} {
    error "traga_driver: the two shifter cells differ in width"
}
foreach net {in outh outhb} {
    if {[dict get $muted_tracks $net gate] != [dict get $shifter_tracks $net gate]} {
        error "traga_driver: the two shifter cells put $net on different tracks"
    }
}
foreach net {vdd vdig vss} {
    if {[dict get $muted_risers $net] != [dict get $shifter_risers $net]} {
        error "traga_driver: the two shifter cells put the $net riser apart"
    }
}

# right edge: beyond the widest switch and its decap
set right_edge 0.0
foreach k [lsort -integer -decreasing [lrange {0 1 2 3 4 5 6 7 8 9 10 11 12 13 14} 0 end]] {
    set switch [driver_table::switch $k]
    set p [dict get $switch p]
    set length [expr {[dict get $p ng] * [pitch [dict get $p l]] + 0.3}]
    set edge [expr {$shifter_width + 3.4 + $length + 1.0 + [dict get $switch side] + 0.6 + $mim_island + 1.8}]
    set right_edge [expr {max($right_edge, $edge)}]
}

cellname create traga_driver
load traga_driver
set labels {}
set index 0
foreach {in outh outhb state} $driver_table::signals {
    set base [expr {$index * $height}]
    set cell [expr {$state eq "muted" ? "traga_driver_shifter_muted" : "traga_driver_shifter"}]
    box 0 [snap $base] 0 [snap $base]
    getcell $cell child 0 0 parent 0 [snap $base]
    set instance xshift[expr {$in eq "rng" ? "r" : ($in eq "mute" ? "m" : [string range $in 3 end])}]
    identify $instance

    # Name the inner nets in the top cell, as INSTANCE_NET, the flat names
    # under which the benches' probes of the schematic's INSTANCE.NET reach
    # an extraction.
    foreach point $points($state) {
        lassign $point net x y
        set y [expr {$base + $y}]
        rect m3 [expr {$x - 0.3}] [expr {$y - 0.15}] [expr {$x + 0.3}] [expr {$y + 0.15}]
        box [snap $x] [snap $y] [snap $x] [snap $y]
        label ${instance}_$net c m3
    }

    # switches of a select, or the outputs run out to the right edge
    if {[regexp {^sel([0-9]+)$} $in -> k]} {
        pushbox
        set saved_rows $rows
        dict for {key value} $rows {
            if {$key ni {height}} {
                dict set rows $key [lmap v $value {expr {$v + $base}}]
            }
        }
        lassign [draw_switch $k $shifter_width $base] switch_tracks switch_risers island
        set rows $saved_rows
        popbox
        lappend labels [list cg$k m3 [expr {$right_edge - 0.3}] [expr {[dict get $switch_tracks cg gate]}]]
        if {$k == 0} {
            lappend labels [list vcas m4 [dict get $switch_risers vcas] [expr {$base + $height / 2.0}]]
        }
    } else {
        foreach net {outhb outh} {
            set y [expr {$base + [dict get $shifter_tracks $net gate]}]
            rect m3 [expr {$shifter_width - 0.3}] [expr {$y - 0.15}] $right_edge [expr {$y + 0.15}]
        }
    }
    lappend labels [list $in m3 0.3 [expr {$base + [dict get $shifter_tracks in gate]}]]
    lappend labels [list $outh m3 [expr {$right_edge - 0.3}] [expr {$base + [dict get $shifter_tracks outh gate]}]]
    lappend labels [list $outhb m3 [expr {$right_edge - 0.3}] [expr {$base + [dict get $shifter_tracks outhb gate]}]]
    if {$index == 0} {
        foreach net {vdd vdig vss} {
            lappend labels [list $net m4 [dict get $shifter_risers $net] [expr {$base + $height / 2.0}]]
        }
    }
    incr index
}

# The place of the eighteenth shifter stays empty above the last one.
set top_edge [expr {$driver_table::places * $height}]

# ports in the schematic's order
set handle [open [file join $root ip traga_driver.sp] r]
set schematic [read $handle]
close $handle
regsub -all {\n\+} $schematic " " schematic
if {![regexp -line {^\.subckt traga_driver (.*)$} $schematic -> ports]} {
    error "traga_driver: no .subckt line in ip/traga_driver.sp"
}
set index 0
foreach port $ports {
    set found [lsearch -index 0 -inline $labels $port]
    if {$found eq ""} {
        error "traga_driver: port $port has no metal"
    }
    lassign $found net layer x y
    if {$layer eq "m3"} {
        rect m3 [expr {$x - 0.3}] [expr {$y - 0.15}] [expr {$x + 0.3}] [expr {$y + 0.15}]
    } else {
        rect $layer [expr {$x - 0.15}] [expr {$y - 0.5}] [expr {$x + 0.15}] [expr {$y + 0.5}]
    }
    box [snap $x] [snap $y] [snap $x] [snap $y]
    label $net c $layer
    select area label
    port make [incr index]
    select clear
}

# save under build/layout
file mkdir [file join $root build layout]
cd [file join $root build layout]
select top cell
puts "traga_driver: [llength [cellname list allcells]] cells, box [box values], slice height [format %.2f $height] um, top [format %.2f $top_edge] um"
writeall force
gds write traga_driver.gds
quit -noprompt
