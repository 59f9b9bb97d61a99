#!/usr/bin/env python3
"""GUSTR datasheet from the recorded sign-off runs in doc/runs."""

import argparse
import csv
import datetime
import glob
import json
import os
import re
import shutil
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
RUNS = os.path.join(ROOT, "doc", "runs")
CORNERS = ["tt", "ss", "ff"]

# Corners and operating range of the specification, as the configurations set them
CORNER_TEXT = {"tt": "tt, 27 °C, 3.3 V", "ss": "ss, -40 °C, 3.0 V", "ff": "ff, 125 °C, 3.6 V"}
CORNER_NOTE = {"tt": "typical resistors and capacitors", "ss": "high resistors and capacitors",
               "ff": "low resistors and capacitors"}

# Rows that the sections below need from each run
NEEDED = {
    "gustr": ["vout_trimmed", "vout_untrimmed", "trim_spare_low", "trim_spare_high", "iq", "startup",
              "startup_peak", "startup_inrush", "reenable_peak", "reenable_inrush", "reenable_final"],
    "core": ["core_fb_balance"],
}
CLASS_NAMES = {"mos": "transistors", "resistor": "resistors", "mim": "MIM capacitors",
               "standard cell": "standard cells"}
TRIM_FIGURES = ["code", "vout_untrimmed", "vout_trimmed", "step_max", "vout_code31"]


class DatasheetError(Exception):
    pass


def fail(message):
    raise DatasheetError(message)


# Recorded runs

def read_text(path):
    try:
        with open(path, encoding="utf-8") as handle:
            return handle.read()
    except OSError as error:
        fail(f"cannot read {os.path.relpath(path, ROOT)}: {error.strerror}")


def read_csv(path):
    lines = [line for line in read_text(path).splitlines() if not line.startswith("#")]
    rows = list(csv.DictReader(lines))
    if not rows:
        fail(f"{os.path.relpath(path, ROOT)} holds no rows")
    return rows


def parse_table(path):
    rows = []
    for line in read_text(path).splitlines():
        if not line.startswith("|"):
            continue
        cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
        if cells[0] == "Row" or set(cells[0]) <= set("-: "):
            continue
        if len(cells) != 8:
            fail(f"{os.path.relpath(path, ROOT)}: a row has {len(cells)} cells, not 8: {line}")
        about, limit, worst, unit, where, least, greatest, status = cells
        rows.append({"about": about, "limit": parse_limit(limit, path), "unit": unit, "least": least,
                     "greatest": greatest, "status_text": status})
    if not rows:
        fail(f"{os.path.relpath(path, ROOT)} holds no table rows")
    return rows


def parse_limit(text, path):
    if text == "no limit":
        return (None, None)
    low = re.search(r"at least (\S+?)(?:,|$)", text)
    high = re.search(r"at most (\S+?)(?:,|$)", text)
    if not low and not high:
        fail(f"{os.path.relpath(path, ROOT)}: cannot read the limit {text!r}")
    return (float(low.group(1)) if low else None, float(high.group(1)) if high else None)


def parse_run_note(path):
    text = read_text(path)
    fields = {}
    for key in ("Command", "Circuit", "Date"):
        match = re.search(rf"^\| {key} \| (.+?) \|$", text, re.M)
        if not match:
            fail(f"{os.path.relpath(path, ROOT)} has no {key} line")
        fields[key.lower()] = match.group(1).strip()
    commit = re.fullmatch(r"commit ([0-9a-f]{7,40})", fields["circuit"])
    if not commit:
        fail(f"{os.path.relpath(path, ROOT)}: the circuit {fields['circuit']!r} names no commit")
    fields["commit"] = commit.group(1)
    fields["command"] = fields["command"].strip("`")
    return fields


def close(a, b):
    return abs(a - b) <= 6e-5 * max(abs(a), abs(b), 1e-30)


# Names for the table's rows: measured rows follow values.csv in order, and rows not
# measured follow the spec items of the run's report, which list every row but the stretch ones.
def name_rows(table, values, checks, path):
    groups = {}
    for row in values:
        groups.setdefault(row["row"], []).append(row)
    measured = list(groups)
    items = [row["name"] for row in checks if row["check"] == "spec" and row["name"] != "corners"]
    next_value = 0
    next_item = 0
    for row in table:
        row["stretch"] = "(stretch)" in row["status_text"]
        if row["status_text"].startswith("not measured"):
            while next_item < len(items) and items[next_item] in groups:
                next_item += 1
            if row["stretch"] or next_item >= len(items):
                row["name"] = None
            else:
                row["name"] = items[next_item]
                next_item += 1
            row["values"] = []
            continue
        if next_value >= len(measured):
            fail(f"{path}: the row {row['about']!r} has no values in values.csv")
        name = measured[next_value]
        next_value += 1
        row["name"] = name
        row["values"] = [{"where": value["where"], "value": float(value["value"])} for value in groups[name]]
        numbers = [value["value"] for value in row["values"]]
        if not (close(min(numbers), float(row["least"])) and close(max(numbers), float(row["greatest"]))):
            fail(f"{path}: values.csv row {name} ({min(numbers)} to {max(numbers)}) does not match "
                 f"the table row {row['about']!r} ({row['least']} to {row['greatest']})")
        if groups[name][0]["unit"] != row["unit"]:
            fail(f"{path}: values.csv gives {name} in {groups[name][0]['unit']!r}, the table in {row['unit']!r}")
        if next_item < len(items) and items[next_item] == name:
            next_item += 1
    if next_value != len(measured):
        fail(f"{path}: values.csv rows {', '.join(measured[next_value:])} are not in table.md")
    return table


