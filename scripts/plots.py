#!/usr/bin/env python3
"""Datasheet plots from the curves that the benches leave in a signoff run's folders."""

import argparse
import csv
import datetime
import glob
import os
import re
import subprocess
import sys
import tempfile

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np
from PIL import Image

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
PLOTS = ["loop", "load_step", "startup", "psrr", "vout_temp", "layout"]
CORNERS = ["tt", "ss", "ff"]
CORNER_STYLE = {"tt": "-", "ss": "--", "ff": ":"}
CORNER_COLOR = {"tt": "tab:blue", "ss": "tab:red", "ff": "tab:green"}
SIZE = (8, 5)
DPI = 100
SOURCE = "schematic with the extracted core"


class PlotError(Exception):
    pass


def read_curves(path):
    if not os.path.isfile(path):
        raise PlotError(f"{os.path.relpath(path, ROOT)} is missing")
    with open(path) as handle:
        names = handle.readline().split()
    data = np.loadtxt(path, skiprows=1, ndmin=2)
    if data.shape[1] != len(names) or data.shape[0] < 2:
        raise PlotError(f"{os.path.relpath(path, ROOT)} does not hold the columns {' '.join(names)}")
    return {name: data[:, index] for index, name in enumerate(names)}


def spice_number(text):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3}
    match = re.fullmatch(r"([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)(meg|[fpnumk])?", text.lower())
    if not match:
        raise PlotError(f"cannot read {text!r} as a number")
    factor = 1e6 if match.group(2) == "meg" else scale.get(match.group(2), 1)
    return float(match.group(1)) * factor


# Each run folder is BENCH/CORNER... under a spec folder, from signoff run or signoff sim.
def find_bench(runs, bench):
    for run in runs:
        folder = os.path.join(run, bench)
        if os.path.isdir(folder):
            return run, folder
    raise PlotError(f"no {bench} folder in {' or '.join(runs)}")


def command_of(run, bench, corners):
    path = os.path.abspath(run)
    sim = re.search(r"build/signoff/(\w+)\.sim\.(\w+)/spec$", path)
    if sim:
        corner = f" --corner {corners[0]}" if len(corners) == 1 else ""
        return f"signoff sim signoff/{sim.group(1)}.toml {sim.group(2)}{corner}"
    full = re.search(r"build/signoff/(\w+)/spec$", path)
    if full:
        return f"signoff run signoff/{full.group(1)}.toml"
    raise PlotError(f"{path} is not a spec folder that signoff run or signoff sim leaves")


def date_of(paths):
    newest = max(os.path.getmtime(path) for path in paths)
    return datetime.datetime.fromtimestamp(newest, datetime.timezone.utc).strftime("%Y-%m-%d")


def present(folder, pattern):
    found = {}
    for corner in CORNERS:
        matches = sorted(glob.glob(os.path.join(folder, pattern.format(corner=corner))))
        if matches:
            found[corner] = matches
    return found


def new_figure(rows=1, columns=1, **options):
    figure, axes = plt.subplots(rows, columns, figsize=SIZE, dpi=DPI, **options)
    return figure, axes


def save(figure, name, out):
    path = os.path.join(out, f"{name}.png")
    figure.tight_layout()
    figure.savefig(path, dpi=DPI)
    plt.close(figure)

    # A palette of 64 colours keeps every picture well under 100 kB.
    with Image.open(path) as picture:
        small = picture.convert("RGB").quantize(colors=64)
    small.save(path, optimize=True)
    return path


# Loop gain and phase at both loads

