"""Writes xschem/lna_input.sch, xschem/bias_cgm.sch and their symbols from the device tables below."""

from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
KIT = "sg13g2_pr/"

# pin offsets of the kit symbols
PINS = {
    "sg13_lv_nmos": {"D": (20, -30), "G": (-20, 0), "S": (20, 30), "B": (20, 0)},
    "sg13_lv_pmos": {"D": (20, 30), "G": (-20, 0), "S": (20, -30), "B": (20, 0)},
    "rppd": {"P": (0, -30), "M": (0, 30)},
    "cap_cmim": {"c0": (0, -30), "c1": (0, 30)},
    "cap_rfcmim": {"c0": (0, -30), "c1": (0, 30), "bn": (-30, 0)},
    "cap_cpara": {"c0": (0, -30), "c1": (0, 30)},
}

SHEET_OHM = 260.0  # rppd, fitted with the end resistance below against the kit model at tt
END_OHM = 3.8


def rppd_length(ohm, width_um):
    return round((ohm - END_OHM * 0 ) * width_um / SHEET_OHM, 2)


def mos(kind, name, l, w, ng, d, g, s, b, why):
    params = f"l={l}u w={w}u ng={ng} m=1 model={kind} spiceprefix=X"
    return (kind, name, params, {"D": d, "G": g, "S": s, "B": b}, why)


def nmos(*args):
    return mos("sg13_lv_nmos", *args)


def pmos(*args):
    return mos("sg13_lv_pmos", *args)


def rppd(name, w, l, p, m, why):
    return ("rppd", name, f"w={w}e-6 l={l}e-6 model=rppd body=VSS spiceprefix=X b=0 m=1", {"P": p, "M": m}, why)


def mim(name, side, top, bottom, why):
    return ("cap_cmim", name, f"model=cap_cmim w={side}e-6 l={side}e-6 m=1 spiceprefix=X",
            {"c0": top, "c1": bottom}, why)


def rfmim(name, side, top, bottom, why):
    return ("cap_rfcmim", name, f"model=cap_rfcmim lvs_model=rfcmim w={side}e-6 l={side}e-6 wfeed=5e-6 spiceprefix=X",
            {"c0": top, "c1": bottom, "bn": "VSS"}, why)


def wire(name, net, femto, why):
    return ("cap_cpara", name, f"model=cparasitic C={femto}f spiceprefix=X", {"c0": net, "c1": "VSS"}, why)


