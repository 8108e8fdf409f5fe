from gen import fet, res, cap

TITLE = "beta-multiplier bias, tail reference and window ladder"
PINS = [("iopin", "vdd"), ("iopin", "vss"), ("ipin", "bias_en"), ("opin", "nbias"),
        ("opin", "ntail"), ("opin", "vlo"), ("opin", "vhi")]

P = dict(rs=41.6, lside=432.3, lmid=550.5, lt=237.2, ltail=168.0, cc=16.0, ck=10.0, wpass=4)

def devices():
    p = P
    n, pl, pr = "nfet_01v8", "pfet_01v8_lvt", "pfet_01v8"
    return [
        res("R1", (1.41, p["lside"]), "vdd", "vhi", "vss", "11 of 36 units: vhi = 25/36 vdd"),
        res("R2", (1.41, p["lmid"]), "vhi", "vlo", "vss", "14 of 36 units: 0.70 V window at 1.8 V"),
        res("R3", (1.41, p["lside"]), "vlo", "foot", "vss", "11 of 36 units: vlo = V_lad = 11/36 vdd, 5.5 uA ladder"),
        fet("M1", n, (10, 0.15), "foot", "bias_en", "vss", "vss", "W=10: foot under 2 mV, ladder and R_t off when disabled"),
        fet("M2", n, (2, 1), "nbias", "nbias", "vss", "vss", "unit device: defines nbias at 10 uA"),
        fet("M3", n, (2, 1, 4), "pbias", "nbias", "degen", "vss", "mult=4: beta ratio of four"),
        res("R4", (1.41, p["rs"]), "degen", "vss", "vss", "sets 10 uA with the ratio of four"),
        fet("M4", pl, (4, 1), "pbias", "pbias", "vdd", "vdd", "lvt W=4 L=1: pbias near 1.05 V"),
        fet("M5", pl, (4, 1), "nbias", "pbias", "vdd", "vdd", "matches M4"),
        fet("M6", n, (0.42, 1), "bias_en", "vhi", "nbias", "vss", "start-up fed from bias_en, off once nbias is up"),
        fet("M7", n, (0.42, 0.15), "nbias", "foot", "vss", "vss", "pulls nbias to vss when disabled"),
        fet("M8", n, (0.42, 0.15), "ntail", "foot", "vss", "vss", "pulls ntail to vss when disabled"),
        fet("M9", pr, (0.42, 0.15), "drive", "bias_en", "vdd", "vdd", "turns the pass devices off when disabled"),
        res("R5", (0.35, p["ltail"]), "vdd", "source", "vss", "amplifier tail, about 5 uA"),
        fet("M10", pl, (8, 0.5), "mirror", "sense", "source", "vdd", "lvt input: works at 0.55 V common mode"),
        fet("M11", pl, (8, 0.5), "drive", "vlo", "source", "vdd", "matches M10"),
        fet("M12", n, (2, 1), "mirror", "mirror", "vss", "vss", "amplifier load"),
        fet("M13", n, (2, 1), "drive", "mirror", "vss", "vss", "matches M12"),
        fet("M14", pr, (p["wpass"], 1), "sense", "drive", "vdd", "vdd", "pass device: gate near the load level"),
        fet("M15", pr, (p["wpass"], 1), "ntail", "drive", "vdd", "vdd", "copies I_t into the unit device"),
        fet("M16", n, (2, 1), "ntail", "ntail", "vss", "vss", "unit device: defines ntail at I_t"),
        res("R6", (1.41, p["lt"]), "sense", "foot", "vss", "R_t: W=1.41 like the Gilbert loads, 55 kohm"),
        cap("C1", (p["cc"], p["cc"]), "vdd", "drive", "loop compensation at the pass gates"),
        cap("C2", (p["ck"], p["ck"]), "pbias", "foot", "kick: the falling foot pulls pbias down at enable"),
    ]
