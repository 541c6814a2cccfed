#!/usr/bin/env tclsh
# Traga measurement tests

set here [file dirname [file normalize [info script]]]
set measure [file join [file dirname $here] benches measure.tcl]
set cases [file join $here cases]
source [file join $here harness.tcl]

# run benches/measure.tcl on case files
proc expect_figures {name arguments expected {tolerance 1e-3}} {
    global measure
    expect_command_figures $name [list tclsh $measure {*}$arguments] $expected $tolerance
}

proc expect_failure {name arguments} {
    global measure
    expect_command_failure $name [list tclsh $measure {*}$arguments]
}

cd $cases
puts "measurement tests in $cases"

set ladder {max_gain_db 8 range_full_db 42 step_error_full_db 0.5 phase_step_full_deg 7 bandwidth_spread_full_pct 20
            range_half_db 42 step_error_half_db 0.5 phase_step_half_deg 10.5 bandwidth_spread_half_pct 0}
lappend ladder mute_isolation_full_db 29.5 mute_isolation_half_db 21
expect_figures gain_ladder {gain gain_ladder.txt mute_both.txt} $ladder
expect_figures gain_reversed {gain gain_reversed.txt mute_both.txt} $ladder
expect_figures gain_mute_reversed {gain gain_ladder.txt mute_reversed.txt} $ladder
expect_failure gain_missing_code {gain gain_missing_code.txt mute_both.txt}
expect_failure gain_garbled {gain gain_garbled.txt mute_both.txt}
expect_failure gain_no_file {gain no_such_file.txt mute_both.txt}
expect_failure gain_no_mute_table {gain gain_ladder.txt}
expect_failure gain_mute_no_file {gain gain_ladder.txt no_such_file.txt}
expect_failure gain_mute_no_half {gain gain_ladder.txt mute_no_half.txt}
expect_failure gain_mute_twice {gain gain_ladder.txt mute_twice.txt}
expect_failure gain_mute_garbled {gain gain_ladder.txt mute_garbled.txt}

expect_figures drift_cold_high {drift drift_cold_high.txt} {gain_drift_db 1.6}
expect_figures drift_hot_high {drift drift_hot_high.txt} {gain_drift_db 1.6}
expect_failure drift_one_row {drift drift_one_row.txt}

expect_figures compression_sweep {compression compression_sweep.txt} {ip1db_dbm 1.5 op1db_dbm 10.5}
expect_figures compression_voltages {compression compression_voltages.txt} {op1db_dbm 10.5 vgd_peak_at_3dbm 0.3 vgd_peak_at_p1db 1.2 vds_peak_at_3dbm 2.35 vds_peak_at_p1db 1.9}
expect_failure compression_bad_columns {compression compression_bad_columns.txt}
expect_failure compression_linear {compression compression_linear.txt}
expect_failure compression_unsorted {compression compression_unsorted.txt}

expect_figures settle_fast_first {settle settle_fast_ramp.txt settle_slow_ramp.txt} {settle_us 3.494}
expect_figures settle_slow_first {settle settle_slow_ramp.txt settle_fast_ramp.txt} {settle_us 3.494}
expect_figures settle_slow_alone {settle settle_slow_ramp.txt} {settle_us 1.13}
expect_failure settle_never {settle settle_never.txt}
expect_failure settle_no_reference {settle settle_no_reference.txt}
expect_figures settle_named_fast_first {settle --name startup_us settle_fast_ramp.txt settle_slow_ramp.txt} {startup_us 3.494}
expect_figures settle_named_slow_first {settle --name startup_us settle_slow_ramp.txt settle_fast_ramp.txt} {startup_us 3.494}
expect_figures settle_named_slow_alone {settle --name startup_us settle_slow_ramp.txt} {startup_us 1.13}
expect_figures settle_named_iref {settle --name startup_us settle_iref_fast.txt settle_slow_ramp.txt} {startup_us 2.192}
expect_figures settle_named_iref_last {settle --name startup_us settle_slow_ramp.txt settle_iref_fast.txt} {startup_us 2.192}
expect_failure settle_named_never {settle --name startup_us settle_never.txt}
expect_failure settle_named_no_file {settle --name startup_us}
expect_failure settle_named_garbled_name {settle --name 3x settle_slow_ramp.txt}

expect_figures mu_rising {mu 50 twoport_rising.txt} {mu_min 0.333333 mu_min_freq_ghz 3}
expect_figures mu_falling {mu 50 twoport_falling.txt} {mu_min 0.333333 mu_min_freq_ghz 3}
expect_figures mu_attenuator {mu 50 twoport_passive.txt} {mu_min 4 mu_min_freq_ghz 1}
expect_failure mu_short_row {mu 50 twoport_short_row.txt}
expect_failure mu_bad_reference {mu fifty twoport_passive.txt}

expect_figures function_codes {function function_codes.txt mute_exit_high.txt range_settle_up.txt} {codes_selected 15 codes_working 13 ladder_error_db 0.9}
expect_figures function_reversed {function function_reversed.txt mute_exit_high.txt range_settle_up.txt} {codes_selected 15 codes_working 13 ladder_error_db 0.9}
expect_figures function_trend {function function_trend.txt mute_exit_high.txt range_settle_up.txt} {codes_working 15 ladder_error_db 0.7}
expect_figures function_unselected {function function_unselected.txt mute_exit_high.txt range_settle_up.txt} {codes_selected 14 codes_working 12}
expect_failure function_no_top {function function_no_top.txt mute_exit_high.txt range_settle_up.txt}
expect_failure function_duplicate {function function_duplicate.txt mute_exit_high.txt range_settle_up.txt}
expect_failure function_two_columns {function function_two_columns.txt mute_exit_high.txt range_settle_up.txt}
expect_failure function_no_mute_table {function function_codes.txt range_settle_up.txt}

