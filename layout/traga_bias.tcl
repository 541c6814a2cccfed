# Traga bias layout

set root [file dirname [file dirname [file normalize [info script]]]]

# Rows and tracks (um)
set piece_gap 0.8
set row_left 4.0
set track_pitch 1.2
set track_width 0.6
set rail_width 2.0
set trunk_pitch 1.2
set tap_drop 1.0
set channel_top 3.0
set row_gap 2.0
set segment_max 30.0
set segment_pitch 2.0
set mim_gap 6.0
set rails {vdd vss}

# Rows from the top. A family shares its gate, source and finger width, and
# each of its drain strips (two fingers) goes to the member that the pattern
# names. A piece "name count" draws that many fingers of a device, so a
# device can be split around another, and "dummy" copies the finger of its
# neighbour with every terminal on the rail.
set plan {
    p {dummy {family {xp1 xp2} {0 1 1 0}} xpflatd xpbuf xpflat xpkick1 xpkick2 xpkick3 xpvcmflat dummy}
    p {dummy xpout {family {xpfull xphalf} {0 1 1 0 0 1 1 0 0 1 1 0 0 1 1 0 0 1 1 0 1 0 0 1 1 0 0 1 1 0 0 1 1 0 0 1 1 0 0 1}} dummy}
    p {dummy xpvcm xpvcas dummy}
    p {dummy xp1c xp2c xpbufc xpoutc xpfullc xphalfc xpvcasc xpvcmc xpinv_iref xpinv_dump dummy}
    n {dummy xn2c {xn2 2} xn1 {xn2 2} xn1s xnflat xncastrack xnrprot xnrcas xnvlev xnvcm xnvfol xdummy dummy}
    n {dummy {family {xnbuf xnbufo} {0 1}} xnvfsink xnsense xnkick xmute xmuteoff xninv_iref xninv_dump xnsteer_iref xnsteer_dump xndump dummy}
    n {dummy xnsink dummy}
    r {xrcore xrflat xrcasc xroutc xrvcm xrdivtop xrdivlow xrcastop xrcaslow xrcastrack}
    c {xcvbo xcvboc xcvcm}
    c {xcvprot xcvcas1 xcvcas2}
    c {xcvcas3 xcvcas4 xcvcas5}
    c {xcvcas6}
}

# Named nets that a bench may probe, labelled even where no port needs them
set probes {core_src core_drain vbn vbp vbpc vcn vbo vboc kick buffer_gate cas_tap cas_ref half_out steer_iref_gate steer_dump_gate flat_ref vcm_gate}

# round to the 5 nm grid
proc snap {value} {
    return [format %.3f [expr {round($value / 0.005) * 0.005}]]
}

proc rect {layer x1 y1 x2 y2} {
    box [snap [expr {min($x1, $x2)}]] [snap [expr {min($y1, $y2)}]] [snap [expr {max($x1, $x2)}]] [snap [expr {max($y1, $y2)}]]
    paint $layer
}

