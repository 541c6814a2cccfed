# Traga driver sizing table

# Both scripts/make_driver.tcl and layout/traga_driver.tcl source this file, so
# a resized device is written and drawn from the same numbers. Widths are
# totals in um, and every finger width is a multiple of 10 nm, as the kit's
# generators draw it. Fingers are at most 4 um, so that every device of a
# shifter and its switches fits rows of one height. The least MIM side is the
# kit generator's 2 um.

namespace eval driver_table {
    variable rule
    array set rule {
        nmos_length 0.6
        pmos_length 0.5
        switch_pmos_top 128.0
        switch_nmos_top 32.0
        switch_step 1.4125
        switch_least 0.5
        switch_finger 4.0
        finger 4.0
        decap_least_side 2.0
        decap_top_pf 0.5
        decap_plate_pf 6.3
        farad_per_area 1.5e-3
        cells 15
    }

    # shifted signals in the order they are drawn, with the power-up state of each
    # The eighteenth place is kept for the power-down signal.
    variable signals {
        sel0 selh0 selhb0 deselected
        sel1 selh1 selhb1 deselected
        sel2 selh2 selhb2 deselected
        sel3 selh3 selhb3 deselected
        sel4 selh4 selhb4 deselected
        sel5 selh5 selhb5 deselected
        sel6 selh6 selhb6 deselected
        sel7 selh7 selhb7 deselected
        sel8 selh8 selhb8 deselected
        sel9 selh9 selhb9 deselected
        sel10 selh10 selhb10 deselected
        sel11 selh11 selhb11 deselected
        sel12 selh12 selhb12 deselected
        sel13 selh13 selhb13 deselected
        sel14 selh14 selhb14 deselected
        rng rngh rnghb deselected
        mute muteh muteb muted
    }
    variable places 18
}

# round a total width to whole fingers of 10 nm
proc driver_table::width {width fingers} {
    return [expr {$fingers * round(100.0 * $width / $fingers) / 100.0}]
}

# one MOS: name drain gate source bulk kind w l ng reason
proc driver_table::mos {name drain gate source bulk kind width length fingers {reason ""}} {
    return [dict create type mos name $name drain $drain gate $gate source $source bulk $bulk \
        kind $kind w [width $width $fingers] l $length ng $fingers reason $reason]
}

# fingers of at most the rule's finger width, so that every device fits one row height
proc driver_table::fingers {width} {
    variable rule
    return [expr {max(1, int(ceil($width / $rule(finger) - 1e-9)))}]
}

