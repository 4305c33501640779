"""Writes the symbols xschem/lna_input.sym and xschem/bias_cgm.sym from their port lists below.

The two schematics are wired sheets kept as sources in xschem/; this script does not write them.
"""

from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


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

BIAS_PORTS = [("VGCG", "out"), ("ICG", "out"), ("IGM", "out"), ("IGYR", "out"), ("IBUF", "out"),
              ("IDET", "out"), ("VDD", "inout"), ("VSS", "inout")]


def main():
    for name, ports in (("lna_input", LNA_PORTS), ("bias_cgm", BIAS_PORTS)):
        (ROOT / "xschem" / f"{name}.sym").write_text(symbol(ports))


if __name__ == "__main__":
    main()
