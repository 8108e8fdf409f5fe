"""Emit hand-placed xschem leaf schematics (labels, no wires)."""
import sys

HEAD = "v {xschem version=3.4.5 file_version=1.2}\nG {}\nK {}\nV {}\nS {}\nE {}\n"

FET = """C {{sky130_fd_pr/{model}.sym}} {x} {y} 0 0 {{name={name}
W={W}
L={L}
nf=1
mult={mult}
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model={model}
spiceprefix=X
}}
"""
RES = """C {{sky130_fd_pr/res_high_po.sym}} {x} {y} 0 0 {{name={name}
W={W}
L={L}
model=res_high_po
spiceprefix=X
mult=1}}
"""
CAP = """C {{sky130_fd_pr/cap_mim_m3_1.sym}} {x} {y} 0 0 {{name={name} model=cap_mim_m3_1 W={W} L={L} MF=1 spiceprefix=X}}
"""
OFFSETS = {
    "nfet": {"D": (20, -30, 1), "G": (-20, 0, 0), "S": (20, 30, 1), "B": (20, 0, 1)},
    "pfet": {"S": (20, -30, 1), "G": (-20, 0, 0), "D": (20, 30, 1), "B": (20, 0, 1)},
    "res": {"P": (0, -30, 1), "M": (0, 30, 1), "B": (-20, 0, 0)},
    "cap": {"c0": (0, -30, 1), "c1": (0, 30, 1)},
}


def emit(banner, pins, devices, columns=4):
    out = [HEAD]
    out.append(f"T {{{banner}}} -200 -360 0 0 0.4 0.4 {{}}\n")
    label = 0
    for index, device in enumerate(devices):
        kind, name, size, nets, reason = device
        x = 0 + (index % columns) * 420
        y = 0 + (index // columns) * 220
        if kind.startswith("nfet") or kind.startswith("pfet"):
            W, L, *rest = size
            mult = rest[0] if rest else 1
            model = {"nfet": "nfet_01v8", "pfet": "pfet_01v8", "nfet_lvt": "nfet_01v8_lvt",
                     "pfet_lvt": "pfet_01v8_lvt"}[kind]
            out.append(FET.format(model=model, x=x, y=y, name=name, W=W, L=L, mult=mult))
            offsets = OFFSETS[kind.split("_")[0]]
        elif kind == "res":
            out.append(RES.format(x=x, y=y, name=name, W=size[0], L=size[1]))
            offsets = OFFSETS["res"]
        else:
            out.append(CAP.format(x=x, y=y, name=name, W=size[0], L=size[1]))
            offsets = OFFSETS["cap"]
        out.append(f"T {{{reason}}} {x + 40} {y - 60} 0 0 0.15 0.15 {{}}\n")
        for pin, net in nets.items():
            dx, dy, flip = offsets[pin]
            label += 1
            out.append(f"C {{devices/lab_pin.sym}} {x + dx} {y + dy} 0 {flip} "
                       f"{{name=l{label} sig_type=std_logic lab={net}}}\n")
    for number, (kind, net) in enumerate(pins, 1):
        out.append(f"C {{devices/{kind}.sym}} -400 {-300 + 20 * number} 0 0 {{name=p{number} lab={net}}}\n")
    return "".join(out)
