#!/usr/bin/env tclsh
# Traga finger-merge tests: layout/merge_fingers.tcl on netlists of known answer

set here [file dirname [file normalize [info script]]]
source [file join [file dirname $here] layout merge_fingers.tcl]
set failed 0
set passed 0

proc read_case {name} {
    global here
    set handle [open [file join $here cases $name] r]
    set text [read $handle]
    close $handle
    return $text
}

proc check {name condition} {
    global failed passed
    if {$condition} {
        incr passed
    } else {
        incr failed
        puts "FAIL $name"
    }
}

# the merged netlist carries five significant digits
proc near {value expected} {
    return [expr {abs($value - $expected) <= 1e-4 * abs($expected)}]
}

# three fingers, the second with drain and source swapped:
# net a holds 2.0 + 0.6 + 0.75 um2 and 6 + 3 + 4 um, net b 0.75 + 0.9 + 1.34 um2 and 4 + 5 + 8 um
lassign [merge_fingers [read_case fingers_three.spice]] text channels
set lines [regexp -all -inline -line {^X.*$} $text]
check "three: two devices" [expr {[llength $lines] == 2}]
set line [lindex [lsearch -all -inline $lines "* a g b *"] 0]
check "three: device on a and b" [expr {$line ne ""}]
if {$line ne ""} {
    check "three: ng" [regexp {\sng=3$} $line]
    check "three: total width" [near [finger_number $line w 1] 12.0]
    check "three: drain area, net a" [near [finger_number $line ad 2] 3.35]
    check "three: source area, net b" [near [finger_number $line as 2] 2.99]
    check "three: drain perimeter, net a" [near [finger_number $line pd 1] 13.0]
    check "three: source perimeter, net b" [near [finger_number $line ps 1] 17.0]
    check "three: no multiplier" [expr {![regexp {\s[Mm]=} $line]}]
    check "three: kit's default pre_layout" [expr {![regexp {pre_layout} $line]}]
}
set dummy [lindex [lsearch -all -inline $lines "* vss vss vss vss *"] 0]
check "three: nano prefix read" [expr {$dummy ne "" && [near [finger_number $dummy as 2] 8518.28]}]
check "three: channel area of g" [expr {[dict exists $channels vss g] && [near [dict get $channels vss g] 5.4]}]
check "three: no channel for a gate on its bulk" [expr {![dict exists $channels vss vss]}]
check "three: capacitor kept" [regexp -line {^C0 g vss 1.5f$} $text]

# the schematic, flattened: two devices on a g b and the inner PMOS under its instance name
set schematic [schematic_mos [read_case fingers_schematic.sp] flat]
check "schematic: three MOS" [expr {[llength $schematic] == 3}]
check "schematic: inner nets mapped" [expr {[lsearch -exact $schematic {b g xinner/mid vss sg13_hv_pmos 2.0 0.5 3}] >= 0}]
check "schematic: finger width" [expr {[lsearch -exact $schematic {a g b vss sg13_hv_nmos 4.0 0.45 2}] >= 0}]
check "schematic: missing cell fails" [catch {schematic_mos [read_case fingers_schematic.sp] absent}]

# split by nets: ng 2 and ng 1, the diffusion shared two thirds and one third
lassign [merge_fingers [read_case fingers_three.spice] $schematic] text channels
set lines [lsearch -all -inline [regexp -all -inline -line {^X.*$} $text] "* a g b *"]
check "split: two devices on a and b" [expr {[llength $lines] == 2}]
set two [lindex [lsearch -all -inline $lines "*ng=2"] 0]
set one [lindex [lsearch -all -inline $lines "*ng=1"] 0]
check "split: ng 2 and ng 1" [expr {$two ne "" && $one ne ""}]
if {$two ne "" && $one ne ""} {
    check "split: widths" [expr {[near [finger_number $two w 1] 8.0] && [near [finger_number $one w 1] 4.0]}]
    check "split: drain area two thirds" [near [finger_number $two ad 2] [expr {3.35 * 2 / 3}]]
    check "split: drain area one third" [near [finger_number $one ad 2] [expr {3.35 / 3}]]
}
check "split: channel area unchanged" [near [dict get $channels vss g] 5.4]

# split by size: six fingers of the ng 3 PMOS on the extraction's own nets
lassign [merge_fingers [read_case fingers_inner.spice] $schematic] text channels
set lines [regexp -all -inline -line {^X.*$} $text]
check "size: one line of ng 3 twice" [expr {[llength $lines] == 1 && [string match "*w=6u l=0.5u ng=3 m=2" [lindex $lines 0]]}]
check "size: diffusion of one device" [expr {[llength $lines] == 1 && [near [finger_number [lindex $lines 0] ad 2] 3.0]}]
lassign [merge_fingers [read_case fingers_inner.spice] $schematic g] text channels
set lines [regexp -all -inline -line {^X.*$} $text]
check "separate: two lines of ng 3 on a separate gate" [expr {[llength $lines] == 2 && [llength [lsearch -all $lines "*w=6u l=0.5u ng=3"]] == 2}]
lassign [merge_fingers [read_case fingers_odd.spice] $schematic] text channels
set lines [regexp -all -inline -line {^X.*$} $text]
check "size: four fingers that fit no ng 3 stay one device" [expr {[llength $lines] == 1 && [string match "*w=8u l=0.5u ng=4" [lindex $lines 0]]}]

# channel area under each gate, kept apart by bulk: 2 x 2 x 0.5 um2 in the well, 4 x 0.45 um2 on vss
lassign [merge_fingers [read_case fingers_well.spice]] text channels
check "well: PMOS channel on vdd" [expr {[dict exists $channels vdd g] && [near [dict get $channels vdd g] 2.0]}]
check "well: NMOS channel on vss" [expr {[dict exists $channels vss g] && [near [dict get $channels vss g] 1.8]}]

# inputs that must fail
foreach case {fingers_garbled.spice fingers_merged.spice fingers_none.spice} {
    check "$case fails" [catch {merge_fingers [read_case $case]}]
}
check "missing case fails" [catch {read_case fingers_absent.spice}]

puts "merge tests: $passed passed, $failed failed"
exit [expr {$failed > 0}]
