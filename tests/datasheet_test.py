#!/usr/bin/env python3
# Traga datasheet table tests

import contextlib
import io
import os
import shutil
import sys
import tempfile

here = os.path.dirname(os.path.abspath(__file__))
root = os.path.dirname(here)
sys.path.insert(0, os.path.join(root, "scripts"))

import datasheet_plots as sheet  # noqa: E402

cases = os.path.join(here, "cases")
run = os.path.join(cases, "datasheet_run", "traga")
config = os.path.join("tests", "cases", "datasheet_config.toml")
array_config = os.path.join("tests", "cases", "datasheet_array_config.toml")
results = {"passed": 0, "failed": 0}


def case(name):
    return os.path.join(cases, name)


def check(name, test):
    try:
        test()
    except AssertionError as error:
        results["failed"] += 1
        print(f"FAILED  {name}: {error}")
        return
    except Exception as error:
        results["failed"] += 1
        print(f"FAILED  {name}: {type(error).__name__}: {error}")
        return
    results["passed"] += 1
    print(f"ok      {name}")


def expect_equal(got, expected, tolerance=1e-9):
    if isinstance(expected, float):
        assert abs(got - expected) <= tolerance, f"got {got}, expected {expected}"
    else:
        assert got == expected, f"got {got!r}, expected {expected!r}"


def expect_error(call, words):
    try:
        call()
    except sheet.DataError as error:
        assert words in str(error), f"error '{error}' does not say '{words}'"
        return
    raise AssertionError(f"no error, expected one saying '{words}'")


def run_main(arguments):
    output = io.StringIO()
    errors = io.StringIO()
    with contextlib.redirect_stdout(output), contextlib.redirect_stderr(errors):
        status = sheet.main(arguments)
    return status, output.getvalue(), errors.getvalue()


def table_arguments(out, run_folder=run, only="table:rows,table:characteristics,table:voltages,table:area,"
                                               "table:codes,table:impedance,table:supply"):
    return ["--run", run_folder, "--config", config, "--array-config", array_config,
            "--out", out, "--run-name", "test case run", "--only", only]


def read(path):
    with open(path) as handle:
        return handle.read()


def row_of(text, first):
    """Cells of the list-table row that begins with the given cell."""
    lines = text.splitlines()
    for index, line in enumerate(lines):
        if line == f"   * - {first}":
            cells = [first]
            for following in lines[index + 1:]:
                if not following.startswith("     - "):
                    break
                cells.append(following[len("     - "):])
            return cells
    raise AssertionError(f"no row '{first}'")


os.chdir(root)
print("datasheet table tests")

# read tables


def ladder_steps():
    ladder = sheet.gain_ladder(os.path.join(run, "spec", "gain", "tt_temp_27", "gain_table.txt"))
    expect_equal(ladder[(1, 14)]["gain"], 9.1)
    expect_equal(ladder[(0, 0)]["gain"], -36.9)
    for range_bit in (1, 0):
        for code in range(1, 15):
            expect_equal(ladder[(range_bit, code)]["step"], 3.0, 1e-6)


check("ladder_steps", ladder_steps)
check("table_garbled", lambda: expect_error(lambda: sheet.read_columns(case("datasheet_garbled_table.txt"), 5),
                                            "is not a number"))
check("table_short_row", lambda: expect_error(lambda: sheet.read_columns(case("datasheet_short_row.txt"), 5),
                                              "4 columns where 5"))
check("table_empty", lambda: expect_error(lambda: sheet.read_columns(case("datasheet_empty_table.txt"), 5),
                                          "no data rows"))
check("table_missing", lambda: expect_error(lambda: sheet.read_columns(case("datasheet_no_such_file.txt"), 5),
                                            "missing input file"))
check("ladder_missing_code", lambda: expect_error(
    lambda: sheet.gain_ladder(case("datasheet_gain_missing_code.txt")), "no range 0, code 7"))
check("ladder_repeated_code", lambda: expect_error(
    lambda: sheet.gain_ladder(case("datasheet_gain_repeated_code.txt")), "appears twice"))
check("ladder_wrong_table", lambda: expect_error(
    lambda: sheet.gain_ladder(os.path.join(run, "spec", "gain", "tt_temp_27", "input_table.txt")), "4 columns"))


def figures_known():
    figures = sheet.read_figures(os.path.join(run, "spec", "gain", "fast_temp_105", "run.log"))
    expect_equal(figures["mute_gain_db_full"], -50.8)
    expect_equal(figures["bandwidth_mhz_half_code14"], 512.0)
    assert "input_x" not in figures, "a measure line was read as a figure"


check("figures_known", figures_known)
check("figures_garbled", lambda: expect_error(lambda: sheet.read_figures(case("datasheet_garbled_log.txt")),
                                              "not a finite number"))
