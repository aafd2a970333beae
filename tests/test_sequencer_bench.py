"""Sequencer testbenches around the macro's event model, and the Verilog-A parameter reader."""

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "scripts" / "sequencer_bench.sh"
READER = ROOT / "scripts" / "va_parameters.py"
CASES = ROOT / "tests" / "cases" / "va_parameters"
FAULT = ROOT / "tests" / "faults" / "sequencer_blank_off_by_one.patch"
POLARITY_FAULT = ROOT / "tests" / "faults" / "sequencer_polarity_on_rising_edge.patch"
RELEASES_NS = (10.4, 13.4)
TIMEOUT = 600

FIGURE = re.compile(r"^(failures|unknown_outputs) = (\d+)$", re.M)
CASE = re.compile(r"^case (.+), (ok|MISS)$", re.M)
RUN = re.compile(r"^macro_tb: t_trigger \S+ ns, tau_spike \S+ ns, release (\S+) ns after en$", re.M)
SIDES = re.compile(r"sides (\S+) \(expected (\S+)\)")


def copy_project(target):
    """The project without its build products, so that the copy builds its own."""
    shutil.copytree(ROOT, target, ignore=lambda folder, names: {"build", ".git", ".pytest_cache"}
                    if Path(folder) == ROOT else set())
    return target


def bench(project, work):
    for tool in ("bash", "iverilog", "vvp", "timeout"):
        assert shutil.which(tool), f"{tool} must be on the PATH"
    return subprocess.run(["bash", str(SCRIPT.relative_to(ROOT))], cwd=project, capture_output=True,
                          text=True, timeout=TIMEOUT, env={**os.environ, "SIGNOFF_DIR": str(work)})


def figures(result):
    return {name: int(value) for name, value in FIGURE.findall(result.stdout)}


@pytest.fixture(scope="module")
def clean(tmp_path_factory):
    return bench(ROOT, tmp_path_factory.mktemp("clean"))


def patched_bench(folder, fault):
    project = copy_project(folder / "pomspike")
    applied = subprocess.run(["patch", "-p1", "-i", str(fault)], cwd=project, capture_output=True,
                             text=True)
    assert applied.returncode == 0, applied.stdout + applied.stderr
    return bench(project, project / "build" / "sequencer_bench")


@pytest.fixture(scope="module")
def patched(tmp_path_factory):
    return patched_bench(tmp_path_factory.mktemp("patched"), FAULT)


@pytest.fixture(scope="module")
def polarity_patched(tmp_path_factory):
    return patched_bench(tmp_path_factory.mktemp("polarity"), POLARITY_FAULT)


# clean tree
def test_clean_runs(clean):
    assert clean.returncode == 0, clean.stdout + clean.stderr


def test_clean_figures(clean):
    assert figures(clean) == {"failures": 0, "unknown_outputs": 0}, clean.stdout


def test_clean_cases(clean):
    verdicts = dict(CASE.findall(clean.stdout))
    assert len(verdicts) >= 100, clean.stdout
    assert set(verdicts.values()) == {"ok"}, clean.stdout
    for code in range(4):
        phases = [name for name in verdicts if name.startswith(f"wake code {code} ")]
        assert len(phases) >= 8, phases


def test_failures_is_last_figure(clean):
    lines = [line for line in clean.stdout.splitlines() if re.match(r"^\w+ = ", line)]
    assert lines == ["failures = 0", "unknown_outputs = 0"], clean.stdout


def test_both_releases_ran(clean):
    assert [float(value) for value in RUN.findall(clean.stdout)] == list(RELEASES_NS), clean.stdout


def test_clean_cases_both_sides(clean):
    names = [name for name, verdict in CASE.findall(clean.stdout)]
    for kind in ("release", "pattern"):
        assert any(name.startswith(f"{kind} code ") for name in names), names
    seen = "".join(match[0] for match in SIDES.findall(clean.stdout))
    assert "A" in seen and "B" in seen