set high {mute_exit_gain_30ns_db 8.45 mute_exit_settled_db 8.2 mute_exit_offset_db 0.25 mute_exit_error_db 0.25}
expect_figures mute_exit_high {function function_codes.txt mute_exit_high.txt range_settle_up.txt} $high
expect_figures mute_exit_reversed {function function_codes.txt mute_exit_reversed.txt range_settle_up.txt} $high
expect_figures mute_exit_low {function function_codes.txt mute_exit_low.txt range_settle_up.txt} {mute_exit_offset_db -0.3 mute_exit_error_db 0.3}
expect_failure mute_exit_no_30 {function function_codes.txt mute_exit_no_30.txt range_settle_up.txt}
expect_failure mute_exit_not_muted {function function_codes.txt mute_exit_not_muted.txt range_settle_up.txt}
expect_failure mute_exit_not_selected {function function_codes.txt mute_exit_not_selected.txt range_settle_up.txt}
expect_failure mute_exit_no_level {function function_codes.txt mute_exit_no_level.txt range_settle_up.txt}
expect_failure mute_exit_two_columns {function function_codes.txt mute_exit_two_columns.txt range_settle_up.txt}
expect_failure mute_exit_close {function function_codes.txt mute_exit_close.txt range_settle_up.txt}

set range_up {range_settle_up_db -0.15 range_settle_down_db 0.1 range_settle_error_db 0.15}
expect_figures range_settle_up {function function_codes.txt mute_exit_high.txt range_settle_up.txt} $range_up
expect_figures range_settle_reversed {function function_codes.txt mute_exit_high.txt range_settle_reversed.txt} $range_up
expect_figures range_settle_down {function function_codes.txt mute_exit_high.txt range_settle_down.txt} {range_settle_up_db 0.1 range_settle_down_db -0.3 range_settle_error_db 0.3}
foreach case {no_30 close not_moved polarity three_columns} {
    expect_failure range_settle_$case {function function_codes.txt mute_exit_high.txt range_settle_$case.txt}
}
expect_failure range_settle_no_file {function function_codes.txt mute_exit_high.txt range_settle_absent.txt}

set stress {overstress_devices_stress_code 2 overstress_devices_stress_mute 2 short_channel_peak_v 3.55 overstress_devices 3}
expect_figures stress_code_first {stress stress_code.txt stress_mute.txt} $stress
expect_figures stress_mute_first {stress stress_mute.txt stress_code.txt} $stress
expect_figures stress_code_alone {stress stress_code.txt} {short_channel_peak_v 3.5 overstress_devices 2}
expect_failure stress_garbled {stress stress_garbled.txt}
expect_failure stress_unknown {stress stress_unknown.txt}
expect_failure stress_no_mos {stress stress_no_mos.txt}
expect_failure stress_no_file {stress stress_code.txt no_such_file.txt}

expect_figures array_wide_full {array_step array_wide_step.txt array_narrow_step.txt} {step_error_full_db 0.4 step_error_half_db 0.25 step_error_db 0.4}
expect_figures array_wide_half {array_step array_narrow_step.txt array_wide_step.txt} {step_error_full_db 0.25 step_error_half_db 0.4 step_error_db 0.4}
expect_figures array_even {array_step array_even.txt array_even.txt} {step_error_db 0}
expect_figures array_falling {array_step array_falling.txt array_even.txt} {step_error_full_db 6 step_error_db 6}
expect_failure array_missing_code {array_step array_even.txt array_missing_code.txt}
expect_failure array_repeated_code {array_step array_repeated_code.txt array_even.txt}
expect_failure array_garbled {array_step array_garbled.txt array_even.txt}
expect_failure array_no_file {array_step array_even.txt no_such_file.txt}
expect_failure array_one_table {array_step array_even.txt}

set driver {cg_off_worst_v 0.07 cg_on_error_v 0.07 output_error_v 0.07 codes_working 16}
expect_figures driver_working {driver driver_working.txt} $driver
expect_figures driver_reversed {driver driver_reversed.txt} $driver
expect_figures driver_off_high {driver driver_off_high.txt} {cg_off_worst_v 0.15 codes_working 15}
expect_figures driver_on_high {driver driver_on_high.txt} {cg_on_error_v 0.15 codes_working 15}
expect_figures driver_swapped {driver driver_swapped.txt} {output_error_v 3.3 codes_working 15}
expect_figures driver_range_swapped {driver driver_range_swapped.txt} {output_error_v 3.3 codes_working 15}
expect_figures driver_mute_late {driver driver_mute_late.txt} {output_error_v 0.15 codes_working 15}
expect_failure driver_missing_code {driver driver_missing_code.txt}
expect_failure driver_repeated_code {driver driver_repeated_code.txt}
expect_failure driver_garbled {driver driver_garbled.txt}
expect_failure driver_short_row {driver driver_short_row.txt}
expect_failure driver_no_file {driver no_such_file.txt}
expect_failure driver_two_files {driver driver_working.txt driver_working.txt}

finish
