"""Icarus run of the sequencer's testbench."""

import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
BUILD = ROOT / "build"
TESTBENCH = ROOT / "tests" / "sequencer" / "sequencer_tb.sv"
RTL = ROOT / "rtl" / "sequencer.sv"
TIMEOUT = 120

CASE = re.compile(r"^case (.+): first firing edge (\d+), expected (\d+), (\w+)$", re.M)


def expected_edge(code):
    return max(code, 1) + 1


def case_names():
    names = {}
    for code in range(4):
        for phase in ("earliest", "latest"):
            names[f"c={code} phase={phase}"] = expected_edge(code)
    for code in range(4):
        for stop in ("low", "high"):
            for phase in ("earliest", "latest"):
                for wake in (1, 2):
                    names[f"sleep c={code} stop={stop} phase={phase} wake={wake}"] = expected_edge(code)
    return names


CASES = case_names()


@pytest.fixture(scope="module")
def run():
    iverilog = shutil.which("iverilog")
    vvp = shutil.which("vvp")
    assert iverilog and vvp, "iverilog and vvp must be on the PATH"

    BUILD.mkdir(exist_ok=True)
    binary = BUILD / "sequencer_tb"
    compiled = subprocess.run([iverilog, "-g2012", "-o", str(binary), str(TESTBENCH), str(RTL)],
                              capture_output=True, text=True, timeout=TIMEOUT)
    assert compiled.returncode == 0, compiled.stdout + compiled.stderr

    result = subprocess.run([vvp, "-n", str(binary)], capture_output=True, text=True,
                            timeout=TIMEOUT, cwd=BUILD)
    return result


def test_run_passes(run):
    assert run.returncode == 0, run.stdout + run.stderr
    assert re.search(r"^sequencer_tb: \d+ cases, PASS$", run.stdout, re.M), run.stdout


def test_figures(run):
    figures = dict(re.findall(r"^(failures|unknown_outputs) = (\d+)$", run.stdout, re.M))
    assert figures == {"failures": "0", "unknown_outputs": "0"}, run.stdout


def test_every_case_ran(run):
    printed = [match[0] for match in CASE.findall(run.stdout)]
    assert sorted(printed) == sorted(CASES), run.stdout


@pytest.mark.parametrize("name", list(CASES))
def test_case(run, name):
    found = {match[0]: match[1:] for match in CASE.findall(run.stdout)}
    assert name in found, run.stdout
    fired, expected, verdict = found[name]
    assert int(expected) == CASES[name]
    assert int(fired) == CASES[name], f"{name}: first firing edge {fired}, expected {CASES[name]}"
    assert verdict == "ok"
