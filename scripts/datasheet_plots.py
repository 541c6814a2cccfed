#!/usr/bin/env python3
# Traga datasheet tables and plots

import argparse
import csv
import glob
import json
import math
import os
import re
import sys
import textwrap
import tomllib

CORNERS = ("tt", "slow", "fast")
TEMPERATURES = (-40, 27, 105)
CODES = tuple(range(15))
TOP_CODE = 14
SWEEP_CODES = (0, 5, 10, 14)
RANGES = {1: "full", 0: "half"}

GENERATOR = "scripts/datasheet_plots.py"

# Tables that the datasheet includes, and the plots, by product name.
TABLES = ("rows", "characteristics", "voltages", "area", "codes", "impedance", "supply")
PLOTS = ("gain_phase", "gain_sweep", "p1db", "drift", "supply", "compression")

PEAK_VOLTAGES = (
    ("vgd_on_protective", "on cell, protective device, gate to drain"),
    ("vds_on_protective", "on cell, protective device, drain to source"),
    ("vgd_on_cascode", "on cell, switched cascode, gate to drain"),
    ("vds_on_cascode", "on cell, switched cascode, drain to source"),
    ("vds_on_input", "on cell, input device, drain to source"),
    ("vgd_off_cascode", "off cell, switched cascode, gate to drain"),
    ("vds_off_protective", "off cell, protective device, drain to source"),
    ("vdb_protective", "protective drain to substrate (junction)"),
)

SI_SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0, "k": 1e3, "meg": 1e6}

DECIMALS = {"dB": 2, "dBm": 2, "deg": 2, "mA": 2, "%": 2, "us": 2, "V": 3, "MHz": 0,
            "ohm": 1, "codes": 0, "devices": 0, "checks": 0, "bits": 0, "violations": 0,
            "ns": 3, "um2": 0, "": 4}


class DataError(Exception):
    pass


# read inputs

def need_file(path):
    if not os.path.isfile(path):
        raise DataError(f"missing input file {path}")
    return path


def parse_number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise DataError(f"{where}: '{text}' is not a number") from None
    if not math.isfinite(value):
        raise DataError(f"{where}: '{text}' is not a finite number")
    return value


def read_columns(path, count):
    rows = []
    with open(need_file(path)) as handle:
        for number, line in enumerate(handle, 1):
            text = line.strip()
            if not text or text.startswith("#"):
                continue
            fields = text.split()
            if len(fields) != count:
                raise DataError(f"{path}:{number}: {len(fields)} columns where {count} are expected")
            rows.append([parse_number(field, f"{path}:{number}") for field in fields])
    if not rows:
        raise DataError(f"{path}: no data rows")
    return rows


def read_figures(path):
    figures = {}
    pattern = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*) = (\S+)\s*$")
    with open(need_file(path)) as handle:
        for number, line in enumerate(handle, 1):
            match = pattern.match(line)
            if match:
                figures[match.group(1)] = parse_number(match.group(2), f"{path}:{number}")
    return figures


def figure(figures, name, path):
    if name not in figures:
        raise DataError(f"{path}: no figure {name}")
    return figures[name]


def read_values(path):
    with open(need_file(path), newline="") as handle:
        reader = csv.reader(handle)
        header = next(reader, None)
        if header != ["row", "where", "value", "unit", "netlist"]:
            raise DataError(f"{path}: header is {header}, not row,where,value,unit,netlist")
        values = []
        for number, fields in enumerate(reader, 2):
            if len(fields) != 5:
                raise DataError(f"{path}:{number}: {len(fields)} fields where 5 are expected")
            row, where, value, unit, netlist = fields
            values.append({"row": row, "where": where, "unit": unit, "netlist": netlist,
                           "value": parse_number(value, f"{path}:{number}")})
    if not values:
        raise DataError(f"{path}: no values")
    return values


def read_specs(config, root="."):
    """Rows of a sign-off configuration, those of its included limits first."""
    with open(need_file(config), "rb") as handle:
        own = tomllib.load(handle)
    included = {}
    if "include" in own:
        with open(need_file(os.path.join(root, own["include"])), "rb") as handle:
            included = tomllib.load(handle)
    specs = []
    for source, document in (("specification", included), ("project", own)):
        for spec in document.get("spec", []):
            if "min" not in spec and "max" not in spec:
                raise DataError(f"{config}: row {spec.get('name')} has no limit")
            specs.append(dict(spec, source=source))
    corners = {corner["name"]: corner for corner in included.get("corner", []) + own.get("corner", [])}
    if not specs:
        raise DataError(f"{config}: no rows")
    return specs, corners