def plot_loop(runs, out, options):
    run, folder = find_bench(runs, "stability")
    found = present(folder, "{corner}_iload_*/loop_gain.txt")
    if "tt" not in found:
        raise PlotError(f"{folder} has no tt loop_gain.txt")
    figure, (gain_axis, phase_axis) = new_figure(2, 1, sharex=True)
    files = []
    for corner, paths in found.items():
        for path in paths:
            load = spice_number(re.search(r"_iload_([^/]+)/", path).group(1))
            # The mid loads of phase_margin_mid run the same bench; the plot keeps the locked row's two.
            if not any(abs(load - end) < 1e-9 for end in (1e-4, 2e-2)):
                continue
            curves = read_curves(path)
            files.append(path)
            label = f"{corner}, {load * 1e3:g} mA"
            color = "tab:blue" if load < 1e-3 else "tab:orange"
            gain_axis.semilogx(curves["frequency"], curves["loop_db"], CORNER_STYLE[corner], color=color, label=label)
            phase_axis.semilogx(curves["frequency"], curves["loop_deg"], CORNER_STYLE[corner], color=color)
    gain_axis.axhline(0, color="gray", linewidth=0.8)
    phase_axis.axhline(-180, color="gray", linewidth=0.8)
    gain_axis.set_ylabel("Loop gain (dB)")
    phase_axis.set_ylabel("Phase (°)")
    phase_axis.set_xlabel("Frequency (Hz)")
    gain_axis.legend(fontsize=8)
    for axis in (gain_axis, phase_axis):
        axis.grid(True, which="both", linewidth=0.3)
    save(figure, "loop", out)
    corners = list(found)
    return {"title": f"Loop gain and phase at 0.1 and 20 mA, {', '.join(corners)}",
            "command": command_of(run, "stability", corners), "date": date_of(files), "source": SOURCE}


# Output through the load step, both edges

def load_edges(deck):
    with open(deck) as handle:
        for line in handle:
            match = re.match(r"\s*iload\s+\S+\s+\S+\s+pwl\s*\(([^)]*)\)", line, re.I)
            if match:
                values = [spice_number(value) for value in match.group(1).split()]
                times, currents = values[0::2], values[1::2]
                return [(times[index - 1], currents[index - 1], currents[index])
                        for index in range(1, len(times)) if currents[index] != currents[index - 1]]
    raise PlotError(f"{os.path.relpath(deck, ROOT)} has no PWL load")


def plot_load_step(runs, out, options):
    run, folder = find_bench(runs, "load_step")
    found = present(folder, "{corner}/load_step.txt")
    if "tt" not in found:
        raise PlotError(f"{folder} has no tt load_step.txt")
    edges = load_edges(os.path.join(folder, "tt", "run.sp"))
    if len(edges) != 2:
        raise PlotError(f"the load in {folder}/tt/run.sp does not step once up and once down")
    figure, axes = new_figure(1, 2, sharey=True)
    files = []
    for corner, paths in found.items():
        curves = read_curves(paths[0])
        files.append(paths[0])
        for axis, (edge, _, _) in zip(axes, edges):
            window = (curves["time"] >= edge - 5e-6) & (curves["time"] <= edge + 40e-6)
            axis.plot((curves["time"][window] - edge) * 1e6, curves["vout"][window], CORNER_STYLE[corner],
                      color=CORNER_COLOR[corner], label=corner)
    for axis, (edge, before, after) in zip(axes, edges):
        axis.set_title(f"{before * 1e3:g} to {after * 1e3:g} mA from {edge * 1e6:g} µs", fontsize=10)
        axis.set_xlabel("Time from the start of the step (µs)")
        axis.grid(True, linewidth=0.3)
    axes[0].set_ylabel("VOUT (V)")
    axes[0].legend(fontsize=8)
    save(figure, "load_step", out)
    corners = list(found)
    return {"title": f"VOUT through a 0.1 to 20 mA load step in 1 µs and back, {', '.join(corners)}",
            "command": command_of(run, "load_step", corners), "date": date_of(files), "source": SOURCE}


# Start-up at one point