proc via {layer x y {size 0.2}} {
    set half [expr {$size / 2.0}]
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# Schematic

# read every device of the subcircuit: nodes, model and sizes
proc read_schematic {path} {
    set handle [open $path r]
    set text [read $handle]
    close $handle
    regsub -all {\n\+} $text " " text
    set devices [dict create]
    set inside 0
    foreach line [split $text \n] {
        set line [string trim [lindex [split $line \$] 0]]
        if {[regexp {^\.subckt\s+traga_bias\s} $line]} {
            set inside 1
            continue
        }
        if {[regexp {^\.ends} $line]} {
            set inside 0
        }
        if {!$inside || ![regexp {^x} $line]} {
            continue
        }
        set words [regexp -all -inline {\S+} $line]
        set nodes {}
        set sizes [dict create]
        set model ""
        foreach word [lrange $words 1 end] {
            if {[regexp {^(\w+)=(\S+)$} $word -> key value]} {
                dict set sizes $key [spice_number $value]
            } elseif {$model eq "" && [dict size $sizes] == 0} {
                lappend nodes $word
            }
        }
        set model [lindex $nodes end]
        set nodes [lrange $nodes 0 end-1]
        dict set devices [lindex $words 0] [dict create model $model nodes $nodes sizes $sizes]
    }
    if {[dict size $devices] == 0} {
        error "traga_bias: no devices in $path"
    }
    return $devices
}

# a SPICE number in um (lengths) or as written
proc spice_number {value} {
    if {[regexp {^([0-9.eE+-]+)u$} $value -> number]} {
        return $number
    }
    if {[regexp {^([0-9.eE+-]+)p$} $value -> number]} {
        return $number
    }
    return $value
}

proc device {name} {
    global devices
    if {![dict exists $devices $name]} {
        error "traga_bias: $name is not in the schematic"
    }
    return [dict get $devices $name]
}

# finger width rounded to 10 nm, as the kit's generators expect
proc finger_width {name} {
    set sizes [dict get [device $name] sizes]
    return [format %.2f [expr {double([dict get $sizes w]) / [dict get $sizes ng] + 1e-9}]]
}

# Devices

proc pitch {length} {
    return [expr {$length + 0.38}]
}

# generate one MOS cell per size, gate contacts below, and reuse it
# The gate strap is metal1 alone, so that the strip stubs can cross it in metal2.
proc mos_cell {model width length fingers} {
    global generated
    set key "$model/$width/$length/$fingers"
    if {[info exists generated($key)]} {
        return $generated($key)
    }
    set parameters [dict merge [sg13g2::${model}_defaults] [list \
        w $width l $length nf $fingers conn_gates 1 guard 0 topc 0 botc 1 viasrc 100 viadrn 100 viagate 0]]
    box 0 0 0 0
    magic::gencell sg13g2::$model generated {*}$parameters
    set name [instance list celldef generated]
    select cell generated
    delete
    set generated($key) $name
    return $name
}

proc resistor_cell {length} {
    global generated
    set key "rppd/$length"
    if {[info exists generated($key)]} {
        return $generated($key)
    }
    set parameters [dict merge [sg13g2::rppd_defaults] [list w 1 l $length bar 0 guard 0]]
    box 0 0 0 0
    magic::gencell sg13g2::rppd generated {*}$parameters
    set name [instance list celldef generated]
    select cell generated
    delete
    set generated($key) $name
    return $name
}

# The generator limits a cap_cmim to 30 um, below the 75 um that the rules allow.
proc mim_cell {width length} {
    global generated
    set key "cmim/$width/$length"
    if {[info exists generated($key)]} {
        return $generated($key)
    }
    set parameters [dict merge [sg13g2::cap_cmim_defaults] [list w $width l $length lmax 75.0 wmax 75.0]]
    box 0 0 0 0
    magic::gencell sg13g2::cap_cmim generated {*}$parameters
    set name [instance list celldef generated]
    select cell generated
    delete
    set generated($key) $name
    return $name
}

proc place {name x y} {
    box [snap $x] [snap $y] [snap $x] [snap $y]
    getcell $name child 0 0 parent [snap $x] [snap $y]
}

# Pieces

# Expand a row's plan into MOS pieces: model, finger width, length, strip
# nets (one more than the fingers) and gate net. Sources sit on the even strips.
proc mos_pieces {kind items} {
    global used_fingers
    set rail [expr {$kind eq "p" ? "vdd" : "vss"}]
    set pieces {}
    foreach item $items {
        set type [lindex $item 0]
        if {$type eq "dummy"} {
            lappend pieces dummy
            continue
        }
        if {$type eq "family"} {
            lassign $item - members pattern
            set first [device [lindex $members 0]]
            lassign [dict get $first nodes] - gate source
            set strips [list $source]
            foreach index $pattern {
                set member [lindex $members $index]
                lassign [dict get [device $member] nodes] drain member_gate member_source
                if {$member_gate ne $gate || $member_source ne $source || [finger_width $member] ne [finger_width [lindex $members 0]]} {
                    error "traga_bias: $member does not share the gate, source and finger of its family"
                }
                lappend strips $drain $source
                incr used_fingers($member) 2
            }
            lappend pieces [list [dict get $first model] [finger_width [lindex $members 0]] \
                [dict get [dict get $first sizes] l] $strips $gate]
            continue
        }
        lassign $item name count
        set info [device $name]
        if {[dict get $info model] ne [expr {$kind eq "p" ? "sg13_hv_pmos" : "sg13_hv_nmos"}]} {
            error "traga_bias: $name does not belong on a row of kind $kind"
        }
        if {$count eq ""} {
            set count [dict get [dict get $info sizes] ng]
        }
        lassign [dict get $info nodes] drain gate source
        set strips {}
        for {set i 0} {$i <= $count} {incr i} {
            lappend strips [expr {$i % 2 == 0 ? $source : $drain}]
        }
        incr used_fingers($name) $count
        lappend pieces [list [dict get $info model] [finger_width $name] [dict get [dict get $info sizes] l] $strips $gate]
    }

    # dummies copy the finger of their neighbour
    for {set i 0} {$i < [llength $pieces]} {incr i} {
        if {[lindex $pieces $i] ne "dummy"} {
            continue
        }
        set neighbour [lindex $pieces [expr {$i == 0 ? 1 : $i - 1}]]
        lassign $neighbour model width length
        lset pieces $i [list $model $width $length [lrepeat 3 $rail] $rail]
    }
    return $pieces
}

# Draw one MOS row with its diffusion bottom at y; return its terminals
# as {net x y} where a metal2 stub can start downwards.
proc draw_mos_row {kind pieces y} {
    global piece_gap row_left tap_drop
    set rail [expr {$kind eq "p" ? "vdd" : "vss"}]
    set terminals {}
    set x $row_left
    set tallest 0.0
    foreach piece $pieces {
        lassign $piece model width length strips gate
        set fingers [expr {[llength $strips] - 1}]
        set step [pitch $length]
        set span [expr {$fingers * $step}]
        set center [expr {$x + 0.15 + $span / 2.0}]
        place [mos_cell $model $width $length $fingers] $center [expr {$y + $width / 2.0 - 0.095}]

        # strips down from the diffusion
        set index 0
        foreach net $strips {
            set strip_x [expr {$center - $span / 2.0 + $index * $step}]
            lappend terminals [list $net $strip_x [expr {$y + min(0.15, $width / 2.0)}]]

            # widen the metal1 of a narrow strip to its minimum area (M1.d)
            if {$width < 0.6} {
                rect m1 [expr {$strip_x - 0.3}] [expr {$y + 0.07}] [expr {$strip_x + 0.3}] [expr {$y + $width - 0.07}]
            }
            incr index
        }

        # gate through a pad below the strap of the first finger
        set gate_x [expr {$center - $span / 2.0 + $step / 2.0}]
        set via_y [expr {$y - 0.37}]
        rect m1 [expr {$gate_x - 0.15}] [expr {$via_y - 0.15}] [expr {$gate_x + 0.15}] [expr {$y - 0.115}]
        via via1 $gate_x $via_y
        lappend terminals [list $gate $gate_x [expr {$via_y + 0.15}]]

        set tallest [expr {max($tallest, $width)}]
        set x [expr {$center + $span / 2.0 + 0.15 + $piece_gap}]
    }
    set right [expr {$x - $piece_gap}]

    # rail tap along the row, joined at its left end
    set tap_low [expr {$y - $tap_drop - 0.3}]
    set tap_high [expr {$y - $tap_drop}]
    set tap_x [expr {$row_left - 1.5}]
    box [snap [expr {$row_left - 2.0}]] [snap $tap_low] [snap $right] [snap $tap_high]
    if {$kind eq "p"} {
        paint hvnsc
        box grow c 0.07
        paint hvnsd
        rect m1 [expr {$row_left - 2.0}] $tap_low $right $tap_high
        rect nwell [expr {$row_left - 2.8}] [expr {$tap_low - 0.7}] [expr {$right + 1.0}] [expr {$y + $tallest + 1.0}]
    } else {
        sg13g2::hvsubconn_draw
    }
    via via1 $tap_x [expr {($tap_low + $tap_high) / 2.0}]
    lappend terminals [list $rail $tap_x [expr {($tap_low + $tap_high) / 2.0 + 0.15}]]
    return [list $terminals [expr {$y + $tallest + 1.0}] [expr {$tap_low - 0.7}] $right]
}

# split a resistor into an even count of equal segments on the grid
proc segments {length} {
    global segment_max
    set count [expr {2 * int(ceil($length / (2.0 * $segment_max)))}]
    while {abs(round($length * 200.0 / $count) - $length * 200.0 / $count) > 1e-6} {
        incr count 2
        if {$count > 200} {
            error "traga_bias: no even split of $length um on the grid"
        }
    }
    return [list $count [expr {double($length) / $count}]]
}

# Draw the resistors as upright segments of one width with their bottoms at
# y, one dummy strip at each end. Each resistor has an even count of
# segments, so both its ends are at the bottom.
proc draw_resistor_row {names y} {
    global row_left segment_pitch
    set terminals {}
    set x [expr {$row_left + 1.0}]
    set tallest 0.0
    set strips [list {dummy 2 20.0}]
    foreach name $names {
        set info [device $name]
        if {[dict get [dict get $info sizes] w] != 1} {
            error "traga_bias: $name is not 1 um wide"
        }
        lassign [segments [dict get [dict get $info sizes] l]] count length
        lappend strips [list $name $count $length]
    }
    lappend strips {dummy 2 20.0}
    set start $x
    foreach strip $strips {
        lassign $strip name count length
        if {$name eq "dummy"} {
            set ends {vss vss}
        } else {
            set ends [lrange [dict get [device $name] nodes] 0 1]
        }
        set cell [resistor_cell [format %.3f $length]]
        set first $x
        for {set i 0} {$i < $count} {incr i} {
            place $cell $x [expr {$y + $length / 2.0}]

            # join the tops of each pair and the bottoms between pairs
            if {$i % 2 == 1} {
                set pad [expr {$y + $length + 0.24}]
                rect m2 [expr {$x - $segment_pitch - 0.43}] [expr {$pad - 0.185}] [expr {$x + 0.43}] [expr {$pad + 0.185}]
            } elseif {$i > 0} {
                set pad [expr {$y - 0.24}]
                rect m2 [expr {$x - $segment_pitch - 0.43}] [expr {$pad - 0.185}] [expr {$x + 0.43}] [expr {$pad + 0.185}]
            }
            set x [expr {$x + $segment_pitch}]
        }
        lappend terminals [list [lindex $ends 0] $first [expr {$y - 0.24}]]
        lappend terminals [list [lindex $ends 1] [expr {$x - $segment_pitch}] [expr {$y - 0.24}]]
        set tallest [expr {max($tallest, $length)}]
        set x [expr {$x + 1.0}]
    }

    # EXTBlock 0.18 um around every poly body and head
    global root
    set block_path [file join $root build layout traga_bias_extblock.gds]
    file mkdir [file dirname $block_path]
    write_extblock $block_path traga_bias_extblock [expr {$start - 0.7}] [expr {$y - 0.7}] \
        [expr {$x - 1.0 - $segment_pitch + 0.7}] [expr {$y + $tallest + 0.7}]
    gds readonly true
    gds read $block_path
    load traga_bias
    place traga_bias_extblock 0 0
    return [list $terminals [expr {$y + $tallest + 1.0}] [expr {$y - 1.0}] $x]
}

# Draw MIMs side by side with their plates' bottom edges at y. The top plate
# leaves through TopMetal1 and a pad on Metal5, the bottom plate through a
# Metal5 tab, both to Metal4 stubs; returns those as terminals.
proc draw_mim_row {names y} {
    global row_left mim_gap
    set terminals {}
    set x [expr {$row_left + 2.0}]
    set tallest 0.0
    foreach name $names {
        set info [device $name]
        lassign [dict get $info nodes] top bottom
        set width [dict get [dict get $info sizes] w]
        set length [dict get [dict get $info sizes] l]
        set center_x [expr {$x + $width / 2.0 + 0.6}]
        set center_y [expr {$y + $length / 2.0 + 0.6}]
        place [mim_cell $width $length] $center_x $center_y

        # top plate out through TopMetal1 to a Metal5 pad below the plate
        # Stacked vias of different layers would replace each other in Magic,
        # so TopVia1 and Via4 sit apart on the pad.
        set pad_y [expr {$y - 6.0}]
        set top_x [expr {$center_x - $width / 4.0}]
        rect m6 [expr {$top_x - 1.5}] [expr {$y - 4.3}] [expr {$top_x + 1.5}] [expr {$center_y - $length / 4.0}]
        rect m5 [expr {$top_x - 1.5}] [expr {$pad_y - 1.0}] [expr {$top_x + 1.5}] [expr {$y - 1.5}]
        via via5 $top_x [expr {$y - 3.0}] 1.6
        rect m4 [expr {$top_x - 1.0}] [expr {$pad_y - 1.0}] [expr {$top_x + 1.0}] [expr {$pad_y + 1.0}]
        via via4 $top_x $pad_y 1.0
        lappend terminals [list $top $top_x $pad_y]

        # bottom plate on a tab of its own Metal5
        set bottom_x [expr {$center_x + $width / 4.0}]
        rect m5 [expr {$bottom_x - 1.5}] [expr {$pad_y - 1.0}] [expr {$bottom_x + 1.5}] [expr {$y + 1.0}]
        rect m4 [expr {$bottom_x - 1.0}] [expr {$pad_y - 1.0}] [expr {$bottom_x + 1.0}] [expr {$pad_y + 1.0}]
        via via4 $bottom_x $pad_y 1.0
        lappend terminals [list $bottom $bottom_x $pad_y]

        set tallest [expr {max($tallest, $length + 1.2)}]
        set x [expr {$x + $width + 1.2 + $mim_gap}]
    }
    return [list $terminals [expr {$y + $tallest + 1.0}] [expr {$pad_y - 1.0}] $x]
}

# Wiring

proc net_width {net} {
    global rails rail_width track_width
    return [expr {$net in $rails ? $rail_width : $track_width}]
}

# Put one metal3 track per net under a row, reach each terminal with a
# stub (metal2 from devices, metal4 from MIM pads) and return the tracks as
# {net y low high} and the y below the channel.
proc draw_channel {terminals top stub_layer} {
    global track_pitch
    set nets {}
    foreach terminal $terminals {
        set net [lindex $terminal 0]
        if {$net ni $nets} {
            lappend nets $net
        }
    }
    set tracks {}
    set y $top
    foreach net $nets {
        set half [expr {[net_width $net] / 2.0}]
        set y [expr {$y - $half}]
        set xs {}
        foreach terminal $terminals {
            lassign $terminal name x start
            if {$name ne $net} {
                continue
            }
            lappend xs $x
            if {$stub_layer eq "m2"} {
                rect m2 [expr {$x - 0.1}] [expr {$y - 0.15}] [expr {$x + 0.1}] $start
                via via2 $x $y
            } else {
                rect m4 [expr {$x - 0.5}] [expr {$y - 0.3}] [expr {$x + 0.5}] $start
                via via3 $x $y 0.6
            }
        }
        lappend tracks [list $net $y [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]]
        set y [expr {$y - $half - ($track_pitch - 0.6)}]
    }
    return [list $tracks $y]
}

# Resistor implant block

# one GDS record: type, data type and its payload
proc gds_record {type datatype payload} {
    return [binary format SccA* [expr {4 + [string length $payload]}] $type $datatype $payload]
}

proc gds_string {text} {
    if {[string length $text] % 2} {
        append text \0
    }
    return $text
}

# Write a GDS file holding one cell with one EXTBlock (111/0) rectangle.
# Magic writes rppd without that layer, and a cell read with 'gds readonly
# true' keeps its layers, so the rectangle is placed over the resistors from
# such a file. Units are 1 nm; the two reals are 1e-3 um and 1e-9 m.
proc write_extblock {path name x1 y1 x2 y2} {
    set points [lmap value [list $x1 $y1 $x2 $y1 $x2 $y2 $x1 $y2 $x1 $y1] {expr {round($value * 1000.0)}}]
    set date [binary format S12 {126 12 24 0 0 0 126 12 24 0 0 0}]
    set data [gds_record 0 2 [binary format S 600]]
    append data [gds_record 1 2 $date]
    append data [gds_record 2 6 [gds_string extblock]]
    append data [gds_record 3 5 [binary format H* 3E4189374BC6A7EF3944B82FA09B5A51]]
    append data [gds_record 5 2 $date]
    append data [gds_record 6 6 [gds_string $name]]
    append data [gds_record 8 0 ""]
    append data [gds_record 13 2 [binary format S 111]]
    append data [gds_record 14 2 [binary format S 0]]
    append data [gds_record 16 3 [binary format I* $points]]
    append data [gds_record 17 0 ""]
    append data [gds_record 7 0 ""]
    append data [gds_record 4 0 ""]
    set handle [open $path wb]
    puts -nonewline $handle $data
    close $handle
}

# Drawing

set devices [read_schematic [file join $root ip traga_bias.sp]]
array set used_fingers {}

cellname create traga_bias
load traga_bias
tech unlock *
drc off
catch {undo disable}

set tracks {}
set y 0.0
set right 0.0
foreach {kind items} $plan {
    switch -- $kind {
        p - n {
            set pieces [mos_pieces $kind $items]
            set base [expr {$y - 1.0 - [tcl::mathfunc::max {*}[lmap piece $pieces {lindex $piece 1}]]}]
            lassign [draw_mos_row $kind $pieces $base] terminals - bottom edge
            set stub m2
        }
        r {
            set base [expr {$y - 1.0 - $segment_max}]
            lassign [draw_resistor_row $items $base] terminals - bottom edge
            set stub m2
        }
        c {
            set tallest [tcl::mathfunc::max {*}[lmap name $items {dict get [dict get [device $name] sizes] l}]]
            set base [expr {$y - 2.0 - $tallest}]
            lassign [draw_mim_row $items $base] terminals - bottom edge
            set stub m4
        }
    }
    lassign [draw_channel $terminals [expr {$bottom - 1.0}] $stub] row_tracks y
    lappend tracks {*}$row_tracks
    set y [expr {$y - $row_gap}]
    set right [expr {max($right, $edge)}]
}
set bottom $y

# every finger of every MOS drawn exactly once
dict for {name info} $devices {
    if {![string match sg13_* [dict get $info model]]} {
        continue
    }
    set wanted [dict get [dict get $info sizes] ng]
    if {![info exists used_fingers($name)] || $used_fingers($name) != $wanted} {
        error "traga_bias: $name has [expr {[info exists used_fingers($name)] ? $used_fingers($name) : 0}] of $wanted fingers drawn"
    }
}

# trunks for every net on more than one track, left of the rows
set ports {vdd vss rngh rnghb muteh muteb iref vcas vprot vcm}
set counts [dict create]
foreach track $tracks {
    dict incr counts [lindex $track 0]
}
set trunks [dict create]
set x [expr {$row_left - 4.0}]
foreach net [lsort [dict keys $counts]] {
    if {[dict get $counts $net] < 2} {
        continue
    }
    set half [expr {[net_width $net] / 2.0}]
    set x [expr {$x - $half}]
    dict set trunks $net $x
    set x [expr {$x - $half - ($trunk_pitch - 0.6)}]
}
set left [expr {$x - 1.0}]

set labels {}
foreach track $tracks {
    lassign $track net y low high
    set half [expr {[net_width $net] / 2.0}]
    if {[dict exists $trunks $net]} {
        set low [dict get $trunks $net]
        via via3 $low $y [expr {2.0 * $half - 0.2}]
    } else {
        lappend labels [list $net m3 [expr {$high + 0.2}] $y]
    }
    rect m3 [expr {$low - $half}] [expr {$y - $half}] [expr {$high + 0.3}] [expr {$y + $half}]
}
dict for {net x} $trunks {
    set ys [lmap track [lsearch -all -inline -index 0 $tracks $net] {lindex $track 1}]
    set half [expr {[net_width $net] / 2.0}]
    rect m4 [expr {$x - $half}] [expr {[tcl::mathfunc::min {*}$ys] - $half}] [expr {$x + $half}] [expr {[tcl::mathfunc::max {*}$ys] + $half}]
    lappend labels [list $net m4 $x [expr {[tcl::mathfunc::max {*}$ys] + $half - 0.05}]]
}

# ports in the schematic's order, then the probed nets
set index 0
foreach port $ports {
    set found [lsearch -index 0 -inline $labels $port]
    if {$found eq ""} {
        error "traga_bias: port $port has no metal"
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
foreach net $probes {
    if {[lsearch -index 0 $labels $net] < 0} {
        error "traga_bias: probed net $net has no label"
    }
}

# save under build/layout
file mkdir [file join $root build layout]
cd [file join $root build layout]
select top cell
puts "traga_bias: [llength [cellname list allcells]] cells, box [box values]"
writeall force
gds write traga_bias.gds
quit -noprompt