check("figure_absent", lambda: expect_error(lambda: sheet.figure({}, "op1db_dbm", "log"), "no figure op1db_dbm"))


def values_known():
    values = sheet.read_values(os.path.join(run, "spec", "values.csv"))
    expect_equal(len(values), 21)
    expect_equal(values[5]["where"], "slow temp=105")
    expect_equal(values[5]["value"], 7.5)


check("values_known", values_known)
check("values_garbled", lambda: expect_error(lambda: sheet.read_values(case("datasheet_values_garbled.csv")),
                                             "is not a number"))
check("values_header", lambda: expect_error(lambda: sheet.read_values(case("datasheet_values_header.csv")),
                                            "header"))


def sweep_in_gigahertz():
    sweep = sheet.read_sweep(os.path.join(run, "spec", "gain", "tt_temp_27", "gain_sweep_code14.txt"))
    expect_equal(len(sweep), 51)
    expect_equal(sweep[0][0], 1.0)
    expect_equal(sweep[20][0], 2.0, 1e-9)
    expect_equal(sweep[20][1], 9.0, 1e-9)


check("sweep_in_gigahertz", sweep_in_gigahertz)
check("sweep_falling", lambda: expect_error(lambda: sheet.read_sweep(case("datasheet_sweep_falling.txt")),
                                            "do not rise"))


def power_sweep_known():
    sweep = sheet.read_power_sweep(os.path.join(run, "spec", "p1db", "tt_temp_27", "p1db_table.txt"))
    expect_equal(sweep[0], (-14.0, -5.2))


check("power_sweep_known", power_sweep_known)
check("power_sweep_no_columns", lambda: expect_error(
    lambda: sheet.read_power_sweep(os.path.join(run, "spec", "gain", "tt_temp_27", "gain_table.txt")),
    "no '# columns"))


def drift_currents_known():
    currents = sheet.read_drift_currents(os.path.join(run, "spec", "drift", "slow", "run.log"))
    expect_equal(currents, [(-40.0, 14.0), (27.0, 17.0), (105.0, 21.0)])


check("drift_currents_known", drift_currents_known)
check("drift_currents_none", lambda: expect_error(
    lambda: sheet.read_drift_currents(case("datasheet_drift_log_none.txt")), "no supply current"))


def model_currents_known():
    table = sheet.code_table(os.path.join(run, "spec", "model", "tt", "model_table.txt"), 7, "model figures")
    expect_equal(table[(1, 14)][4], 15.0)
    expect_equal(table[(0, 14)][4], 7.5)
    expect_equal(table[(1, 0)][4], 1.0)


check("model_currents_known", model_currents_known)


def compression_known():
    table = sheet.read_compression(case("datasheet_compression.txt"))
    expect_equal(table[(1, 14)], [6.0, 16.0])
    expect_equal(table[(0, 0)], [-11.0, -1.0])


check("compression_known", compression_known)
check("compression_wrong_table", lambda: expect_error(
    lambda: sheet.read_compression(os.path.join(run, "spec", "model", "tt", "model_table.txt")), "7 columns"))

# pick extremes


def summary_both_orders():
    for entries in ([("slow temp=105", 7.5), ("tt temp=27", 9.0), ("fast temp=-40", 10.25)],
                    [("fast temp=-40", 10.25), ("tt temp=27", 9.0), ("slow temp=105", 7.5)]):
        summary = sheet.summarise(entries)
        expect_equal(summary["least"], 7.5)
        expect_equal(summary["least_where"], "slow temp=105")
        expect_equal(summary["greatest"], 10.25)
        expect_equal(summary["greatest_where"], "fast temp=-40")
        expect_equal(summary["typical"], 9.0)
    expect_equal(sheet.summarise([("tt sample 1", 0.2), ("tt sample 2", 0.4)])["typical"], None)


check("summary_both_orders", summary_both_orders)


def worst_follows_limit():
    for entries in ([("slow", 1.0), ("fast", 2.0)], [("fast", 2.0), ("slow", 1.0)]):
        summary = sheet.summarise(entries)
        expect_equal(sheet.worst_where(summary, {"min": 0.5}), "slow")
        expect_equal(sheet.worst_where(summary, {"max": 3.0}), "fast")


check("worst_follows_limit", worst_follows_limit)


def magnitude_keeps_sign():
    for entries in ([("tt", 2.0), ("fast", -3.0)], [("fast", -3.0), ("tt", 2.0)]):
        expect_equal(sheet.largest_magnitude(entries), ("fast", -3.0))
    for entries in ([("tt", -2.0), ("fast", 3.0)], [("fast", 3.0), ("tt", -2.0)]):
        expect_equal(sheet.largest_magnitude(entries), ("fast", 3.0))


