# Traga extraction: merge parallel fingers

# layout/extract.tcl sources this file after Magic has written one device per
# finger, and tests/merge_test.tcl runs it on small netlists of known answer.

# read one area (in um2, power 2) or length (in um, power 1) of a finger, in
# whatever SI prefix Magic chose for it
proc finger_number {line name power} {
    if {![regexp "\\s$name=(\[0-9.eE+-\]+)(\[fpnum\]?)(\\s|\$)" $line -> value prefix]} {
        error "extraction: no $name in '$line'"
    }
    set scale [dict get {f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 {} 1.0} $prefix]
    return [expr {$value * $scale / pow(1e-6, $power)}]
}

# read the MOS of a schematic subcircuit, flattened
# Returns one list {drain gate source bulk model finger_width length fingers}
# per device. Nets inside a lower subcircuit come back as INSTANCE/NET, which
# no extracted net matches, so those devices are found by size alone.
proc schematic_mos {text cell} {
    regsub -all {\n\+} $text " " text
    set definitions {}
    set stack {}
    foreach line [split $text \n] {
        set line [string trim [lindex [split $line \$] 0]]
        if {[regexp -nocase {^\.subckt\s+(\S+)\s*(.*)$} $line -> name ports]} {
            lappend stack $name
            dict set definitions $name [list [regexp -all -inline {\S+} $ports] {}]
            continue
        }
        if {[regexp -nocase {^\.ends} $line]} {
            set stack [lrange $stack 0 end-1]
            continue
        }
        if {[llength $stack] == 0 || ![regexp -nocase {^x} $line]} {
            continue
        }
        set name [lindex $stack end]
        lassign [dict get $definitions $name] ports lines
        dict set definitions $name [list $ports [concat $lines [list $line]]]
    }
    if {![dict exists $definitions $cell]} {
        error "$cell: no .subckt $cell in the schematic"
    }
    return [flatten_mos $definitions $cell {} "" 0]
}

proc flatten_mos {definitions cell map prefix depth} {
    if {$depth > 8} {
        error "$cell: subcircuits nested too deep"
    }
    lassign [dict get $definitions $cell] ports lines
    set devices {}
    foreach line $lines {
        set words [regexp -all -inline {\S+} $line]
        set nets {}
        set model ""
        set parameters {}
        foreach word [lrange $words 1 end] {
            if {[string first = $word] >= 0} {
                lappend parameters {*}[split $word =]
            } elseif {$model eq "" && [llength $parameters] == 0} {
                lappend nets $word
            }
        }
        set model [lindex $nets end]
        set nets [lrange $nets 0 end-1]
        set mapped {}
        foreach net $nets {
            if {[dict exists $map $net]} {
                lappend mapped [dict get $map $net]
            } elseif {$net in {vss vdd 0}} {
                lappend mapped $net
            } else {
                lappend mapped $prefix$net
            }
        }
        if {$model in {sg13_hv_nmos sg13_hv_pmos}} {
            if {[llength $mapped] != 4 || ![dict exists $parameters w] || ![dict exists $parameters l]} {
                error "$cell: unreadable MOS '$line'"
            }
            set fingers [expr {[dict exists $parameters ng] ? [dict get $parameters ng] : 1}]
            set width [finger_number " w=[dict get $parameters w]" w 1]
            set length [finger_number " l=[dict get $parameters l]" l 1]
            lappend devices [list {*}$mapped $model [expr {$width / $fingers}] $length $fingers]
        } elseif {[dict exists $definitions $model]} {
            set inner [lindex [dict get $definitions $model] 0]
            if {[llength $inner] != [llength $mapped]} {
                error "$cell: '$line' does not match the ports of $model"
            }
            set child {}
            foreach port $inner net $mapped {
                dict set child $port $net
            }
            lappend devices {*}[flatten_mos $definitions $model $child "$prefix[lindex $words 0]/" [expr {$depth + 1}]]
        }
    }
    return $devices
}

# same finger width, within the 10 nm grid that the generators round to
proc same_width {first second} {
    return [expr {abs($first - $second) <= 0.006 + 1e-3 * $second}]
}

