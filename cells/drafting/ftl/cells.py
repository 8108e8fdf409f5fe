import sys
sys.path.insert(0, "cells/drafting/ftl")
from gen import schematic

P = dict(rl=12.49, wsw=2, wlo=2, cx=28, mx_w=0.42, mx_l=2,
         r1=436.2, r2=1264.0, wi=4, li=0.5, wl=4, ll=0.5, cc=18, rz=5.5, ntail_amp=4, nsink=6, mout=3,
         rf1=2080, rf2=107.4, cf=24.85)
import os
if os.path.exists("cells/drafting/ftl/params.py"):
    exec(open("cells/drafting/ftl/params.py").read())


def at(col, row):
    return col * 900, row * 220


def gilbert():
    v = "vss"
    dev = [
        ("RLP", "res_high_po", *at(0, 0), (1.41, P["rl"]), {"P": "vdd", "M": "outp", "B": v},
         "L=%g: 3.35 kohm, I_t x R_L = 0.47 V full scale" % P["rl"]),
        ("RLN", "res_high_po", *at(1, 0), (1.41, P["rl"]), {"P": "vdd", "M": "outn", "B": v},
         "matched to RLP"),
        ("C1", "cap_mim_m3_1", *at(2, 0), (P["cx"], P["cx"], 1), {"c0": "outp", "c1": "outn"},
         "%gx%g: 1.6 pF across the loads, ripple pole at 15 MHz" % (P["cx"], P["cx"])),
        ("M1", "nfet_01v8", *at(0, 1), (P["wsw"], 0.15, 1), {"D": "outp", "G": "div8", "S": "a", "B": v},
         "W=%g: hard switch on the full CMOS swing" % P["wsw"]),
        ("M2", "nfet_01v8", *at(1, 1), (P["wsw"], 0.15, 1), {"D": "outn", "G": "div8_b", "S": "a", "B": v},
         "matched to M1"),
        ("M3", "nfet_01v8", *at(2, 1), (P["wsw"], 0.15, 1), {"D": "outp", "G": "div8_b", "S": "b", "B": v},
         "matched to M1"),
        ("M4", "nfet_01v8", *at(3, 1), (P["wsw"], 0.15, 1), {"D": "outn", "G": "div8", "S": "b", "B": v},
         "matched to M1"),
        ("M5", "nfet_01v8", *at(0, 2), (P["wlo"], 0.15, 1), {"D": "a", "G": "pdref", "S": "tail", "B": v},
         "W=%g: less node charge on a and b, W=4 steered 12 ps later" % P["wlo"]),
        ("M6", "nfet_01v8", *at(1, 2), (P["wlo"], 0.15, 1), {"D": "b", "G": "pdref_b", "S": "tail", "B": v},
         "matched to M5"),
        ("M7", "nfet_01v8", *at(0, 3), (2, 1, 16), {"D": "tail", "G": "ntail", "S": v, "B": v},
         "16 ntail units set I_t = 160 uA"),
        ("M8", "nfet_01v8", *at(1, 3), (2, 1, 1), {"D": "off", "G": "ntail", "S": v, "B": v},
         "one ntail unit sinks I_t/16 from outp, null at 95.625 deg"),
        ("M9", "nfet_01v8", *at(2, 3), (P["mx_w"], P["mx_l"], 1), {"D": "outp", "G": "vdd", "S": "off", "B": v},
         "W/L=%g/%g: holds the M8 drain near the tail voltage, so the 1:16 ratio holds" % (P["mx_w"], P["mx_l"])),
    ]
    pins = [("iopin", "vdd"), ("iopin", "vss"), ("ipin", "pdref"), ("ipin", "pdref_b"),
            ("ipin", "div8"), ("ipin", "div8_b"), ("ipin", "ntail"), ("opin", "outp"), ("opin", "outn")]
    return schematic("gilbert  Gilbert-cell phase detector with null offset", pins, dev)


