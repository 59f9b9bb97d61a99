# Types out xschem/gustr_bias.sch from the sizes below:
#   python3 xschem/gen/gustr_bias.py > xschem/gustr_bias.sch
import sys, json
import xsch
P = dict(RL=101.25, RN=10, W1=2, L1=4, W2=10, L2=1, WK=0.5, LK=8, WN=2, LN=2, CC=10)
for a in sys.argv[1:]:
    k, v = a.split("="); P[k] = v
out = []
put = out.append
put(xsch.HEADER)
y = -400
for n, (kind, name) in enumerate([("iopin","VIN"),("iopin","VSS"),("ipin","PD"),("opin","PB")]):
    put(f"C {{{kind}.sym}} -700 {y} 0 0 {{name=p{n+1} lab={name}}}")
    y += 40
nl = [0]
def lab(x, y, name):
    nl[0] += 1
    put(f"C {{lab_pin.sym}} {x} {y} 0 0 {{name=l{nl[0]} lab={name}}}")
def note(x, y, text):
    put(f"T {{{text}}} {x+60} {y-20} 0 0 0.3 0.3 {{}}")
def fet(x, y, sym, name, W, L, d, g, s, b, text, nf=1):
    put(xsch.mos(f"sky130_fd_pr/{sym}.sym", x, y, name, W, L, nf, sym))
    if sym.startswith("pfet"):
        lab(x+20, y-30, s); lab(x+20, y+30, d)
    else:
        lab(x+20, y-30, d); lab(x+20, y+30, s)
    lab(x-20, y, g); lab(x+20, y, b)
    note(x, y, text)
def res(x, y, name, model, L, p, m, text):
    put(xsch.res(x, y, name, model, L))
    lab(x, y-30, p); lab(x, y+30, m); lab(x-20, y, "VSS")
    note(x, y, text)

pf, nf5, nvt = "pfet_g5v0d10v5", "nfet_g5v0d10v5", "nfet_05v0_nvt"
# core loop
fet(0, -400, pf, "MP1", 2, 2, "PB", "PB", "VIN", "VIN", "Unit diode, 1 uA at W=2 L=2")
fet(0, -250, pf, "MP2", 2, 2, "NG", "PB", "VIN", "VIN", "Unit, 1 uA into M1")
fet(0, -100, nf5, "M2", P["W2"], P["L2"], "PB", "NG", "NR", "VSS", "Wide for a small VGS, keeps MP2 saturated at 3.0 V, ss -40 C")
fet(0, 50, nf5, "M1", P["W1"], P["L1"], "NG", "NR", "VSS", "VSS", "Strong inversion at 1 uA, so its VGS tracks R over tt, ss and ff")
n = int(P["RN"])
res(0, 200, f"RR[{n-1}:0]", "res_high_po_0p35", P["RL"], f"NR,RS[{n-2}:0]", f"RS[{n-2}:0],VSS", "R, 1.0 MOhm in 10 units, sets 1 uA from the 0.99 V VGS of M1")
# start-up
fet(900, -400, pf, "MP3", 2, 2, "UP", "PB", "VIN", "VIN", "Unit, lifts UP once the loop runs")
fet(900, -250, nvt, "MN4", P["WN"], P["LN"], "UP", "VSS", "VSS", "VSS", "Native leak pulls UP low with no bias. 6 nA at tt, 0.2 uA at ff 125 C")
fet(900, -100, pf, "MP5", 1, 1, "KS", "PD", "VIN", "VIN", "Opens the kick path in power-down")
fet(900, 50, pf, "MP6", P["WK"], P["LK"], "NG", "UP", "KS", "VIN", "Weak kick into NG while UP is low")
# power-down
fet(1800, -400, pf, "MP7", 1, 0.5, "PDB", "PD", "VIN", "VIN", "PD inverter")
fet(1800, -250, nf5, "MN7", 1, 0.5, "PDB", "PD", "VSS", "VSS", "PD inverter")
fet(1800, -100, pf, "MP8", 1, 0.5, "PB", "PDB", "VIN", "VIN", "Pulls PB to VIN in power-down")
fet(1800, 50, nf5, "MN8", 1, 0.5, "NG", "PD", "VSS", "VSS", "Holds NG low in power-down")
fet(1800, 200, nf5, "MN9", 1, 0.5, "UP", "PD", "VSS", "VSS", "Holds UP low in power-down, so the kick fires as PD falls")
if float(P["CC"]) > 0:
    put(f"C {{sky130_fd_pr/cap_mim_m3_1.sym}} 920 200 0 0 {{name=C1 model=cap_mim_m3_1 W={P['CC']} L={P['CC']} MF=1 spiceprefix=X}}")
    lab(920, 170, "UP"); lab(920, 230, "VSS")
    note(920, 200, "0.2 pF keeps the kick on until MP3 carries bias current, not leakage")
print("\n".join(out))
