"""Sleep leakage of the sequencer's standard cells, simulated at transistor level."""

import math
import os
import re
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
GENERATOR = ROOT / "scripts" / "cells_to_spice.py"
BUILD = Path(os.environ.get("SEQUENCER_BUILD", ROOT / "build" / "cells")).resolve()
RUNS = ROOT / "build" / "logic_leakage"
TIMEOUT = 300
# ngspice runs at a time, one thread each
PARALLEL = 2
SETTLE_TOLERANCE = 0.01
ARM_LOW_FRACTION = 0.1
# the generator's cases hold the single-arm sequencer
CASE_PORTS = ["en", "blank1", "blank0", "clk", "arm"]
SUBCKT_LINE = ".subckt sequencer_cells vcc vss en blank1 blank0 data_n clk arm_a arm_b"

LEAKAGE_CASES = tomllib.loads((CASES / "logic_leakage.toml").read_text())["case"]

# generator rejections and the message each must give
REJECTED = {
    "unknown_cell": "has no .subckt",
    "constant_x": "maps to neither supply",
    "missing_pin": "input RESET_B is unconnected",
    "undriven_net": "has no driver",
    "undriven_output": "output arm has no driver",
}

DECK = """\
* sequencer cells sleep leakage, {name}
.lib {pdk}/libs.tech/ngspice/models/cornerMOSlv.lib {corner}
.include {pdk}/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include {netlist}
.temp {temp}
.options method=gear reltol=1e-4

* Supplies and inputs ramp up together from 0 V, so no operating point is needed.
* Stacked internal nodes settle through leakage alone, which at tt 27 C takes tens
* of microseconds, so we average over 100 us to 200 us.
vdd vcc 0 pwl(0 0 20n {vdd})
vss vss 0 0
ven en 0 0
vblank1 blank1 0 0
vblank0 blank0 0 pwl(0 0 20n {vdd})
* data_n is high in power-down, from the NAND of data and en
vdata data_n 0 pwl(0 0 20n {vdd})
vclk clk 0 {clk_source}
xdut vcc vss en blank1 blank0 data_n clk arm_a arm_b sequencer_cells

.control
set num_threads=1
tran 1u 200u uic
meas tran idd avg i(vdd) from=100u to=200u
meas tran idd_early avg i(vdd) from=100u to=150u
meas tran idd_late avg i(vdd) from=150u to=200u
meas tran varm_a find v(arm_a) at=200u
meas tran varm_b find v(arm_b) at=200u
echo "result idd $&idd"
echo "result idd_early $&idd_early"
echo "result idd_late $&idd_late"
echo "result varm_a $&varm_a"
echo "result varm_b $&varm_b"
.endc
.end
"""


def require_tool(name):
    path = shutil.which(name)
    if path is None:
        pytest.fail(f"{name} is not on PATH")
    return path


def pdk():
    if "PDK_ROOT" not in os.environ:
        pytest.fail("PDK_ROOT is not set")
    path = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2"
    if not path.is_dir():
        pytest.fail(f"{path} is missing")
    return path


@pytest.fixture(scope="module")
def netlist():
    require_tool("make")
    require_tool("yosys")
    pdk()
    environment = dict(os.environ, SEQUENCER_BUILD=str(BUILD), PYTHON=sys.executable)
    result = subprocess.run(
        ["make", "-C", str(ROOT), "-f", "mk/cells.mk", "sequencer-cells"],
        env=environment, capture_output=True, text=True, timeout=TIMEOUT)
    if result.returncode != 0:
        pytest.fail(f"make sequencer-cells failed:\n{result.stdout}\n{result.stderr}")
    path = BUILD / "sequencer_cells.sp"
    if not path.is_file():
        pytest.fail(f"{path} was not written")
    if SUBCKT_LINE not in path.read_text().splitlines():
        pytest.fail(f"{path} lacks the line {SUBCKT_LINE!r}")
    return path


def write_deck(case, netlist_path):
    folder = RUNS / case["name"]
    folder.mkdir(parents=True, exist_ok=True)
    kit = pdk()
    shutil.copy(kit / "libs.tech" / "ngspice" / ".spiceinit", folder / ".spiceinit")
    clock = {"low": "0", "high": f"pwl(0 0 20n {case['vdd']})"}[case["clk"]]
    deck = folder / "deck.sp"
    deck.write_text(DECK.format(
        name=case["name"], pdk=kit, corner=case["corner"], netlist=netlist_path,
        temp=case["temp"], vdd=case["vdd"], clk_source=clock))
    return deck


def parse(log, name):
    if re.search(r"timestep too small|^\s*error", log, re.IGNORECASE | re.MULTILINE):
        pytest.fail(f"{name}: ngspice reported an error:\n{log[-3000:]}")
    values = {}
    for line in log.splitlines():
        match = re.match(r"result (\w+) (\S+)\s*$", line.strip())
        if match:
            try:
                values[match[1]] = float(match[2])
            except ValueError:
                pytest.fail(f"{name}: unparsed result line {line!r}")
    missing = {"idd", "idd_early", "idd_late", "varm_a", "varm_b"} - set(values)
    if missing:
        pytest.fail(f"{name}: no result for {sorted(missing)}:\n{log[-3000:]}")
    return values


