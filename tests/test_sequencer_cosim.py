"""ngspice run of the sequencer wrapper with the RTL in Icarus through d_cosim."""

import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "tests" / "sequencer" / "cosim_check.sp"
RUN = ROOT / "build" / "cosim_check"
TIMEOUT = 300

# stimulus of the deck
VDD = 1.2
PERIOD = 20e-9
FIRST_RISE = 10e-9
EDGE_HALF = 0.1e-9
CODE = 1
CLEAR_LIMIT = 1e-9
OPEN_LEVEL = 0.1 * VDD
SHUT_LEVEL = 0.9 * VDD

# side armed at each rising edge of the deck's clock after en, from its data_n
SIDES = {70: None, 90: "a", 110: "b", 130: "b", 150: "a"}

# side changes: (measure, falling edge it follows)
SWITCHES = [("t_clamp_a_rise", 100e-9), ("t_clamp_b_fall", 100e-9),
            ("t_clamp_b_rise", 140e-9), ("t_clamp_a_fall_again", 140e-9)]

FIGURES = ("t_en", "t_en_low", "clamp_a_blanking", "clamp_b_blanking", "t_clamp_a_fall",
           "t_clamp_a_rise", "t_clamp_b_fall", "t_clamp_b_rise", "t_clamp_a_fall_again",
           "t_clamp_a_clear", "clamp_sum_min", "clamp_a_after", "clamp_b_after",
           *(f"clamp_{side}_at_{edge}" for edge in SIDES for side in "ab"))


def expand(path):
    """The deck with $ROOT replaced and the project's own includes read in, as signoff does."""
    lines = []
    for line in path.read_text().replace("$ROOT", str(ROOT)).splitlines():
        match = re.match(r"\.include\s+['\"]?([^'\"\s]+)", line, re.I)
        included = Path(match[1]) if match else None
        if included and not included.is_absolute():
            included = path.parent / included
        if included and ROOT in included.resolve().parents:
            lines.append(expand(included.resolve()))
        else:
            lines.append(line)
    return "\n".join(lines) + "\n"


@pytest.fixture(scope="module")
def figures():
    for tool in ("make", "ngspice"):
        assert shutil.which(tool), f"{tool} must be on the PATH"
    pdk_root = os.environ.get("PDK_ROOT")
    assert pdk_root, "PDK_ROOT must be set"

    made = subprocess.run(["make", "-C", str(ROOT), "sequencer"], capture_output=True, text=True,
                          timeout=TIMEOUT)
    assert made.returncode == 0, made.stdout + made.stderr

    if RUN.exists():
        shutil.rmtree(RUN)
    RUN.mkdir(parents=True)
    shutil.copy(Path(pdk_root) / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit", RUN)
    (RUN / DECK.name).write_text(expand(DECK))

    result = subprocess.run(["ngspice", "-b", DECK.name], capture_output=True, text=True,
                            timeout=TIMEOUT, cwd=RUN, env={**os.environ, "PDK": "ihp-sg13g2"})
    log = result.stdout + result.stderr
    (RUN / "run.log").write_text(log)
    assert result.returncode == 0, log
    for problem in ("Error", "error:", "Timestep too small", "aborted", "Cannot open", "mismatched"):
        assert problem not in log, log

    values = {name: float(value) for name, value in
              re.findall(r"^(\w+)\s*=\s*([-+0-9.eE]+)", log, re.M) if name in FIGURES}
    missing = [name for name in FIGURES if name not in values]
    assert not missing, f"measures without a value: {missing}\n{log}"
    return values


def rising_edge(index, after):
    """Centre of the index-th rising clock edge after the time after (index 1 is the first)."""
    first = FIRST_RISE + PERIOD * max(0, -(-(after - FIRST_RISE) // PERIOD))
    return first + PERIOD * (index - 1)


def test_blanked_before_firing(figures):
    assert figures["clamp_a_blanking"] > SHUT_LEVEL
    assert figures["clamp_b_blanking"] > SHUT_LEVEL


def test_clamp_opens_between_edges(figures):
    blanked = max(CODE, 1)
    opens_after = rising_edge(blanked, figures["t_en"]) + PERIOD / 2
    fires = rising_edge(blanked + 1, figures["t_en"])
    assert opens_after < figures["t_clamp_a_fall"] < fires - EDGE_HALF, figures


def test_latest_phase_firing_time(figures):
    fires = rising_edge(max(CODE, 1) + 1, figures["t_en"])
    assert fires - figures["t_en"] == pytest.approx(20e-9 * (max(CODE, 1) + 1), abs=1e-9)


@pytest.mark.parametrize("edge", list(SIDES))
def test_side_at_edge(figures, edge):
    for side in "ab":
        level = figures[f"clamp_{side}_at_{edge}"]
        if SIDES[edge] == side:
            assert level < OPEN_LEVEL, f"side {side} shut at {edge} ns: {level} V"
        else:
            assert level > SHUT_LEVEL, f"side {side} open at {edge} ns: {level} V"


@pytest.mark.parametrize("name, falling", SWITCHES)
def test_side_changes_while_clock_low(figures, name, falling):
    assert falling < figures[name] < falling + PERIOD / 2 - EDGE_HALF, figures


def test_never_both_open(figures):
    assert figures["clamp_sum_min"] > VDD / 2, figures


def test_clear_without_clock(figures):
    assert 0 < figures["t_clamp_a_clear"] - figures["t_en_low"] < CLEAR_LIMIT, figures
    assert figures["clamp_a_after"] > SHUT_LEVEL
    assert figures["clamp_b_after"] > SHUT_LEVEL
