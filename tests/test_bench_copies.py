"""Devices that a block bench copies from a neighbouring circuit keep that circuit's sizes."""

import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
BENCHES = ["benches/bias.sp", "benches/spike_mirror.sp", "benches/output_stage.sp", "benches/spike.sp"]
MODELS = {"sg13_lv_nmos", "sg13_lv_pmos", "rppd", "rsil", "cap_cmim", "npn13G2"}
SOURCE = re.compile(r"^\*.*\b(circuits/\w+\.sp)\b")


def device(line):
    """Instance name and everything from the model on, without the comment."""
    tokens = line.split("$")[0].split()
    for index, token in enumerate(tokens):
        if token in MODELS:
            return tokens[0].lower(), " ".join(tokens[index:])
    return None


def copies(text):
    """(circuit, instance, sizes) for every device under a comment that names a circuit."""
    found, source = [], None
    for line in text.splitlines():
        line = line.strip()
        if not line:
            source = None
            continue
        match = SOURCE.match(line)
        if match:
            source = match.group(1)
            continue
        if source and line[:1].upper() == "X":
            parsed = device(line)
            if parsed:
                found.append((source, *parsed))
    return found


def circuit_devices(path):
    devices = {}
    for line in (ROOT / path).read_text().splitlines():
        parsed = device(line) if line[:1].upper() == "X" else None
        if parsed:
            devices[parsed[0]] = parsed[1]
    return devices


def test_reader_finds_groups():
    text = ("* from circuits/spike.sp\nXT3 vb b3 0 0 npn13G2 Nx=4\nXRs vb b3 0 rppd w=0.5u l=10.6u\n\n"
            "Xdut 0 vb clamp hb spike\n")
    assert copies(text) == [("circuits/spike.sp", "xt3", "npn13G2 Nx=4"),
                            ("circuits/spike.sp", "xrs", "rppd w=0.5u l=10.6u")]


@pytest.mark.parametrize("bench", BENCHES)
def test_copies_match_circuits(bench):
    found = copies((ROOT / bench).read_text())
    assert found, f"{bench} names no circuit above its copies"
    for source, name, sizes in found:
        devices = circuit_devices(source)
        assert name in devices, f"{bench}: {name} is no longer in {source}"
        assert sizes == devices[name], f"{bench}: {name} is '{sizes}', {source} has '{devices[name]}'"
