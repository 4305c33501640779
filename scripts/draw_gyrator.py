# Writes xschem/gyrator.sch as a wired drawing: run `python3 scripts/draw_gyrator.py` from the top folder.
"""Every device, wire, label and size reason of the gyrator sheet is placed here by hand-picked
coordinates: VDD rail on top, VSS rail below, common-mode reference, replica amplifier and cascode
bias on the left, gm1 with its bits, then the gm2 pair with its tail bits, left to right.

Wires are split wherever another wire ends on them, so xschem draws a dot at every tee. The script
stops if a pin lies on the middle of a wire: xschem joins it there, but without a dot."""

from pathlib import Path

PR = "sg13g2_pr/"
TOP = -400
BOT = 500
NMOS = {"D": (20, -30), "G": (-20, 0), "S": (20, 30), "B": (20, 0)}
PMOS = {"S": (20, -30), "G": (-20, 0), "D": (20, 30), "B": (20, 0)}
TWO = {"P": (0, -30), "M": (0, 30)}

parts = []
wires = []
pins = []
count = {"l": 0}


def place(sym, name, x, y, attrs, table, flip, note, note_at):
    parts.append(f"C {{{sym}}} {x} {y} 0 {1 if flip else 0} {{name={name} {attrs}}}")
    if note:
        parts.append(f"T {{{name}: {note}}} {note_at[0]} {note_at[1]} 0 0 0.15 0.15 {{}}")
    at = {k: (x - dx if flip else x + dx, y + dy) for k, (dx, dy) in table.items()}
    pins.extend(at.values())
    return at


def nmos(name, x, y, w, l, ng, note, flip=False, note_at=None):
    attrs = f"w={w}u l={l}u ng={ng} m=1 model=sg13_lv_nmos spiceprefix=X"
    return place(PR + "sg13_lv_nmos.sym", name, x, y, attrs, NMOS, flip, note,
                 note_at or (x + 60, y - 45))


def pmos(name, x, y, w, l, ng, note, flip=False, note_at=None):
    attrs = f"w={w}u l={l}u ng={ng} m=1 model=sg13_lv_pmos spiceprefix=X"
    return place(PR + "sg13_lv_pmos.sym", name, x, y, attrs, PMOS, flip, note,
                 note_at or (x + 60, y - 45))


def rppd(name, x, y, w, l, note, note_at=None):
    attrs = f"w={w}e-6 l={l}e-6 model=rppd body=VSS spiceprefix=X b=0 m=1"
    return place(PR + "rppd.sym", name, x, y, attrs, TWO, False, note, note_at or (x + 30, y - 10))


def cmim(name, x, y, w, l, note, note_at=None):
    attrs = f"model=cap_cmim w={w}e-6 l={l}e-6 m=1 spiceprefix=X"
    return place(PR + "cap_cmim.sym", name, x, y, attrs, TWO, False, note, note_at or (x + 30, y - 10))


def label(x, y, net, text_right=False):
    count["l"] += 1
    parts.append(f"C {{lab_pin.sym}} {x} {y} 0 {1 if text_right else 0} {{name=l{count['l']} lab={net}}}")
    pins.append((x, y))


def port(kind, x, y, net, n, flip=False):
    parts.append(f"C {{{kind}.sym}} {x} {y} 0 {1 if flip else 0} {{name=p{n} lab={net}}}")
    pins.append((x, y))


def path(net, *points):
    """A wire through the given points, one segment each."""
    for (x1, y1), (x2, y2) in zip(points, points[1:]):
        assert x1 == x2 or y1 == y2, (net, x1, y1, x2, y2)
        wires.append((x1, y1, x2, y2, net))


def body_to_source(p, right=True):
    """Bulk tied to the source next to the device, for devices whose source is a rail."""
    bx, by = p["B"]
    sx, sy = p["S"]
    side = 30 if right else -30
    net = "VSS" if sy > by else "VDD"
    path(net, (bx, by), (bx + side, by), (bx + side, sy), (sx, sy))


def body_on_source(p, net, right=True):
    """Bulk on its own source, for a device in its own p-well."""
    bx, by = p["B"]
    sx, sy = p["S"]
    side = 30 if right else -30
    path(net, (bx, by), (bx + side, by), (bx + side, sy), (sx, sy))


def body_label(p, net, right=True):
    bx, by = p["B"]
    side = 30 if right else -30
    path(net, (bx, by), (bx + side, by))
    label(bx + side, by, net, text_right=right)