def plot_startup(runs, out, options):
    run, folder = find_bench(runs, "startup")
    path = os.path.join(folder, options.startup_point, "startup.txt")
    curves = read_curves(path)
    point = re.fullmatch(r"(tt|ss|ff)_temp_([-0-9.]+)_vdd_([0-9.]+)", options.startup_point)
    if not point:
        raise PlotError(f"cannot read the point {options.startup_point}")
    corner, temp, vdd = point.groups()
    figure, (voltage_axis, current_axis) = new_figure(2, 1, sharex=True)
    time = curves["time"] * 1e6
    voltage_axis.plot(time, curves["vout"], color="tab:blue", label="VOUT")
    voltage_axis.plot(time, curves["ready"], "--", color="tab:orange", label="READY")
    voltage_axis.set_ylabel("Voltage (V)")
    voltage_axis.legend(fontsize=8, loc="lower right")
    current_axis.plot(time, curves["iin"] * 1e3, color="tab:red")
    current_axis.set_ylabel("Input current (mA)")
    current_axis.set_xlabel("Time (µs)")
    for axis in (voltage_axis, current_axis):
        axis.grid(True, linewidth=0.3)
    save(figure, "startup", out)
    return {"title": f"Start-up on a 0 to {vdd} V input ramp in 10 µs at 1 mA, {corner}, {temp} °C",
            "command": command_of(run, "startup", [corner]), "date": date_of([path]), "source": SOURCE}


# Ripple rejection against frequency

def plot_psrr(runs, out, options):
    run, folder = find_bench(runs, "psrr")
    found = present(folder, "{corner}/psrr.txt")
    if "tt" not in found:
        raise PlotError(f"{folder} has no tt psrr.txt")
    figure, axis = new_figure()
    files = []
    for corner, paths in found.items():
        curves = read_curves(paths[0])
        files.append(paths[0])
        axis.semilogx(curves["frequency"], curves["rej_db"], CORNER_STYLE[corner], color=CORNER_COLOR[corner],
                      label=corner)
    axis.set_xlabel("Frequency (Hz)")
    axis.set_ylabel("Ripple rejection (dB)")
    axis.grid(True, which="both", linewidth=0.3)
    axis.legend(fontsize=8)
    save(figure, "psrr", out)
    corners = list(found)
    return {"title": f"Ripple rejection from VIN to VOUT at 20 mA, {', '.join(corners)}",
            "command": command_of(run, "psrr", corners), "date": date_of(files), "source": SOURCE}


# Trimmed output against temperature, transistors and model

def plot_vout_temp(runs, out, options):
    try:
        run, folder = find_bench(runs, "model")
    except PlotError as error:
        raise PlotError(f"{error}: the model bench has not run, so there is no vout_temp.csv") from None
    found = present(folder, "{corner}/vout_temp.csv")
    if not found:
        raise PlotError(f"{folder} holds no CORNER/vout_temp.csv")
    figure, axis = new_figure()
    files = []
    for corner, paths in found.items():
        files.append(paths[0])
        with open(paths[0]) as handle:
            rows = list(csv.DictReader(handle))
        columns = ["temp", "vout_transistors", "vout_icarus", "vout_verilator"]
        if not rows or any(column not in rows[0] for column in columns):
            raise PlotError(f"{paths[0]} needs the header {','.join(columns)}")
        data = {column: np.array([float(row[column]) for row in rows]) for column in columns}
        color = CORNER_COLOR[corner]
        axis.plot(data["temp"], data["vout_transistors"], "-", color=color, label=f"{corner}, transistors")
        axis.plot(data["temp"], data["vout_icarus"], "--", color=color, label=f"{corner}, model in Icarus")
        axis.plot(data["temp"], data["vout_verilator"], "o", color=color, markersize=3, fillstyle="none",
                  label=f"{corner}, model in Verilator")
    axis.set_xlabel("Temperature (°C)")
    axis.set_ylabel("Trimmed VOUT (V)")
    axis.grid(True, linewidth=0.3)
    axis.legend(fontsize=8, ncol=len(found))
    save(figure, "vout_temp", out)
    corners = list(found)
    return {"title": f"Trimmed VOUT against temperature, transistors and model, {', '.join(corners)}",
            "command": command_of(run, "model", corners), "date": date_of(files),
            "source": "model and schematic with the extracted core"}


# Drawn core, through layout/png.py as make layout-png draws it