@pytest.fixture(scope="module")
def leakage(netlist):
    require_tool("ngspice")
    environment = dict(os.environ, PDK="ihp-sg13g2")
    results = {}
    for first in range(0, len(LEAKAGE_CASES), PARALLEL):
        runs = {}
        for case in LEAKAGE_CASES[first:first + PARALLEL]:
            deck = write_deck(case, netlist)
            log = open(deck.with_suffix(".log"), "w")
            process = subprocess.Popen(
                ["ngspice", "-b", deck.name], cwd=deck.parent, env=environment,
                stdout=log, stderr=subprocess.STDOUT, text=True)
            runs[case["name"]] = (process, log, deck)

        for name, (process, log, deck) in runs.items():
            try:
                code = process.wait(timeout=TIMEOUT)
            except subprocess.TimeoutExpired:
                process.kill()
                process.wait()
                code = None
            log.close()
            text = deck.with_suffix(".log").read_text()
            if code is None:
                pytest.fail(f"{name}: ngspice timed out after {TIMEOUT} s")
            if code != 0:
                pytest.fail(f"{name}: ngspice exited with {code}:\n{text[-3000:]}")
            values = parse(text, name)
            results[name] = dict(values)
            # supply current flows out of the source, so it reads negative
            for key in ("idd", "idd_early", "idd_late"):
                results[name][key + "_ua"] = -values[key] * 1e6

    with open(RUNS / "results.tsv", "w") as table:
        table.write("case\tidd_ua\tarm_a_v\tarm_b_v\n")
        for name, values in results.items():
            table.write(f"{name}\t{values['idd_ua']:.6g}\t{values['varm_a']:.3g}\t{values['varm_b']:.3g}\n")
    return results


@pytest.mark.parametrize("case", LEAKAGE_CASES, ids=[case["name"] for case in LEAKAGE_CASES])
def test_sleep_leakage(leakage, case):
    values = leakage[case["name"]]
    current = values["idd_ua"]
    print(f"{case['name']}: supply current {current:.4g} uA, arm_a {values['varm_a']:.3g} V, "
          f"arm_b {values['varm_b']:.3g} V")

    assert math.isfinite(current)
    assert current > 0
    assert case["min_ua"] <= current <= case["max_ua"], (
        f"{current:.4g} uA outside {case['min_ua']} to {case['max_ua']} uA")

    early, late = values["idd_early_ua"], values["idd_late_ua"]
    assert abs(early - late) <= SETTLE_TOLERANCE * abs(late), (
        f"current still moving: {early:.4g} uA then {late:.4g} uA")

    for arm in ("varm_a", "varm_b"):
        assert abs(values[arm]) < ARM_LOW_FRACTION * case["vdd"], f"{arm[1:]} at {values[arm]:.3g} V"


def test_temperature_factor(leakage):
    by_condition = {(case["corner"], case["temp"], case["clk"]): case["name"]
                    for case in LEAKAGE_CASES}
    for clock in ("low", "high"):
        hot = leakage[by_condition[("mos_ff", 70, clock)]]["idd_ua"]
        typical = leakage[by_condition[("mos_tt", 27, clock)]]["idd_ua"]
        factor = hot / typical
        print(f"clk {clock}: ff 70 C {hot:.4g} uA, tt 27 C {typical:.4g} uA, factor {factor:.3g}")
        assert factor > 1


def run_generator(source, output, ports=CASE_PORTS):
    command = [sys.executable, str(GENERATOR), str(source), "-o", str(output)]
    if ports is not None:
        command += ["--ports", *ports]
    return subprocess.run(command, capture_output=True, text=True, timeout=60)


@pytest.mark.parametrize("name", sorted(REJECTED))
def test_generator_rejects(tmp_path, name):
    pdk()
    output = tmp_path / "out.sp"
    result = run_generator(CASES / "cells_to_spice" / f"{name}.json", output)
    assert result.returncode != 0
    assert REJECTED[name] in result.stderr
    assert not output.exists()


def test_generator_port_order(tmp_path):
    pdk()
    output = tmp_path / "out.sp"
    result = run_generator(CASES / "cells_to_spice" / "good.json", output)
    assert result.returncode == 0, result.stderr
    lines = output.read_text().splitlines()
    assert lines[0].startswith("* Generated by scripts/cells_to_spice.py")
    assert ".subckt sequencer_cells vcc vss en blank1 blank0 clk arm" in lines
    assert "x1 n7 blank0 blank1 vcc vss sg13g2_nand2_1" in lines
    assert "x2 arm clk n7 en vcc vss sg13g2_dfrbpq_1" in lines


def test_generator_default_ports(tmp_path):
    pdk()
    output = tmp_path / "out.sp"
    result = run_generator(CASES / "cells_to_spice" / "good.json", output, ports=None)
    assert result.returncode != 0
    assert "['arm_a', 'arm_b', 'blank0', 'blank1', 'clk', 'data_n', 'en']" in result.stderr
    assert not output.exists()


def test_generator_ties_constants(tmp_path):
    pdk()
    output = tmp_path / "out.sp"
    result = run_generator(CASES / "cells_to_spice" / "constant_one.json", output)
    assert result.returncode == 0, result.stderr
    text = output.read_text()
    assert "x1 arm vcc vcc vss sg13g2_inv_1" in text
    assert "tied to the supplies: sg13g2_inv_1.A -> vcc" in text
