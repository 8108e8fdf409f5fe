"""Scratch generator for hand-placed xschem leaf cells (labels, no wires)."""
import sys

FET_EXTRA = """nf=1
mult={mult}
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0"""

OFFSETS = {
    "nfet": {"D": (20, -30), "G": (-20, 0), "S": (20, 30), "B": (20, 0)},
    "pfet": {"S": (20, -30), "G": (-20, 0), "D": (20, 30), "B": (20, 0)},
    "res": {"P": (0, -30), "M": (0, 30), "B": (-20, 0)},
    "cap": {"c0": (0, -30), "c1": (0, 30)},
}


def kind(model):
    if model.startswith("nfet"):
        return "nfet"
    if model.startswith("pfet"):
        return "pfet"
    if model.startswith("res"):
        return "res"
    return "cap"


def fmt(value):
    text = f"{value:.4f}".rstrip("0").rstrip(".")
    return text


def schematic(cell, title, pins, devices, columns=6):
    out = ["v {xschem version=3.4.5 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}"]
    out.append(f"T {{{cell}  {title}}} 0 -260 0 0 0.4 0.4 {{}}")
    label = 0
    for index, (name, model, size, nets, reason) in enumerate(devices):
        x = 200 + (index % columns) * 420
        y = (index // columns) * 200
        k = kind(model)
        if k in ("nfet", "pfet"):
            width, length = size[0], size[1]
            mult = size[2] if len(size) > 2 else 1
            body = f"name={name}\nW={fmt(width)}\nL={fmt(length)}\n" + FET_EXTRA.format(mult=mult)
            body += f"\nmodel={model}\nspiceprefix=X\n"
        elif k == "res":
            width, length = size[0], size[1]
            mult = size[2] if len(size) > 2 else 1
            body = f"name={name}\nW={fmt(width)}\nL={fmt(length)}\nmodel=res_high_po\nspiceprefix=X\nmult={mult}"
        else:
            width, length = size[0], size[1]
            body = f"name={name} model=cap_mim_m3_1 W={fmt(width)} L={fmt(length)} MF=1 spiceprefix=X"
        out.append(f"C {{sky130_fd_pr/{model}.sym}} {x} {y} 0 0 {{{body}}}")
        out.append(f"T {{{reason}}} {x + 50} {y + 40} 0 0 0.15 0.15 {{}}")
        for pin, (dx, dy) in OFFSETS[k].items():
            label += 1
            flip = 0 if dx < 0 else 1
            out.append(f"C {{devices/lab_pin.sym}} {x + dx} {y + dy} 0 {flip} "
                       f"{{name=l{label} sig_type=std_logic lab={nets[pin]}}}")
    for index, (direction, net) in enumerate(pins):
        out.append(f"C {{devices/{direction}.sym}} -200 {-200 + index * 20} 0 0 {{name=p{index + 1} lab={net}}}")
    return "\n".join(out) + "\n"


def fet(name, model, size, d, g, s, b, reason):
    return (name, model, size, {"D": d, "G": g, "S": s, "B": b}, reason)


def res(name, size, p, m, b, reason):
    return (name, "res_high_po", size, {"P": p, "M": m, "B": b}, reason)


def cap(name, size, top, bottom, reason):
    return (name, "cap_mim_m3_1", size, {"c0": top, "c1": bottom}, reason)


if __name__ == "__main__":
    import importlib
    for cell in sys.argv[1:]:
        module = importlib.import_module(f"cell_{cell}")
        text = schematic(cell, module.TITLE, module.PINS, module.devices())
        with open(f"cells/{cell}.sch", "w") as handle:
            handle.write(text)