def plot_layout(runs, out, options):
    gds = os.path.join(ROOT, "build", "layout", "gustr_ref_amp.gds")
    if not os.path.isfile(gds):
        raise PlotError("build/layout/gustr_ref_amp.gds is missing; run make layout first")
    python = os.environ.get("PYTHON_EXE", "python3")
    with tempfile.TemporaryDirectory() as scratch:
        picture = os.path.join(scratch, "core.png")
        result = subprocess.run([python, os.path.join(ROOT, "layout", "png.py"), gds, picture, "--width", "1000"],
                                capture_output=True, text=True)
        if result.returncode != 0 or not os.path.isfile(picture):
            raise PlotError(f"layout/png.py failed with {python}: {result.stderr.strip()}")
        box = subprocess.run([python, "-c", "import sys, klayout.db as db\n"
                              "layout = db.Layout()\nlayout.read(sys.argv[1])\n"
                              "box = layout.top_cell().dbbox()\nprint(box.width(), box.height())", gds],
                             capture_output=True, text=True)
        if box.returncode != 0:
            raise PlotError(f"cannot read the box of {gds}: {box.stderr.strip()}")
        width, height = (float(value) for value in box.stdout.split())
        image = plt.imread(picture)

    # The core is tall, so it is turned a quarter left to fit the page.
    if height > width:
        image = np.rot90(image)
        width, height = height, width
    figure, axis = new_figure()
    axis.imshow(image, extent=(0, width, 0, height), interpolation="antialiased")
    axis.set_xlabel("µm")
    axis.set_ylabel("µm")
    save(figure, "layout", out)
    return {"title": f"gustr_ref_amp as drawn, {width:.1f} by {height:.1f} µm, wells, diffusion, poly and "
                     f"metal 1 to 3 shown", "command": "make layout", "date": date_of([gds]),
            "source": "drawn layout"}


MAKERS = {"loop": plot_loop, "load_step": plot_load_step, "startup": plot_startup, "psrr": plot_psrr,
          "vout_temp": plot_vout_temp, "layout": plot_layout}


def record(made, commit, path):
    rows = {}
    if os.path.isfile(path):
        with open(path) as handle:
            rows = {row["plot"]: row for row in csv.DictReader(line for line in handle if not line.startswith("#"))}
    for name, entry in made.items():
        rows[name] = {"plot": name, "file": f"plots/{name}.png", "title": entry["title"],
                      "command": entry["command"], "commit": commit, "date": entry["date"], "source": entry["source"]}
    columns = ["plot", "file", "title", "command", "commit", "date", "source"]
    with open(path, "w", newline="") as handle:
        handle.write("# generated by scripts/plots.py (make plots); do not edit\n")
        writer = csv.DictWriter(handle, fieldnames=columns, lineterminator="\n")
        writer.writeheader()
        for name in PLOTS:
            if name in rows:
                writer.writerow({column: rows[name][column] for column in columns})


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("plots", nargs="*", help=f"plots to make, of {' '.join(PLOTS)}; all when none is given")
    parser.add_argument("--run", action="append", default=[],
                        help="a spec folder that signoff left, searched in order; build/signoff/gustr/spec by default")
    parser.add_argument("--commit", required=True, help="commit whose circuit the runs simulated")
    parser.add_argument("--startup-point", default="tt_temp_125_vdd_3.0")
    parser.add_argument("--out", default=os.path.join(ROOT, "doc", "plots"))
    parser.add_argument("--record", default=os.path.join(ROOT, "doc", "runs", "plots.csv"))
    options = parser.parse_args()
    runs = options.run or [os.path.join(ROOT, "build", "signoff", "gustr", "spec")]
    wanted = options.plots or PLOTS
    unknown = [name for name in wanted if name not in MAKERS]
    if unknown:
        sys.exit(f"plots: no plot named {', '.join(unknown)}; the plots are {' '.join(PLOTS)}")

    os.makedirs(options.out, exist_ok=True)
    made = {}
    failed = []
    for name in wanted:
        try:
            made[name] = MAKERS[name](runs, options.out, options)
            print(f"plots: {name}.png from {made[name]['command']}")
        except PlotError as error:
            failed.append(name)
            print(f"plots: {name} not made: {error}", file=sys.stderr)
    if made:
        record(made, options.commit, options.record)
    if failed:
        sys.exit(f"plots: {len(failed)} of {len(wanted)} plots not made ({' '.join(failed)})")


if __name__ == "__main__":
    main()