def parse_quantity(text):
    match = re.fullmatch(r"([-+0-9.eE]+)(meg|[fpnumk]?)", text.strip(), re.IGNORECASE)
    if not match:
        raise DataError(f"'{text}' is not a SPICE quantity")
    return parse_number(match.group(1), text) * SI_SCALE[match.group(2).lower()]


def mim_areas(netlist):
    """Plate area of every cap_cmim in a netlist, in um2, with the count."""
    total = 0.0
    count = 0
    with open(need_file(netlist)) as handle:
        for number, line in enumerate(handle, 1):
            fields = line.split("$")[0].split()
            if "cap_cmim" not in fields:
                continue
            sizes = dict(field.split("=", 1) for field in fields if "=" in field)
            if "w" not in sizes or "l" not in sizes or "m" in sizes:
                raise DataError(f"{netlist}:{number}: cap_cmim without plain w and l")
            total += parse_quantity(sizes["w"]) * parse_quantity(sizes["l"]) * 1e12
            count += 1
    return total, count


# find run folders

def run_folder(bench_dir, corner, temp=None):
    """The one run folder of a bench at a corner and temperature, with no other setting."""
    matches = []
    for path in glob.glob(os.path.join(bench_dir, corner + "*")):
        name = os.path.basename(path)
        if temp is None and name == corner:
            matches.append(path)
        elif temp is not None:
            found = re.fullmatch(re.escape(corner) + r"_temp_(-?[0-9.]+)", name)
            if found and float(found.group(1)) == float(temp):
                matches.append(path)
    where = f"{corner}" + ("" if temp is None else f", {temp} C")
    if not matches:
        raise DataError(f"missing run folder in {bench_dir} for {where}")
    if len(matches) > 1:
        raise DataError(f"more than one run folder in {bench_dir} for {where}: {sorted(matches)}")
    return matches[0]


def netlist_kinds(run):
    """Cells of a sign-off run and whether each was simulated as schematic or extracted."""
    kinds = {}
    for path in glob.glob(os.path.join(run, "netlists", "*.spice")):
        name = os.path.basename(path)
        if name.endswith(".schematic.spice"):
            kinds[name[:-len(".schematic.spice")]] = "schematic"
        else:
            kinds[name[:-len(".spice")]] = "extracted"
    if not kinds:
        raise DataError(f"missing netlists in {os.path.join(run, 'netlists')}")
    return kinds


def describe_netlists(kinds):
    def names(kind):
        cells = sorted(cell.removeprefix("traga_") for cell, found in kinds.items() if found == kind)
        return cells[0] if len(cells) == 1 else ", ".join(cells[:-1]) + " and " + cells[-1]

    parts = [f"{kind} {names(kind)}" for kind in ("extracted", "schematic") if kind in kinds.values()]
    return " with ".join(parts)


# compute figures

def is_typical(where):
    return where in ("tt", "tt temp=27")


def summarise(entries):
    """Least, typical and greatest of (where, value) pairs, with where the extremes occur."""
    if not entries:
        raise DataError("no values to summarise")
    least = min(entries, key=lambda entry: entry[1])
    greatest = max(entries, key=lambda entry: entry[1])
    typical = [value for where, value in entries if is_typical(where)]
    return {"least": least[1], "least_where": least[0],
            "greatest": greatest[1], "greatest_where": greatest[0],
            "typical": typical[0] if typical else None, "count": len(entries)}


def worst_where(summary, spec):
    """Where a row comes nearest its limit: the least for a minimum, the greatest for a maximum."""
    if "min" in spec:
        return summary["least_where"]
    return summary["greatest_where"]


def largest_magnitude(entries):
    """The (where, value) pair of greatest magnitude, sign kept."""
    if not entries:
        raise DataError("no values to compare")
    return max(entries, key=lambda entry: abs(entry[1]))


def gain_ladder(path):
    """Gain, phase and bandwidth per code and range from a gain table, with each step."""
    ladder = {}
    for range_bit, code, gain, phase, bandwidth in read_columns(path, 5):
        if range_bit not in RANGES or code not in CODES:
            raise DataError(f"{path}: range {range_bit:g}, code {code:g} is not a range and code")
        key = (int(range_bit), int(code))
        if key in ladder:
            raise DataError(f"{path}: range {key[0]}, code {key[1]} appears twice")
        ladder[key] = {"gain": gain, "phase": phase, "bandwidth": bandwidth}
    for range_bit in RANGES:
        for code in CODES:
            if (range_bit, code) not in ladder:
                raise DataError(f"{path}: no range {range_bit}, code {code}")
            if code > 0:
                ladder[(range_bit, code)]["step"] = (ladder[(range_bit, code)]["gain"]
                                                     - ladder[(range_bit, code - 1)]["gain"])
    return ladder