def load_run(config):
    folder = os.path.join(RUNS, config)
    note = parse_run_note(os.path.join(folder, "RUN.md"))
    table = parse_table(os.path.join(folder, "table.md"))
    values = read_csv(os.path.join(folder, "values.csv"))
    checks = read_csv(os.path.join(folder, "checks.csv"))
    rows = name_rows(table, values, checks, os.path.relpath(folder, ROOT))
    run = {"config": config, "note": note, "rows": rows, "checks": checks,
           "by_name": {row["name"]: row for row in rows if row["name"]}}
    for name in NEEDED[config]:
        if name not in run["by_name"] or not run["by_name"][name]["values"]:
            fail(f"{os.path.relpath(folder, ROOT)}: the run has no measured row {name}")
    return run


def source_of(config, name):
    if config == "core":
        return "extracted layout"
    if name and name.startswith("model"):
        return "model"
    if name in ("logic_bench", "logic_reset"):
        return "RTL simulation"
    if name and name.startswith("logic_"):
        return "routed trim register"
    return "schematic with the extracted core"


# Units and numbers

def scale(unit, magnitudes):
    largest = max([abs(value) for value in magnitudes if value is not None] or [0])
    if unit == "V":
        return (1e3, " mV", 1) if largest < 0.5 else (1, " V", 4)
    if unit == "A":
        if largest < 1e-6:
            return (1e9, " nA", 1)
        return (1e6, " µA", 1) if largest < 1e-3 else (1e3, " mA", 1)
    if unit == "s":
        return (1e6, " µs", 0) if largest < 1e-3 else (1e3, " ms", 1)
    if unit == "deg":
        return (1, "°", 1)
    if unit == "dB":
        return (1, " dB", 1)
    if unit == "ppm/C":
        return (1, " ppm/°C", 0)
    if unit == "ns":
        return (1, " ns", 3)
    if unit == "":
        return (1, "", 0)
    fail(f"no format for the unit {unit!r}")


def number_text(value, unit, magnitudes=None):
    factor, label, decimals = scale(unit, magnitudes if magnitudes else [value])
    return f"{value * factor:.{decimals}f}{label}"


def margin_text(margin, unit, magnitudes):
    factor, label, decimals = (1e3, " mV", 1) if unit == "V" else scale(unit, magnitudes)
    return f"{margin * factor:+.{decimals}f}{label}"


def bound_text(value, unit, magnitudes):
    factor, label, _ = scale(unit, magnitudes)
    return f"{float(f'{value * factor:.6g}'):g}{label}"


def limit_text(limit, unit):
    low, high = limit
    magnitudes = [low, high]
    if low is not None and high is not None:
        factor, label, _ = scale(unit, magnitudes)
        return f"{float(f'{low * factor:.6g}'):g} to {bound_text(high, unit, magnitudes)}"
    if low is not None:
        return f"at least {bound_text(low, unit, magnitudes)}"
    if high is not None:
        return f"at most {bound_text(high, unit, magnitudes)}"
    return "no limit"


def corner_of(where):
    match = re.match(r"(tt|ss|ff)\b", where)
    if not match:
        fail(f"cannot tell the corner of {where!r}")
    return match.group(1)


def point_of(where):
    return dict(re.findall(r"(\w+)=(\S+)", where))


def margin(value, limit):
    low, high = limit
    margins = []
    if low is not None:
        margins.append(value - low)
    if high is not None:
        margins.append(high - value)
    return min(margins)


def worst(values, limit):
    if limit == (None, None):
        return None
    return min(values, key=lambda value: margin(value, limit))


def by_corner(row):
    corners = {}
    for value in row["values"]:
        corners.setdefault(corner_of(value["where"]), []).append(value["value"])
    return corners


def corner_cell(numbers, row):
    limit, unit = row["limit"], row["unit"]
    magnitudes = [bound for bound in limit if bound is not None] or numbers
    if limit == (None, None):
        if len(numbers) == 1:
            return number_text(numbers[0], unit, magnitudes)
        factor, label, decimals = scale(unit, magnitudes)
        return f"{min(numbers) * factor:.{decimals}f} to {max(numbers) * factor:.{decimals}f}{label}"
    value = worst(numbers, limit)
    left = margin(value, limit)
    text = f"{number_text(value, unit, magnitudes)} ({margin_text(left, unit, magnitudes)})"
    return text if left >= 0 else f"{text}, missed"