# level shifter devices, for a shifter that powers up deselected or muted
# The muted one mirrors the power-up skew: the xmp1 and xmp2 sizes swap and
# the MIM that ties a latch node to vdd moves from a to b. The PMOS latch
# alone can only pull a node up, so without vdig the node left low would float
# at about half of vdd by its gate coupling; the two weak NMOS keepers pull it
# down.
proc driver_table::shifter {state} {
    variable rule
    set n $rule(nmos_length)
    set p $rule(pmos_length)
    if {$state eq "deselected"} {
        set strong xmp1
        set tied a
    } elseif {$state eq "muted"} {
        set strong xmp2
        set tied b
    } else {
        error "driver_table: no shifter state '$state'"
    }
    set weak [expr {$strong eq "xmp1" ? "xmp2" : "xmp1"}]
    set width($strong) 1.5
    set width($weak) 0.5
    set reason($strong) "three times [expr {$strong eq "xmp1" ? "xmp2" : "xmp1"}] for the power-up state"
    set reason($weak) "long and narrow, about a fifth of the pull-down current at ss, -40 C"

    set devices {}
    lappend devices [mos xmpi inb in vdig vdig p 4 0.4 [fingers 4] "twice the NMOS width, the thick-oxide PMOS is weak at 1.08 V of drive"]
    lappend devices [mos xmni inb in vss vss n 2 0.45 [fingers 2] "only drives xmn2"]
    lappend devices [mos xmn1 a in vss vss n 16 $n [fingers 16] "strong pull-down against xmp1 with 1.08 V of drive at ss, -40 C, 3.6 V"]
    lappend devices [mos xmn2 b inb vss vss n 16 $n [fingers 16] "matches xmn1"]
    lappend devices [mos xmp1 a b vdd vdd p $width(xmp1) 1.0 [fingers $width(xmp1)] $reason(xmp1)]
    lappend devices [mos xmp2 b a vdd vdd p $width(xmp2) 1.0 [fingers $width(xmp2)] $reason(xmp2)]
    lappend devices [mos xmk1 a b vss vss n 0.5 2.0 [fingers 0.5] "weak keeper, pulls a down at power-up once b follows vdd"]
    lappend devices [mos xmk2 b a vss vss n 0.5 2.0 [fingers 0.5] "as xmk1 for b"]
    lappend devices [dict create type mim name xcpower top $tied bottom vdd side 7.0 \
        reason "about 75 fF, far above the gate loads on $tied, so $tied follows a rising vdd"]
    lappend devices [mos xpselect select a vdd vdd p 4 $p [fingers 4] "high threshold, a small load on a"]
    lappend devices [mos xnselect select a vss vss n 1 $n [fingers 1]]
    lappend devices [mos xplate late_top select vdd vdd p 2 $p [fingers 2]]
    lappend devices [dict create type rppd name xrlate plus late_top minus late bulk vss w 0.5 l 26.0 \
        reason "about 13.5 kohm"]
    lappend devices [dict create type mim name xclate top late bottom vss side 5.8 reason "about 50 fF"]
    lappend devices [mos xnlate late select vss vss n 4 $n [fingers 4] "clears xclate in about 0.2 ns"]
    lappend devices [mos xpdonea done a vdd vdd p 8 $p [fingers 8] "fast rise on select into the outhb inverter; the weak late NMOS sets a high threshold"]
    lappend devices [mos xpdoneb done late vdd vdd p 8 $p [fingers 8]]
    lappend devices [mos xndonea done_mid a vss vss n 4 $n [fingers 4]]
    lappend devices [mos xndoneb done late done_mid vss n 2 $n [fingers 2]]
    lappend devices [mos xpdrive outhb done vdd vdd p 12 $p [fingers 12] "its fall is on the select path and drives about 0.5 pF of switch gates at cell 14"]
    lappend devices [mos xndrive outhb done vss vss n 24 $n [fingers 24]]
    lappend devices [mos xpholda hold_mid late vdd vdd p 4 $p [fingers 4] "drives the steering gate directly; the strong outhb NMOS holds outh low until outhb is nearly down"]
    lappend devices [mos xpholdb outh outhb hold_mid vdd p 4 $p [fingers 4]]
    lappend devices [mos xnholda outh late vss vss n 2 $n [fingers 2]]
    lappend devices [mos xnholdb outh outhb vss vss n 16 $n [fingers 16]]
    return $devices
}

# cascode-gate switches and decap plates of cell k
proc driver_table::switch {k} {
    variable rule
    set scale [expr {pow($rule(switch_step), $k - 14)}]
    set result [dict create k $k]
    foreach kind {p n} top [list $rule(switch_pmos_top) $rule(switch_nmos_top)] \
        length [list $rule(pmos_length) $rule(nmos_length)] {
        set scaled [expr {max(double([format %.2f [expr {$top * $scale}]]), $rule(switch_least))}]
        set fingers [expr {max(1, int(ceil($scaled / $rule(switch_finger))))}]
        dict set result $kind [dict create w [width $scaled $fingers] l $length ng $fingers]
    }
    set decap [expr {$rule(decap_top_pf) * $scale}]
    set plates [expr {max(1, int(ceil($decap / $rule(decap_plate_pf))))}]
    set side [format %g [format %.1f [expr {sqrt($decap / $plates / $rule(farad_per_area))}]]]
    set side [expr {max($side, $rule(decap_least_side))}]
    dict set result plates $plates
    dict set result side $side
    return $result
}