def code_table(path, count, name):
    """Rows of a per-code table (range and code first) keyed by range and code, every code present."""
    table = {}
    for fields in read_columns(path, count):
        range_bit, code = fields[0], fields[1]
        if range_bit not in RANGES or code not in CODES:
            raise DataError(f"{path}: range {range_bit:g}, code {code:g} is not a range and code")
        key = (int(range_bit), int(code))
        if key in table:
            raise DataError(f"{path}: range {key[0]}, code {key[1]} appears twice")
        table[key] = fields[2:]
    for code in CODES:
        if (1, code) not in table:
            raise DataError(f"{path}: no {name} at range 1, code {code}")
    return table


def read_sweep(path):
    rows = read_columns(path, 2)
    frequencies = [row[0] for row in rows]
    if any(later <= earlier for earlier, later in zip(frequencies, frequencies[1:])):
        raise DataError(f"{path}: frequencies do not rise")
    return [(frequency / 1e9, gain) for frequency, gain in rows]


def read_power_sweep(path):
    """Input and output power of a p1db table, whose '# columns' line names pin_dbm and pout_dbm first."""
    names = None
    with open(need_file(path)) as handle:
        for line in handle:
            match = re.match(r"^#\s*columns\s+(.*)$", line.strip())
            if match:
                names = match.group(1).split()
    if names is None or names[:2] != ["pin_dbm", "pout_dbm"]:
        raise DataError(f"{path}: no '# columns pin_dbm pout_dbm ...' line")
    rows = read_columns(path, len(names))
    inputs = [row[0] for row in rows]
    if any(later <= earlier for earlier, later in zip(inputs, inputs[1:])):
        raise DataError(f"{path}: input powers do not rise")
    return [(row[0], row[1]) for row in rows]


def read_drift(path):
    rows = read_columns(path, 2)
    temperatures = [row[0] for row in rows]
    if len(rows) < 2 or any(later <= earlier for earlier, later in zip(temperatures, temperatures[1:])):
        raise DataError(f"{path}: temperatures do not rise over two or more rows")
    return rows


def read_drift_currents(path):
    """Supply current per temperature from the drift bench's 'at T C: gain G dB, supply current I mA' lines."""
    pattern = re.compile(r"^at (\S+) C: gain (\S+) dB, supply current (\S+) mA\s*$")
    currents = []
    with open(need_file(path)) as handle:
        for number, line in enumerate(handle, 1):
            match = pattern.match(line)
            if match:
                where = f"{path}:{number}"
                currents.append((parse_number(match.group(1), where), parse_number(match.group(3), where)))
    if not currents:
        raise DataError(f"{path}: no supply current per temperature")
    return currents


# format tables

def format_value(value, unit):
    if value is None:
        return ""
    decimals = DECIMALS.get(unit, 3)
    text = f"{value:.{decimals}f}"
    return "0" if re.fullmatch(r"-?0\.?0*", text) else text


def format_limit(spec):
    unit = f" {spec['unit']}" if spec.get("unit") else ""
    if "min" in spec and "max" in spec:
        return f"{spec['min']:g} to {spec['max']:g}{unit}"
    if "min" in spec:
        return f"at least {spec['min']:g}{unit}"
    return f"at most {spec['max']:g}{unit}"


def describe_where(where):
    words = []
    for token in where.split():
        if token.startswith("temp="):
            words.append(token[len("temp="):] + " C")
        elif token.startswith("vdd="):
            words.append(token[len("vdd="):] + " V")
        elif words and words[-1] == "sample":
            words[-1] = f"sample {token}"
        else:
            words.append(token)
    return ", ".join(words)


def rst_text(cell):
    """A table cell with reStructuredText's markup characters escaped."""
    text = re.sub(r"([\\|*`])", r"\\\1", str(cell))
    if re.fullmatch(r"[^\w\s]+", text):
        text = "\\" + text
    return text or " "


def list_table(header, rows, widths=None):
    lines = [".. list-table::", "   :header-rows: 1"]
    if widths:
        lines.append("   :widths: " + " ".join(str(width) for width in widths))
    lines.append("")
    for row in [header] + rows:
        for index, cell in enumerate(row):
            text = rst_text(cell)
            lines.append(("   * - " if index == 0 else "     - ") + text)
    return "\n".join(lines) + "\n"


