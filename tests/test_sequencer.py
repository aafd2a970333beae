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
POLARITY = re.compile(r"^polarity (.+): sides (\S+), expected (\S+), (\w+)$", re.M)

# data changes around the falling edge, as offsets from it (negative before)
OFFSETS = {
    "just after the rising edge": -9.5,
    "5 ns before the falling edge": -5.0,
    "0.5 ns before the falling edge": -0.5,
    "at the falling edge": 0.0,
    "0.5 ns after the falling edge": 0.5,
    "5 ns after the falling edge": 5.0,
    "just before the next rising edge": 9.5,
}
PATTERN = "111000101001101"
CLEAR_PHASES = {0.001: "with the edge", 0.5: "just after the edge", 5.0: "mid-phase",
                9.5: "just before the fall"}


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


def side(data):
    return "A" if data else "B"


def polarity_cases():
    """Each polarity case and the sides it must arm, '*' for either."""
    cases = {}
    for old in (0, 1):
        for new in (0, 1):
            for label, offset in OFFSETS.items():
                if offset < 0:
                    first = side(new)
                elif offset == 0:
                    first = "*"
                else:
                    first = side(old)
                cases[f"{old}-{new} data {label}"] = first + 2 * side(new)
    cases["pattern runs and alternations"] = "".join(side(int(bit)) for bit in PATTERN)
    for data in (0, 1):
        for phase, label in CLEAR_PHASES.items():
            cases[f"clear after side {side(data)}, en {phase:.3f} ns after the edge ({label})"] = \
                side(data) + "----"
    return cases


POLARITY_CASES = polarity_cases()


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
    printed = [match[0] for match in POLARITY.findall(run.stdout)]
    assert sorted(printed) == sorted(POLARITY_CASES), run.stdout


def test_pattern_has_every_transition():
    pairs = {PATTERN[index:index + 2] for index in range(len(PATTERN) - 1)}
    assert pairs == {"00", "01", "10", "11"}
    assert "111" in PATTERN and "000" in PATTERN


@pytest.mark.parametrize("name", list(CASES))
def test_case(run, name):
    found = {match[0]: match[1:] for match in CASE.findall(run.stdout)}
    assert name in found, run.stdout
    fired, expected, verdict = found[name]
    assert int(expected) == CASES[name]
    assert int(fired) == CASES[name], f"{name}: first firing edge {fired}, expected {CASES[name]}"
    assert verdict == "ok"


@pytest.mark.parametrize("name", list(POLARITY_CASES))
def test_polarity_case(run, name):
    found = {match[0]: match[1:] for match in POLARITY.findall(run.stdout)}
    assert name in found, run.stdout
    sides, expected, verdict = found[name]
    assert expected == POLARITY_CASES[name]
    assert len(sides) == len(expected)
    for seen, wanted in zip(sides, expected):
        assert seen in "AB" if wanted == "*" else seen == wanted, f"{name}: sides {sides}, expected {expected}"
    assert verdict == "ok"