def to_rail(p, pin, rail="VSS"):
    x, y = p[pin]
    path(rail, (x, y), (x, BOT if rail == "VSS" else TOP))


T = "T {Written by scripts/draw_gyrator.py. Gyrator active inductor: L = C2/(gm1 gm2) on TANK, " \
    "gm1 and the gm2 tail trimmed by TUNE[2:0]; the replica loop sets the tails.} -100 -560 0 0 0.3 0.3 {}"
texts = [T]
for x, head in [(-60, "Common-mode reference"), (340, "Replica amplifier, two stages: MRA sees 28 mV more than MRB"),
                (1010, "Cascode bias"), (1690, "gm1: TANK to X, bits 0 to 2"),
                (2840, "gm2 pair: X back to TANK, tail bits 0 to 2")]:
    texts.append(f"T {{{head}}} {x} -470 0 0 0.2 0.2 {{}}")

# ports and rails
port("iopin", -100, TOP, "VDD", 5, flip=True)
port("iopin", -100, BOT, "VSS", 6, flip=True)
port("ipin", -100, 300, "TUNE0", 1)
port("ipin", -100, 340, "TUNE1", 2)
port("ipin", -100, 380, "TUNE2", 3)
path("VDD", (-100, TOP), (3800, TOP))
path("VSS", (-100, BOT), (3800, BOT))

# common-mode reference: IGYR is the pairs' common mode, set by IGYR through RDV, MD and RMD
port("ipin", 0, -200, "IGYR", 4)
cvcm = cmim("CVCM", -40, -140, 20, 20, "0.6 pF, quiet pair gates", note_at=(-90, -260))
path("IGYR", (0, -200), (-40, -200), cvcm["P"])
path("VSS", cvcm["M"], (-40, BOT))
rdv = rppd("RDV", 100, -150, 1, 5.5, "28 mV test step, large against the pair's offset at ss_hot",
           note_at=(130, -200))
path("IGYR", (0, -200), (100, -200), rdv["P"])
md = nmos("MD", 80, 0, 4, 0.13, 2, "at the pair's length, so IGYR tracks the pair's threshold",
          note_at=(-90, 60))
path("VLO", rdv["M"], (100, -60), md["D"])
path("VLO", md["G"], (60, -60), (100, -60))
path("VLO", (100, -60), (160, -60))
label(160, -60, "VLO", text_right=True)
body_label(md, "VSS")
rmd = rppd("RMD", 100, 120, 0.5, 30.75, "15 kohm, lifts IGYR so the tails keep 0.25 V at every corner",
           note_at=(-90, 190))
path("VSD", md["S"], rmd["P"])
path("VSS", rmd["M"], (100, BOT))

# replica amplifier: MRA (IGYR) on the PD diode, MRB (VLO) and MIS on PM's output ERR, which P2 turns
# into the current of the MDT diode; VTAIL drives every tail, ERR sits at RMIR when the loop settles
pd = pmos("PD", 580, -300, 24, 1, 6, "mirror diode, wide so RMIR sits 0.5 V up for the pair", flip=True,
          note_at=(300, -370))
pm = pmos("PM", 740, -300, 24, 1, 6, "mirror output into ERR", note_at=(640, -250))
to_rail(pd, "S", "VDD")
to_rail(pm, "S", "VDD")
body_to_source(pd, right=False)
body_to_source(pm)
path("RMIR", pd["G"], pm["G"])
path("RMIR", pd["G"], (600, -250), (560, -250))
path("RMIR", pd["D"], (560, -250))
mra = nmos("MRA", 540, 0, 4, 0.13, 4, "replica pair at the gm2 pair's density, gate 28 mV above MRB",
           note_at=(290, 100))
path("RMIR", (560, -250), mra["D"])
path("IGYR", mra["G"], (490, 0))
label(490, 0, "IGYR")
body_label(mra, "VSS")
mrb = nmos("MRB", 780, 0, 4, 0.13, 4, "replica pair, drain held at RMIR by the second stage",
           flip=True, note_at=(640, 60))
path("ERR", pm["D"], (760, -200), mrb["D"])
body_label(mrb, "VSS", right=False)
path("VLO", mrb["G"], (830, 0))
label(830, 0, "VLO", text_right=True)
mis = nmos("MIS", 820, -130, 2, 0.13, 1, "half of IGYR over 2 x RMD, the current gm x 28 mV must match",
           note_at=(640, -150))
