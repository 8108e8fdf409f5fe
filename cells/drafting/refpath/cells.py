import sys, os
OUT = os.environ.get('OUT', 'cells')
sys.path.insert(0, "cells/drafting/refpath")
from gen import emit

V = dict(vdd="vdd", vss="vss")


def nmos(name, d, g, s, W, L, reason, b="vss", kind="nfet"):
    return (kind, name, (W, L), {"D": d, "G": g, "S": s, "B": b}, reason)


def pmos(name, d, g, s, W, L, reason, b="vdd", kind="pfet"):
    return (kind, name, (W, L), {"S": s, "G": g, "D": d, "B": b}, reason)


def res(name, p, m, W, L, reason):
    return ("res", name, (W, L), {"P": p, "M": m, "B": "vss"}, reason)


def cap(name, top, bottom, W, L, reason):
    return ("cap", name, (W, L), {"c0": top, "c1": bottom}, reason)


def write(path, text):
    with open(path, "w") as handle:
        handle.write(text)


P = {}
exec(open("cells/drafting/refpath/sizes.py").read(), P)
S = P["S"]

# refbuf
refbuf = [
    cap("Cin", "ref_in", "x", *S["Cin"], S["Cin_r"]),
    res("Rfb", "x", "a", *S["Rfb"], S["Rfb_r"]),
    pmos("MP1", "a", "x", "vdd", *S["inv1p"], S["inv1_r"]),
    nmos("MN1", "a", "x", "vss", *S["inv1n"], S["inv1_r"]),
    pmos("MP2", "b", "a", "vdd", *S["inv2p"], S["inv2_r"]),
    nmos("MN2", "b", "a", "vss", *S["inv2n"], S["inv2_r"]),
    pmos("MP3", "c", "b", "vdd", *S["inv3p"], S["inv3_r"]),
    nmos("MN3", "c", "b", "vss", *S["inv3n"], S["inv3_r"]),
    pmos("MP4", "refclk", "c", "vdd", *S["inv4p"], S["inv4_r"]),
    nmos("MN4", "refclk", "c", "vss", *S["inv4n"], S["inv4_r"]),
]
write(OUT + "/refbuf.sch", emit(
    "refbuf  AC-coupled self-biased reference buffer",
    [("iopin", "vdd"), ("iopin", "vss"), ("ipin", "ref_in"), ("opin", "refclk")], refbuf, 4))

# pulsegen
pulsegen = [
    pmos("MPD", "early", "refclk", "vdd", *S["dlyp"], S["dly_r"]),
    nmos("MND", "early", "refclk", "vss", *S["dlyn"], S["dly_r"]),
    res("Rwidth", "early", "late", *S["Rwidth"], S["Rwidth_r"]),
    cap("Cwidth", "late", "vss", *S["Cwidth"], S["Cwidth_r"]),
    nmos("MNA", "pulse_b", "refclk", "sa", *S["nandn"], S["nand_r"]),
    nmos("MNB", "sa", "late", "sb", *S["nandn"], S["nand_r"]),
    nmos("MNC", "sb", "inj_en", "vss", *S["nandn"], S["nand_r"]),
    pmos("MPA", "pulse_b", "refclk", "vdd", *S["nandp"], S["nand_r"]),
    pmos("MPB", "pulse_b", "late", "vdd", *S["nandp"], S["nand_r"]),
    pmos("MPC", "pulse_b", "inj_en", "vdd", *S["nandp"], S["nand_r"]),
    pmos("MPO", "inj", "pulse_b", "vdd", *S["drvp"], S["drv_r"]),
    nmos("MNO", "inj", "pulse_b", "vss", *S["drvn"], S["drv_r"]),
]
write(OUT + "/pulsegen.sch", emit(
    "pulsegen  injection pulse on each rising refclk edge",
    [("iopin", "vdd"), ("iopin", "vss"), ("ipin", "refclk"), ("ipin", "inj_en"), ("opin", "inj")],
    pulsegen, 4))

