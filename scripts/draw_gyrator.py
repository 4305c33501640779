#!/usr/bin/env python3
"""Writes xschem/gyrator.sch: devices in columns, VDD rail on top, VSS rail below, stacks wired."""

from pathlib import Path

PR = "sg13g2_pr/"
RAIL_TOP = -560
RAIL_BOTTOM = 640
PITCH = 130
NMOS_PINS = {"D": (20, -30), "G": (-20, 0), "S": (20, 30), "B": (20, 0)}
PMOS_PINS = {"S": (20, -30), "G": (-20, 0), "D": (20, 30), "B": (20, 0)}
TWO_PINS = {"top": (20, -30), "bottom": (20, 30)}


def nmos(name, d, g, s, w, l, ng, note, b="VSS"):
    return dict(kind="nmos", name=name, pins=dict(D=d, G=g, S=s, B=b), top=d, bottom=s,
                attrs=f"w={w}u l={l}u ng={ng} m=1 model=sg13_lv_nmos spiceprefix=X", note=note)


def pmos(name, s, g, d, w, l, ng, note, b="VDD"):
    return dict(kind="pmos", name=name, pins=dict(S=s, G=g, D=d, B=b), top=s, bottom=d,
                attrs=f"w={w}u l={l}u ng={ng} m=1 model=sg13_lv_pmos spiceprefix=X", note=note)


def rppd(name, p, m, w, l, note):
    return dict(kind="rppd", name=name, top=p, bottom=m,
                attrs=f"w={w}e-6 l={l}e-6 model=rppd body=VSS spiceprefix=X b=0 m=1", note=note)


def cmim(name, top, bottom, side, note):
    return dict(kind="cmim", name=name, top=top, bottom=bottom,
                attrs=f"model=cap_cmim w={side}e-6 l={side}e-6 m=1 spiceprefix=X", note=note)