def row_status(row):
    if not row["values"]:
        status = "not measured"
    elif row["limit"] == (None, None):
        status = "measured"
    else:
        lowest = min(margin(value["value"], row["limit"]) for value in row["values"])
        status = "met" if lowest >= 0 else "missed"
        recorded = row["status_text"].split()[0]
        if recorded != status:
            fail(f"row {row['name']}: the run says {row['status_text']!r}, the values give {status}")
    return f"{status} (stretch)" if row["stretch"] else status


# Sections

def run_label(run):
    return f"{run['config']} run on {run['note']['commit']}"


def results_section(runs):
    lines = ["## Results", ""]
    gustr, core = runs["gustr"], runs["core"]
    lines.append(
        f"Every row of both recorded runs is listed below, with the worst value at each corner and its margin "
        f"to the limit (a negative margin is a miss). Where a row sets its own points (both loads, both "
        f"temperature ends, both supplies, or the mismatch samples), the worst of them is given. A blank "
        f"cell is a corner at which the row is not run. Stretch rows are printed and gate nothing. Rows of the "
        f"{run_label(gustr)} come from the schematic with the extracted core (gustr_ref_amp as its extracted "
        f"Magic layout, every other cell as its schematic), and the row of the {run_label(core)} from the "
        f"extracted layout of gustr_ref_amp alone.")
    lines.append("")
    header = ["Row", "Condition", "Limit"] + [CORNER_TEXT[corner] for corner in CORNERS] + ["Status", "From"]
    lines.append("| " + " | ".join(header) + " |")
    lines.append("|" + "---|" * len(header))
    missed = []
    not_measured = []
    for run in (gustr, core):
        for row in run["rows"]:
            corners = by_corner(row)
            cells = []
            for corner in CORNERS:
                if not row["values"]:
                    cells.append("not measured" if corner == "tt" else "")
                elif corner in corners:
                    cells.append(corner_cell(corners[corner], row))
                else:
                    cells.append("")
            status = row_status(row)
            name = f"`{row['name']}`" if row["name"] else ""
            source = f"{source_of(run['config'], row['name'])}, {run_label(run)}"
            lines.append("| " + " | ".join([name, row["about"], limit_text(row["limit"], row["unit"])] + cells +
                                           [status, source]) + " |")
            if status.startswith("missed"):
                where = [corner for corner in CORNERS if corner in corners and
                         min(margin(value, row["limit"]) for value in corners[corner]) < 0]
                missed.append((row, where, run))
            if status.startswith("not measured"):
                not_measured.append(row)
    lines.append("")
    binding = [(row, where, run) for row, where, run in missed if not row["stretch"]]
    stretch = [f"`{row['name']}` ({', '.join(where)})" for row, where, _ in missed if row["stretch"]]
    if binding:
        names = [f"`{row['name']}` ({', '.join(where)})" for row, where, _ in binding]
        unlisted = [f"`{row['name']}`" for row, _, run in binding
                    if not any(check["check"] == "spec" and check["name"] == row["name"] and check.get("pending")
                               for check in run["checks"])]
        lines.append(f"Missed rows: {join_words(names)}.")
        if unlisted:
            lines.append(f"Of these, {join_words(unlisted)} had no entry in `signoff/pending` when the run was made.")
        else:
            lines.append("Each stands in `signoff/pending` with its reason.")
    else:
        lines.append("Every measured binding row is met.")
    if stretch:
        lines.append(f"Missed stretch rows: {join_words(stretch)}.")
    if not_measured:
        names = [f"`{row['name']}`" if row["name"] else row["about"] for row in not_measured]
        lines.append(f"Not measured in the recorded runs: {join_words(names)}.")
    lines.append("")
    return lines


def join_words(items):
    items = list(items)
    if len(items) <= 1:
        return "".join(items)
    return ", ".join(items[:-1]) + " and " + items[-1]


