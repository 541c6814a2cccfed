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
    check "three: M" [regexp {\sM=3\s} $line]
    check "three: drain area, net a" [near [finger_number $line ad 2] [expr {3.35 / 3}]]
    check "three: source area, net b" [near [finger_number $line as 2] [expr {2.99 / 3}]]
    check "three: drain perimeter, net a" [near [finger_number $line pd 1] [expr {13.0 / 3}]]
    check "three: source perimeter, net b" [near [finger_number $line ps 1] [expr {17.0 / 3}]]
    check "three: marked drawn" [regexp {\spre_layout=0$} $line]
}
set dummy [lindex [lsearch -all -inline $lines "* vss vss vss vss *"] 0]
check "three: nano prefix read" [expr {$dummy ne "" && [near [finger_number $dummy as 2] 8518.28]}]
check "three: channel area of g" [expr {[dict exists $channels g] && [near [dict get $channels g] 5.4]}]
check "three: no channel for vss" [expr {![dict exists $channels vss]}]
check "three: capacitor kept" [regexp -line {^C0 g vss 1.5f$} $text]

# inputs that must fail
foreach case {fingers_garbled.spice fingers_merged.spice fingers_none.spice} {
    check "$case fails" [catch {merge_fingers [read_case $case]}]
}
check "missing case fails" [catch {read_case fingers_absent.spice}]

puts "merge tests: $passed passed, $failed failed"
exit [expr {$failed > 0}]
