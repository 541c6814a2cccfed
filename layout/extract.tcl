# Traga block extraction

# Extract one drawn block flat, capacitance only, with its fingers merged back
# into the schematic's devices, so the netlist has about as many devices as
# the schematic and Magic adds only the wiring.
set root [file dirname [file dirname [file normalize [info script]]]]
set folder [file join $root build layout]
set cell traga_array
if {[info exists ::env(EXTRACT_CELL)]} {
    set cell $::env(EXTRACT_CELL)
}
cd $folder
crashbackups stop
drc off

# read the GDS and flatten it
# The GDS is read rather than the .mag files, because extraction from the
# generated .mag cells gave coupling capacitances about a hundred times too large.
# Resistors are recognized only where their poly and the EXTBlock drawn
# over them meet in one cell, so both are flattened as the GDS is read.
gds flatglob rppd_*
gds flatglob *_extblock
gds read $cell.gds
load $cell
select top cell
expand
flatten ${cell}_flat
load ${cell}_flat
select top cell

# extract capacitance
extract do local
extract no resistance
extract do aliases
extract all

# write one flat netlist, one device per finger
# layout/merge_fingers.tcl merges them below, since Magic's own merge carried
# one finger's diffusion areas to every finger of a device.
ext2spice lvs
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice cthresh 0
ext2spice merge none
ext2spice -o ${cell}_merged.spice

# take the port order from the schematic
# A GDS carries labels but no port order, so the flat subcircuit comes out
# without ports.
set handle [open [file join $root ip $cell.sp] r]
set schematic [read $handle]
close $handle
regsub -all {\n\+} $schematic " " joined
if {![regexp -line "^\\.subckt $cell (\[^\$\]*)" $joined -> ports]} {
    error "$cell: no .subckt line in ip/$cell.sp"
}
set ports [string trim $ports]

# name the subcircuit and its ports as the schematic does
set handle [open ${cell}_merged.spice r]
set text [read $handle]
close $handle
foreach port $ports {
    if {![regexp "\\m$port\\M" $text]} {
        error "$cell: port $port has no net in the extracted netlist"
    }
}
regsub -line {^\* NGSPICE file created from .*$} $text "* $cell, extracted from build/layout/$cell.gds by layout/extract.tcl" text
if {![regsub -line "^\\.subckt ${cell}_flat\\s*\$" $text ".subckt $cell $ports" text]} {
    error "$cell: no flat subcircuit in the extracted netlist"
}

# merge the fingers into the schematic's devices, with each net's diffusion summed
source [file join $root layout merge_fingers.tcl]
# The input pairs' units keep a line each, because a shared mismatch draw over
# all units of one side would overstate the step mismatch.
set separate [dict get {traga_array {gp gn} traga_bias {} traga_driver {}} $cell]
lassign [merge_fingers $text [schematic_mos $schematic $cell] $separate] text channels

# take the channel area back off each gate's capacitance to its bulk
# The kit's Magic rules give poly its field capacitance to the substrate or
# well over the channel too (allpoly takes in the fet types), although the
# model already carries the gate capacitance there. Every MOS would count its
# W L twice, about 200 fF on each gate line of the array.
set rules [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech magic ihp-sg13g2-extract.tech]
set handle [open $rules r]
set found [regexp -line {^\s*defaultareacap\s+allpoly\s+active\s+([0-9.]+)} [read $handle] -> poly_area_af]
close $handle
if {!$found} {
    error "$cell: no poly area capacitance in $rules"
}
set scale {f 1e-3 p 1.0}
dict for {bulk gates} $channels {
    dict for {gate area} $gates {
        set pattern "^(C\\S*\\s+)($gate\\s+$bulk|$bulk\\s+$gate)\\s+(\[0-9.e+-\]+)(\[fp\])(.*)\$"
        if {![regexp -line $pattern $text whole head pair value unit rest]} {
            error "$cell: gate net $gate has no capacitance to $bulk"
        }
        set corrected [expr {$value * [dict get $scale $unit] - $poly_area_af * $area * 1e-6}]
        if {$corrected <= 0.0} {
            error "$cell: gate net $gate has less capacitance to $bulk than its channel area gives"
        }
        set text [string map [list $whole "$head$pair [format %.5g $corrected]p$rest"] $text]
    }
}

# number every device once
# The merged MOS are numbered afresh, and the resistors and capacitors keep
# Magic's numbers, which would repeat theirs.
set index 0
set numbered {}
foreach line [split $text \n] {
    if {[regsub {^X\S+} $line "X$index" line]} {
        incr index
    }
    lappend numbered $line
}
set text [join $numbered \n]

# drop the capacitance of nets that no device touches
# Magic gives each resistor body a net of its own, which only capacitors
# reach, so the simulator finds those nodes floating. The kit's rppd model
# carries the body's capacitance to the substrate itself.
set touched [dict create]
foreach port $ports {
    dict set touched $port 1
}
foreach line [split $text \n] {
    if {[regexp {^X\S+\s+(.*)$} $line -> rest]} {
        foreach word [regexp -all -inline {\S+} $rest] {
            if {[string first = $word] >= 0} {
                break
            }
            dict set touched $word 1
        }
    }
}
set kept {}
set dropped 0
foreach line [split $text \n] {
    if {[regexp {^C\S+\s+(\S+)\s+(\S+)\s} $line -> first second]
            && (![dict exists $touched $first] || ![dict exists $touched $second])} {
        incr dropped
        continue
    }
    lappend kept $line
}
set text [join $kept \n]
puts "$cell: dropped $dropped capacitors of nets that no device touches"

set handle [open $cell.spice w]
puts -nonewline $handle $text
close $handle
file delete ${cell}_merged.spice {*}[glob -nocomplain *.ext]
puts "$cell: wrote [file join $folder $cell.spice]"
quit -noprompt