# columns from left to right, each from VDD down to VSS
COLUMNS = [
    [rppd("RDV", "IGYR", "VCM", 1, 5.5, "RDV: 28 mV test step, large against the pair's offset at ss_hot"),
     nmos("MD", "VCM", "VCM", "VSS", 1, 3.5, 1, "MD: takes IGYR, sets the pair common mode")],
    [cmim("CVCM", "VCM", "VSS", 20, "CVCM: 0.6 pF, quiet pair gates")],
    [pmos("PD", "VDD", "RMIR", "RMIR", 8, 1, 2, "PD: mirror diode of the replica amplifier, long for low CLM"),
     nmos("MRCB", "RMIR", "CASG", "DRB", 2, 0.13, 2, "MRCB: equal drain voltage on both halves"),
     nmos("MRB", "DRB", "VCM", "RTAIL", 2, 0.13, 2, "MRB: replica of one gm unit"),
     nmos("MRT", "RTAIL", "VTAIL", "VSS", 4, 0.5, 2, "MRT: replica tail, master of every tail")],
    [pmos("PM", "VDD", "RMIR", "VTAIL", 8, 1, 2, "PM: mirror output into VTAIL"),
     nmos("MRCA", "VTAIL", "CASG", "DRA", 2, 0.13, 2, "MRCA: as MRCB"),
     nmos("MRA", "DRA", "IGYR", "RTAIL", 2, 0.13, 2, "MRA: replica unit, gate 28 mV above MRB")],
    [nmos("MIS", "RMIR", "VCM", "VSS", 1, 7, 1, "MIS: half of IGYR, the current gm x 28 mV must match")],
    [cmim("CTAIL", "VTAIL", "VSS", 20, "CTAIL: 0.6 pF dominant pole of the replica loop")],
    [pmos("PG1", "VDD", "PGB", "PGB", 4, 0.5, 2, "PG1: turns the tail copy around"),
     nmos("MGT", "PGB", "VTAIL", "VSS", 2, 0.5, 1, "MGT: half a replica tail")],
    [pmos("PG2", "VDD", "PGB", "CASG", 4, 0.5, 2, "PG2: feeds the gm1 reference"),
     rppd("RCS", "CASG", "G1REF", 1, 40, "RCS: 10 kohm, cascode gate above G1REF"),
     nmos("MGC", "G1REF", "CASG", "DG", 2, 0.13, 2, "MGC: holds MG at gm1's drain voltage"),
     nmos("MG", "DG", "G1REF", "VSS", 2, 0.13, 2, "MG: gm1 unit at the replica density")],
    [cmim("CCAS", "CASG", "VSS", 20, "CCAS: 0.6 pF cascode gate decoupling")],
    [cmim("CC1", "TANK", "G1", 18, "CC1: 0.5 pF from the tank to gm1"),
     rppd("RG1", "G1", "G1REF", 0.5, 20, "RG1: 10 kohm gm1 gate bias")],
    [rppd("RSX", "VDD", "SX", 4, 3, "RSX: degenerates MPX, which quiets X"),
     pmos("MPX", "SX", "PX", "X", 48, 0.3, 12, "MPX: X load, a current source at RF"),
     nmos("MCAS", "X", "CASG", "D1", 20, 0.13, 10, "MCAS: keeps gm1's output conductance off X"),
     nmos("M1", "D1", "G1", "VSS", 24, 0.13, 12, "M1: gm1, always-on part, large so X noise is small on the tank")],
    [cmim("CPX", "VDD", "PX", 20, "CPX: 0.6 pF, holds the load gate at RF"),
     rppd("RPX", "PX", "X", 0.5, 80, "RPX: 40 kohm, MPX a diode at DC only")],
    [rppd("RPB", "PX", "VSS", 0.5, 320, "RPB: 160 kohm, with RPX holds X 1.25 x the load gate, 60 mV more for MCAS")],
    [nmos("M1B0", "D1", "G1", "S10", 2, 0.13, 2, "M1B0: gm1 bit 0, small: X has no headroom for more"),
     nmos("MS10", "S10", "TUNE0", "VSS", 4, 0.13, 2, "MS10: bit 0 switch")],
    [nmos("M1B1", "D1", "G1", "S11", 4, 0.13, 4, "M1B1: gm1 bit 1"),
     nmos("MS11", "S11", "TUNE1", "VSS", 8, 0.13, 4, "MS11: bit 1 switch")],
    [nmos("M1B2", "D1", "G1", "S12", 6, 0.13, 6, "M1B2: gm1 bit 2"),
     nmos("MS12", "S12", "TUNE2", "VSS", 16, 0.13, 8, "MS12: bit 2 switch")],
    [cmim("CX", "X", "VSS", 3, "CX: adds to C2, centres the codes in the chain")],
    [cmim("CCX", "X", "GA", 15, "CCX: 0.34 pF, X to the pair"),
     rppd("RGA", "GA", "VCM", 0.5, 80, "RGA: 40 kohm pair gate bias")],
    [nmos("MA", "VDD", "GA", "TS", 30, 0.13, 15, "MA: gm2 pair, wide so TS keeps the tails saturated at code 7"),
     nmos("MT", "TS", "VTAIL", "VSS", 6, 0.5, 3, "MT: tail, always-on part, sets code 0")],
    [nmos("MB", "TANK", "VCM", "TS", 30, 0.13, 15, "MB: gm2 pair, returns current to the tank")],
    [nmos("MTB0", "TS", "VTAIL", "ST0", 6, 0.5, 3, "MTB0: tail bit 0"),
     nmos("MST0", "ST0", "TUNE0", "VSS", 6, 0.13, 3, "MST0: tail bit 0 switch")],
    [nmos("MTB1", "TS", "VTAIL", "ST1", 10, 0.5, 5, "MTB1: tail bit 1"),
     nmos("MST1", "ST1", "TUNE1", "VSS", 10, 0.13, 5, "MST1: tail bit 1 switch")],
    [nmos("MTB2", "TS", "VTAIL", "ST2", 48, 0.5, 24, "MTB2: tail bit 2, large so code 7 passes 2.5 GHz at ss_hot"),
     nmos("MST2", "ST2", "TUNE2", "VSS", 48, 0.13, 24, "MST2: tail bit 2 switch")],
]
PORTS = [("iopin", "TANK"), ("ipin", "TUNE0"), ("ipin", "TUNE1"), ("ipin", "TUNE2"),
         ("ipin", "IGYR"), ("iopin", "VDD"), ("iopin", "VSS")]