# pdref
pdref = [
    pmos("MPR1", "replica", "refclk", "vdd", *S["r1p"], S["r1_r"]),
    nmos("MNR1", "replica", "refclk", "vss", *S["r1n"], S["r1_r"]),
    cap("Ctrep", "replica", "vss", *S["Ctrep"], S["Ctrep_r"]),
    pmos("MPR2", "set", "replica", "vdd", *S["r2p"], S["r2_r"]),
    nmos("MNR2", "set", "replica", "vss", *S["r2n"], S["r2_r"]),
    pmos("MPR3", "set_b", "set", "vdd", *S["r3p"], S["r3_r"]),
    nmos("MNR3", "set_b", "set", "vss", *S["r3n"], S["r3_r"]),
    # latch
    nmos("MNL1", "state_b", "set", "lm", *S["latn"], S["lat_r"]),
    nmos("MNL2", "state_b", "state", "lm", *S["latn"], S["lat_r"]),
    nmos("MNL3", "lm", "reset_b", "vss", *S["latn3"], S["lat_r"]),
    pmos("MPL1", "state_b", "reset_b", "vdd", *S["latp1"], S["lat_r"]),
    pmos("MPL2", "lp", "set", "vdd", *S["latp"], S["lat_r"]),
    pmos("MPL3", "state_b", "state", "lp", *S["latp"], S["lat_r"]),
    pmos("MPQ", "state", "state_b", "vdd", *S["qp"], S["q_r"]),
    nmos("MNQ", "state", "state_b", "vss", *S["qn"], S["q_r"]),
    nmos("MNT", "state_d", "vdd", "state_b", *S["tgn"], S["tg_r"]),
    pmos("MPT", "state_d", "vss", "state_b", *S["tgp"], S["tg_r"]),
    pmos("MPO1", "pdref", "state_d", "vdd", *S["outp"], S["out_r"]),
    nmos("MNO1", "pdref", "state_d", "vss", *S["outn"], S["out_r"]),
    pmos("MPO2", "pdref_b", "state", "vdd", *S["outp"], S["out_r"]),
    nmos("MNO2", "pdref_b", "state", "vss", *S["outn"], S["out_r"]),
    # ramp
    pmos("MPS", "ramp", "vservo", "vdd", *S["src"], S["src_r"]),
    cap("Cramp", "ramp", "vss", *S["Cramp"], S["Cramp_r"]),
    nmos("MND1", "ramp", "state_b", "rm", *S["dis"], S["dis_r"]),
    nmos("MND3", "ramp", "set", "rm", *S["dis"], S["dis_r"]),
    nmos("MND2", "rm", "set_b", "vss", *S["dis"], S["dis_r"]),
    pmos("MPK", "reset_b", "ramp", "vdd", *S["kp"], S["k_r"]),
    nmos("MNK", "reset_b", "ramp", "vss", *S["kn"], S["k_r"]),
    # servo
    res("Ravgp", "pdref", "avgp", *S["Ravg"], S["Ravg_r"]),
    cap("Cavgp", "avgp", "vss", *S["Cavg"], S["Cavg_r"]),
    res("Ravgn", "pdref_b", "avgn", *S["Ravg"], S["Ravg_r"]),
    cap("Cavgn", "avgn", "vss", *S["Cavg"], S["Cavg_r"]),
    nmos("MNA1", "mirror", "avgn", "srcn", *S["pair"], S["pair_r"]),
    nmos("MNA2", "vservo", "avgp", "srcp", *S["pair"], S["pair_r"]),
    res("Rdegn", "srcn", "tail", *S["Rdeg"], S["Rdeg_r"]),
    res("Rdegp", "srcp", "tail", *S["Rdeg"], S["Rdeg_r"]),
    res("Rtail", "tail", "vss", *S["Rtail"], S["Rtail_r"]),
    pmos("MPA1", "mirror", "mirror", "vdd", *S["load"], S["load_r"]),
    pmos("MPA2", "vservo", "mirror", "vdd", *S["load"], S["load_r"]),
    cap("Cservo", "vservo", "vss", *S["Cservo"], S["Cservo_r"]),
]
write(OUT + "/pdref.sch", emit(
    "pdref  replica-delayed 50% duty phase detector reference",
    [("iopin", "vdd"), ("iopin", "vss"), ("ipin", "refclk"), ("opin", "pdref"), ("opin", "pdref_b")],
    pdref, 5))