def trim_section(gustr, plots):
    rows = gustr["by_name"]
    untrimmed = rows["vout_untrimmed"]
    samples = re.search(r"of (\d+) samples", untrimmed["values"][0]["where"])
    trimmed = [value["value"] for value in rows["vout_trimmed"]["values"]]
    spare_low = min(value["value"] for value in rows["trim_spare_low"]["values"])
    spare_high = min(value["value"] for value in rows["trim_spare_high"]["values"])
    trim = read_csv(os.path.join(RUNS, "gustr", "trim.csv"))
    for figure in ["where"] + TRIM_FIGURES:
        if figure not in trim[0]:
            fail(f"doc/runs/gustr/trim.csv has no column {figure}")
    nominal = {row["where"]: row for row in trim if row["where"] in CORNERS}
    missing = [corner for corner in CORNERS if corner not in nominal]
    if missing:
        fail(f"doc/runs/gustr/trim.csv has no row for {', '.join(missing)}")
    sample_codes = {}
    for row in trim:
        corner, _, sample = row["where"].partition(" sample ")
        if sample:
            sample_codes.setdefault(corner, []).append(int(float(row["code"])))
    if "tt" not in sample_codes:
        fail("doc/runs/gustr/trim.csv has no mismatch samples at tt")
    sampled = [corner for corner in CORNERS if corner in sample_codes]
    code_ranges = join_words(f"{min(sample_codes[corner])} to {max(sample_codes[corner])} at {corner}"
                             for corner in sampled)
    accuracy = rows.get("vout_accuracy_samples")
    if accuracy is None:
        fail("doc/runs/gustr has no row vout_accuracy_samples")
    accuracy_ranges = []
    for corner in sampled:
        values = [value["value"] for value in accuracy["values"] if value["where"].split()[0] == corner]
        if not values:
            fail(f"vout_accuracy_samples has no value at {corner}")
        accuracy_ranges.append(f"{number_text(min(values), 'V')} to {number_text(max(values), 'V')} at {corner}")
    step = max(float(row["step_max"]) for row in trim)
    code31 = max(float(row["vout_code31"]) for row in trim)
    spread = [value["value"] for value in untrimmed["values"]]
    label = f"{run_label(gustr)}, schematic with the extracted core"

    lines = ["## Accuracy and trim", ""]
    lines.append(
        f"Before trim, the {samples.group(1) if samples else len(sample_codes['tt'])} mismatch samples at tt, 27 °C, "
        f"3.3 V and 1 mA spread from {number_text(min(spread), 'V')} to {number_text(max(spread), 'V')} "
        f"(mean ± 3σ, `vout_untrimmed`). After the trim search every sample lies between "
        f"{number_text(min(trimmed), 'V')} and {number_text(max(trimmed), 'V')} (`vout_trimmed`). "
        f"The searches chose codes {code_ranges} over the samples of each corner, and codes "
        f"{join_words(str(int(float(nominal[corner]['code']))) for corner in CORNERS)} at nominal tt, ss and ff. "
        f"At least {int(spare_low)} codes remained below the chosen code and {int(spare_high)} above it on every "
        f"sample (`trim_spare_low`, `trim_spare_high`). The largest step between neighbouring codes was "
        f"{number_text(step, 'V', [0.0])} and code 31 gave at most {number_text(code31, 'V')} on any corner or "
        f"sample ({label}). After each sample's own trim, the accuracy points from -40 to 125 °C, 3.0 to 3.6 V "
        f"and 0.1 to 20 mA lie between {join_words(accuracy_ranges)} (`vout_accuracy_samples`).")
    lines.append("")
    lines += plot_lines(plots, "vout_temp")
    return lines


def current_section(gustr):
    rows = gustr["by_name"]
    iq = rows["iq"]
    lines = ["## Supply current", ""]
    lines.append(
        f"The quiescent current at tt, 3.3 V and no load is {number_text(iq['values'][0]['value'], 'A')} against "
        f"{limit_text(iq['limit'], 'A')} (`iq`, {run_label(gustr)}, schematic with the extracted core). "
        f"The table gives the quiescent current and the current with EN low at every corner's own supply and "
        f"temperature (stretch rows `iq_corners` and `iq_off_corners`).")
    lines.append("")
    lines.append("| Corner | Quiescent, no load | EN low |")
    lines.append("|---|---|---|")
    for corner in CORNERS:
        cells = []
        for name in ("iq_corners", "iq_off_corners"):
            row = rows.get(name)
            numbers = by_corner(row).get(corner) if row and row["values"] else None
            cells.append(number_text(max(numbers), "A") if numbers else "not measured")
        lines.append(f"| {CORNER_TEXT[corner]} | {cells[0]} | {cells[1]} |")
    lines.append("")
    if not all(rows.get(name) and rows[name]["values"] for name in ("iq_corners", "iq_off_corners")):
        lines.append(f"The recorded {run_label(gustr)} holds no values for these two rows yet.")
        lines.append("")
    return lines