def schematic(ports, devices):
    lines = ["v {xschem version=3.4.8RC file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}",
             "T {written by scripts/draw_leaves.py} -400 -120 0 0 0.2 0.2 {}"]
    for index, (name, direction) in enumerate(ports):
        symbol = {"in": "ipin.sym", "out": "opin.sym", "inout": "iopin.sym"}[direction]
        lines.append(f"C {{{symbol}}} -400 {40 * index} 0 0 {{name=p{index} lab={name}}}")
    label = 0
    for index, (kind, name, params, pins, why) in enumerate(devices):
        x, y = 300 * (index % 5), 300 * (index // 5)
        lines.append(f"C {{{KIT}{kind}.sym}} {x} {y} 0 0 {{name={name} {params}}}")
        for pin, net in pins.items():
            dx, dy = PINS[kind][pin]
            flip = 1 if dx < 0 else 0
            lines.append(f"C {{lab_pin.sym}} {x + dx} {y + dy} 0 {flip} {{name=l{label} lab={net}}}")
            label += 1
        lines.append(f"T {{{name}: {why}}} {x - 60} {y + 60} 0 0 0.15 0.15 {{}}")
    return "\n".join(lines) + "\n"


def symbol(ports):
    height = 20 * len(ports) + 20
    lines = ["v {xschem version=3.4.8RC file_version=1.2}", "G {}",
             'K {type=subcircuit\nformat="@name @pinlist @symname"\ntemplate="name=x1"\n}', "V {}", "S {}", "E {}",
             f"P 4 5 -80 -20 80 -20 80 {height} -80 {height} -80 -20 {{}}",
             "T {@symname} -60 -40 0 0 0.3 0.3 {}", f"T {{@name}} -60 {height + 5} 0 0 0.2 0.2 {{}}"]
    for index, (name, direction) in enumerate(ports):
        y = 20 * index
        lines += [f"B 5 -82.5 {y - 2.5} -77.5 {y + 2.5} {{name={name} dir={direction}}}",
                  f"L 4 -100 {y} -80 {y} {{}}", f"T {{{name}}} -75 {y - 6} 0 0 0.15 0.15 {{}}"]
    return "\n".join(lines) + "\n"


LNA_PORTS = [("RXS", "inout"), ("TANK", "inout"), ("VGCG", "in"), ("ICG", "in"), ("IGM", "in"),
             ("VDD", "inout"), ("VSS", "inout")]

LNA = [
    # common-gate stage
    nmos("MCG", 0.13, 160, 80, "CGD", "VGCG", "CGS", "VSS", "80 fingers of 2u, 2 mA, matched input at 44 ohm"),
    rppd("RD", 10, 8.5, "VDD", "CGD", "225 ohm, drain load, drop follows VDD through ICG"),
    rfmim("CIN", 80, "RXS", "CGS", "9.6 pF, bottom plate on the CG source"),
    nmos("MSK", 0.2, 60, 60, "CGS", "NS", "SK", "VSS", "60 fingers of the diode MSD, 2 mA"),
    rppd("RSK", 20, 2.0, "SK", "VSS", "25 ohm, degenerates the sink"),
    nmos("MSD", 0.2, 1, 1, "ICG", "ICG", "SD", "VSS", "one sink finger, diode for ICG"),
    rppd("RSD", 0.5, 2.9, "SD", "VSS", "1.5 kohm, 60 x RSK"),
    rppd("RNS", 0.5, 38, "ICG", "NS", "20 kohm, keeps MSD's noise off the sink"),
    mim("CNS", 36, "NS", "VSS", "2 pF, with RNS a 4 MHz pole"),
    # noise-cancelling transconductors and their cascode
    nmos("MGT", 0.13, 24, 12, "CSN", "GT", "VSS", "VSS", "gm_t, 0.4 mA, 20 times MGD"),
    mim("CGT", 18, "CGD", "GT", "0.5 pF, bottom plate on the gate side"),
    rppd("RGT", 0.5, 19, "IGM", "GT", "10 kohm gate bias"),
    nmos("MGC", 0.13, 108, 54, "CSN", "GC", "VSS", "VSS", "gm_c = 4.5 gm_t = gm_t R_D/Rs"),
    mim("CGC", 36, "CGS", "GC", "2 pF, bottom plate on the gate side"),
    rppd("RGC", 0.5, 19, "IGM", "GC", "10 kohm gate bias"),
    nmos("MCS", 0.13, 90, 45, "TANK", "VCAS", "CSN", "VSS", "shared cascode, 2.2 mA, gate at the CG gate level"),
    nmos("MGD", 0.13, 1.2, 1, "IGM", "IGM", "VSS", "VSS", "diode for IGM, density of MGT and MGC"),
    rppd("RVC", 0.5, 38, "VGCG", "VCAS", "20 kohm, keeps the tank off the CG gate"),
    mim("CVC", 36, "VCAS", "VSS", "2 pF, cascode gate ground"),
    # tank feed
    rppd("RFEED", 10, 7.55, "VDD", "TANK", "200 ohm, carries gm_t, gm_c and gm2"),
    # wiring
    wire("CWRXS", "RXS", 20, "wire from the pad"),
    wire("CWCGS", "CGS", 20, "CG source wire"),
    wire("CWCGD", "CGD", 10, "CG drain wire"),
    wire("CWTANK", "TANK", 15, "tank wire"),
]

BIAS_PORTS = [("VGCG", "out"), ("ICG", "out"), ("IGM", "out"), ("IGYR", "out"), ("IBUF", "out"),
              ("IDET", "out"), ("VDD", "inout"), ("VSS", "inout")]

BIAS = [
    # constant-gm core
    nmos("M1", 1, 2, 1, "NB", "NB", "VSS", "VSS", "unit nMOS, long for matching"),
    nmos("M2", 1, 8, 4, "PB", "NB", "NR", "VSS", "four units, K = 4"),
    rppd("RB", 0.5, 10.97, "NR", "VSS", "5.8 kohm, 20 uA at tt"),
    pmos("M3", 1, 4, 1, "PB", "PB", "VDD", "VDD", "pMOS diode of the loop"),
    pmos("M4", 1, 4, 1, "NB", "PB", "VDD", "VDD", "mirrors M3 into M1"),
    pmos("M5", 1, 4, 1, "IGYR", "PB", "VDD", "VDD", "IGYR, 20 uA"),
    pmos("M6", 1, 4, 1, "IBUF", "PB", "VDD", "VDD", "IBUF, 20 uA"),
    pmos("M7", 1, 4, 1, "IDET", "PB", "VDD", "VDD", "IDET, 20 uA"),
    pmos("M8", 1, 4, 1, "IGM", "PB", "VDD", "VDD", "IGM, 20 uA for gm_t and gm_c"),
    # start-up
    nmos("MS1", 0.5, 1, 1, "PB", "S", "NB", "VSS", "injects PB to NB while S is high"),
    nmos("MSN", 1, 1, 1, "S", "NB", "VSS", "VSS", "clears S once NB carries the loop current"),
    pmos("MSP", 5, 0.15, 1, "S", "Q", "VDD", "VDD", "weak pull-up of S, loses to MSN"),
    pmos("MQ", 1, 1, 1, "Q", "PB", "VDD", "VDD", "raises Q once the loop conducts"),
    nmos("MQN", 2, 0.3, 1, "Q", "S", "VSS", "VSS", "holds Q low while S is high"),
    mim("CS", 8, "VDD", "S", "0.1 pF, lifts S with a fast supply ramp"),
    mim("CQ", 8, "Q", "VSS", "0.1 pF, holds Q low with a fast supply ramp"),
    # CG current as a fraction of VDD over RV
    rppd("RD1", 0.5, 165.54, "VDD", "VR", "85 kohm, VR = 0.19 VDD"),
    rppd("RD2", 0.5, 38.57, "VR", "VSS", "20 kohm"),
    pmos("MT", 1, 2, 1, "CS", "PB", "VDD", "VDD", "10 uA tail"),
    pmos("MA", 1, 4, 2, "NA", "VR", "CS", "VDD", "input pair, pMOS for a common mode near 0.23 V"),
    pmos("MB", 1, 4, 2, "OUT", "VS", "CS", "VDD", "senses VS"),
    nmos("MLA", 4, 2, 1, "NA", "NA", "VSS", "VSS", "mirror load, long for gain and low offset"),
    nmos("MLB", 4, 2, 1, "OUT", "NA", "VSS", "VSS", "mirror load output"),
    mim("CC", 18, "OUT", "VSS", "0.5 pF dominant pole, holds the loop off at power-up"),
    nmos("MN2", 4, 12, 3, "PV", "OUT", "VSS", "VSS", "second stage"),
    pmos("MPD", 1, 36, 9, "PV", "PV", "VDD", "VDD", "diode of the ICG mirrors"),
    pmos("MP", 1, 36, 9, "VS", "PV", "VDD", "VDD", "loop copy into RV"),
    rppd("RV", 0.5, 11.5, "VS", "VSS", "6.1 kohm, ICG = 0.19 VDD / RV, 37 uA"),
    pmos("MPI", 1, 36, 9, "ICG", "PV", "VDD", "VDD", "ICG into the sink diode of lna_input"),
    # CG gate from a replica of one CG finger on its sink
    pmos("MPR", 1, 36, 9, "VGCG", "PV", "VDD", "VDD", "ICG into the replica CG finger"),
    nmos("MRC", 0.13, 2, 1, "VGCG", "VGCG", "VT", "VSS", "one CG finger, diode"),
    pmos("MPS", 1, 36, 9, "NSR", "PV", "VDD", "VDD", "ICG into the replica sink diode"),
    nmos("MRD", 0.2, 1, 1, "NSR", "NSR", "SR1", "VSS", "one sink finger, diode"),
    rppd("RR1", 0.5, 2.9, "SR1", "VSS", "1.5 kohm as RSD"),
    nmos("MRS", 0.2, 2, 2, "VT", "NSR", "SR2", "VSS", "two sink fingers, take ICG from MRC and ICG from MF"),
    rppd("RR2", 1, 2.9, "SR2", "VSS", "750 ohm, half of RR1"),
    nmos("MF", 0.2, 40, 20, "VDD", "NSR", "VT", "VT", "follower in its own p-well, holds VT a little under the sink gate"),
    mim("CD", 36, "VGCG", "VSS", "2 pF, holds the CG gate at RF"),
]


def main():
    for name, ports, devices in (("lna_input", LNA_PORTS, LNA), ("bias_cgm", BIAS_PORTS, BIAS)):
        (ROOT / "xschem" / f"{name}.sch").write_text(schematic(ports, devices))
        (ROOT / "xschem" / f"{name}.sym").write_text(symbol(ports))


if __name__ == "__main__":
    main()
