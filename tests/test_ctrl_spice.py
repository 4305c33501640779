import re
import tomllib
from pathlib import Path

import pytest

from scripts import ctrl_spice

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
KIT = """.subckt sg13g2_inv_1 Y A VDD VSS
.ends
.subckt sg13g2_dfrbpq_1 Q CLK D
+ RESET_B VDD VSS
.ends
"""


def test_ports_follow_the_kit_order_and_bits_split():
    text = ctrl_spice.convert((CASES / "ctrl_small.v").read_text(), KIT, "small")
    lines = text.splitlines()
    assert lines[0] == ".subckt small clk rst_n d_0 d_1 q VDD VSS"
    assert "x0 n1 d_0 VDD VSS sg13g2_inv_1" in lines
    assert "x1 q clk n1 rst_n VDD VSS sg13g2_dfrbpq_1" in lines
    assert lines[-1] == ".ends small"


def test_unknown_cell_or_missing_pin_fails():
    verilog = (CASES / "ctrl_small.v").read_text()
    with pytest.raises(ctrl_spice.NetlistError):
        ctrl_spice.convert(verilog.replace("sg13g2_inv_1", "sg13g2_inv_9"), KIT, "small")
    with pytest.raises(ctrl_spice.NetlistError):
        ctrl_spice.convert(verilog.replace(".A(d[0])", ""), KIT, "small")
    with pytest.raises(ctrl_spice.NetlistError):
        ctrl_spice.convert(verilog.replace(".A(d[0])", ".A(1'b0)"), KIT, "small")
    with pytest.raises(ctrl_spice.NetlistError):
        ctrl_spice.convert(verilog.replace("endmodule", "assign q = d[1];\nendmodule"), KIT, "small")


def test_built_logic_uses_only_listed_cells():
    built = ROOT / "build" / "ctrl" / "huia_ctrl.spice"
    if not built.is_file():
        pytest.fail("build/ctrl/huia_ctrl.spice is missing; run make build first")
    used = set(re.findall(r"\b(sg13g2_\w+)\s*$", built.read_text(), re.M))
    config = tomllib.loads((ROOT / "signoff" / "huia_front.toml").read_text())
    listed = set(config["library"]["cells"])
    assert used, "no kit cell in the logic"
    assert used <= listed, f"cells missing from signoff/huia_front.toml: {sorted(used - listed)}"