def startup_section(gustr, plots):
    rows = gustr["by_name"]
    points = {}
    for name in ("startup", "startup_peak", "startup_inrush"):
        for value in rows[name]["values"]:
            point = point_of(value["where"])
            key = (corner_of(value["where"]), float(point.get("temp", "nan")), float(point.get("vdd", "nan")))
            points.setdefault(key, {})[name] = value["value"]
    order = sorted(points, key=lambda key: (CORNERS.index(key[0]), key[1], key[2]))
    label = f"{run_label(gustr)}, schematic with the extracted core"

    lines = ["## Start-up and inrush", ""]
    lines.append(
        f"VIN ramps from 0 V in 10 µs at 1 mA with EN tied to VIN, and the corner's code is loaded at the latest "
        f"TRIM_LD edge, 200 µs after READY rises. These figures hold for a 10 µs VIN ramp with EN tied to VIN. "
        f"With EN tied to VIN, a VIN ramp of 1 ms fails, because the output overshoots beyond the 1.95 V that "
        f"the domain's 1.8 V devices take. On a ramp slower than 10 µs, EN must rise only after VIN has reached "
        f"3.0 V. The settling time is counted to 2% of the final output and is "
        f"run at 3.0 V. The peaks cover the whole run ({label}).")
    lines.append("")
    lines.append("| Corner | Temperature | VIN | Settling time | VOUT peak | Input current peak |")
    lines.append("|---|---|---|---|---|---|")
    for key in order:
        corner, temp, vdd = key
        figures = points[key]
        cells = [number_text(figures[name], unit, magnitudes) if name in figures else ""
                 for name, unit, magnitudes in (("startup", "s", [5e-4]), ("startup_peak", "V", [1.8]),
                                                ("startup_inrush", "A", [0.05]))]
        lines.append(f"| {corner} | {temp:g} °C | {vdd:.1f} V | " + " | ".join(cells) + " |")
    lines.append("")
    lines.append(
        f"When EN rises again with VOUT still part-charged (1.5 V, 0.1 mA), the soft start acts again. "
        f"The table gives the peaks and the output 450 to 500 µs after EN rises ({label}).")
    lines.append("")
    lines.append("| Corner | VOUT peak | Input current peak | Output after 450 µs |")
    lines.append("|---|---|---|---|")
    reenable = {name: by_corner(rows[name]) for name in ("reenable_peak", "reenable_inrush", "reenable_final")}
    for corner in CORNERS:
        cells = []
        for name, unit, magnitudes in (("reenable_peak", "V", [1.8]), ("reenable_inrush", "A", [0.05]),
                                       ("reenable_final", "V", [1.8])):
            numbers = reenable[name].get(corner)
            cells.append(number_text(numbers[0], unit, magnitudes) if numbers else "")
        lines.append(f"| {CORNER_TEXT[corner]} | " + " | ".join(cells) + " |")
    lines.append("")
    lines += plot_lines(plots, "startup")
    return lines


def dynamics_section(plots):
    lines = ["## Loop, load step and ripple rejection", ""]
    lines.append(
        "The loop is broken at N3, where the slow and fast paths meet, and its gain is taken from a voltage "
        "and a current injection. The load steps from 0.1 to 20 mA in 1 µs and back, and the ripple rejection "
        "is taken at 20 mA. Their figures at every corner are in the results table.")
    lines.append("")
    for plot in ("loop", "load_step", "psrr"):
        lines += plot_lines(plots, plot)
    return lines


