import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "macro_netlist"
SCRIPT = ROOT / "scripts" / "macro_netlist.py"
sys.path.insert(0, str(SCRIPT.parent))
import macro_netlist  # noqa: E402

TOP_PORTS = "vcc vss trig en blank1 blank0 data iref out outb lca lcb tap".split()


def run(case, folder):
    assert os.environ.get("PDK_ROOT"), "PDK_ROOT must point at the kit"
    spice = folder / "pomspike.sp"
    cdl = folder / "pomspike.cdl"
    result = subprocess.run(
        [sys.executable, str(SCRIPT), str(CASES / case), "--circuits", str(ROOT / "circuits"),
         "-o", str(spice), "--cdl", str(cdl)],
        capture_output=True, text=True, cwd=ROOT)
    return result, spice, cdl


def subckt(text, name):
    lines = text.splitlines()
    start = next(index for index, line in enumerate(lines) if line.split()[:2] == [".subckt", name])
    end = next(index for index in range(start, len(lines)) if lines[index].lower().startswith(".ends"))
    return lines[start].split()[2:], [line for line in lines[start + 1:end] if line and not line.startswith("*")]


def test_routed_case(tmp_path):
    result, spice, cdl = run("routed.v", tmp_path)
    assert result.returncode == 0, result.stderr
    text = spice.read_text()

    # top: the instances less the wire loads, the routed block and its clamps
    ports, lines = subckt(text, "pomspike")
    assert ports == TOP_PORTS
    assert not [line for line in lines if line.lower().startswith("cw_")]
    assert not [line for line in lines if line.split()[-1] == "sequencer"]
    assert "Xseq vcc vss sq_cmos en_i blank1 blank0 data_n arm_a arm_b sequencer_routed" in lines
    assert "Xclamp_a clamp_a arm_a vcc vss sg13g2_inv_1" in lines
    assert "Xclamp_b clamp_b arm_b vcc vss sg13g2_inv_1" in lines
    assert "Xshaper_b vss vbb lcb outb shaper" in lines

    # routed block: flow names mapped, kit port order, supplies on vcc and vss
    ports, lines = subckt(text, "sequencer_routed")
    assert ports == "vcc vss sq_cmos en_i blank1 blank0 data_n arm_a arm_b".split()
    assert sorted(lines) == sorted([
        "Xstate__DFF_PN0_ state_0_ sq_cmos data_n en_i vcc vss sg13g2_dfrbpq_1",
        "X_1_ arm_a blank1 state_0_ vcc vss sg13g2_nor2b_1",
        "X_2_ arm_b blank0 state_0_ vcc vss sg13g2_nand2b_1",
    ])

    # blocks inlined, and the CDL in the kit's deck's terms
    for block in ("bias", "schmitt", "spike", "shaper"):
        assert f".subckt {block} " in text
    cdl_text = cdl.read_text()
    assert "QT3a vb b3 vss vss npn13G2 Nx=1 le=0.9u we=0.07u" in cdl_text
    for cell in ("sg13g2_dfrbpq_1", "sg13g2_nor2b_1", "sg13g2_nand2b_1", "sg13g2_inv_1", "sg13g2_and2_1"):
        assert f".SUBCKT {cell} " in cdl_text
    assert "sg13g2_a21o_1" not in cdl_text


@pytest.mark.parametrize("case, message", [
    ("missing_cell.v", "sg13g2_nor2b_9 (_1_) is not in the kit"),
    ("unknown_port.v", "sg13g2_nor2b_1 _1_ has no port C"),
])
def test_bad_case_fails(tmp_path, case, message):
    result, spice, _ = run(case, tmp_path)
    assert result.returncode != 0
    assert message in result.stderr
    assert not spice.exists()


def test_wire_loads_left_out():
    lines = [
        "Xspike_a vss vba clamp_a reset spike",
        "Xseq vcc vss en_i blank1 blank0 data_n sq_cmos clamp_a clamp_b sequencer",
        "Cw_vba vba vss 6f",
        ".include pomspike_wires.sp",
    ]
    wrapper = "vcc vss en blank1 blank0 data_n sq_cmos clamp_a clamp_b".split()
    top = macro_netlist.top_subckt(TOP_PORTS, lines, wrapper)
    assert top[1:-1] == [
        "Xspike_a vss vba clamp_a reset spike",
        "Xseq vcc vss sq_cmos en_i blank1 blank0 data_n arm_a arm_b sequencer_routed",
        "Xclamp_a clamp_a arm_a vcc vss sg13g2_inv_1",
        "Xclamp_b clamp_b arm_b vcc vss sg13g2_inv_1",
    ]


def test_black_box_ports_match_the_top():
    text = (ROOT / "views" / "pomspike.v").read_text()
    ports = re.findall(r"^\s*(input|output|inout)\s+(\w+)", text, re.MULTILINE)
    assert [name for _, name in ports] == TOP_PORTS
    directions = dict((name, direction) for direction, name in ports)
    assert {name for name, direction in directions.items() if direction == "output"} == {"out", "outb"}
    assert {name for name, direction in directions.items() if direction == "inout"} == {"vcc", "vss", "lca", "lcb", "tap"}
    top = (ROOT / "circuits" / "pomspike.sp").read_text()
    assert f".subckt pomspike {' '.join(TOP_PORTS)}" in top
