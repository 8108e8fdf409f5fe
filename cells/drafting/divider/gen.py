import sys
DEV = {
 "n": ("nfet_01v8", "nfet_01v8", {"D": (20, -30), "G": (-20, 0), "S": (20, 30), "B": (20, 0)}),
 "p": ("pfet_01v8", "pfet_01v8", {"S": (20, -30), "G": (-20, 0), "D": (20, 30), "B": (20, 0)}),
}
def device(kind, name, x, y, W, L, nets, note):
    sym, model, pins = DEV[kind]
    out = [f"C {{sky130_fd_pr/{sym}.sym}} {x} {y} 0 0 {{name={name}",
           f"W={W}", f"L={L}", "nf=1", "mult=1",
           "ad=\"'int((nf+1)/2) * W/nf * 0.29'\"",
           "pd=\"'2*int((nf+1)/2) * (W/nf + 0.29)'\"",
           "as=\"'int((nf+2)/2) * W/nf * 0.29'\"",
           "ps=\"'2*int((nf+2)/2) * (W/nf + 0.29)'\"",
           "nrd=\"'0.29 / W'\" nrs=\"'0.29 / W'\"",
           "sa=0 sb=0 sd=0", f"model={model}", "spiceprefix=X", "}"]
    out.append(f"T {{{note}}} {x+60} {y-10} 0 0 0.2 0.2 {{}}")
    return out, [(x + pins[p][0], y + pins[p][1], nets[p], p == "G") for p in ("D", "G", "S", "B")]

def schematic(path, banner, pins, devices):
    lines = ["v {xschem version=3.4.5 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}",
             f"T {{{banner}}} 0 -420 0 0 0.3 0.3 {{}}"]
    labels = []
    for d in devices:
        text, labs = device(*d)
        lines += text
        labels += labs
    for i, (x, y, net, left) in enumerate(labels, 1):
        flip = "0 0" if left else "0 1"
        lines.append(f"C {{devices/lab_pin.sym}} {x} {y} {flip} {{name=l{i} sig_type=std_logic lab={net}}}")
    for i, (kind, net) in enumerate(pins, 1):
        lines.append(f"C {{devices/{kind}.sym}} -300 {-200 + 20 * i} 0 0 {{name=p{i} lab={net}}}")
    open(path, "w").write("\n".join(lines) + "\n")