def loopamp():
    v, d = "vss", "vdd"
    dev = [
        ("MS1", "pfet_01v8", *at(0, 0), (2, 0.15, 1), {"S": "inp", "G": "ftl_hold", "D": "ip", "B": d},
         "W=2: a few kohm in series with R1, opens inp in hold"),
        ("MS2", "pfet_01v8", *at(1, 0), (2, 0.15, 1), {"S": "inn", "G": v, "D": "im", "B": d},
         "always on, matches MS1 in the inn path"),
        ("MS3", "pfet_01v8", *at(2, 0), (2, 0.15, 1), {"S": "inn", "G": "hold_b", "D": "ip", "B": d},
         "ties RA1 to inn in hold. Same size as MS2 so both R1 ends sit equal"),
        ("MI1", "pfet_01v8", *at(3, 0), (1, 0.15, 1), {"S": d, "G": "ftl_hold", "D": "hold_b", "B": d},
         "minimum inverter"),
        ("MI2", "nfet_01v8", *at(3, 1), (0.5, 0.15, 1), {"D": "hold_b", "G": "ftl_hold", "S": v, "B": v},
         "minimum inverter"),
        ("RA1", "res_high_po", *at(0, 1), (1.41, P["r1"]), {"P": "ip", "M": "vp", "B": v},
         "L=%g: R1 = 100 kohm, loads the Gilbert outputs by 3%%" % P["r1"]),
        ("RA2", "res_high_po", *at(1, 1), (1.41, P["r2"]), {"P": "vp", "M": "vref", "B": v},
         "L=%g: R2 = 289 kohm, A = 2.8 from the Gilbert outputs" % P["r2"]),
        ("RB1", "res_high_po", *at(0, 2), (1.41, P["r1"]), {"P": "im", "M": "vm", "B": v},
         "matched to RA1"),
        ("RB2", "res_high_po", *at(1, 2), (1.41, P["r2"]), {"P": "vm", "M": "out", "B": v},
         "matched to RA2"),
        ("M1", "nfet_01v8", *at(0, 4), (P["wi"], P["li"], 1), {"D": "d1", "G": "vm", "S": "tail", "B": v},
         "W/L=%g/%g: 20 uA at an input common mode of 1.2 to 1.5 V" % (P["wi"], P["li"])),
        ("M2", "nfet_01v8", *at(1, 4), (P["wi"], P["li"], 1), {"D": "o1", "G": "vp", "S": "tail", "B": v},
         "matched to M1"),
        ("M3", "pfet_01v8_lvt", *at(0, 3), (P["wl"], P["ll"], 1), {"S": d, "G": "d1", "D": "d1", "B": d},
         "lvt: holds d1 and o1 near 1.2 V, input pair stays saturated"),
        ("M4", "pfet_01v8_lvt", *at(1, 3), (P["wl"], P["ll"], 1), {"S": d, "G": "d1", "D": "o1", "B": d},
         "matched to M3"),
        ("M5", "nfet_01v8", *at(0, 5), (2, 1, P["ntail_amp"]), {"D": "tail", "G": "nbias", "S": v, "B": v},
         "%d nbias units, 40 uA tail" % P["ntail_amp"]),
        ("M6", "pfet_01v8_lvt", *at(2, 3), (P["wl"], P["ll"], P["mout"]), {"S": d, "G": "o1", "D": "out", "B": d},
         "3 x M3: 60 uA with no systematic offset, sources the precharge"),
        ("M7", "nfet_01v8", *at(2, 5), (2, 1, P["nsink"]), {"D": "out", "G": "nbias", "S": v, "B": v},
         "%d nbias units, 60 uA sink" % P["nsink"]),
        ("CC", "cap_mim_m3_1", *at(3, 3), (P["cc"], P["cc"], 1), {"c0": "o1", "c1": "cz"},
         "%gx%g: 0.66 pF Miller capacitor, 19 MHz closed loop" % (P["cc"], P["cc"])),
        ("RZ", "res_high_po", *at(3, 4), (1.41, P["rz"]), {"P": "cz", "M": "out", "B": v},
         "L=%g: about 1/gm of M6, moves the Miller zero out" % P["rz"]),
    ]
    pins = [("iopin", "vdd"), ("iopin", "vss"), ("ipin", "inp"), ("ipin", "inn"), ("ipin", "vref"),
            ("ipin", "ftl_hold"), ("ipin", "nbias"), ("opin", "out")]
    return schematic("loopamp  FTL amplifier with DC feedback and hold", pins, dev)


def loopfilt():
    v, d = "vss", "vdd"
    dev = [
        ("R1", "res_high_po", *at(0, 0), (1.41, P["rf1"]), {"P": "in", "M": "vctrl", "B": v},
         "L=%g: 475 kohm series arm, folded in layout" % P["rf1"]),
        ("R2", "res_high_po", *at(1, 0), (1.41, P["rf2"]), {"P": "vctrl", "M": "x", "B": v},
         "L=%g: 25 kohm, F(inf)/F(0) = 0.05" % P["rf2"]),
        ("C1", "cap_mim_m3_1", *at(2, 0), (P["cf"], P["cf"], 16), {"c0": "x", "c1": v},
         "16 x %gx%g: 20 pF, R2 C = 0.5 us" % (P["cf"], P["cf"])),
        ("MN1", "nfet_01v8", *at(0, 1), (1, 0.15, 1), {"D": "in", "G": "ftl_hold", "S": "vctrl", "B": v},
         "W=1: vctrl carries only parasitic capacitance"),
        ("MP1", "pfet_01v8_lvt", *at(1, 1), (1, 0.35, 1), {"S": "in", "G": "hold_b", "D": "vctrl", "B": d},
         "lvt: conducts at the top of the window"),
        ("MN2", "nfet_01v8", *at(2, 1), (4, 0.15, 1), {"D": "in", "G": "ftl_hold", "S": "x", "B": v},
         "W=4: with MP2 under 1.5 kohm, the 20 pF settles in 0.25 us"),
        ("MP2", "pfet_01v8_lvt", *at(3, 1), (8, 0.35, 1), {"S": "in", "G": "hold_b", "D": "x", "B": d},
         "lvt W=8: carries the precharge where MN2 is weak"),
        ("MI1", "pfet_01v8", *at(0, 2), (1, 0.15, 1), {"S": d, "G": "ftl_hold", "D": "hold_b", "B": d},
         "minimum inverter"),
        ("MI2", "nfet_01v8", *at(1, 2), (0.5, 0.15, 1), {"D": "hold_b", "G": "ftl_hold", "S": v, "B": v},
         "minimum inverter"),
    ]
    pins = [("iopin", "vdd"), ("iopin", "vss"), ("ipin", "in"), ("opin", "vctrl"), ("ipin", "ftl_hold")]
    return schematic("loopfilt  lag-lead loop filter with precharge", pins, dev)


if __name__ == "__main__":
    for name, make in (("gilbert", gilbert), ("loopamp", loopamp), ("loopfilt", loopfilt)):
        open(f"cells/{name}.sch", "w").write(make())