path("VLO", mis["G"], (790, -130))
label(790, -130, "VLO")
body_label(mis, "VSS")
rms = rppd("RMS", 840, -40, 0.5, 61.5, "2 x RMD", note_at=(870, -35))
path("VSI", mis["S"], rms["P"])
path("VSS", rms["M"], (840, 10))
label(840, 10, "VSS", text_right=True)
mrt = nmos("MRT", 680, 150, 4, 0.5, 2, "replica tail, sets the tails' current for gm2's f0",
           flip=True, note_at=(440, 210))
path("RTAIL", mra["S"], (560, 80), (660, 80), (760, 80), mrb["S"])
path("RTAIL", (660, 80), mrt["D"])
body_to_source(mrt, right=False)
to_rail(mrt, "S")
p2 = pmos("P2", 900, -300, 26, 1, 6, "second stage, PD's density so ERR settles at RMIR",
          note_at=(940, -370))
to_rail(p2, "S", "VDD")
body_to_source(p2)
cerr = cmim("CERR", 840, -360, 14, 14, "0.3 pF dominant pole of the replica loop", note_at=(640, -440))
path("VDD", cerr["P"], (840, TOP))
path("ERR", p2["G"], (840, -300), (840, -200), (760, -200))
path("ERR", cerr["M"], (840, -300))
path("ERR", mis["D"], (840, -200))
label(840, -300, "ERR")
mdt = nmos("MDT", 900, -100, 5, 0.5, 2, "tail diode, master of every tail", note_at=(940, -60))
path("VTAIL", p2["D"], (920, -230), mdt["D"])
path("VTAIL", mdt["G"], (880, -150), (920, -150))
path("VTAIL", mrt["G"], (880, 150), mdt["G"])
body_to_source(mdt)
to_rail(mdt, "S")
ctail = cmim("CTAIL", 980, -180, 20, 20, "0.6 pF, keeps the tails' gate quiet at RF", note_at=(1000, -140))
path("VTAIL", (920, -230), (980, -230), ctail["P"])
path("VTAIL", (980, -230), (1040, -230), (1040, -270))
label(1040, -270, "VTAIL")
to_rail(ctail, "M")

# cascode bias: MGT copies the tail, PG1-PG2 turn it around into RCS, MGC and MG (gm1's density)
mgt = nmos("MGT", 1080, -100, 3, 0.5, 1, "tail copy, sets gm1's current", note_at=(1110, -40))
path("VTAIL", (1040, -230), (1040, -100), mgt["G"])
pg1 = pmos("PG1", 1120, -300, 64, 0.5, 32, "turns the tail copy around, wide for a low Vdsat", flip=True,
           note_at=(1010, -435))
pg2 = pmos("PG2", 1260, -300, 64, 0.5, 32, "feeds the gm1 reference, 0.15 V under VDD at ss_cold",
           note_at=(1320, -350))
to_rail(pg1, "S", "VDD")
to_rail(pg2, "S", "VDD")
body_to_source(pg1, right=False)
body_to_source(pg2)
path("PGB", pg1["G"], pg2["G"])
path("PGB", pg1["G"], (1140, -250), (1100, -250))
path("PGB", pg1["D"], (1100, -250), mgt["D"])
body_to_source(mgt)
to_rail(mgt, "S")
rcs = rppd("RCS", 1280, -180, 1, 29, "7.3 kohm, cascode gate above G1REF, M1 and MG keep Vdsat + 50 mV",
           note_at=(1300, -200))
ccas = cmim("CCAS", 1460, -190, 20, 20, "0.6 pF cascode gate decoupling", note_at=(1480, -290))
path("CASG", pg2["D"], (1280, -240), rcs["P"])
path("CASG", (1280, -240), (1460, -240), (1950, -240))
path("CASG", (1460, -240), ccas["P"])
to_rail(ccas, "M")
mgc = nmos("MGC", 1260, -80, 3, 0.13, 3, "holds MG at gm1's drain voltage, own p-well as MCAS",
           note_at=(1080, 120))