check("magnitude_keeps_sign", magnitude_keeps_sign)
check("summary_empty", lambda: expect_error(lambda: sheet.summarise([]), "no values"))

# convert units


def quantities_known():
    expect_equal(sheet.parse_quantity("75u"), 75e-6, 1e-18)
    expect_equal(sheet.parse_quantity("1.5MEG"), 1.5e6)
    expect_equal(sheet.parse_quantity("2p"), 2e-12, 1e-24)
    expect_equal(sheet.parse_quantity("3"), 3.0)


check("quantities_known", quantities_known)
check("quantity_garbled", lambda: expect_error(lambda: sheet.parse_quantity("10q"), "not a SPICE quantity"))


def mim_areas_known():
    area, count = sheet.mim_areas(os.path.join(run, "netlists", "traga_input.schematic.spice"))
    expect_equal(area, 7200.0, 1e-6)
    expect_equal(count, 2)
    area, count = sheet.mim_areas(os.path.join(run, "netlists", "traga_driver.schematic.spice"))
    expect_equal(area, 200.0, 1e-6)
    expect_equal(count, 1)


check("mim_areas_known", mim_areas_known)
check("mim_with_m", lambda: expect_error(lambda: sheet.mim_areas(case("datasheet_netlist_m.spice")), "plain w and l"))
check("mim_garbled", lambda: expect_error(lambda: sheet.mim_areas(case("datasheet_netlist_garbled.spice")),
                                          "not a SPICE quantity"))


def formats_known():
    expect_equal(sheet.format_value(-0.001, "dB"), "0")
    expect_equal(sheet.format_value(1.00019, ""), "1.0002")
    expect_equal(sheet.format_limit({"min": 6, "unit": "dB"}), "at least 6 dB")
    expect_equal(sheet.format_limit({"max": 0.6, "unit": "dB"}), "at most 0.6 dB")
    expect_equal(sheet.describe_where("fast temp=105 vdd=3.0"), "fast, 105 C, 3.0 V")
    expect_equal(sheet.describe_where("tt sample 9"), "tt, sample 9")
    expect_equal(sheet.rst_text("%"), "\\%")
    expect_equal(sheet.rst_text("largest |step - 3 dB|"), "largest \\|step - 3 dB\\|")
    expect_equal(sheet.rst_text(""), " ")


check("formats_known", formats_known)

# read limits and find runs


def specs_in_order():
    specs, corners = sheet.read_specs(config)
    expect_equal([spec["name"] for spec in specs],
                 ["max_gain", "step_full", "step_full_mismatch", "supply_current", "model_oip3", "cascode_headroom",
                  "overstress_devices", "function_corners"])
    expect_equal([spec["source"] for spec in specs], ["specification"] * 5 + ["project"] * 3)
    expect_equal(corners["slow"]["vdd"], 3.0)


check("specs_in_order", specs_in_order)
check("specs_no_limit", lambda: expect_error(lambda: sheet.read_specs(case("datasheet_no_limit.toml")), "no limit"))
check("specs_missing", lambda: expect_error(lambda: sheet.read_specs(case("datasheet_no_such.toml")),
                                            "missing input file"))


def folders_found():
    with tempfile.TemporaryDirectory() as scratch:
        for name in ("tt_temp_27", "tt_temp_-40.0", "tt_temp_105_vdd_3.0", "slow", "slow_temp_27"):
            os.makedirs(os.path.join(scratch, name))
        expect_equal(os.path.basename(sheet.run_folder(scratch, "tt", 27)), "tt_temp_27")
        expect_equal(os.path.basename(sheet.run_folder(scratch, "tt", -40)), "tt_temp_-40.0")
        expect_equal(os.path.basename(sheet.run_folder(scratch, "slow")), "slow")
        expect_error(lambda: sheet.run_folder(scratch, "tt", 105), "missing run folder")
        expect_error(lambda: sheet.run_folder(scratch, "fast"), "missing run folder")
        os.makedirs(os.path.join(scratch, "tt_temp_27.0"))
        expect_error(lambda: sheet.run_folder(scratch, "tt", 27), "more than one")


check("folders_found", folders_found)

# write the tables of a whole run


