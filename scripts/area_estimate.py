#!/usr/bin/env python3
"""Area estimate of the GUSTR macro from its leaf netlists, the trim register and the drawn core."""

import argparse
import csv
import os
import re
import subprocess
import sys

CELLS = ["gustr_ref_amp", "gustr_gain", "gustr_bias", "gustr_buffer", "gustr_pass",
         "gustr_divider", "gustr_startup"]
DRAWN = "gustr_ref_amp"

# Spacing of a MIM capacitor's metal3 plate: capm.3 (metal3 around the cap, 0.14 um) plus
# half of capm.11 (1.34 um to unrelated metal3), on every side.
MIM_GROWTH = 0.14 + 1.34 / 2

# Core utilization of the stock flow's sky130hd example (designs/sky130hd/gcd/config.mk)
CELL_UTILIZATION = 0.40


def fail(message):
    sys.exit(f"area_estimate: {message}")


def read_lines(path):
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        fail(f"cannot read {path}: {error.strerror}")
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def parameters(line):
    found = {}
    for key, quoted, plain in re.findall(r"(\w+)\s*=\s*(?:'([^']*)'|(\S+))", line):
        found[key.lower()] = quoted if quoted else plain
    return found


def number(text, where):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3}
    match = re.fullmatch(r"([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)([a-zA-Z]*)", text)
    if not match:
        fail(f"{where}: cannot read {text!r} as a number")
    value = float(match.group(1))
    suffix = match.group(2).lower()
    if suffix.startswith("meg"):
        return value * 1e6
    if suffix and suffix[0] in scale:
        return value * scale[suffix[0]]
    return value


def device_class(model):
    if re.search(r"__[np]fet_", model):
        return "mos"
    if "__res_high_po" in model:
        return "resistor"
    if "__cap_mim_m3" in model:
        return "mim"
    return None


# Device area of one leaf cell, by class: MOS W x L (W is every finger together in the
# kit's xschem symbols), res_high_po W x L with W from the model name, MIM W x L
def subckt_lines(path, cell):
    inside = False
    for line in read_lines(path):
        fields = line.split()
        if not fields:
            continue
        if fields[0].lower() == ".subckt":
            inside = fields[1] == cell
            continue
        if fields[0].lower().startswith(".ends"):
            inside = False
            continue
        if inside and not fields[0].startswith("*"):
            yield line, fields


def cell_devices(path, cell):
    totals = {}
    wire_loads = 0
    for line, fields in subckt_lines(path, cell):
        letter = fields[0][0].upper()
        if letter == "C":
            wire_loads += 1
            continue
        if letter != "X":
            fail(f"{path}: no area rule for {fields[0]}")
        models = [field for field in fields if field.startswith("sky130_fd_pr__")]
        if len(models) != 1:
            fail(f"{path}: {fields[0]} names no single kit device")
        model = models[0]
        kind = device_class(model)
        if kind is None:
            fail(f"{path}: {fields[0]} is a {model}, which has no area rule")
        values = parameters(line)
        where = f"{path} {fields[0]}"
        count = number(values.get("mult", "1"), where) * number(values.get("m", "1"), where)
        if kind == "mos":
            area = number(values["w"], where) * number(values["l"], where)
        elif kind == "resistor":
            width = re.search(r"res_high_po_(\d+)p(\d+)", model)
            if not width:
                fail(f"{where}: no width in {model}")
            area = float(f"{width.group(1)}.{width.group(2)}") * number(values["l"], where)
        else:
            area = number(values["w"], where) * number(values["l"], where)
            count *= number(values.get("mf", "1"), where)
        entry = totals.setdefault(kind, {"count": 0, "area": 0.0, "footprint": 0.0})
        entry["count"] += count
        entry["area"] += count * area
        if kind == "mim":
            entry["footprint"] += count * (number(values["w"], where) + 2 * MIM_GROWTH) * \
                (number(values["l"], where) + 2 * MIM_GROWTH)
    if not totals:
        fail(f"{path}: no devices found in {cell}")
    return totals, wire_loads


