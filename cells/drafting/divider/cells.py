import json, sys
sys.path.insert(0, "cells/drafting/divider")
from gen import schematic
S = json.load(open("cells/drafting/divider/sizes.json"))
o = S["outbuf"]
schematic("cells/outbuf.sch", "outbuf  ring node pair to CMOS clock",
    [("iopin", "vdd"), ("iopin", "vss"), ("ipin", "inp"), ("ipin", "inn"), ("opin", "out")],
    [("n", "M1", 0, 0,    o["n1"], 0.15, dict(D="xa", G="inp", S="vss", B="vss"), o["t1"]),
     ("p", "M2", 0, -120, o["p1"], 0.15, dict(S="vdd", G="inp", D="xa", B="vdd"), o["t2"]),
     ("n", "M3", 0, 240,  o["n1"], 0.15, dict(D="xb", G="inn", S="vss", B="vss"), o["t3"]),
     ("p", "M4", 0, 120,  o["p1"], 0.15, dict(S="vdd", G="inn", D="xb", B="vdd"), o["t4"]),
     ("n", "M5", 700, 240, o["n2"], 0.15, dict(D="xa", G="xb", S="vss", B="vss"), o["t5"]),
     ("p", "M6", 700, 120, o["p2"], 0.15, dict(S="vdd", G="xb", D="xa", B="vdd"), o["t6"]),
     ("n", "M7", 700, 0,   o["n3"], 0.15, dict(D="out", G="xa", S="vss", B="vss"), o["t7"]),
     ("p", "M8", 700, -120, o["p3"], 0.15, dict(S="vdd", G="xa", D="out", B="vdd"), o["t8"])])
t = S["tspc"]
schematic("cells/tspc_div2.sch", "tspc_div2  true single-phase clock divide-by-2",
    [("iopin", "vdd"), ("iopin", "vss"), ("ipin", "clk"), ("opin", "q")],
    [("p", "M1", 0, -240, t["pc"], 0.15, dict(S="vdd", G="qb", D="a1", B="vdd"), t["t1"]),
     ("p", "M2", 0, -120, t["pd"], 0.15, dict(S="a1", G="clk", D="n1", B="vdd"), t["t2"]),
     ("n", "M3", 0, 0,    t["nd"], 0.15, dict(D="n1", G="qb", S="vss", B="vss"), t["t3"]),
     ("p", "M4", 700, -240, t["pc2"], 0.15, dict(S="vdd", G="clk", D="n2", B="vdd"), t["t4"]),
     ("n", "M5", 700, -120, t["nd2"], 0.15, dict(D="n2", G="n1", S="b2", B="vss"), t["t5"]),
     ("n", "M6", 700, 0,    t["nc2"], 0.15, dict(D="b2", G="clk", S="vss", B="vss"), t["t6"]),
     ("p", "M7", 1400, -240, t["pd3"], 0.15, dict(S="vdd", G="n2", D="qb", B="vdd"), t["t7"]),
     ("n", "M8", 1400, -120, t["nd3"], 0.15, dict(D="qb", G="clk", S="c3", B="vss"), t["t8"]),
     ("n", "M9", 1400, 0,    t["nc3"], 0.15, dict(D="c3", G="n2", S="vss", B="vss"), t["t9"]),
     ("p", "M10", 2100, -120, t["po"], 0.15, dict(S="vdd", G="qb", D="q", B="vdd"), t["t10"]),
     ("n", "M11", 2100, 0,    t["no"], 0.15, dict(D="q", G="qb", S="vss", B="vss"), t["t11"])])