def tables_known():
    with tempfile.TemporaryDirectory() as out:
        status, output, errors = run_main(table_arguments(out))
        assert status == 0, f"status {status}: {errors}"
        rows = read(os.path.join(out, "datasheet_rows.inc"))
        assert "Generated by scripts/datasheet_plots.py" in rows.splitlines()[0], "no generated header"
        expect_equal(row_of(rows, "max_gain")[2:], ["7.50", "9.00", "10.25", "dB", "at least 6 dB", "slow, 105 C"])
        expect_equal(row_of(rows, "step_full")[2:], ["0.05", "0.12", "0.30", "dB", "at most 0.6 dB", "slow, 105 C"])
        expect_equal(row_of(rows, "step_full_mismatch")[2:], ["0.20", " ", "0.40", "dB", "at most 0.6 dB",
                                                              "tt, sample 2"])
        expect_equal(row_of(rows, "supply_current")[2:5], [" ", "23.00", " "])
        expect_equal(row_of(rows, "model_oip3 (stretch)")[-1], "not measured in this run")
        expect_equal(row_of(rows, "cascode_headroom (own row)")[2:], ["0.120", " ", "0.150", "V", "at least 0.1 V",
                                                                      "fast, 105 C, 3.0 V"])
        expect_equal(row_of(rows, "array_step (array alone)")[2:5], ["0.20", "0.20", "0.29"])
        expect_equal(row_of(rows, "overstress_devices (own row)")[2:5], [" ", " ", "0"])
        expect_equal(row_of(rows, "function_corners (own row)")[2:], ["15", "15", "15", "codes",
                                                                      "at least 15 codes", "equal at all 3"])

        other = read(os.path.join(out, "datasheet_characteristics.inc"))
        expect_equal(row_of(other, "Mute gain")[2:5], ["-50.80", "-50.10", "-50.00"])
        expect_equal(row_of(other, "Mute gain relative to code 0")[2:5], ["-18.60", "-17.20", "-17.00"])
        expect_equal(row_of(other, "3 dB bandwidth, full range")[2:5], ["500", "515", "522"])
        expect_equal(row_of(other, "Input reactance, code 14")[2:5], ["-38.0", "-37.9", "-37.2"])
        expect_equal(row_of(other, "Supply current, code 14")[2:5], ["14.00", "23.00", "36.00"])

        voltages = read(os.path.join(out, "datasheet_voltages.inc"))
        expect_equal(row_of(voltages, "on cell, switched cascode, gate to drain")[1:],
                     ["-0.680", "-1.180", "fast, 105 C; fast, 105 C"])
        expect_equal(row_of(voltages, "protective drain to substrate (junction)")[1:3], ["4.280", "4.780"])

        area = read(os.path.join(out, "datasheet_area.inc"))
        expect_equal(row_of(area, "sum")[3:], ["13025", "250000"])
        expect_equal(row_of(area, "traga_input")[1:4], ["not drawn", "2", "7200"])

        codes = read(os.path.join(out, "datasheet_codes.inc"))
        expect_equal(row_of(codes, "14")[1:5], ["9.10", "3.00", "-194.00", "515"])

        impedance = read(os.path.join(out, "datasheet_impedance.inc"))
        expect_equal(row_of(impedance, "0")[1:], ["11.0", "-50.0", "11.5", "-50.0"])
        expect_equal(row_of(impedance, "14")[1:3], ["12.4", "-36.0"])

        supply = read(os.path.join(out, "datasheet_supply.inc"))
        expect_equal(row_of(supply, "14")[1:], ["15.00", "7.50", "11.25", "5.62", "22.50", "11.25"])


check("tables_known", tables_known)


def missing_file_fails():
    with tempfile.TemporaryDirectory() as scratch:
        copy = os.path.join(scratch, "traga")
        shutil.copytree(run, copy)
        os.remove(os.path.join(copy, "spec", "gain", "tt_temp_27", "input_table.txt"))
        with open(os.path.join(scratch, "datasheet_impedance.inc"), "w") as handle:
            handle.write("table of an older run\n")
        status, output, errors = run_main(table_arguments(scratch, copy, "table:impedance"))
        expect_equal(status, 1)
        assert "missing input file" in errors and "tt_temp_27" in errors, f"message was '{errors}'"
        assert not os.path.exists(os.path.join(scratch, "datasheet_impedance.inc")), "an older table was left in place"


check("missing_file_fails", missing_file_fails)


def missing_run_fails():
    with tempfile.TemporaryDirectory() as scratch:
        status, output, errors = run_main(table_arguments(scratch, os.path.join(scratch, "no_run"), "table:codes"))
        expect_equal(status, 1)
        assert "missing run folder" in errors, f"message was '{errors}'"


check("missing_run_fails", missing_run_fails)


def unknown_product_fails():
    with tempfile.TemporaryDirectory() as scratch:
        try:
            run_main(table_arguments(scratch, run, "table:nothing"))
        except SystemExit as stop:
            expect_equal(stop.code, 2)
            return
    raise AssertionError("an unknown product was accepted")


check("unknown_product_fails", unknown_product_fails)

print(f"{results['passed']} passed, {results['failed']} failed")
sys.exit(1 if results["failed"] else 0)