def register_cells(path, liberty):
    areas = {}
    try:
        with open(liberty) as handle:
            text = handle.read()
    except OSError as error:
        fail(f"cannot read {liberty}: {error.strerror}")
    for chunk in re.split(r'\n\s*cell\s*\(\s*"?', text)[1:]:
        name = re.match(r'([\w]+)', chunk).group(1)
        area = re.search(r"\n\s*area\s*:\s*([0-9.]+)", chunk)
        if area:
            areas[name] = float(area.group(1))
    counts = {}
    for line, fields in subckt_lines(path, "gustr_trim_reg"):
        if fields[0].upper().startswith("X"):
            counts[fields[-1]] = counts.get(fields[-1], 0) + 1
    if not counts:
        fail(f"{path}: no cells found in gustr_trim_reg")
    missing = sorted(set(counts) - set(areas))
    if missing:
        fail(f"{liberty} has no area for {', '.join(missing)}")
    return {name: (count, count * areas[name]) for name, count in counts.items()}


def drawn_area(core_run):
    path = os.path.join(core_run, "figures.csv")
    try:
        with open(path) as handle:
            rows = [row for row in csv.DictReader(line for line in handle if not line.startswith("#"))]
    except OSError as error:
        fail(f"cannot read {path}: {error.strerror}")
    for row in rows:
        if row["figure"] == f"{DRAWN}.area_um2":
            return float(row["value"])
    fail(f"{path} has no figure {DRAWN}.area_um2")


# Bounding box of the drawn layers of a Magic cell, in um2 (magscale 1 2, 5 nm units)
def mag_footprint(path):
    layer = None
    boxes = []
    for line in read_lines(path):
        heading = re.match(r"<< (\S+) >>", line)
        if heading:
            layer = heading.group(1)
        elif line.startswith("rect ") and layer not in ("checkpaint", None):
            boxes.append([int(value) for value in line.split()[1:5]])
    if not boxes:
        fail(f"{path} holds no drawn rectangle")
    width = max(box[2] for box in boxes) - min(box[0] for box in boxes)
    height = max(box[3] for box in boxes) - min(box[1] for box in boxes)
    return width * height * 0.005 * 0.005


