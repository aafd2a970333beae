import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "top_loads"
SCRIPT = ROOT / "scripts" / "top_loads.py"


def run(folder, whole="whole.spice", block="blk.spice", layout_age=3600):
    output = folder / "wires.sp"
    # a stand-in for the extracted GDS, older or newer than the extraction
    layout = folder / "top.gds"
    layout.write_bytes(b"layout")
    stamp = (CASES / whole).stat().st_mtime - layout_age
    os.utime(layout, (stamp, stamp))
    result = subprocess.run(
        [sys.executable, str(SCRIPT), "--schematic", str(CASES / "top.sp"), "--top", "top",
         "--whole", str(CASES / whole), "--blocks", f"blk={CASES / block}",
         "--into", str(CASES / "into.sp"), "--layout", str(layout), "-o", str(output)],
        capture_output=True, text=True, cwd=ROOT)
    return result, output


def test_known_loads(tmp_path):
    result, output = run(tmp_path)
    assert result.returncode == 0, result.stderr
    loads = {}
    for line in output.read_text().splitlines():
        if line.startswith("Cw_"):
            name, net, ground, farads = line.split()
            assert (name, ground) == (f"Cw_{net}", "vss")
            loads[net] = float(farads.rstrip("f"))
    # whole less the blocks' pins: a 2.8 - 2.5, mid 7.25 - 1.75 - 2.5, b 1.95 - 1.75
    assert loads == pytest.approx({"a": 0.3, "mid": 3.0, "b": 0.2})
    # b_buf has no block, and no net in the schematic that takes the loads
    assert "* b_buf: 0.600 fF, not a net of the top in" in output.read_text()
    table = {line.split()[0]: line.split()[1:4] for line in result.stdout.splitlines()[1:-1]}
    assert table["b_buf"] == ["0.600", "0.000", "0.600"]
    assert table["mid"] == ["7.250", "4.250", "3.000"]
    assert "vcc" not in table
    assert "whole.spice (sha256 " in output.read_text()


def test_net_missing_from_whole_fails(tmp_path):
    result, output = run(tmp_path, whole="no_mid.spice")
    assert result.returncode != 0
    assert "net mid has no capacitance" in result.stderr
    assert not output.exists()


def test_block_extraction_missing_fails(tmp_path):
    result, output = run(tmp_path, block="absent.spice")
    assert result.returncode != 0
    assert "absent.spice" in result.stderr
    assert not output.exists()


def test_stale_extraction_fails(tmp_path):
    result, output = run(tmp_path, layout_age=-3600)
    assert result.returncode != 0
    assert "is older than" in result.stderr
    assert not output.exists()
