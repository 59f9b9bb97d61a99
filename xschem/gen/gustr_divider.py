# Types out xschem/gustr_divider.sch from the sizes below:
#   python3 xschem/gen/gustr_divider.py 51.5 37.42 2.9 80 8 28.4 > xschem/gustr_divider.sch
import sys
import xsch
Lt, Lb, Ll, Wsw, nfsw, Cw = sys.argv[1:7]
out = []
def put(s): out.append(s)
put(xsch.HEADER)
# ports
y = -400
for kind, name in [("iopin","VOUT"),("opin","FB"),("iopin","VSS"),("ipin","T0"),("ipin","T1"),("ipin","T2"),("ipin","T3"),("ipin","T4")]:
    put(f"C {{{kind}.sym}} -600 {y} 0 0 {{name=p{len(out)} lab={name}}}")
    y += 40
lab_n = [0]
def lab(x, y, name):
    lab_n[0] += 1
    put(f"C {{lab_pin.sym}} {x} {y} 0 0 {{name=l{lab_n[0]} lab={name}}}")
def res(x, y, name, model, L, p, m, note):
    put(xsch.res(x, y, name, model, L))
    lab(x, y-30, p); lab(x, y+30, m); lab(x-20, y, "VSS")
    put(f"T {{{note}}} {x+80} {y-20} 0 0 0.3 0.3 {{}}")
def nfet(x, y, name, W, nf, L, d, g, s, note):
    put(xsch.mos("sky130_fd_pr/nfet_01v8.sym", x, y, name, W, L, nf, "nfet_01v8"))
    lab(x+20, y-30, d); lab(x-20, y, g); lab(x+20, y+30, s); lab(x+20, y, "VSS")
    put(f"T {{{note}}} {x+80} {y-20} 0 0 0.3 0.3 {{}}")

res(0, -400, "RT[11:0]", "res_high_po_0p69", Lt, "VOUT,NT[10:0]", "NT[10:0],FB",
    "Rtop, about 298 kOhm in 12 equal units. L sets 1.800 V at code 16 at tt (FB 0.505 V)")
put(f"""C {{sky130_fd_pr/cap_mim_m3_1.sym}} 900 -400 0 0 {{name=C1 model=cap_mim_m3_1 W={Cw} L={Cw} MF=1 spiceprefix=X}}""")
lab(900, -430, "FB"); lab(900, -370, "VOUT")
put("T {Cff 1.63 pF, zero near 330 kHz with Rtop. Bottom plate (c1) on VOUT keeps its parasitic off FB} 980 -420 0 0 0.3 0.3 {}")
put("""C {capa.sym} 900 -250 0 0 {name=C2
value=10f
}""")
lab(900, -280, "FB"); lab(900, -220, "VSS")
put("T {FB wire load estimate, 10 fF for about 100 um of met2 to the amplifier input} 980 -270 0 0 0.3 0.3 {}")
res(0, -250, "RB[5:0]", "res_high_po_0p69", Lb, "FB,NB[4:0]", "NB[4:0],TAP4",
    "Rbot fixed part, 109 kOhm in 6 units")
segs = [(4,"TAP4","TAP3"),(3,"TAP3","TAP2"),(2,"TAP2","TAP1"),(1,"TAP1","TAP0"),(0,"TAP0","VSS")]
y = -100
for i, top, bot in segs:
    n = 2**i
    if n == 1:
        p, m, name = top, bot, f"RS{i}"
    elif n == 2:
        p, m, name = f"{top},S{i}", f"S{i},{bot}", f"RS{i}[1:0]"
    else:
        p, m, name = f"{top},S{i}[{n-2}:0]", f"S{i}[{n-2}:0],{bot}", f"RS{i}[{n-1}:0]"
    res(0, y, name, "res_high_po_2p85", Ll, p, m,
        f"Trim segment {i}, {n} LSB units" if i else "LSB unit 474 Ohm, 5 mV output step at 5 uA")
    nfet(900, y, f"M{i}", Wsw, nfsw, 0.15, top, f"T{i}", bot,
         "Ron 14 Ohm at ff 125 C, 3.3% of the LSB unit" )
    y += 150
print("\n".join(out))
