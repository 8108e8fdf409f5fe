from gen import fet, res, cap

TITLE = "window and centring comparators on vctrl"
PINS = [("iopin", "vdd"), ("iopin", "vss"), ("ipin", "vctrl"), ("ipin", "vlo"), ("ipin", "vhi"),
        ("ipin", "vref"), ("ipin", "nbias"), ("opin", "ctrl_lo"), ("opin", "ctrl_hi"), ("opin", "ctrl_up")]

P = dict(whyst=0.42, lhyst=3.0)

def pmos_comparator(tag, inp, inn, out, hysteresis, pair, reason):
    n, pl = "nfet_01v8", "pfet_01v8_lvt"
    p = P
    diode, node, source = f"d{tag}", f"o{tag}", f"s{tag}"
    parts = [
        fet(f"M{tag}1", pl, (8, 1), source, "pmirror", "vdd", "vdd", "5 uA tail from the local PMOS reference"),
        fet(f"M{tag}2", pl, pair, diode, inp, source, "vdd", reason),
        fet(f"M{tag}3", pl, pair, node, inn, source, "vdd", "matches the other input"),
        fet(f"M{tag}4", n, (1, 1), diode, diode, "vss", "vss", "load, 2.5 uA"),
        fet(f"M{tag}5", n, (1, 1), node, diode, "vss", "vss", "matches the load diode"),
        fet(f"M{tag}6", n, (2, 1), out, node, "vss", "vss", "twice the load at twice its current: no systematic offset"),
        fet(f"M{tag}7", pl, (8, 1), out, "pmirror", "vdd", "vdd", "5 uA output pull-up"),
    ]
    if hysteresis:
        parts += [
            fet(f"M{tag}8", n, (p["whyst"], p["lhyst"]), f"h{tag}", "nbias", "vss", "vss", "L=3: under 1 uA, about 20 mV of hysteresis"),
            fet(f"M{tag}9", n, (0.42, 0.15), node, out, f"h{tag}", "vss", "adds the hysteresis current while the output is high"),
        ]
    return parts


def devices():
    n, pl = "nfet_01v8", "pfet_01v8_lvt"
    p = P
    parts = [
        fet("MB1", n, (1, 1), "pmirror", "nbias", "vss", "vss", "half unit: 5 uA for the PMOS mirror"),
        fet("MB2", pl, (8, 1), "pmirror", "pmirror", "vdd", "vdd", "PMOS reference for tails and pull-ups"),
    ]
    parts += pmos_comparator("L", "vctrl", "vlo", "ctrl_lo", True, (8, 0.5), "lvt input: saturated at 0.55 V common mode")
    parts += pmos_comparator("U", "vref", "vctrl", "ctrl_up", False, (16, 0.35), "lvt W=16 L=0.35: low Vsg keeps the tail saturated at 1.25 V")
    parts += [
        fet("MH1", n, (1, 1), "shi", "nbias", "vss", "vss", "5 uA tail"),
        fet("MH2", n, (4, 1), "dhi", "vhi", "shi", "vss", "NMOS input: common mode at 1.25 V"),
        fet("MH3", n, (4, 1), "ohi", "vctrl", "shi", "vss", "matches the other input"),
        fet("MH4", pl, (4, 1), "dhi", "dhi", "vdd", "vdd", "lvt load: keeps the inputs saturated"),
        fet("MH5", pl, (4, 1), "ohi", "dhi", "vdd", "vdd", "matches the load diode"),
        fet("MH6", pl, (8, 1), "ctrl_hi", "ohi", "vdd", "vdd", "twice the load at twice its current"),
        fet("MH7", n, (1, 1), "ctrl_hi", "nbias", "vss", "vss", "5 uA output pull-down"),
        fet("MH8", n, (p["whyst"], p["lhyst"]), "hhi", "nbias", "vss", "vss", "L=3: under 1 uA, about 20 mV of hysteresis"),
        fet("MH9", n, (0.42, 0.15), "ohi", "ctrl_hi", "hhi", "vss", "adds the hysteresis current while the output is high"),
    ]
    return parts