def generated_header(inputs):
    return (f".. Generated by {GENERATOR} (make datasheet) from {inputs}.\n"
            ".. Edit the script, not this file.\n\n")


def rows_table(specs, values):
    """Least, typical and greatest of every row, with its limit and where it comes nearest."""
    by_row = {}
    for entry in values:
        by_row.setdefault(entry["row"], []).append(entry)
    body = []
    for spec in specs:
        entries = by_row.get(spec["name"], [])
        unit = spec.get("unit", "")
        label = spec["name"] + (" (stretch)" if spec.get("stretch") else "")
        if spec["source"] == "project":
            label += " (own row)"
        if spec.get("alone"):
            label += " (array alone)"
        if not entries:
            body.append([label, spec.get("about", ""), "", "", "", unit, format_limit(spec),
                         "not measured in this run"])
            continue
        summary = summarise([(entry["where"], entry["value"]) for entry in entries])
        least, typical, greatest = (format_value(summary[key], unit) for key in ("least", "typical", "greatest"))

        # show a lone figure once, as typical at tt and on the side of its limit elsewhere
        if summary["count"] == 1:
            if summary["typical"] is not None:
                least = greatest = ""
            elif "min" in spec:
                greatest = ""
            else:
                least = ""
        if summary["count"] > 1 and summary["least"] == summary["greatest"]:
            nearest = f"equal at all {summary['count']}"
        else:
            nearest = describe_where(worst_where(summary, spec))
        body.append([label, spec.get("about", ""), least, typical, greatest, unit, format_limit(spec), nearest])
    return list_table(["Row", "Condition", "Min", "Typ", "Max", "Unit", "Limit", "Nearest the limit at"],
                      body, widths=[12, 34, 7, 7, 7, 6, 12, 15])


# build tables from a run

def gain_runs(run):
    """The gain bench's run folders at every corner and temperature."""
    return [(corner, temp, run_folder(os.path.join(run, "spec", "gain"), corner, temp))
            for corner in CORNERS for temp in TEMPERATURES]


def where_text(corner, temp=None):
    return corner if temp is None else f"{corner} temp={temp}"


def characteristics_table(run):
    collected = {name: [] for name in ("mute", "feedthrough", "bandwidth_full", "bandwidth_half",
                                       "r0", "x0", "r14", "x14")}
    for corner, temp, folder in gain_runs(run):
        log = os.path.join(folder, "run.log")
        figures = read_figures(log)
        where = where_text(corner, temp)
        mute = figure(figures, "mute_gain_db_full", log)
        collected["mute"].append((where, mute))
        collected["feedthrough"].append((where, mute - figure(figures, "gain_db_full_code0", log)))
        for range_name in ("full", "half"):
            for code in CODES:
                collected[f"bandwidth_{range_name}"].append(
                    (f"{where} code {code}", figure(figures, f"bandwidth_mhz_{range_name}_code{code}", log)))
        for code in (0, TOP_CODE):
            collected[f"r{code}"].append((where, figure(figures, f"input_resistance_ohm_code{code}", log)))
            collected[f"x{code}"].append((where, figure(figures, f"input_reactance_ohm_code{code}", log)))

    currents = []
    for corner in CORNERS:
        log = os.path.join(run_folder(os.path.join(run, "spec", "drift"), corner), "run.log")
        currents += [(where_text(corner, f"{temp:g}"), current) for temp, current in read_drift_currents(log)]
    range_currents = {1: [], 0: []}
    for corner in CORNERS:
        log = os.path.join(run_folder(os.path.join(run, "spec", "function"), corner), "run.log")
        figures = read_figures(log)
        for range_bit in RANGES:
            range_currents[range_bit].append((corner, figure(figures, f"supply_ma_range{range_bit}", log)))
    stress_folder = run_folder(os.path.join(run, "spec", "stress"), "fast")
    stress_log = os.path.join(stress_folder, "run.log")
    mute_current = figure(read_figures(stress_log), "supply_ma_mute", stress_log)
    stress_post = os.path.join(stress_folder, "post.log")
    short_peak = figure(read_figures(stress_post), "short_channel_peak_v", stress_post)

    def line(name, condition, entries, unit):
        summary = summarise(entries)
        return [name, condition, format_value(summary["least"], unit), format_value(summary["typical"], unit),
                format_value(summary["greatest"], unit), unit]

    rows = [
        line("Mute gain", "code 15, full range, at 2 GHz", collected["mute"], "dB"),
        line("Mute gain relative to code 0", "mute gain less the code 0 gain, full range", collected["feedthrough"], "dB"),
    ]
    for range_name in ("full", "half"):
        entries = collected[f"bandwidth_{range_name}"]
        summary = summarise(entries)
        typical = dict(entries)[f"tt temp=27 code {TOP_CODE}"]
        rows.append([f"3 dB bandwidth, {range_name} range", "every code, typical at code 14",
                     format_value(summary["least"], "MHz"), format_value(typical, "MHz"),
                     format_value(summary["greatest"], "MHz"), "MHz"])
    rows += [
        line("Input resistance, code 0", "differential, series form, at 2 GHz", collected["r0"], "ohm"),
        line("Input reactance, code 0", "differential, series form, at 2 GHz", collected["x0"], "ohm"),
        line("Input resistance, code 14", "differential, series form, at 2 GHz", collected["r14"], "ohm"),
        line("Input reactance, code 14", "differential, series form, at 2 GHz", collected["x14"], "ohm"),
        line("Supply current, code 14", "full range, drift bench, -40 to 105 C", currents, "mA"),
        line("Supply current, code 14", "full range, function bench, 2 GHz tone", range_currents[1], "mA"),
        line("Supply current, code 14", "half range, function bench, 2 GHz tone", range_currents[0], "mA"),
        ["Supply current in mute", "fast corner only", "", "", format_value(mute_current, "mA"), "mA"],
        ["Largest terminal-pair voltage of a device shorter than its rated length",
         "operating points at code 14 and in mute, fast corner only", "", "", format_value(short_peak, "V"), "V"],
    ]
    return list_table(["Characteristic", "Condition", "Min", "Typ", "Max", "Unit"], rows,
                      widths=[24, 34, 8, 8, 8, 6])


