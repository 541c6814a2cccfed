#!/usr/bin/env tclsh
# Traga model tests

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set fit [file join $root model fit.tcl]
set compression [file join $root model compression.tcl]
set cases [file join $here cases]
set work [file join $root build model_test]
source [file join $here harness.tcl]

file delete -force $work
file mkdir $work
cd $cases
puts "model tests in $cases"

# compile the model with a parameter file and return its rows per range,code
proc model_table {params} {
    global root work
    set binary [file join $work [file rootname [file tail $params]].vvp]
    exec iverilog -g2012 -DTRAGA_PARAMS="[file normalize $params]" -o $binary \
        [file join $root model traga_model.sv] [file join $root model traga_model_tb.sv]
    lassign [run [list vvp -n $binary +table]] ran output
    if {!$ran} {
        return [list 0 $output]
    }
    set rows {}
    foreach line [split $output "\n"] {
        if {[regexp {^model (\d+) (\d+) (\S+) (\S+) (\S+)$} $line -> range code gain phase supply]} {
            dict set rows $range,$code [list $gain $phase $supply]
        }
    }
    return [list 1 $rows]
}

# the model: G_T = 4 |H gm Z_21|^2 of 0.5, 80 mS and 25 ohm is 6.0206 dB
lassign [model_table model_params_known.txt] ran rows
if {!$ran} {
    record model_known 0 $rows
} else {
    lassign [dict get $rows 1,14] gain phase supply
    record model_known_gain [expr {abs($gain - 6.0206) < 0.001}] "gain $gain dB, expected 6.0206"
    record model_known_phase [expr {abs($phase) < 0.01}] "phase $phase deg, expected 0"
    record model_known_supply [expr {abs($supply - 12.0) < 1e-6}] "supply $supply mA, expected 12"
    lassign [dict get $rows 1,3] gain phase
    record model_turned_cell [expr {abs($gain - 6.0206) < 0.001 && abs($phase + 90.0) < 0.01}] "gain $gain dB, phase $phase deg, expected 6.0206 and -90"
    lassign [dict get $rows 1,15] gain phase supply
    record model_mute [expr {$gain == -45.0 && $supply == 1.5}] "mute gain $gain dB, supply $supply mA"
}
foreach name {model_params_missing_row model_params_garbled model_params_no_mute no_such_params} {
    lassign [model_table $name.txt] ran output
    record $name [expr {!$ran}] "the model accepted $name.txt: $output"
}

# the fit: gain of the known blocks through the model, factor 2 and sign caught
set params [file join $work params_known.txt]
lassign [run [list tclsh $fit params model_blocks_known.txt model_load_known.txt model_circuit_known.txt 0.15 $params]] ran output
if {!$ran} {
    record fit_known 0 $output
} else {
    lassign [model_table $params] ran rows
    lassign [dict get $rows 0,7] gain phase supply
    record fit_known_gain [expr {$ran && abs($gain - 6.0206) < 0.001 && abs($phase) < 0.01}] "gain $gain dB, phase $phase deg, expected 6.0206 and 0"
    record fit_known_supply [expr {abs($supply - 7.0) < 1e-6}] "supply $supply mA, expected 5 + 2"
    lassign [dict get $rows 1,3] gain phase
    record fit_reversed_drain [expr {abs($gain - 6.0206) < 0.001 && abs(abs($phase) - 180.0) < 0.01}] "gain $gain dB, phase $phase deg, expected 6.0206 and 180"
}
expect_command_figures fit_compare_known [list tclsh $fit compare model_gain_known.txt model_circuit_known.txt [file join $work known.txt]] {gain_error_db 0 idd_error_ma 0}
expect_command_figures fit_compare_double [list tclsh $fit compare model_gain_known.txt model_circuit_double.txt [file join $work double.txt]] {gain_error_db 6.0206}
expect_command_failure fit_missing_load [list tclsh $fit params model_blocks_known.txt model_load_no_2ghz.txt model_circuit_known.txt 0.15 [file join $work bad.txt]]
expect_command_failure fit_no_blocks [list tclsh $fit params no_such_blocks.txt model_load_known.txt model_circuit_known.txt 0.15 [file join $work bad.txt]]

# the comparison picks the worst of unequal errors in either range
expect_command_figures compare_full_worse [list tclsh $fit compare model_gain_known.txt model_circuit_full_worse.txt [file join $work full.txt]] {gain_error_db 0.4}
expect_command_figures compare_half_worse [list tclsh $fit compare model_gain_known.txt model_circuit_half_worse.txt [file join $work half.txt]] {gain_error_db 0.4}
expect_command_failure compare_missing_code [list tclsh $fit compare model_gain_missing_code.txt model_circuit_known.txt [file join $work bad.txt]]
expect_command_failure compare_no_mute [list tclsh $fit compare model_gain_known.txt model_circuit_no_mute.txt [file join $work bad.txt]]
expect_command_failure compare_garbled [list tclsh $fit compare model_gain_known.txt model_circuit_garbled.txt [file join $work bad.txt]]

# the third-order term of a known cubic, a3/a1 = 0.5 /V^2, with the levels in either order
set cubic {a3_ratio_low_per_v2 0.5 a3_ratio_high_per_v2 0.5}
expect_command_figures third_order_cubic [list tclsh $fit third_order model_twotone_cubic.txt model_load_known.txt] $cubic
expect_command_figures third_order_reversed [list tclsh $fit third_order model_twotone_reversed.txt model_load_known.txt] $cubic
expect_command_failure third_order_one_level [list tclsh $fit third_order model_twotone_one_level.txt model_load_known.txt]
expect_command_failure third_order_no_product [list tclsh $fit third_order model_twotone_no_product.txt model_load_known.txt]

# compression of an ideal cubic: OIP3 20 dBm, OP1dB 10.64 dB below it
expect_command_figures sweep_cubic [list tclsh $compression measure model_sweep_cubic.txt] \
    {oip3_dbm_1_14 20 op1db_dbm_1_14 9.36 oip3_dbm_0_2 20 op1db_dbm_0_2 9.36} 2e-3
expect_command_failure sweep_unsorted [list tclsh $compression measure model_sweep_unsorted.txt]
expect_command_failure sweep_garbled [list tclsh $compression measure model_sweep_garbled.txt]
expect_command_failure sweep_linear [list tclsh $compression measure model_sweep_linear.txt]
expect_command_failure sweep_no_file [list tclsh $compression measure no_such_sweep.txt]

# the model's own intercept: a3/a1 of 1 /V^2 puts IIP3 at 4/3 V^2 on the gate,
# 17.27 dBm into 50 ohm through 80 mS and 25 ohm
set table [file join $work compression_known.txt]
lassign [run [list tclsh $compression table [file normalize model_params_known.txt] $table]] ran output
if {!$ran} {
    record model_intercept 0 $output
} else {
    set handle [open $table r]
    set found ""
    foreach line [split [read $handle] "\n"] {
        if {[regexp {^1 14 (\S+) (\S+)$} $line -> op1db oip3]} {
            set found $oip3
        }
    }
    close $handle
    set expected [expr {10 * log10(pow(0.08 * sqrt(4.0 / 3.0) * 25, 2) / 100 / 1e-3)}]
    record model_intercept [expr {$found ne "" && abs($found - $expected) < 0.02}] "OIP3 '$found' dBm, expected $expected"
}

finish