def area_section(core, plots):
    figures = {row["figure"]: row for row in read_csv(os.path.join(RUNS, "core", "figures.csv"))}
    if "gustr_ref_amp.area_um2" not in figures:
        fail("doc/runs/core/figures.csv has no figure gustr_ref_amp.area_um2")
    drawn = float(figures["gustr_ref_amp.area_um2"]["value"])
    checks = {(row["check"], row["name"]): row for row in core["checks"]}
    for key in (("drc", "gustr_ref_amp"), ("lvs", "gustr_ref_amp")):
        if key not in checks:
            fail(f"doc/runs/core/checks.csv has no {key[0]} item for {key[1]}")
    drc, lvs = checks[("drc", "gustr_ref_amp")], checks[("lvs", "gustr_ref_amp")]
    balance = by_corner(core["by_name"]["core_fb_balance"])

    area_rows = read_csv(os.path.join(RUNS, "area.csv"))
    factor_rows = read_csv(os.path.join(RUNS, "area_factors.csv"))
    header = read_text(os.path.join(RUNS, "area.csv")).splitlines()[0]
    commit = re.search(r"netlists of commit (\S+)", header)
    if not commit:
        fail("doc/runs/area.csv does not name the commit of its netlists")
    totals = {row["cell"]: float(row["area_um2"]) for row in area_rows if row["class"] == "all"}
    if "gustr" not in totals:
        fail("doc/runs/area.csv has no macro total")

    lines = ["## Area", ""]
    lines.append(
        f"The drawn core, gustr_ref_amp, measures {drawn:.1f} µm² (figure `gustr_ref_amp.area_um2`, "
        f"{run_label(core)}). On its extracted layout alone, FB balances N2 against N2R at "
        f"{join_words(number_text(balance[corner][0], 'V', [0.5]) + ' at ' + corner for corner in CORNERS if corner in balance)} "
        f"(`core_fb_balance`, extracted layout).")
    lines.append("")
    lines.append(f"| Check of the drawn core, {run_label(core)} | Result | Status |")
    lines.append("|---|---|---|")
    for title, item in (("DRC, Magic and the kit's KLayout deck", drc), ("LVS, netgen", lvs)):
        lines.append(f"| {title} | {item['text']} | {item['status']} |")
    lines.append("")
    lines.append(
        f"The rest of the macro is not drawn yet. Its area is an estimate from the device areas of the leaf "
        f"netlists and the mapped trim register at commit {commit.group(1)}, each class of device multiplied by "
        f"the layout factor below, and comes to about {round(totals['gustr'], -2):.0f} µm² for the whole macro. "
        f"The estimate leaves out the wiring between blocks and the pins (`scripts/area_estimate.py`). The "
        f"transistor factor comes from a core of short, matched devices in guard rings, so it probably "
        f"overstates the long devices of gustr_gain and the regular pass device.")
    lines.append("")
    lines.append("| Cell | Devices (class: count, W × L) | Area |")
    lines.append("|---|---|---|")
    cells = []
    for row in area_rows:
        if row["cell"] not in cells and row["cell"] != "gustr":
            cells.append(row["cell"])
    for cell in cells:
        parts = [f"{CLASS_NAMES.get(row['class'], row['class'])}: {row['devices']}, {float(row['device_um2']):.0f} µm²"
                 for row in area_rows if row["cell"] == cell and row["class"] != "all"]
        total = [row for row in area_rows if row["cell"] == cell and row["class"] == "all"][0]
        basis = "drawn" if total["basis"].startswith("drawn") else "estimate"
        lines.append(f"| {cell} | {'; '.join(parts)} | {float(total['area_um2']):.0f} µm² ({basis}) |")
    lines.append(f"| gustr, whole macro | | {totals['gustr']:.0f} µm² (estimate) |")
    lines.append("")
    lines.append("| Class | Factor | Source |")
    lines.append("|---|---|---|")
    for row in factor_rows:
        factor = f"× {float(row['factor']):.2f}" if row["factor"] else "grown outline"
        source = row["source"].replace("um2", "µm²").replace(" um", " µm").replace(" W x L", " W × L")
        lines.append(f"| {CLASS_NAMES.get(row['class'], row['class'])} | {factor} | {source} |")
    lines.append("")
    lines += plot_lines(plots, "layout")
    return lines


def pins_section():
    return [
        "## Pins", "",
        "The macro's SPICE subcircuit is `gustr VIN VSS VOUT EN TRIM_D4 TRIM_D3 TRIM_D2 TRIM_D1 TRIM_D0 TRIM_LD "
        "READY` (`spice/gustr.spice`).", "",
        "| Pin | Direction | Domain | Function |",
        "|---|---|---|---|",
        "| VIN | supply | 3.0 to 3.6 V | input rail |",
        "| VSS | ground | | |",
        "| VOUT | output | 1.8 V | regulated output, with the external 1 µF capacitor |",
        "| EN | input | VIN | enable, active high, Schmitt input (a 1.8 V or a 3.3 V high enables); "
        "on a VIN ramp slower than 10 µs, raise EN only after VIN has reached 3.0 V |",
        "| TRIM_D4 to TRIM_D0 | input | VOUT, 1.8 V logic | trim code, binary, TRIM_D4 the most significant bit |",
        "| TRIM_LD | input | VOUT, 1.8 V logic | a rising edge loads TRIM_D while READY is high |",
        "| READY | output | VOUT, 1.8 V logic | high once VOUT has passed its threshold, low while EN is low |",
        "",
    ]


def range_section():
    lines = [
        "## Operating range", "",
        "| Parameter | Minimum | Typical | Maximum |",
        "|---|---|---|---|",
        "| Input voltage, VIN | 3.0 V | 3.3 V | 3.6 V |",
        "| Load current | 0.1 mA | | 20 mA |",
        "| Temperature | -40 °C | 27 °C | 125 °C |",
        "| Output capacitor (ESR 10 mΩ, ESL 1 nH in every bench) | | 1 µF | |",
        "| Output voltage after trim at 27 °C | 1.728 V | 1.800 V | 1.872 V |",
        "",
        "Each corner runs at its own supply and temperature:", "",
    ]
    for corner in CORNERS:
        lines.append(f"- {CORNER_TEXT[corner]}, {CORNER_NOTE[corner]}")
    lines.append("")
    return lines