def test_release_phases(clean):
    for label in ("next edge just after the release", "next edge just before the release"):
        names = [name for name, verdict in CASE.findall(clean.stdout) if label in name]
        assert len(names) == 4 * len(RELEASES_NS), names


# planted fault
def test_fault_says_so():
    assert FAULT.read_text().startswith("Deliberate test bug")


def test_patched_runs(patched):
    assert patched.returncode == 0, patched.stdout + patched.stderr


def test_patched_fails(patched):
    found = figures(patched)
    assert found["failures"] > 0, patched.stdout
    assert found["unknown_outputs"] == 0, patched.stdout


def test_patched_misses_codes_2_and_3(patched):
    missed = [name for name, verdict in CASE.findall(patched.stdout) if verdict == "MISS"]
    assert missed, patched.stdout
    assert all(re.search(r" code [23] ", name) for name in missed), missed


def test_polarity_fault_says_so():
    assert POLARITY_FAULT.read_text().startswith("Deliberate test bug")


def test_polarity_patched_fails(polarity_patched):
    assert polarity_patched.returncode == 0, polarity_patched.stdout + polarity_patched.stderr
    found = figures(polarity_patched)
    assert found["failures"] > 0, polarity_patched.stdout
    assert found["unknown_outputs"] == 0, polarity_patched.stdout


def test_polarity_patched_misses_sides(polarity_patched):
    missed = [name for name, verdict in CASE.findall(polarity_patched.stdout) if verdict == "MISS"]
    assert any(name.startswith("pattern code ") for name in missed), missed


# missing model parameter
def test_missing_parameter_stops_bench(tmp_path):
    project = copy_project(tmp_path / "pomspike")
    model = project / "model" / "pomspike.va"
    model.write_text(re.sub(r"^\s*parameter real tau_spike\b.*$", "", model.read_text(), flags=re.M))
    result = bench(project, tmp_path / "work")
    assert result.returncode != 0
    assert "tau_spike is missing" in result.stderr
    assert not FIGURE.search(result.stdout)


# parameter reader
def read(*names):
    return subprocess.run([sys.executable, str(READER), str(CASES / "scales.va"), *names],
                          capture_output=True, text=True)


@pytest.mark.parametrize("name, value", [
    ("plain", 18.5),
    ("pico", 60e-12),
    ("milli", 2e-3),
    ("femto", 132e-15),
    ("nano", 4.9e-9),
    ("micro", 3e-6),
    ("kilo", 1.5e3),
    ("mega", 2e6),
    ("exponent", 1.2e-3),
    ("negative", -0.5),
    ("ranged", 10e-12),
    ("first", 1e-9),
    ("second", 2.5e-9),
])
def test_reader_values(name, value):
    result = read(name)
    assert result.returncode == 0, result.stderr
    printed = re.fullmatch(rf"\+{name}=(\S+)\n", result.stdout)
    assert printed, result.stdout
    assert float(printed[1]) == pytest.approx(value, rel=1e-12)


def test_reader_order():
    result = read("pico", "plain")
    assert result.returncode == 0, result.stderr
    assert result.stdout.split() == ["+pico=6e-11", "+plain=18.5"]


@pytest.mark.parametrize("name, message", [
    ("absent", "absent is missing"),
    ("commented", "commented is missing"),
    ("blocked", "blocked is missing"),
    ("whole", "whole is missing"),
    ("product", "not a plain number"),
    ("odd", "unknown scale factor 'x'"),
    ("twice", "declared 2 times"),
])
def test_reader_refuses(name, message):
    result = read("pico", name)
    assert result.returncode != 0
    assert message in result.stderr
    assert result.stdout == ""


def test_reader_reads_the_model():
    result = subprocess.run([sys.executable, str(READER), str(ROOT / "model" / "pomspike.va"),
                             "t_trigger", "tau_spike"], capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert re.fullmatch(r"\+t_trigger=\S+ \+tau_spike=\S+\n", result.stdout), result.stdout