def voltages_table(run):
    peaks = {name: {"3dbm": [], "p1db": []} for name, _ in PEAK_VOLTAGES}
    for corner in CORNERS:
        for temp in TEMPERATURES:
            log = os.path.join(run_folder(os.path.join(run, "spec", "p1db"), corner, temp), "post.log")
            figures = read_figures(log)
            for name, _ in PEAK_VOLTAGES:
                for level in ("3dbm", "p1db"):
                    peaks[name][level].append((where_text(corner, temp), figure(figures, f"{name}_at_{level}", log)))
    rows = []
    for name, label in PEAK_VOLTAGES:
        at_3dbm = largest_magnitude(peaks[name]["3dbm"])
        at_p1db = largest_magnitude(peaks[name]["p1db"])
        rows.append([label, format_value(at_3dbm[1], "V"), format_value(at_p1db[1], "V"),
                     f"{describe_where(at_3dbm[0])}; {describe_where(at_p1db[0])}"])
    return list_table(["Terminal pair", "At 3 dBm out (V)", "At P1dB (V)", "Where (3 dBm; P1dB)"], rows,
                      widths=[40, 14, 14, 32])


def area_table(run, array_run):
    report = os.path.join(array_run, "report.json")
    with open(need_file(report)) as handle:
        try:
            figures = json.load(handle)["figures"]
        except (json.JSONDecodeError, KeyError) as error:
            raise DataError(f"{report}: no figures ({error})") from None
    if "traga_array.area_um2" not in figures:
        raise DataError(f"{report}: no figure traga_array.area_um2")
    array_area = parse_number(str(figures["traga_array.area_um2"]), report)
    kinds = netlist_kinds(run)
    rows = []
    total_mim = 0.0
    for cell in sorted(kinds):
        suffix = ".schematic.spice" if kinds[cell] == "schematic" else ".spice"
        area, count = mim_areas(os.path.join(run, "netlists", cell + suffix))
        total_mim += area
        drawn = kinds[cell] == "extracted"
        rows.append([cell, "drawn" if drawn else "not drawn", str(count), format_value(area, "um2"),
                     format_value(array_area, "um2") if cell == "traga_array" else ""])
    rows.append(["sum", "", "", format_value(total_mim, "um2"), format_value(array_area, "um2")])
    return list_table(["Block", "Layout", "MIM capacitors", "MIM plate area (um2)", "Drawn area (um2)"], rows,
                      widths=[20, 20, 15, 25, 20])