def trim_procedure_section():
    return [
        "## Production trim", "",
        "The part is trimmed once at 27 °C, with VIN at 3.3 V and a 1 mA load, as in the trim search of the "
        "sign-off runs. The tester loads each code from 0 to 31 in rising order, measures VOUT after it has "
        "settled, and writes one row per code to a file with the header `code,vout` (volts). The codes are "
        "measured in rising order because the pass device cannot pull the output down, so the output settles "
        "slowly after a step to a lower code.", "",
        "```",
        "make trim MEAS=codes.csv",
        "```", "",
        "prints the chosen code. It runs `gustr::trim_csv` from the Tcl package `gustr` in `tcl/gustr`, which is "
        "the production procedure (`gustr::trim` takes the same rows as a Tcl list). It picks the code whose "
        "output is closest to 1.800 V and breaks a tie toward the lower code, whatever the order of the rows. "
        "A part that no code brings within ±15 mV fails with the error code `GUSTR TRIM RANGE`, and a file with "
        "a missing, repeated or garbled row, or an output outside 1.0 to 2.5 V, is rejected.", "",
        "The code is not stored in the macro. The integrator keeps it and loads it after every rise of READY:", "",
        "| Item | Rule |",
        "|---|---|",
        "| Load | TRIM_D is taken on the rising edge of TRIM_LD while READY is high |",
        "| Earliest edge | 20 µs after READY rises |",
        "| Latest edge | 200 µs after READY rises, so that the output settles within 500 µs of the input ramp |",
        "| Edge while READY is low | dropped |",
        "| READY falls (EN low or a brown-out) | the register returns to code 16 (10000), and the code must be loaded again after READY rises |",
        "| Levels | TRIM_D, TRIM_LD and READY are in the VOUT domain, with 1.8 V logic levels |",
        "",
    ]


# Plots

def load_plots():
    path = os.path.join(RUNS, "plots.csv")
    plots = {}
    for row in read_csv(path):
        for column in ("plot", "file", "title", "command", "commit", "date", "source"):
            if column not in row:
                fail(f"doc/runs/plots.csv has no column {column}")
        if not os.path.exists(os.path.join(ROOT, "doc", row["file"])):
            fail(f"doc/runs/plots.csv lists doc/{row['file']}, which does not exist")
        plots[row["plot"]] = row
    return plots


def plot_lines(plots, name):
    plot = plots.get(name)
    if plot is None:
        missing = {
            "vout_temp": "The trimmed output against temperature, transistors against the model, is not plotted "
                         "yet, because no recorded run holds the model bench.",
        }
        return [missing.get(name, f"The {name} plot has not been made yet."), ""]
    return [f"![{plot['title']}]({plot['file']})", "",
            f"*{plot['title']}, from `{plot['command']}` on commit {plot['commit']} ({plot['date']}, "
            f"{plot['source']}).*", ""]


def build(output):
    runs = {config: load_run(config) for config in ("gustr", "core")}
    plots = load_plots()
    gustr, core = runs["gustr"], runs["core"]
    lines = [
        "<!-- Generated by scripts/datasheet.py (make datasheet) from doc/runs; edit the generator, not this file. -->",
        "# GUSTR datasheet", "",
        "GUSTR is a trimmed 1.8 V linear regulator hard macro on SKY130 for an always-on or PLL domain. It runs "
        "from the 3.3 V I/O rail, delivers 0.1 to 20 mA into an external 1 µF capacitor, and holds its output "
        "within ±4% of 1.800 V from -40 to 125 °C after one trim at 27 °C. The reference and the error amplifier "
        "are one circuit, in which a native NMOS sets a current that an enhancement NMOS with FB on its gate "
        "must match. A PMOS source follower drives the PMOS pass device, and a five-bit trim register in the VOUT "
        "domain sets the feedback divider.", "",
        "Every figure below comes from one of two recorded sign-off runs, and says which:", "",
        f"- the gustr run, `{gustr['note']['command']}` on the circuit of commit {gustr['note']['commit']} "
        f"({gustr['note']['date']}), which simulates the whole regulator with gustr_ref_amp as its extracted "
        f"layout and every other cell as its schematic (schematic with the extracted core)",
        f"- the core run, `{core['note']['command']}` on the circuit of commit {core['note']['commit']} "
        f"({core['note']['date']}), which checks and simulates the extracted layout of gustr_ref_amp alone "
        f"(extracted layout)", "",
        "Rows of the real-number model are marked model. The copies of both runs are in `doc/runs`.", "",
    ]
    lines += pins_section()
    lines += range_section()
    lines += results_section(runs)
    lines += trim_section(gustr, plots)
    lines += current_section(gustr)
    lines += startup_section(gustr, plots)
    lines += dynamics_section(plots)
    lines += area_section(core, plots)
    lines += trim_procedure_section()
    text = "\n".join(lines).rstrip("\n") + "\n"
    with open(output, "w", encoding="utf-8") as handle:
        handle.write(text)


# Recording a run