def netlist_commit(root):
    try:
        commit = subprocess.run(["git", "-C", root, "rev-parse", "--short", "HEAD"], check=True,
                                capture_output=True, text=True).stdout.strip()
        changed = subprocess.run(["git", "-C", root, "status", "--porcelain", "--", "xschem", "rtl",
                                  "scripts/synth_trim_reg.tcl"], check=True,
                                 capture_output=True, text=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        fail("cannot read the commit of the netlists from git")
    return commit + ("-dirty" if changed else "")


def main():
    root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
    pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
    parser = argparse.ArgumentParser()
    parser.add_argument("--netlists", default=os.path.join(root, "build/xschem"))
    parser.add_argument("--register", default=os.path.join(root, "build/rtl/gustr_trim_reg.spice"))
    parser.add_argument("--liberty", default=os.path.join(
        pdk, "sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib"))
    parser.add_argument("--resistor-cell", default=os.path.join(root, "build/layout/resistor.mag"))
    parser.add_argument("--core-run", default=os.path.join(root, "doc/runs/core"))
    parser.add_argument("--out", help="folder for area.csv and area_factors.csv")
    args = parser.parse_args()

    devices = {}
    wire_loads = {}
    for cell in CELLS:
        devices[cell], wire_loads[cell] = cell_devices(os.path.join(args.netlists, f"{cell}.spice"), cell)
    register = register_cells(args.register, args.liberty)

    # Layout factors
    # The drawn core's bias resistor is the kit generator's res_high_po, so its own box sets the
    # resistor factor. The rest of the core's drawn area, rings, dummies and wiring included, is
    # charged to its transistors, which makes the MOS factor.
    core = devices[DRAWN]
    if "resistor" not in core or "mos" not in core:
        fail(f"{DRAWN} needs both transistors and a resistor to set the factors")
    drawn = drawn_area(args.core_run)
    resistor_box = mag_footprint(args.resistor_cell)
    resistor_factor = resistor_box / core["resistor"]["area"]
    mos_factor = (drawn - resistor_box) / core["mos"]["area"]
    factors = [
        ("mos", mos_factor, f"drawn core: {drawn:.1f} um2 less its resistor's {resistor_box:.1f} um2, "
                            f"over its {core['mos']['area']:.1f} um2 of W x L (core run)"),
        ("resistor", resistor_factor, f"the drawn core's res_high_po cell: {resistor_box:.1f} um2 of box "
                                      f"over {core['resistor']['area']:.1f} um2 of W x L (build/layout/resistor.mag)"),
        ("mim", None, f"W + {2 * MIM_GROWTH:.2f} by L + {2 * MIM_GROWTH:.2f} um, the metal3 surround "
                      f"(capm.3) and half the spacing to other metal3 (capm.11) on each side"),
        ("standard cell", 1 / CELL_UTILIZATION, f"Liberty area at {CELL_UTILIZATION:.0%} utilization, "
                                                f"as in the stock flow's sky130hd example (gcd)"),
    ]
    factor_of = {name: value for name, value, _ in factors}

    rows = []
    for cell in CELLS:
        total = 0.0
        for kind in ("mos", "resistor", "mim"):
            if kind not in devices[cell]:
                continue
            entry = devices[cell][kind]
            estimate = entry["footprint"] if kind == "mim" else entry["area"] * factor_of[kind]
            total += estimate
            rows.append([cell, kind, int(entry["count"]), entry["area"], estimate, "estimate"])
        if cell == DRAWN:
            rows.append([cell, "all", "", "", drawn, "drawn (core run)"])
        else:
            rows.append([cell, "all", "", "", total, "estimate"])
    register_area = sum(area for _, area in register.values())
    register_count = sum(count for count, _ in register.values())
    register_estimate = register_area * factor_of["standard cell"]
    rows.append(["gustr_trim_reg", "standard cell", register_count, register_area, register_estimate, "estimate"])
    rows.append(["gustr_trim_reg", "all", "", "", register_estimate, "estimate"])
    macro = sum(row[4] for row in rows if row[1] == "all")
    rows.append(["gustr", "all", "", "", macro, "estimate, blocks only"])

    # Printed table
    print(f"{'cell':16} {'class':14} {'devices':>8} {'W x L um2':>10} {'area um2':>10}  basis")
    for cell, kind, count, area, estimate, basis in rows:
        area_text = f"{area:10.1f}" if area != "" else " " * 10
        print(f"{cell:16} {kind:14} {str(count):>8} {area_text} {estimate:10.1f}  {basis}")
    print()
    for name, value, source in factors:
        value_text = f"x{value:.2f}" if value is not None else "grown"
        print(f"{name:14} {value_text:>6}  {source}")
    loads = sum(wire_loads.values())
    if loads:
        print(f"\n{loads} capacitors are estimated wire loads of the schematics and take no area.")

    if args.out:
        commit = netlist_commit(root)
        os.makedirs(args.out, exist_ok=True)
        header = (f"# generated by scripts/area_estimate.py from the netlists of commit {commit} "
                  f"and the core run in {os.path.relpath(args.core_run, root)}; do not edit\n")
        with open(os.path.join(args.out, "area.csv"), "w", newline="") as handle:
            handle.write(header)
            writer = csv.writer(handle, lineterminator="\n")
            writer.writerow(["cell", "class", "devices", "device_um2", "area_um2", "basis"])
            for cell, kind, count, area, estimate, basis in rows:
                writer.writerow([cell, kind, count, f"{area:.2f}" if area != "" else "", f"{estimate:.1f}", basis])
        with open(os.path.join(args.out, "area_factors.csv"), "w", newline="") as handle:
            handle.write(header)
            writer = csv.writer(handle, lineterminator="\n")
            writer.writerow(["class", "factor", "source"])
            for name, value, source in factors:
                writer.writerow([name, f"{value:.3f}" if value is not None else "", source])


if __name__ == "__main__":
    main()