def codes_table(run):
    path = os.path.join(run_folder(os.path.join(run, "spec", "gain"), "tt", 27), "gain_table.txt")
    ladder = gain_ladder(path)
    rows = []
    for code in CODES:
        row = [str(code)]
        for range_bit in (1, 0):
            entry = ladder[(range_bit, code)]
            row += [format_value(entry["gain"], "dB"),
                    format_value(entry["step"], "dB") if code > 0 else "",
                    format_value(entry["phase"], "deg"), format_value(entry["bandwidth"], "MHz")]
        rows.append(row)
    header = ["Code", "Gain (dB)", "Step (dB)", "Phase (deg)", "BW (MHz)",
              "Gain, half (dB)", "Step, half (dB)", "Phase, half (deg)", "BW, half (MHz)"]
    return list_table(header, rows)


def impedance_table(run):
    path = os.path.join(run_folder(os.path.join(run, "spec", "gain"), "tt", 27), "input_table.txt")
    table = code_table(path, 4, "input impedance")
    for code in CODES:
        if (0, code) not in table:
            raise DataError(f"{path}: no input impedance at range 0, code {code}")
    rows = [[str(code)] + [format_value(value, "ohm") for range_bit in (1, 0) for value in table[(range_bit, code)]]
            for code in CODES]
    header = ["Code", "Resistance, full (ohm)", "Reactance, full (ohm)",
              "Resistance, half (ohm)", "Reactance, half (ohm)"]
    return list_table(header, rows)


def model_tables(run):
    tables = {}
    for corner in CORNERS:
        path = os.path.join(run_folder(os.path.join(run, "spec", "model"), corner), "model_table.txt")
        table = code_table(path, 7, "model figures")
        for code in CODES:
            if (0, code) not in table:
                raise DataError(f"{path}: no model figures at range 0, code {code}")
        tables[corner] = table
    return tables


def supply_table(run):
    tables = model_tables(run)
    rows = []
    for code in CODES:
        row = [str(code)]
        for corner in CORNERS:
            for range_bit in (1, 0):
                row.append(format_value(tables[corner][(range_bit, code)][4], "mA"))
        rows.append(row)
    header = ["Code"] + [f"{corner}, {RANGES[range_bit]} (mA)" for corner in CORNERS for range_bit in (1, 0)]
    return list_table(header, rows)


def read_compression(path):
    table = code_table(path, 4, "compression")
    for code in CODES:
        if (0, code) not in table:
            raise DataError(f"{path}: no compression at range 0, code {code}")
    return table


# draw plots

def corner_label(corner, corners):
    details = corners.get(corner, {})
    words = [corner]
    if details.get("process", corner) != corner:
        words.append(details["process"])
    if "vdd" in details:
        words.append(f"{details['vdd']:.1f} V")
    return ", ".join(words)


def draw(name, out_dir, source, build):
    try:
        import matplotlib
    except ImportError:
        raise DataError("matplotlib is not installed here (make plot-tools installs it in build/plots)") from None
    matplotlib.use("Agg")
    import matplotlib.pyplot as pyplot

    pyplot.rcParams.update({"font.size": 10, "axes.titlesize": 10, "legend.fontsize": 8,
                            "axes.grid": True, "grid.alpha": 0.3})
    figure_object = pyplot.figure(figsize=(6.4, 4.2), dpi=100)
    build(figure_object)
    footer = textwrap.wrap(source[:1].upper() + source[1:], width=125)
    figure_object.text(0.01, 0.01, "\n".join(footer), fontsize=7, color="0.35")
    figure_object.tight_layout(rect=(0, 0.03 * len(footer) + 0.01, 1, 1))
    path = os.path.join(out_dir, f"datasheet_{name}.png")
    figure_object.savefig(path, metadata={"Software": None,
                                          "Description": f"Generated by {GENERATOR} from {source}"})
    pyplot.close(figure_object)
    return path


def plot_gain_phase(run, corners, out_dir, source):
    ladders = {corner: gain_ladder(os.path.join(run_folder(os.path.join(run, "spec", "gain"), corner, 27),
                                                "gain_table.txt")) for corner in CORNERS}

    def build(canvas):
        gain_axes = canvas.add_subplot(1, 2, 1)
        phase_axes = canvas.add_subplot(1, 2, 2)
        for corner in CORNERS:
            gains = [ladders[corner][(1, code)]["gain"] for code in CODES]
            phases = [ladders[corner][(1, code)]["phase"] for code in CODES]
            gain_axes.plot(CODES, gains, marker="o", markersize=3, label=corner_label(corner, corners))
            phase_axes.plot(CODES, phases, marker="o", markersize=3, label=corner_label(corner, corners))
        gain_axes.set(xlabel="code", ylabel="gain at 2 GHz (dB)", title="Gain, full range, 27 C")
        phase_axes.set(xlabel="code", ylabel="phase at 2 GHz (deg)", title="Phase, full range, 27 C")
        for axes in (gain_axes, phase_axes):
            axes.set_xticks(range(0, 15, 2))
        gain_axes.legend()

    return draw("gain_phase", out_dir, source, build)


