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

# write one flat netlist with fingers merged
ext2spice lvs
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice cthresh 0
ext2spice merge conservative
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
set handle [open traga_array.spice w]
puts -nonewline $handle $text
close $handle
file delete traga_array_merged.spice {*}[glob -nocomplain *.ext]
puts "traga_array: wrote [file join $folder traga_array.spice]"
quit -noprompt
