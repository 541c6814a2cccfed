# Traga extraction: merge parallel fingers

# layout/extract.tcl sources this file after Magic has written one device per
# finger, and tests/merge_test.tcl runs it on small netlists of known answer.

# read one area (in um2, power 2) or length (in um, power 1) of a finger, in
# whatever SI prefix Magic chose for it
proc finger_number {line name power} {
    if {![regexp "\\s$name=(\[0-9.eE+-\]+)(\[fpnum\]?)(\\s|\$)" $line -> value prefix]} {
        error "traga_array: no $name in '$line'"
    }
    set scale [dict get {f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 {} 1.0} $prefix]
    return [expr {$value * $scale / pow(1e-6, $power)}]
}

# merge parallel fingers into one device with M
# Fingers with the same model, gate, bulk, width, length and pair of diffusion
# nets are one device. Magic's own merge gave the merged device the diffusion
# of whichever finger it met first, so an end finger's full contact strip came
# in on every finger. Here each side's area and perimeter is the sum over the
# fingers of what each finger has on that net, divided by M, since the kit's
# model multiplies them by M again. The model is symmetric in drain and
# source, so the pair is ordered by name.
# Every device is marked as drawn: with pre_layout at its default of 1 the
# kit's model adds its own estimate of the layout's gate fringe to each
# instance, and a merged finger is an instance of its own, so that estimate
# came in once per finger on top of the extracted coupling.
# Returns the merged text and a dict of each gate net's channel area in um2
# (vss left out).
proc merge_fingers {text} {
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
        if {[regexp {\s[Mm]=} $line]} {
            error "traga_array: a finger came out merged: '$line'"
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
        error "traga_array: no MOS in the extracted netlist"
    }
    set lines $before
    set channels {}
    set index 0
    dict for {key sums} $devices {
        lassign $key drain gate source bulk model width length
        lassign $sums count sum_ad sum_as sum_pd sum_ps
        lappend lines [format "X%d %s %s %s %s %s ad=%.5gp pd=%.5gu as=%.5gp ps=%.5gu w=%.6gu l=%.6gu M=%d pre_layout=0" \
            $index $drain $gate $source $bulk $model [expr {$sum_ad / $count}] [expr {$sum_pd / $count}] \
            [expr {$sum_as / $count}] [expr {$sum_ps / $count}] $width $length $count]
        if {$gate ne "vss"} {
            if {![dict exists $channels $gate]} {
                dict set channels $gate 0.0
            }
            dict set channels $gate [expr {[dict get $channels $gate] + $width * $length * $count}]
        }
        incr index
    }
    return [list [join [concat $lines $after] \n] $channels]
}
