from gen import fet, res, cap

TITLE = "6-bit R-2R centring DAC over the control window"
PINS = [("iopin", "vdd"), ("iopin", "vss"), ("ipin", "c0"), ("ipin", "c1"), ("ipin", "c2"),
        ("ipin", "c3"), ("ipin", "c4"), ("ipin", "c5"), ("opin", "vref")]

W = 0.69
P = dict(lr=157.88, l2r=316.87, ron=2.5, la=157.88, lb=0.0, lc=0.0, wn=1.0, wp=3.0)

def lengths():
    a, h = 471.7, 409.0
    def length(ohms):
        return (ohms - h) / a - 0.247
    def ohms(length_um):
        return a * (length_um + 0.247) + h
    unit = ohms(P["lr"])
    total_a = unit + ohms(P["la"])
    k = 14 * total_a
    return length(k / 11)

def devices():
    p = P
    n, pr = "nfet_01v8", "pfet_01v8"
    lb = lengths()
    out = []
    for bit in range(6):
        out.append(fet(f"M{4 * bit + 1}", pr, (0.84, 0.15), f"cb{bit}", f"c{bit}", "vdd", "vdd", "complement, minimum size"))
        out.append(fet(f"M{4 * bit + 2}", n, (0.42, 0.15), f"cb{bit}", f"c{bit}", "vss", "vss", "complement, minimum size"))
        out.append(fet(f"M{4 * bit + 3}", pr, (p["wp"], 0.15), f"leg{bit}", f"cb{bit}", "vdd", "vdd", "leg switch, on resistance near the NMOS"))
        out.append(fet(f"M{4 * bit + 4}", n, (p["wn"], 0.15), f"leg{bit}", f"cb{bit}", "vss", "vss", "leg switch, about 0.5% of 2R"))
    out.append(fet("M25", n, (p["wn"], 0.15), "end", "vdd", "vss", "vss", "always on: matches the leg switches"))
    out.append(res("R1", (W, p["l2r"] - p["ron"]), "node0", "end", "vss", "2R termination"))
    for bit in range(6):
        out.append(res(f"R{bit + 2}", (W, p["l2r"] - p["ron"]), f"node{bit}", f"leg{bit}", "vss", "2R leg, 150 kohm less the switch"))
    for bit in range(5):
        out.append(res(f"R{bit + 8}", (W, p["lr"]), f"node{bit + 1}", f"node{bit}", "vss", "R, 75 kohm"))
    out.append(res("R13", (W, p["la"]), "node5", "vref", "vss", "with the ladder R: 14/36 of the output conductance"))
    out.append(res("R14", (W, lb), "vdd", "vref", "vss", "11/36 of the conductance: 0.55 V offset"))
    out.append(res("R15", (W, lb), "vref", "vss", "vss", "11/36 of the conductance to vss"))
    return out