def plot_gain_sweep(run, corners, out_dir, source):
    folder = run_folder(os.path.join(run, "spec", "gain"), "tt", 27)
    sweeps = {code: read_sweep(os.path.join(folder, f"gain_sweep_code{code}.txt")) for code in SWEEP_CODES}

    def build(canvas):
        axes = canvas.add_subplot(1, 1, 1)
        for code in reversed(SWEEP_CODES):
            axes.plot([point[0] for point in sweeps[code]], [point[1] for point in sweeps[code]],
                      label=f"code {code}")
        axes.axvline(2.0, color="0.5", linestyle=":", linewidth=1)
        axes.set(xlabel="frequency (GHz)", ylabel="transducer gain (dB)",
                 title=f"Gain against frequency, full range, {corner_label('tt', corners)}, 27 C")
        axes.legend()

    return draw("gain_sweep", out_dir, source, build)


def plot_p1db(run, corners, out_dir, source):
    sweeps = {}
    points = {}
    for corner in CORNERS:
        folder = run_folder(os.path.join(run, "spec", "p1db"), corner, 27)
        sweeps[corner] = read_power_sweep(os.path.join(folder, "p1db_table.txt"))
        log = os.path.join(folder, "post.log")
        figures = read_figures(log)
        points[corner] = (figure(figures, "ip1db_dbm", log), figure(figures, "op1db_dbm", log))

    def build(canvas):
        axes = canvas.add_subplot(1, 1, 1)
        for corner in CORNERS:
            line, = axes.plot([point[0] for point in sweeps[corner]], [point[1] for point in sweeps[corner]],
                              marker="o", markersize=3, label=corner_label(corner, corners))
            axes.plot([points[corner][0]], [points[corner][1]], marker="D", markersize=7,
                      markerfacecolor="none", color=line.get_color())
        axes.axhline(3.0, color="0.3", linestyle="--", linewidth=1, label="specification, 3 dBm")
        axes.set(xlabel="available input power (dBm)", ylabel="output power (dBm)",
                 title="Output power at code 14, full range, 27 C (diamond: P1dB)")
        axes.legend()

    return draw("p1db", out_dir, source, build)


def plot_drift(run, corners, out_dir, source):
    drifts = {corner: read_drift(os.path.join(run_folder(os.path.join(run, "spec", "drift"), corner),
                                              "drift_table.txt")) for corner in CORNERS}

    def build(canvas):
        axes = canvas.add_subplot(1, 1, 1)
        for corner in CORNERS:
            axes.plot([row[0] for row in drifts[corner]], [row[1] for row in drifts[corner]],
                      marker="o", markersize=3, label=corner_label(corner, corners))
        axes.set(xlabel="temperature (C)", ylabel="gain at 2 GHz (dB)",
                 title="Gain at code 14 against temperature, full range")
        axes.legend()

    return draw("drift", out_dir, source, build)


def plot_supply(run, corners, out_dir, source):
    tables = model_tables(run)

    def build(canvas):
        axes = canvas.add_subplot(1, 1, 1)
        for corner in CORNERS:
            line, = axes.plot(CODES, [tables[corner][(1, code)][4] for code in CODES], marker="o", markersize=3,
                              label=f"{corner_label(corner, corners)}, full range")
            axes.plot(CODES, [tables[corner][(0, code)][4] for code in CODES], marker="o", markersize=3,
                      linestyle="--", color=line.get_color(), label=f"{corner}, half range")
        axes.set_yscale("log")
        axes.set_yticks([tick for tick in (0.1, 0.2, 0.5, 1, 2, 5, 10, 20, 50)
                         if min(axes.get_ylim()) <= tick <= max(axes.get_ylim())])
        axes.set_yticklabels([f"{tick:g}" for tick in axes.get_yticks()])
        axes.minorticks_off()
        axes.set(xlabel="code", ylabel="supply current (mA)", title="Supply current against code (model)")
        axes.set_xticks(range(0, 15, 2))
        axes.legend(ncol=2)

    return draw("supply", out_dir, source, build)


