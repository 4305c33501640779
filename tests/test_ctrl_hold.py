import os
import re
from pathlib import Path

import pytest

from scripts import ctrl_hold

NETLIST = """* logic
.subckt small clk rst_n d q qn VDD VSS
x0 q n1 VDD VSS sg13g2_inv_1
x1 n1 clk d rst_n VDD VSS sg13g2_dfrbpq_1
x2 qn clk d rst_n VDD VSS sg13g2_dfrbpq_1
.ends small
"""


def test_levels_reach_each_flop_through_its_inverter():
    held = ctrl_hold.flop_levels(NETLIST, {"q": 1, "qn": 0})
    assert held == {"x1": 0, "x2": 0}
    lines = ctrl_hold.hold_lines(ctrl_hold.flop_levels(NETLIST, {"q": 0, "qn": 1}), "xdut.xctrl")
    assert "rhold_x1 xdut.xctrl.x1.net5 hold_high 100" in lines
    assert "rhold_x2 xdut.xctrl.x2.net5 hold_high 100" in lines


def test_a_flop_without_a_level_or_an_unused_level_fails():
    with pytest.raises(ctrl_hold.HoldError):
        ctrl_hold.flop_levels(NETLIST, {"q": 1})
    with pytest.raises(ctrl_hold.HoldError):
        ctrl_hold.flop_levels(NETLIST, {"q": 1, "qn": 0, "spare": 1})
    with pytest.raises(ctrl_hold.HoldError):
        ctrl_hold.flop_levels(".subckt none a VDD VSS\n.ends none\n", {"a": 1})


def test_levels_must_be_bits():
    assert ctrl_hold.parse_levels(["rx_on=1", "tx_on=0"]) == {"rx_on": 1, "tx_on": 0}
    with pytest.raises(ctrl_hold.HoldError):
        ctrl_hold.parse_levels(["rx_on=2"])
    with pytest.raises(ctrl_hold.HoldError):
        ctrl_hold.parse_levels(["rx_on"])


def test_storage_node_is_the_one_that_q_follows_in_the_kit():
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
    text = kit.read_text()
    body = re.search(rf"\.subckt {ctrl_hold.FLOP} (.*?)\.ends", text, re.S)[1]
    gates = {}
    for drain, gate in re.findall(r"^X\w+ (\S+) (\S+) \S+ \S+ sg13_lv_[np]mos", body, re.M):
        gates.setdefault(drain, set()).add(gate)
    # Q is the inverse of the inverse of the storage node
    (inner,) = gates["Q"]
    assert gates[inner] == {ctrl_hold.STORAGE_NODE}
