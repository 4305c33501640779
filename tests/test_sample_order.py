import re
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def drawn_before_chain(deck):
    """Includes and instances ahead of the chain's instance, in deck order."""
    lines = []
    for line in (ROOT / "benches" / deck).read_text().splitlines():
        if line.startswith("xdut "):
            return lines
        if re.match(r"(\.include \w+\.inc|x\w+ )", line):
            lines.append(line.split()[1] if line.startswith(".include") else line.split()[0])
    raise AssertionError(f"{deck} has no xdut")


def test_loopback_draws_the_chain_as_rx_ac_does():
    # ngspice draws mismatch in netlist order, so loopback's sample N is rx_ac's sample N only
    # while the same devices precede the RF chain in both
    assert drawn_before_chain("loopback.sp") == drawn_before_chain("rx_ac.sp")
    front = (ROOT / "spice" / "huia_front.spice").read_text()
    body = re.search(r"^\.subckt huia_front .*?^\.ends", front, re.S | re.M)[0]
    instances = [line.split()[0] for line in body.splitlines()[1:] if line.startswith("x")]
    assert instances[0] == "xrf"