# split a group of fingers into the schematic's devices
# Nets that match give the devices directly. A drawn block may label an inner
# net INSTANCE_NET, the flat name that signoff's probes look for, which
# matches the schematic's INSTANCE/NET. Otherwise every schematic device
# of the same model, length and finger width must have one finger count that
# divides the group. Fingers that match nothing, such as drawn dummies, stay
# one device, and so does a group that fits no schematic device, which is
# printed: LVS then judges the drawing.
proc schematic_split {schematic drain gate source bulk model width length count} {
    set by_nets {}
    set by_size {}
    foreach device $schematic {
        lassign [string map {/ _} $device] d g s b m w l n
        if {$m ne $model || abs($l - $length) > 1e-3 || ![same_width $w $width]} {
            continue
        }
        lappend by_size $n
        if {$g eq $gate && $b eq $bulk && ([list $d $s] eq [list $drain $source] || [list $s $d] eq [list $drain $source])} {
            lappend by_nets $n
        }
    }
    if {[llength $by_nets] > 0 && [tcl::mathop::+ {*}$by_nets] == $count} {
        return $by_nets
    }
    set sizes [lsort -unique -integer $by_size]
    if {[llength $sizes] == 1 && $count % $sizes == 0} {
        return [lrepeat [expr {$count / $sizes}] $sizes]
    }
    if {[llength $by_size] > 0 && !($drain eq $source && $gate eq $drain)} {
        puts "extraction: $count fingers of $model w=${width}u l=${length}u on $drain $gate $source fit no schematic device, written as one"
    }
    return [list $count]
}

# merge parallel fingers into the schematic's devices
# Fingers with the same model, gate, bulk, width, length and pair of diffusion
# nets belong together. Magic's own merge gave the merged device the diffusion
# of whichever finger it met first, so an end finger's full contact strip came
# in on every finger. Here each side's area and perimeter is the sum over the
# fingers of what each finger has on that net, shared out by finger count. The
# model is symmetric in drain and source, so the pair is ordered by name.
# Each device is written as the schematic writes it (total w, l, ng) with the
# kit's default pre_layout, so the model's estimate of the contact-to-gate
# capacitance, which the extraction rules do not give, applies once per device
# as in the schematic. Identical devices in parallel are written once with the
# kit's m, because one line per unit made every whole-circuit run about 1.7
# times slower. Such units share one draw of the kit's width and length
# mismatch, so units on a gate net in separate (the input pairs, whose
# mismatch sets the steps) keep a line each, as in the schematic.
# Returns the merged text and a dict of each bulk net's gate nets with their
# channel area in um2 (a gate on its own bulk left out).
proc merge_fingers {text {schematic {}} {separate {}}} {
    set devices {}
    set before {}
    set after {}
    foreach line [split $text \n] {
        if {![regexp {^X\S*\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sg13_hv_[np]mos)\s} $line -> drain gate source bulk model]} {
            if {[dict size $devices] == 0} {
                lappend before $line
            } else {
                lappend after $line
            }
            continue
        }
        if {[regexp {\s([Mm]|ng)=} $line]} {
            error "extraction: a finger came out merged: '$line'"
        }
        set ad [finger_number $line ad 2]
        set as [finger_number $line as 2]
        set pd [finger_number $line pd 1]
        set ps [finger_number $line ps 1]
        if {[string compare $drain $source] > 0} {
            lassign [list $source $drain $as $ad $ps $pd] drain source ad as pd ps
        }
        set key [list $drain $gate $source $bulk $model [finger_number $line w 1] [finger_number $line l 1]]
        if {![dict exists $devices $key]} {
            dict set devices $key {0 0.0 0.0 0.0 0.0}
        }
        lassign [dict get $devices $key] count sum_ad sum_as sum_pd sum_ps
        dict set devices $key [list [incr count] [expr {$sum_ad + $ad}] [expr {$sum_as + $as}] \
            [expr {$sum_pd + $pd}] [expr {$sum_ps + $ps}]]
    }
    if {[dict size $devices] == 0} {
        error "extraction: no MOS in the extracted netlist"
    }
    set lines $before
    set channels {}
    set index 0
    dict for {key sums} $devices {
        lassign $key drain gate source bulk model width length
        lassign $sums count sum_ad sum_as sum_pd sum_ps
        if {[llength $schematic] > 0} {
            set split [schematic_split $schematic {*}$key $count]
        } else {
            set split [list $count]
        }
        set copies {}
        foreach fingers $split {
            if {$gate in $separate} {
                lappend copies [list $fingers] 1
            } else {
                dict incr copies $fingers
            }
        }
        foreach {fingers number} $copies {
            set fingers [lindex $fingers 0]
            set share [expr {double($fingers) / $count}]
            set line [format "X%d %s %s %s %s %s ad=%.5gp pd=%.5gu as=%.5gp ps=%.5gu w=%.6gu l=%.6gu ng=%d" \
                $index $drain $gate $source $bulk $model [expr {$sum_ad * $share}] [expr {$sum_pd * $share}] \
                [expr {$sum_as * $share}] [expr {$sum_ps * $share}] [expr {$width * $fingers}] $length $fingers]
            if {$number > 1} {
                append line " m=$number"
            }
            lappend lines $line
            incr index
        }
        if {$gate ne $bulk} {
            if {![dict exists $channels $bulk $gate]} {
                dict set channels $bulk $gate 0.0
            }
            dict set channels $bulk $gate [expr {[dict get $channels $bulk $gate] + $width * $length * $count}]
        }
    }
    return [list [join [concat $lines $after] \n] $channels]
}
