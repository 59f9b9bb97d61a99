# Text of xschem instances shared by the schematic scripts

HEADER = "v {xschem version=3.4.5 file_version=1.2}\nG {}\nK {}\nV {}\nS {}\nE {}"


def mos(symbol, x, y, name, W, L, nf, model):
    """A kit MOS instance with the junction-area expressions of the kit's template."""
    return (f"C {{{symbol}}} {x} {y} 0 0 {{name={name}\nL={L}\nW={W}\nnf={nf}\nmult=1\n"
            "ad=\"'int((nf+1)/2) * W/nf * 0.29'\"\n"
            "pd=\"'2*int((nf+1)/2) * (W/nf + 0.29)'\"\n"
            "as=\"'int((nf+2)/2) * W/nf * 0.29'\"\n"
            "ps=\"'2*int((nf+2)/2) * (W/nf + 0.29)'\"\n"
            "nrd=\"'0.29 / W'\" nrs=\"'0.29 / W'\"\n"
            f"sa=0 sb=0 sd=0\nmodel={model}\nspiceprefix=X\n}}")


def res(x, y, name, model, L):
    return f"C {{sky130_fd_pr/{model}.sym}} {x} {y} 0 0 {{name={name}\nL={L}\nmodel={model}\nspiceprefix=X\nmult=1}}"
