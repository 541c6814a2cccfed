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
lassign [merge_fingers $text [schematic_mos $schematic $cell]] text channels

# take the channel area back off each gate's capacitance to vss
# The kit's Magic rules give poly its field capacitance to the substrate over
# the channel too (allpoly takes in the fet types), although the model
# already carries the gate capacitance there. Every MOS would count its
# W L twice, about 200 fF on each gate line.
set rules [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech magic ihp-sg13g2-extract.tech]
set handle [open $rules r]
set found [regexp -line {^\s*defaultareacap\s+allpoly\s+active\s+([0-9.]+)} [read $handle] -> poly_area_af]
close $handle
if {!$found} {
    error "$cell: no poly area capacitance in $rules"
}
set scale {f 1e-3 p 1.0}
dict for {gate area} $channels {
    set pattern "^(C\\S*\\s+)($gate\\s+vss|vss\\s+$gate)\\s+(\[0-9.e+-\]+)(\[fp\])(.*)\$"
    if {![regexp -line $pattern $text whole head pair value unit rest]} {
        error "$cell: gate net $gate has no capacitance to vss"
    }
    set corrected [expr {$value * [dict get $scale $unit] - $poly_area_af * $area * 1e-6}]
    if {$corrected <= 0.0} {
        error "$cell: gate net $gate has less capacitance to vss than its channel area gives"
    }
    set text [string map [list $whole "$head$pair [format %.5g $corrected]p$rest"] $text]
}

# drop the capacitors of nets that reach no device and no port
# Magic gives an rppd's body a node of its own, joined to the rest only by
# coupling capacitors, and a node with no DC path leaves ngspice no operating
# point. Those capacitors are a few fF in all.
set joined {}
foreach line [split $text \n] {
    if {[regexp {^X} $line]} {
        foreach word [lrange [regexp -all -inline {\S+} $line] 1 end] {
            if {[string first = $word] < 0} {
                dict set joined $word 1
            }
        }
    }
}
foreach port $ports {
    dict set joined $port 1
}
set kept {}
set dropped 0
foreach line [split $text \n] {
    if {[regexp {^C\S*\s+(\S+)\s+(\S+)\s} $line -> first second]
            && (![dict exists $joined $first] || ![dict exists $joined $second])} {
        incr dropped
        continue
    }
    lappend kept $line
}
set text [join $kept \n]
if {$dropped > 0} {
    puts "$cell: dropped $dropped capacitors of nets that reach no device"
}

set handle [open $cell.spice w]
puts -nonewline $handle $text
close $handle
file delete ${cell}_merged.spice {*}[glob -nocomplain *.ext]
puts "$cell: wrote [file join $folder $cell.spice]"
quit -noprompt