COLUMN_GAP = 340


def main():
    lines = ["v {xschem version=3.4.8RC file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}",
             "T {Written by scripts/draw_gyrator.py} -400 -720 0 0 0.3 0.3 {}"]
    for index, (kind, net) in enumerate(PORTS):
        lines.append(f"C {{{kind}.sym}} -400 {-560 + 40 * index} 0 0 {{name=p{index} lab={net}}}")
    labels = 0
    wires = []
    taps = {"VDD": [], "VSS": []}

    def label(x, y, net, flip):
        nonlocal labels
        lines.append(f"C {{lab_pin.sym}} {x} {y} 0 {1 if flip else 0} {{name=l{labels} lab={net}}}")
        labels += 1

    def wire(x1, y1, x2, y2, net):
        wires.append(f"N {x1} {y1} {x2} {y2} {{lab={net}}}")

    for column, stack in enumerate(COLUMNS):
        x = column * COLUMN_GAP
        rail_x = x + 20
        count = len(stack)
        first_y = (RAIL_TOP + RAIL_BOTTOM) // 2 - (count - 1) * PITCH // 2
        for row, part in enumerate(stack):
            y = first_y + row * PITCH
            symbol = {"nmos": "sg13_lv_nmos", "pmos": "sg13_lv_pmos", "rppd": "rppd", "cmim": "cap_cmim"}[part["kind"]]
            cx = x if part["kind"] in ("nmos", "pmos") else x + 20
            lines.append(f"C {{{PR}{symbol}.sym}} {cx} {y} 0 0 {{name={part['name']} {part['attrs']}}}")
            lines.append(f"T {{{part['note']}}} {x + 70} {y - 50} 0 0 0.15 0.15 {{}}")
            if part["kind"] in ("nmos", "pmos"):
                gate = part["pins"]["G"]
                wire(x - 20, y, x - 60, y, gate)
                label(x - 60, y, gate, True)
                body = part["pins"]["B"]
                wire(x + 20, y, x + 50, y, body)
                label(x + 50, y, body, False)
            top_y, bottom_y = y - 30, y + 30
            if row == 0:
                if part["top"] == "VDD":
                    wire(rail_x, RAIL_TOP, rail_x, top_y, "VDD")
                    taps["VDD"].append(rail_x)
                else:
                    wire(rail_x, top_y - 30, rail_x, top_y, part["top"])
                    label(rail_x, top_y - 30, part["top"], False)
            if row == count - 1:
                if part["bottom"] == "VSS":
                    wire(rail_x, bottom_y, rail_x, RAIL_BOTTOM, "VSS")
                    taps["VSS"].append(rail_x)
                else:
                    wire(rail_x, bottom_y, rail_x, bottom_y + 30, part["bottom"])
                    label(rail_x, bottom_y + 30, part["bottom"], False)
            else:
                below = stack[row + 1]
                assert part["bottom"] == below["top"], (part["name"], below["name"])
                net = part["bottom"]
                middle = bottom_y + (PITCH - 60) // 2
                wire(rail_x, bottom_y, rail_x, middle, net)
                wire(rail_x, middle, rail_x, y + PITCH - 30, net)
                label(rail_x, middle, net, False)

    # rails broken at every tap, so that each join is at a wire end
    for net, rail_y in (("VDD", RAIL_TOP), ("VSS", RAIL_BOTTOM)):
        points = sorted(set(taps[net]) | {-200})
        for left, right in zip(points, points[1:]):
            wire(left, rail_y, right, rail_y, net)
        label(-200, rail_y, net, True)
    lines.extend(wires)
    Path("xschem/gyrator.sch").write_text("\n".join(lines) + "\n")


if __name__ == "__main__":
    main()
