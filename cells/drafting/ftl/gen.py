"""Scratch generator for hand-style xschem leaf schematics (not a project file)."""
import sys

FET_PINS = {"nfet": {"D": (20, -30), "G": (-20, 0), "S": (20, 30), "B": (20, 0)},
            "pfet": {"S": (20, -30), "G": (-20, 0), "D": (20, 30), "B": (20, 0)}}
RES_PINS = {"P": (0, -30), "M": (0, 30), "B": (-20, 0)}
CAP_PINS = {"c0": (0, -30), "c1": (0, 30)}
FET_EXTRA = '''ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0'''


def schematic(banner, pins, devices):
    out = ["v {xschem version=3.4.5 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}",
           f"T {{{banner}}} 0 -260 0 0 0.3 0.3 {{}}"]
    labels = 0
    for name, model, x, y, size, nets, reason in devices:
        if model.startswith(("nfet", "pfet")):
            kind = model[:4]
            W, L, mult = size
            body = (f"name={name}\nW={W}\nL={L}\nnf=1\nmult={mult}\n{FET_EXTRA}\n"
                    f"model={model}\nspiceprefix=X\n")
            offsets = FET_PINS[kind]
            order = list(offsets)
        elif model == "res_high_po":
            W, L = size
            body = f"name={name}\nW={W}\nL={L}\nmodel=res_high_po\nspiceprefix=X\nmult=1\n"
            offsets = RES_PINS
            order = ["P", "M", "B"]
        elif model == "cap_mim_m3_1":
            W, L, mf = size
            body = f"name={name} model=cap_mim_m3_1 W={W} L={L} MF={mf} spiceprefix=X"
            offsets = CAP_PINS
            order = ["c0", "c1"]
        out.append(f"C {{sky130_fd_pr/{model}.sym}} {x} {y} 0 0 {{{body}}}")
        out.append(f"T {{{reason}}} {x + 60} {y - 10} 0 0 0.2 0.2 {{}}")
        for pin in order:
            dx, dy = offsets[pin]
            labels += 1
            flip = 0 if dx < 0 else 1
            out.append(f"C {{devices/lab_pin.sym}} {x + dx} {y + dy} 0 {flip} "
                       f"{{name=l{labels} sig_type=std_logic lab={nets[pin]}}}")
    for index, (kind, net) in enumerate(pins):
        out.append(f"C {{devices/{kind}.sym}} -300 {-200 + 20 * index} 0 0 {{name=p{index + 1} lab={net}}}")
    return "\n".join(out) + "\n"
