"""SPICE to CDL conversion for the kit's KLayout LVS deck."""

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "sp_to_cdl"
CONVERTER = ROOT / "scripts" / "sp_to_cdl.py"


def convert(name, tmp_path):
    output = tmp_path / f"{name}.cdl"
    result = subprocess.run([sys.executable, str(CONVERTER), str(CASES / f"{name}.sp"), "-o", str(output)],
                            capture_output=True, text=True)
    return result, output


def test_kit_devices(tmp_path):
    result, output = convert("mirror", tmp_path)
    assert result.returncode == 0, result.stderr
    assert output.read_text() == (CASES / "mirror.cdl").read_text()


@pytest.mark.parametrize("name, message", [
    ("ideal", "not a kit device"),
    ("unknown", "no CDL form for model my_buffer"),
])
def test_rejected(tmp_path, name, message):
    result, output = convert(name, tmp_path)
    assert result.returncode != 0
    assert message in result.stderr
    assert not output.exists()


@pytest.mark.parametrize("block", ["schmitt", "bias", "shaper", "spike"])
def test_blocks_convert(tmp_path, block):
    output = tmp_path / f"{block}.cdl"
    result = subprocess.run([sys.executable, str(CONVERTER), str(ROOT / "circuits" / f"{block}.sp"), "-o", str(output)],
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    lines = output.read_text().splitlines()
    assert lines[0].startswith(f".subckt {block} ") and lines[-1] == f".ends {block}"
    assert all(line[0] in "MRCQ" for line in lines[1:-1])