def record(config, folder, commit):
    spec = os.path.join(folder, "spec")
    report_path = os.path.join(folder, "report.json")
    for path in (os.path.join(spec, "table.md"), os.path.join(spec, "values.csv"), report_path):
        if not os.path.isfile(path):
            fail(f"{path} is missing; record only a finished signoff run")
    with open(report_path, encoding="utf-8") as handle:
        report = json.load(handle)
    target = os.path.join(RUNS, config)
    os.makedirs(target, exist_ok=True)
    shutil.copyfile(os.path.join(spec, "table.md"), os.path.join(target, "table.md"))
    shutil.copyfile(os.path.join(spec, "values.csv"), os.path.join(target, "values.csv"))
    note = f"# generated by scripts/datasheet.py record from {config}/report.json; do not edit\n"

    with open(os.path.join(target, "checks.csv"), "w", newline="", encoding="utf-8") as handle:
        handle.write(note)
        writer = csv.writer(handle, lineterminator="\n")
        writer.writerow(["check", "name", "status", "text", "pending"])
        for check, entry in report["checks"].items():
            for item in entry["items"]:
                writer.writerow([check, item["name"], item["status"], item["text"], item.get("pending", "")])
    with open(os.path.join(target, "figures.csv"), "w", newline="", encoding="utf-8") as handle:
        handle.write(note)
        writer = csv.writer(handle, lineterminator="\n")
        writer.writerow(["figure", "value"])
        for figure, value in report["figures"].items():
            writer.writerow([figure, repr(value)])

    files = [("table.md", "spec/table.md, copied"), ("values.csv", "spec/values.csv, copied"),
             ("checks.csv", "the items of every check in report.json"),
             ("figures.csv", "the figures in report.json")]
    if config == "gustr":
        record_trim(spec, target)
        files.append(("trim.csv", "the figures that the trim bench printed, spec/trim/*/command.log"))

    date = datetime.datetime.fromtimestamp(os.path.getmtime(report_path), datetime.timezone.utc)
    lines = [
        "<!-- Generated by scripts/datasheet.py record; do not edit. -->",
        f"# Recorded run of signoff/{config}.toml", "",
        f"Written by `scripts/datasheet.py record` from build/signoff/{config}, the folder that the run left "
        f"in the checkout that ran it.", "",
        "| Item | Value |", "|---|---|",
        f"| Command | `signoff run signoff/{config}.toml` |",
        f"| Circuit | commit {commit} |",
        f"| Date | {date:%Y-%m-%d} |",
        f"| Verdict | SIGNOFF {report['verdict']} |", "",
        "| File | From |", "|---|---|",
    ] + [f"| {name} | {source} |" for name, source in files] + [""]
    if config == "core":
        lines += ["The drawn core's area, gustr_ref_amp.area_um2 in figures.csv, is the figure that the LVS check "
                  "prints in report.json.", ""]
    if config == "gustr":
        lines += ["values.csv labels every row schematic, but in this configuration gustr_ref_amp runs as its "
                  "extracted Magic layout and every other cell as its schematic.", ""]
    with open(os.path.join(target, "RUN.md"), "w", encoding="utf-8") as handle:
        handle.write("\n".join(lines))


def record_trim(spec, target):
    logs = glob.glob(os.path.join(spec, "trim", "*", "command.log"))
    if not logs:
        fail(f"{spec}/trim holds no command.log")
    rows = []
    for log in logs:
        where = os.path.basename(os.path.dirname(log)).replace("_sample_", " sample ")
        figures = {}
        with open(log, encoding="utf-8") as handle:
            for line in handle:
                match = re.match(r"(\w+) = (\S+)$", line.strip())
                if match and match.group(1) in TRIM_FIGURES and match.group(1) not in figures:
                    figures[match.group(1)] = match.group(2)
        missing = [figure for figure in TRIM_FIGURES if figure not in figures]
        if missing:
            fail(f"{log} prints no {', '.join(missing)}")
        rows.append([where] + [figures[figure] for figure in TRIM_FIGURES])

    def order(row):
        corner, _, sample = row[0].partition(" sample ")
        return (CORNERS.index(corner) if corner in CORNERS else len(CORNERS), int(sample or 0))

    with open(os.path.join(target, "trim.csv"), "w", newline="", encoding="utf-8") as handle:
        handle.write("# generated by scripts/datasheet.py record from gustr/spec/trim/*/command.log; do not edit\n")
        writer = csv.writer(handle, lineterminator="\n")
        writer.writerow(["where"] + TRIM_FIGURES)
        writer.writerows(sorted(rows, key=order))


def main():
    parser = argparse.ArgumentParser()
    commands = parser.add_subparsers(dest="command")
    write = commands.add_parser("build", help="write doc/datasheet.md from doc/runs (the default)")
    write.add_argument("--output", default=os.path.join(ROOT, "doc", "datasheet.md"))
    copy = commands.add_parser("record", help="copy a finished signoff run into doc/runs")
    copy.add_argument("config", choices=["gustr", "core"])
    copy.add_argument("folder", help="the run's folder, for example build/signoff/gustr")
    copy.add_argument("--commit", required=True, help="commit whose circuit was run")
    args = parser.parse_args()
    try:
        if args.command == "record":
            record(args.config, args.folder, args.commit)
        else:
            build(getattr(args, "output", os.path.join(ROOT, "doc", "datasheet.md")))
    except DatasheetError as error:
        sys.exit(f"datasheet: {error}")


if __name__ == "__main__":
    main()
