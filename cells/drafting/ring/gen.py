import json, sys
P = json.load(open(sys.argv[1]))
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
class Sch:
    def __init__(s, banner):
        s.t = HEAD + f"T {{{banner}}} -400 -420 0 0 0.3 0.3 {{}}\n"; s.l = 0; s.p = 0; s.y = -300
    def pin(s, kind, lab):
        s.p += 1; s.t += f"C {{devices/{kind}.sym}} -400 {s.y} 0 0 {{name=p{s.p} lab={lab}}}\n"; s.y += 20
    def lab(s, x, y, lab, flip):
        s.l += 1; s.t += f"C {{devices/lab_pin.sym}} {x} {y} 0 {flip} {{name=l{s.l} sig_type=std_logic lab={lab}}}\n"
    def text(s, x, y, txt):
        s.t += f"T {{{txt}}} {x} {y} 0 0 0.2 0.2 {{}}\n"
    def fet(s, model, name, x, y, W, L, mult, d, g, src, b, why):
        s.t += FET.format(model=model, name=name, x=x, y=y, W=W, L=L, mult=mult)
        if model.startswith("nfet"):
            s.lab(x+20, y-30, d, 1); s.lab(x+20, y+30, src, 1)
        else:
            s.lab(x+20, y-30, src, 1); s.lab(x+20, y+30, d, 1)
        s.lab(x-20, y, g, 0); s.lab(x+20, y, b, 1); s.text(x+70, y-10, why)
    def cap(s, name, x, y, W, L, MF, top, bot, why):
        s.t += f"C {{sky130_fd_pr/cap_mim_m3_1.sym}} {x} {y} 0 0 {{name={name} model=cap_mim_m3_1 W={W} L={L} MF={MF} spiceprefix=X}}\n"
        s.lab(x, y-30, top, 1); s.lab(x, y+30, bot, 1); s.text(x+40, y-10, why)
    def res(s, name, x, y, W, L, plus, minus, body, why):
        s.t += f"C {{sky130_fd_pr/res_high_po.sym}} {x} {y} 0 0 {{name={name}\nW={W}\nL={L}\nmodel=res_high_po\nspiceprefix=X\nmult=1\n}}\n"
        s.lab(x, y-30, plus, 1); s.lab(x, y+30, minus, 1); s.lab(x-20, y, body, 0); s.text(x+60, y-10, why)

def stage(p):
    s = Sch("ring_stage  Pseudo-differential current-starved ring delay cell")
    for k, n in [("iopin","vdd"),("iopin","vss"),("ipin","inp"),("ipin","inn"),("opin","outp"),("opin","outn"),("ipin","vctrl"),("ipin","nbias")]:
        s.pin(k, n)
    s.fet("pfet_01v8","M1",0,-200,p["wp"],0.15,1,"outn","inp","vdd","vdd",p["why_wp"])
    s.fet("pfet_01v8","M2",400,-200,p["wp"],0.15,1,"outp","inn","vdd","vdd","matches M1")
    s.fet("nfet_01v8","M3",0,0,p["wn"],0.15,1,"outn","inp","tail","vss",p["why_wn"])
    s.fet("nfet_01v8","M4",400,0,p["wn"],0.15,1,"outp","inn","tail","vss","matches M3")
    s.fet("pfet_01v8","M5",800,-200,p["wlp"],0.15,1,"outn","outp","vdd","vdd",p["why_wlp"])
    s.fet("pfet_01v8","M6",1200,-200,p["wlp"],0.15,1,"outp","outn","vdd","vdd","matches M5")
    s.fet("nfet_01v8","M7",800,0,p["wln"],0.15,1,"outn","outp","tail","vss",p["why_wln"])
    s.fet("nfet_01v8","M8",1200,0,p["wln"],0.15,1,"outp","outn","tail","vss","matches M7")
    s.fet("nfet_01v8","M9",0,250,p["wt"],p["lt"],p["nt"],"tail","nlocal","vss","vss",p["why_tail"])
    s.fet("nfet_01v8","M10",400,250,p["wv"],p["lv"],1,"tail","vctrl","vss","vss",p["why_v"])
    s.res("R1",800,250,p["rw"],p["rl"],"nbias","nlocal","vss",p["why_r"])
    s.cap("C1",1200,250,p["cw"],p["cw"],1,"nlocal","vss",p["why_c"])
    return s.t

def bank(p):
    s = Sch("band_bank  Six-bit binary MIM band bank for one stage")
    for k, n in [("iopin","vdd"),("iopin","vss"),("iopin","p"),("iopin","n")] + [("ipin",f"b{i}") for i in range(6)]:
        s.pin(k, n)
    m = 0
    for side, x0 in (("p", 0), ("n", 1800)):
        s.cap(f"C{side}f", x0, -300, p["cf"], p["cf"], 1, side, "vss", p["why_cf"])
        for bit in range(6):
            x = x0 + 300*bit; plate = f"x{side}{bit}"
            unit = p["cu0"] if bit == 0 else p["cu"]; s.cap(f"C{side}{bit}", x, 0, unit, unit, 2**bit, side, plate, p["why_cu"] if bit == 0 else (f"1 um, MF={2**bit}: binary weight" if bit == 1 else f"MF={2**bit}"))
            m += 1; s.fet("nfet_01v8", f"M{m}", x, 250, p["sw"][bit], 0.15, 1, plate, f"b{bit}", "vss", "vss", p["why_sw"] if bit == 0 else f"W={p['sw'][bit]}")
            m += 1; s.fet("pfet_01v8", f"M{m}", x, 500, p["kw"], 0.15, 1, plate, f"b{bit}", side, "vdd", p["why_k"] if bit == 0 else "keeper")
    return s.t

open(P["out"] + "/ring_stage.sch", "w").write(stage(P["stage"]))
open(P["out"] + "/band_bank.sch", "w").write(bank(P["bank"]))
