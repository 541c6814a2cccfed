# Traga array extraction

# Extract the drawn array flat, capacitance only, with parallel fingers
# merged into one device with m. The kit's model multiplies every current,
# charge and gate conductance by m, so the merged netlist simulates as the
# fingers do, with about 1/50 of the devices.
set root [file dirname [file dirname [file normalize [info script]]]]
set folder [file join $root build layout]
cd $folder
crashbackups stop
drc off

# read the GDS and flatten it
# The GDS is read rather than the .mag files, because extraction from the
# generated .mag cells gave coupling capacitances about a hundred times too large.
gds read traga_array.gds
load traga_array
select top cell
expand
flatten traga_array_flat
load traga_array_flat
select top cell

# extract capacitance
extract do local
extract no resistance
extract do aliases
extract all

# write one flat netlist, one device per finger
# Magic's own merge gives the merged device the diffusion areas of whichever
# finger it met first, so a merged device whose first finger sat at the edge of
# its row carried the edge's full contact strip (1.34 um2 against 0.75 um2 for a
# shared strip) on every finger. The fingers are merged below instead, with the
# areas and perimeters of each node summed.
ext2spice lvs
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice cthresh 0
ext2spice merge none
ext2spice -o traga_array_merged.spice

# take the port order from the schematic
# A GDS carries labels but no port order, so the flat subcircuit comes out
# without ports.
set handle [open [file join $root ip traga_array.sp] r]
set schematic [read $handle]
close $handle
regsub -all {\n\+} $schematic " " schematic
if {![regexp -line {^\.subckt traga_array (.*)$} $schematic -> ports]} {
    error "traga_array: no .subckt line in ip/traga_array.sp"
}

# name the subcircuit and its ports as the schematic does
set handle [open traga_array_merged.spice r]
set text [read $handle]
close $handle
foreach port $ports {
    if {![regexp "\\m$port\\M" $text]} {
        error "traga_array: port $port has no net in the extracted netlist"
    }
}
regsub -line {^\* NGSPICE file created from .*$} $text {* Traga array, extracted from build/layout/traga_array.gds by layout/extract.tcl} text
if {![regsub -line {^\.subckt traga_array_flat\s*$} $text ".subckt traga_array $ports" text]} {
    error "traga_array: no flat subcircuit in the extracted netlist"
}
# read one area (in um2) or perimeter (in um) of a finger, in whatever SI
# prefix Magic chose for it
proc number {line name power} {
    if {![regexp "\\s$name=(\[0-9.eE+-\]+)(\[fpnum\]?)(\\s|\$)" $line -> value prefix]} {
        error "traga_array: no $name in '$line'"
    }
    set scale [dict get {f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 {} 1.0} $prefix]
    return [expr {$value * $scale / pow(1e-6, $power)}]
}

# merge parallel fingers into one device with M
# Fingers with the same model, gate, bulk, width, length and pair of diffusion
# nets are one device. Each side's area and perimeter is the sum over the
# fingers of what each finger has on that net, divided by M, since the kit's
# model multiplies them by M again. The model is symmetric in drain and source,
# so the pair is ordered by name.
set devices {}
set before {}
set after {}
foreach line [split $text \n] {
    if {![regexp {^X\S*\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sg13_hv_[np]mos)\s} $line -> drain gate source bulk model]} {
        if {[llength $devices] == 0} {
            lappend before $line
        } else {
            lappend after $line
        }
        continue
    }
    if {[regexp {\sM=} $line]} {
        error "traga_array: a finger came out merged: '$line'"
    }
    set ad [number $line ad 2]
    set as [number $line as 2]
    set pd [number $line pd 1]
    set ps [number $line ps 1]
    if {[string compare $drain $source] > 0} {
        lassign [list $source $drain $as $ad $ps $pd] drain source ad as pd ps
    }
    set key [list $drain $gate $source $bulk $model [number $line w 1] [number $line l 1]]
    if {![dict exists $devices $key]} {
        dict set devices $key {0 0.0 0.0 0.0 0.0}
    }
    lassign [dict get $devices $key] count sum_ad sum_as sum_pd sum_ps
    dict set devices $key [list [incr count] [expr {$sum_ad + $ad}] [expr {$sum_as + $as}] \
        [expr {$sum_pd + $pd}] [expr {$sum_ps + $ps}]]
}
if {[llength $devices] == 0} {
    error "traga_array: no MOS in the extracted netlist"
}
set lines $before
set index 0
dict for {key sums} $devices {
    lassign $key drain gate source bulk model width length
    lassign $sums count sum_ad sum_as sum_pd sum_ps
    lappend lines [format "X%d %s %s %s %s %s ad=%.5gp pd=%.5gu as=%.5gp ps=%.5gu w=%.6gu l=%.6gu M=%d" \
        $index $drain $gate $source $bulk $model [expr {$sum_ad / $count}] [expr {$sum_pd / $count}] \
        [expr {$sum_as / $count}] [expr {$sum_ps / $count}] $width $length $count]
    incr index
}
set text [join [concat $lines $after] \n]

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
    error "traga_array: no poly area capacitance in $rules"
}
foreach line [split $text \n] {
    if {![regexp {^X\S*\s+\S+\s+(\S+)\s+\S+\s+\S+\s+sg13_hv_[np]mos\s} $line -> gate] || $gate eq "vss"} {
        continue
    }
    if {![regexp {\sw=([0-9.]+)u} $line -> width] || ![regexp {\sl=([0-9.]+)u} $line -> length]} {
        error "traga_array: no w or l in '$line'"
    }
    set count 1
    regexp {\sM=([0-9]+)} $line -> count
    if {![info exists channel($gate)]} {
        set channel($gate) 0.0
    }
    set channel($gate) [expr {$channel($gate) + $width * $length * $count}]
}
set scale {f 1e-3 p 1.0}
foreach gate [array names channel] {
    set pattern "^(C\\S*\\s+)($gate\\s+vss|vss\\s+$gate)\\s+(\[0-9.e+-\]+)(\[fp\])(.*)\$"
    if {![regexp -line $pattern $text whole head pair value unit rest]} {
        error "traga_array: gate net $gate has no capacitance to vss"
    }
    set corrected [expr {$value * [dict get $scale $unit] - $poly_area_af * $channel($gate) * 1e-6}]
    if {$corrected <= 0.0} {
        error "traga_array: gate net $gate has less capacitance to vss than its channel area gives"
    }
    set text [string map [list $whole "$head$pair [format %.5g $corrected]p$rest"] $text]
}

# mark every MOS as drawn
# With pre_layout at its default of 1 the kit's model adds its own estimate
# of the layout's gate fringe to each instance, and a merged finger is an
# instance of its own, so that estimate came in once per finger on top of
# the extracted coupling.
set count [regsub -all -line {^(X\S*\s+\S+\s+\S+\s+\S+\s+\S+\s+sg13_hv_[np]mos\s.*\S)\s*$} $text {\1 pre_layout=0} text]
if {$count == 0} {
    error "traga_array: no MOS in the extracted netlist"
}

set handle [open traga_array.spice w]
puts -nonewline $handle $text
close $handle
file delete traga_array_merged.spice {*}[glob -nocomplain *.ext]
puts "traga_array: wrote [file join $folder traga_array.spice]"
quit -noprompt
