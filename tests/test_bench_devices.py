import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
PATHS = {"lna_input": "xcore.xinput", "gyrator": "xcore.xgyrator", "buffer": "xcore.xbuffer", "bias_cgm": "xbias"}


def test_rx_ac_prints_every_device_of_the_core_and_bias():
    deck = (ROOT / "benches" / "rx_ac.sp").read_text().lower()
    listed = set(re.findall(r"n\.xdut\.[\w.]+\.nsg13_lv_[np]mos", deck))
    wanted = set()
    for cell, path in PATHS.items():
        netlist = ROOT / "build" / "netlist" / f"{cell}.spice"
        if not netlist.is_file():
            pytest.fail(f"{netlist} is missing; run make build first")
        for line in netlist.read_text().splitlines():
            words = line.split()
            model = [word for word in words if word in ("sg13_lv_nmos", "sg13_lv_pmos")]
            if words and words[0].startswith("X") and model:
                wanted.add(f"n.xdut.{path}.{words[0].lower()}.n{model[0]}")
    assert wanted, "no device found in the netlists"
    assert wanted == listed, f"missing {sorted(wanted - listed)}, stale {sorted(listed - wanted)}"