path("CASG", mgc["G"], (1200, -80), (1200, -240), (1280, -240))
label(1200, -240, "CASG")
body_on_source(mgc, "DG")
mg = nmos("MG", 1300, 30, 2, 0.13, 2, "gm1 unit at the replica density", flip=True, note_at=(1300, 90))
path("G1REF", rcs["M"], (1280, -130), mgc["D"])
path("G1REF", (1280, -130), (1380, -130), (1380, 30), mg["G"])
path("G1REF", (1380, 30), (1420, 30), (1420, 220), (1800, 220))
label(1420, 30, "G1REF", text_right=True)
path("DG", mgc["S"], mg["D"])
body_to_source(mg, right=False)
to_rail(mg, "S")

# gm1: TANK through CC1 to the gates, M1 always on, bits switched by MS1x, cascode MCAS, load MPX
port("iopin", 1700, -140, "TANK", 0, flip=True)
cc1 = cmim("CC1", 1800, -110, 18, 18, "0.5 pF from the tank to gm1", note_at=(1690, -210))
path("TANK", (1700, -140), cc1["P"])
rg1 = rppd("RG1", 1800, 120, 0.5, 20, "10 kohm gm1 gate bias", note_at=(1630, 170))
path("G1", cc1["M"], (1800, 60), rg1["P"])
path("G1REF", rg1["M"], (1800, 220))

rsx = rppd("RSX", 2020, -340, 4, 3, "degenerates MPX, which quiets X", note_at=(1830, -380))
mpx = pmos("MPX", 2040, -260, 48, 0.3, 12, "X load, a current source at RF", flip=True,
           note_at=(1830, -300))
mcas = nmos("MCAS", 2000, -150, 32, 0.13, 16, "keeps gm1's output conductance off X; own p-well, no body effect",
            note_at=(1830, -100))
path("VDD", (2020, TOP), rsx["P"])
path("SX", rsx["M"], mpx["S"])
path("VDD", mpx["B"], (1990, -260), (1990, TOP))
path("X", mpx["D"], (2020, -200), mcas["D"])
path("CASG", mcas["G"], (1950, -150), (1950, -240))
body_on_source(mcas, "D1")
cpx = cmim("CPX", 2140, -340, 20, 20, "0.6 pF, holds the load gate at RF", note_at=(2170, -380))
rpx = rppd("RPX", 2140, -230, 0.5, 80, "40 kohm, MPX a diode at DC only", note_at=(2170, -220))
rpb = rppd("RPB", 2280, -230, 0.5, 130, "65 kohm, with RPX holds X 1.6 x the load gate, between MPX's and MCAS's needs",
           note_at=(2310, -300))
path("VDD", (2140, TOP), cpx["P"])
path("PX", cpx["M"], rpx["P"])
path("PX", mpx["G"], rpx["P"])
path("PX", rpx["P"], rpb["P"])
path("VSS", rpb["M"], (2310, -200))
label(2310, -200, "VSS", text_right=True)
path("X", (2020, -200), rpx["M"])
path("X", rpx["M"], (2140, -140), (2760, -140), (2880, -140))

m1 = nmos("M1", 2000, 0, 24, 0.13, 12, "gm1, always-on part, large so X noise is small on the tank",
          note_at=(1830, 250))
path("D1", mcas["S"], (2020, -80), m1["D"])
body_to_source(m1)
to_rail(m1, "S")
path("G1", (1800, 60), (1980, 60), m1["G"])
bits = [("M1B0", "MS10", 2, 2, 4, 2, "gm1 bit 0, small: X has no headroom for more"),
        ("M1B1", "MS11", 4, 4, 8, 4, "gm1 bit 1"),
        ("M1B2", "MS12", 6, 6, 16, 8, "gm1 bit 2")]
last_d, last_g = (2020, -80), (1980, 60)
for i, (mn, sn, w, ng, sw, sng, note) in enumerate(bits):
    x = 2200 + 200 * i
    m = nmos(mn, x, 0, w, 0.13, ng, note, note_at=(x + 50, -60 if i else 350))
    s = nmos(sn, x, 120, sw, 0.13, sng, f"bit {i} switch", note_at=(x + 60, 190))
    path("D1", last_d, (x + 20, -80), m["D"])
    path("G1", last_g, (x - 20, 60), m["G"])
    last_d, last_g = (x + 20, -80), (x - 20, 60)
    body_label(m, "VSS")
    path(f"S1{i}", m["S"], s["D"])
    path(f"TUNE{i}", s["G"], (x - 50, 120))
    label(x - 50, 120, f"TUNE{i}")
    body_to_source(s)
    to_rail(s, "S")