def plot_compression(path, out_dir, source):
    table = read_compression(path)

    def build(canvas):
        axes = canvas.add_subplot(1, 1, 1)
        for range_bit, style in ((1, "-"), (0, "--")):
            axes.plot(CODES, [table[(range_bit, code)][0] for code in CODES], marker="o", markersize=3,
                      linestyle=style, color="C0", label=f"output P1dB, {RANGES[range_bit]} range")
            axes.plot(CODES, [table[(range_bit, code)][1] for code in CODES], marker="s", markersize=3,
                      linestyle=style, color="C1", label=f"OIP3, {RANGES[range_bit]} range")
        axes.set(xlabel="code", ylabel="output power (dBm)", title="Compression and intercept against code (model)")
        axes.set_xticks(range(0, 15, 2))
        axes.legend()

    return draw("compression", out_dir, source, build)


# write outputs

def write_table(out_dir, name, inputs, text):
    path = os.path.join(out_dir, f"datasheet_{name}.inc")
    with open(path, "w") as handle:
        handle.write(generated_header(inputs) + text)
    return path


def make(product, kind, options, specs, corners):
    run = options.run
    if kind == "table":
        if product == "rows":
            values = read_values(os.path.join(run, "spec", "values.csv"))
            values += read_values(os.path.join(options.array_run, "spec", "values.csv"))
            text = rows_table(specs, values)
        elif product == "area":
            text = area_table(run, options.array_run)
        else:
            builders = {"characteristics": characteristics_table, "voltages": voltages_table,
                        "codes": codes_table, "impedance": impedance_table, "supply": supply_table}
            text = builders[product](run)
        return write_table(options.out, product, options.run_name, text)

    if product == "compression":
        return plot_compression(options.compression, options.out, options.compression_name)
    if product == "supply":
        source = f"{options.run_name}, model"
    else:
        source = f"{options.run_name}, {describe_netlists(netlist_kinds(run))}"
    plotters = {"gain_phase": plot_gain_phase, "gain_sweep": plot_gain_sweep, "p1db": plot_p1db,
                "drift": plot_drift, "supply": plot_supply}
    return plotters[product](run, corners, options.out, source)


def main(arguments=None):
    parser = argparse.ArgumentParser(description="Write the datasheet's tables and plots from a sign-off run.")
    parser.add_argument("--run", default="build/signoff/traga", help="sign-off run folder of signoff/traga.toml")
    parser.add_argument("--array-run", help="sign-off run folder of the array (default: traga_array beside --run)")
    parser.add_argument("--run-name", help="name of the run, printed under each plot")
    parser.add_argument("--config", default="signoff/traga.toml")
    parser.add_argument("--array-config", default="signoff/traga_array.toml")
    parser.add_argument("--compression", default="build/model/compression_table.txt")
    parser.add_argument("--compression-name", default="compression sweep of the model")
    parser.add_argument("--out", default="doc")
    parser.add_argument("--only", help="comma-separated products, such as table:rows,plot:drift (default: all)")
    options = parser.parse_args(arguments)
    if options.array_run is None:
        options.array_run = os.path.join(os.path.dirname(os.path.normpath(options.run)), "traga_array")
    if options.run_name is None:
        options.run_name = f"the sign-off run in {options.run}"

    products = [("table", name) for name in TABLES] + [("plot", name) for name in PLOTS]
    if options.only:
        wanted = [item.strip() for item in options.only.split(",") if item.strip()]
        known = {f"{kind}:{name}" for kind, name in products}
        unknown = [item for item in wanted if item not in known]
        if unknown or not wanted:
            parser.error(f"unknown products {unknown}; known are {sorted(known)}")
        products = [(kind, name) for kind, name in products if f"{kind}:{name}" in wanted]
        print(f"writing only {', '.join(wanted)}")

    try:
        specs, corners = read_specs(options.config)
        array_specs, _ = read_specs(options.array_config)
        specs += [dict(spec, alone=True) for spec in array_specs]
        if not os.path.isdir(options.run):
            raise DataError(f"missing run folder {options.run}")
        os.makedirs(options.out, exist_ok=True)
    except (DataError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    # Each output is removed before it is made, so a failed one leaves no figure of an older run.
    failed = []
    for kind, name in products:
        output = os.path.join(options.out, f"datasheet_{name}." + ("inc" if kind == "table" else "png"))
        if os.path.exists(output):
            os.remove(output)
        try:
            print(f"{kind} {name}: {make(name, kind, options, specs, corners)}")
        except (DataError, OSError) as error:
            print(f"error: {kind} {name}: {error}", file=sys.stderr)
            failed.append(f"{kind}:{name}")
    if failed:
        print(f"error: {len(failed)} of {len(products)} outputs not written: {', '.join(failed)}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
