#!/usr/bin/env python3
# Types out xschem/gustr_startup.sch from the device table below:
#   python3 xschem/gen/gustr_startup.py > xschem/gustr_startup.sch
import json, sys
import xsch

P = json.load(open(sys.argv[1])) if len(sys.argv) > 1 else {}
def p(key, default):
    return P.get(key, default)

NFET = "sky130_fd_pr/nfet_g5v0d10v5.sym"
PFET = "sky130_fd_pr/pfet_g5v0d10v5.sym"
NFET18 = "sky130_fd_pr/nfet_01v8.sym"
PFET18 = "sky130_fd_pr/pfet_01v8.sym"
CAP = "sky130_fd_pr/cap_mim_m3_1.sym"

OFFSETS = {
    "n": {"D": (20, -30), "G": (-20, 0), "S": (20, 30), "B": (20, 0)},
    "p": {"S": (20, -30), "D": (20, 30), "G": (-20, 0), "B": (20, 0)},
    "c": {"c0": (0, -30), "c1": (0, 30)},
}

# name, symbol, W, L, nf, pins, note
DEVICES = [
    # EN input
    ("MN1", NFET, p("mn1_w", 1), p("mn1_l", 2), 1,
     dict(D="schmitt", G="EN", S="VSS", B="VSS"), "trips at 0.75 to 1.1 V against the weak pull-up"),
    ("MP1", PFET, 0.5, 20, 1,
     dict(S="VIN", G="EN", D="pullup", B="VIN"), "long pull-up keeps EN at 1.8 V under 0.2 uA"),
    ("MP2", PFET, 0.5, 20, 1,
     dict(S="pullup", G="EN", D="schmitt", B="VIN"), "second half of the pull-up"),
    ("MP3", PFET, 0.5, p("mp3_l", 20), 1,
     dict(S="VIN", G="EN", D="hysteresis", B="VIN"), "extra pull-up while disabled sets the hysteresis"),
    ("MP4", PFET, 0.5, 0.5, 1,
     dict(S="hysteresis", G="enable", D="schmitt", B="VIN"), "hysteresis switch"),
    ("MP5", PFET, 1, 0.5, 1, dict(S="VIN", G="schmitt", D="enable", B="VIN"), "inverter"),
    ("MN5", NFET, 1, 0.5, 1, dict(D="enable", G="schmitt", S="VSS", B="VSS"), "inverter"),
    ("MP6", PFET, 4, 0.5, 1, dict(S="VIN", G="enable", D="PD", B="VIN"), "drives the power-down gates"),
    ("MN6", NFET, 2, 0.5, 1, dict(D="PD", G="enable", S="VSS", B="VSS"), "PD driver"),

    # soft start
    ("MR1", PFET, p("mr1_w", 1.25), 0.5, 1,
     dict(S="VIN", G="GATE", D="replica", B="VIN"), "pass replica, 1/1920 of its width"),
    ("MN2[%d:0]" % (p("mn2_n", 10) - 1), NFET, 2, 2, 1,
     dict(D="replica", G="replica", S="VSS", B="VSS"), "replica mirror, 10:1 with MN3"),
    ("MN3", NFET, 2, 2, 1, dict(D="clamp", G="replica", S="VSS", B="VSS"), "replica share against the reference"),
    ("MP7[%d:0]" % (p("mp7_n", 2) - 1), PFET, 2, 2, 1,
     dict(S="VIN", G="PB", D="clamp", B="VIN"), "2 uA reference sets the 35 mA limit"),
    ("MP8", PFET, p("mp8_w", 40), 0.5, p("mp8_nf", 4),
     dict(S="VIN", G="clamp", D="GATE", B="VIN"), "GATE pull-up, 2 mA against the follower sink"),
    ("MN4", NFET, 1, 0.5, 1, dict(D="clamp", G="PD", S="VSS", B="VSS"), "PD turns MP8 fully on and holds GATE at VIN"),
    ("C1", CAP, p("c1_w", 10), p("c1_l", 10), None, dict(c0="clamp", c1="GATE"), "0.2 pF Miller capacitor damps the clamp loop"),

    # READY
    ("MP9", PFET, 2, 2, 1, dict(S="VIN", G="PB", D="bias", B="VIN"), "1 uA READY bias"),
    ("MN7[3:0]", NFET, 2, 2, 1, dict(D="bias", G="bias", S="VSS", B="VSS"), "4:1 mirror"),
    ("MN8", NFET, 2, 2, 1, dict(D="sense", G="bias", S="VSS", B="VSS"), "0.25 uA sink sets the falling threshold"),
    ("MN9", NFET, 2, 2, 1, dict(D="tail", G="bias", S="VSS", B="VSS"), "adds 0.25 uA while READY is low"),
    ("MN10", NFET18, 1, 0.5, 1, dict(D="sense", G="sense_b", S="tail", B="VSS"), "hysteresis switch"),
    ("MP10", PFET18, p("mp10_w", 0.42), p("mp10_l", 4), 1,
     dict(S="VOUT", G="VSS", D="sense", B="VOUT"), "its VSG is VOUT, so READY trips near 1.3 V"),
    ("MN11", NFET, 1, 0.5, 1, dict(D="sense", G="PD", S="VSS", B="VSS"), "READY low while PD"),
    ("MP11", PFET18, 0.42, 1, 1, dict(S="VOUT", G="sense", D="sense_b", B="VOUT"), "long devices limit crossover current"),
    ("MN12", NFET18, 0.42, 1, 1, dict(D="sense_b", G="sense", S="VSS", B="VSS"), "inverter"),
    ("MP12", PFET18, 2, 0.15, 1, dict(S="VOUT", G="sense_b", D="READY", B="VOUT"), "READY driver"),
    ("MN13", NFET18, 1, 0.15, 1, dict(D="READY", G="sense_b", S="VSS", B="VSS"), "READY driver"),
]

PORTS = [("iopin", "VIN"), ("iopin", "VSS"), ("iopin", "VOUT"), ("ipin", "EN"),
         ("opin", "PD"), ("ipin", "PB"), ("iopin", "GATE"), ("opin", "READY")]

out = [xsch.HEADER]
for i, (kind, lab) in enumerate(PORTS):
    out.append(f"C {{{kind}.sym}} -400 {-300 + 40 * i} 0 0 {{name=p{i + 1} lab={lab}}}")

label = 0
columns = 9
for i, (name, sym, w, l, nf, pins, note) in enumerate(DEVICES):
    x = 300 * (i % columns)
    y = 250 * (i // columns)
    if sym == CAP:
        kind = "c"
        out.append(f"C {{{sym}}} {x} {y} 0 0 {{name={name} model=cap_mim_m3_1 W={w} L={l} MF=1 spiceprefix=X}}")
    else:
        kind = "n" if "nfet" in sym else "p"
        model = sym.split("/")[1][:-4]
        out.append(xsch.mos(sym, x, y, name, w, l, nf, model))
    out.append(f"T {{{note}}} {x + 40} {y - 70} 0 0 0.2 0.2 {{}}")
    for pin, net in pins.items():
        dx, dy = OFFSETS[kind][pin]
        label += 1
        flip = 1 if dx > 0 or kind == "c" else 0
        out.append(f"C {{lab_pin.sym}} {x + dx} {y + dy} 0 {flip} {{name=l{label} lab={net}}}")

sys.stdout.write("\n".join(out) + "\n")