cx = cmim("CX", 2760, -90, 1.2, 1.2, "adds to C2, centres the codes in the chain", note_at=(2700, -40))
path("X", (2760, -140), cx["P"])
to_rail(cx, "M")
ccx = cmim("CCX", 2880, -110, 15, 15, "0.34 pF, X to the pair", note_at=(2820, -200))

# gm2 pair: MA takes X through CCX, MB returns the current to TANK; tail MT plus bits MTBx
rga = rppd("RGA", 2880, 30, 0.5, 80, "40 kohm pair gate bias", note_at=(2900, 60))
path("GA", ccx["M"], (2880, -40), rga["P"])
path("IGYR", rga["M"], (2880, 90))
label(2880, 90, "IGYR", text_right=True)
ma = nmos("MA", 3000, -40, 30, 0.13, 15, "gm2 pair, wide so TS keeps the tails saturated at code 7",
          note_at=(3040, -200))
mb = nmos("MB", 3240, -40, 30, 0.13, 15, "gm2 pair, returns current to the tank", flip=True,
          note_at=(3300, -100))
path("GA", (2880, -40), ma["G"])
path("VDD", ma["D"], (3020, TOP))
body_label(ma, "VSS")
body_label(mb, "VSS", right=False)
path("IGYR", mb["G"], (3290, -40))
label(3290, -40, "IGYR", text_right=True)
path("TANK", mb["D"], (3220, -140))
label(3220, -140, "TANK")
mt = nmos("MT", 3100, 100, 15, 0.5, 6, "tail, always-on part, sets code 0; tails 2.5 x wide for a low Vdsat", note_at=(3000, 330))
path("TS", ma["S"], (3020, 30), (3120, 30), (3220, 30), mb["S"])
path("TS", (3120, 30), mt["D"])
body_to_source(mt)
to_rail(mt, "S")
path("VTAIL", mt["G"], (3080, 160), (3040, 160))
label(3040, 160, "VTAIL")
tbits = [("MTB0", "MST0", 15, 6, 15, 6, "tail bit 0"),
         ("MTB1", "MST1", 25, 10, 25, 10, "tail bit 1"),
         ("MTB2", "MST2", 120, 48, 120, 48, "tail bit 2, large so code 7 passes 2.5 GHz at ss_hot")]
last_d, last_g = (3220, 30), (3080, 160)
for i, (mn, sn, w, ng, sw, sng, note) in enumerate(tbits):
    x = 3300 + 200 * i
    m = nmos(mn, x, 100, w, 0.5, ng, note, note_at=(x + 50, 40 if i < 2 else -60))
    s = nmos(sn, x, 220, sw, 0.13, sng, f"tail bit {i} switch", note_at=(x + 60, 290))
    path("TS", last_d, (x + 20, 30), m["D"])
    path("VTAIL", last_g, (x - 20, 160), m["G"])
    last_d, last_g = (x + 20, 30), (x - 20, 160)
    body_label(m, "VSS")
    path(f"ST{i}", m["S"], s["D"])
    path(f"TUNE{i}", s["G"], (x - 50, 220))
    label(x - 50, 220, f"TUNE{i}")
    body_to_source(s)
    to_rail(s, "S")


def on_inside(px, py, w):
    x1, y1, x2, y2, _ = w
    if x1 == x2 == px:
        return min(y1, y2) < py < max(y1, y2)
    if y1 == y2 == py:
        return min(x1, x2) < px < max(x1, x2)
    return False


def split(wires):
    ends = {(w[0], w[1]) for w in wires} | {(w[2], w[3]) for w in wires}
    out = []
    for w in wires:
        cuts = sorted({p for p in ends if on_inside(*p, w)} | {(w[0], w[1]), (w[2], w[3])})
        out.extend((a[0], a[1], b[0], b[1], w[4]) for a, b in zip(cuts, cuts[1:]))
    return out


wires = split(wires)
ends = {(w[0], w[1]) for w in wires} | {(w[2], w[3]) for w in wires}
bad = [(p, w) for p in pins for w in wires if on_inside(*p, w)]
assert not bad, f"pin on the middle of a wire: {bad}"

lines = ["v {xschem version=3.4.8RC file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}"]
lines += texts + parts
lines += [f"N {x1} {y1} {x2} {y2} {{lab={net}}}" for x1, y1, x2, y2, net in wires]
Path("xschem/gyrator.sch").write_text("\n".join(lines) + "\n")
