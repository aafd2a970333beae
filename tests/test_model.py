"""The Verilog-A model, its fit from block waveforms and the model bench's helpers."""

import importlib.util
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from measure.model_fit import (FWHM_PER_TAU, Ring, fit_shaper, model_spike, ring_figures,
                               ring_pole, shaper_poles)
from measure.pulse import bursts, spike_figures
from measure.spectrum import Shaper, density_dbm_per_mhz, density_margin, pulse_edges, shaped_pulse
from measure.synthetic import burst
from measure.waves import WaveformError, read_wrdata

ROOT = Path(__file__).resolve().parents[1]
MODEL_VA = ROOT / "model" / "pomspike.va"
MODEL_OSDI = ROOT / "build" / "model" / "pomspike.osdi"
CASES = ROOT / "tests" / "cases" / "model"


def load_bench():
    spec = importlib.util.spec_from_file_location("model_bench", ROOT / "scripts" / "model_bench.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


# source of the model

def test_model_has_no_events():
    text = re.sub(r"//[^\n]*", "", MODEL_VA.read_text())
    for word in ("cross", "above", "timer", "transition", "idtmod", "absdelay", "slew",
                 "last_crossing", "initial_step", "final_step"):
        assert not re.search(rf"\b{word}\s*\(", text), word
    assert "@" not in text


def test_model_has_the_balanced_pins():
    text = re.sub(r"//[^\n]*", "", MODEL_VA.read_text())
    ports = re.search(r"module\s+pomspike\s*\(([^)]*)\)", text)
    assert ports, "module pomspike not found"
    assert [name.strip() for name in ports.group(1).split(",")] == [
        "vcc", "vss", "trig", "en", "clamp", "data", "out", "outb"]


def test_model_benches_use_the_pins():
    for deck in ("model_pulse.sp", "model_train.sp", "model_biphase.sp"):
        text = (ROOT / "benches" / deck).read_text()
        assert "Ndut vcc 0 trig en clamp data out outb pomspike_fitted" in text, deck
        assert re.search(r"^Rloadb outb 0 50$", text, re.M), deck


def test_model_compiles(tmp_path):
    openvaf = shutil.which("openvaf")
    assert openvaf, "openvaf must be on the PATH"
    done = subprocess.run([openvaf, str(MODEL_VA), "-o", str(tmp_path / "pomspike.osdi")],
                          capture_output=True, text=True, timeout=120)
    assert done.returncode == 0, done.stdout + done.stderr
    assert (tmp_path / "pomspike.osdi").stat().st_size > 0


def test_model_spike_width_constant():
    assert FWHM_PER_TAU == pytest.approx(3.3947, abs=1e-4)
    text = MODEL_VA.read_text()
    assert re.search(r"fwhm_per_tau\s*=\s*3\.3947;", text)


# the model in ngspice

@pytest.fixture(scope="module")
def model_osdi(tmp_path_factory):
    assert shutil.which("ngspice"), "ngspice must be on the PATH"
    osdi = tmp_path_factory.mktemp("osdi") / "pomspike.osdi"
    done = subprocess.run(["openvaf", str(MODEL_VA), "-o", str(osdi)],
                          capture_output=True, text=True, timeout=120)
    assert done.returncode == 0, done.stdout + done.stderr
    return osdi


def run_case(folder, osdi, case):
    (folder / ".spiceinit").write_text(f"set num_threads=1\nosdi {osdi}\n")
    shutil.copy(CASES / case, folder / "run.sp")
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True,
                          text=True, timeout=300)
    assert done.returncode == 0, done.stdout + done.stderr
    return read_wrdata(folder / "out.txt", 2)


@pytest.fixture(scope="module")
def enable_clamp(tmp_path_factory, model_osdi):
    return run_case(tmp_path_factory.mktemp("enable_clamp"), model_osdi, "enable_clamp.sp")


@pytest.fixture(scope="module")
def biphase_polarity(tmp_path_factory, model_osdi):
    return run_case(tmp_path_factory.mktemp("biphase"), model_osdi, "biphase_polarity.sp")


def test_model_pulses_only_while_enabled_and_open(enable_clamp):
    time, out, outb = enable_clamp.time, enable_clamp.column(0), enable_clamp.column(1)
    pulsing = bursts(time, out, 0.02, 1e-9, 100e-9, baseline=0.0)
    clamped = bursts(time, out, 0.02, 101e-9, 200e-9, baseline=0.0)
    asleep = bursts(time, out, 0.02, 201e-9, 300e-9, baseline=0.0)
    # five rising and four falling edges; only the rising ones spike
    assert len(pulsing) == 5
    assert 0.08 < max(burst.pp for burst in pulsing) < 0.2
    assert clamped == []
    assert asleep == []
    # data at 1 leaves side B still
    assert bursts(time, outb, 0.02, 1e-9, 300e-9, baseline=0.0) == []


def test_model_fires_the_side_of_the_registered_data(biphase_polarity):
    time, out, outb = biphase_polarity.time, biphase_polarity.column(0), biphase_polarity.column(1)
    pattern = [1, 1, 0, 0, 1, 0, 1, 1, 1, 0]
    sizes = {0: [], 1: []}
    for index, bit in enumerate(pattern):
        start = 2e-9 + index * 20e-9
        side_a = bursts(time, out, 0.02, start, start + 20e-9, baseline=0.0)
        side_b = bursts(time, outb, 0.02, start, start + 20e-9, baseline=0.0)
        assert (len(side_a), len(side_b)) == (bit, 1 - bit), f"pulse {index}"
        sizes[bit].append((side_a + side_b)[0].pp)
    # both halves are the same circuit, so a pulse does not depend on its side
    assert max(sizes[0]) == pytest.approx(max(sizes[1]), rel=0.01)
    assert min(sizes[0] + sizes[1]) > 0.95 * max(sizes[0] + sizes[1])


# spike shape and the width row

def test_model_spike_has_its_width():
    time = np.arange(0, 1.001e-9, 0.1e-12)
    for fwhm in (50e-12, 75e-12, 100e-12):
        spike = spike_figures(time, model_spike(time, fwhm), 0.0, 1e-9)
        assert spike.fwhm == pytest.approx(fwhm, rel=2e-3)
        assert spike.peak == pytest.approx(1.0, rel=1e-4)


def spike_band(fwhm):
    time = np.arange(0, 4e-9, 0.25e-12)
    grid, out = shaped_pulse(time, model_spike(time, fwhm), 0.0, 4e-9, Shaper())
    return pulse_edges(grid, out)


def test_spike_width_row_limits():
    # the limits of model_spike_width in signoff/pomspike.toml
    assert spike_band(45e-12)[1] <= 10.6e9
    assert spike_band(40e-12)[1] > 10.6e9
    assert spike_band(120e-12)[0] >= 3.1e9
    assert spike_band(130e-12)[0] < 3.1e9


# ring and shaper fit

def damped(freq, decay, stop=6e-9, step=0.5e-12):
    time = np.arange(0, stop, step)
    return time, np.exp(-decay * time) * np.sin(2 * np.pi * freq * time)


def test_ring_figures_of_a_damped_sine():
    time, value = damped(6.0e9, 6.0e9)
    ring = ring_figures(time, value, 0.01e-9, 3e-9)
    assert ring.freq == pytest.approx(6.0e9, rel=1e-3)
    assert ring.decay == pytest.approx(6.0e9, rel=0.02)


def test_ring_figures_refuse_too_few_cycles():
    time, value = damped(6.0e9, 6.0e9)
    with pytest.raises(WaveformError, match="zero crossings"):
        ring_figures(time, value, 0.01e-9, 0.3e-9)


def test_ring_figures_refuse_a_growing_ring():
    time, value = damped(6.0e9, -1.0e9)
    with pytest.raises(WaveformError, match="does not decay"):
        ring_figures(time, value, 0.01e-9, 3e-9)


def test_fit_shaper_recovers_its_elements():
    pole = ring_pole(shaper_poles(4.9e-9, 16.0, 125e-15, 10e-15, 820.0, 4e-12))
    ring = Ring(pole.imag / (2 * np.pi), -pole.real)
    found = fit_shaper(ring, 4.9e-9, 10e-15, 820.0, 4e-12)
    assert found.c_series == pytest.approx(125e-15, rel=1e-4)
    assert found.r_coil == pytest.approx(16.0, rel=1e-3)


def test_shaper_poles_without_the_tap():
    # a stiff tap leaves the third-order network of coil, node and series capacitor
    l_coil, r_coil, c_series, c_node = 4.9e-9, 18.5, 132e-15, 10e-15
    plain = np.roots([c_node * l_coil * c_series * 50,
                      c_node * l_coil + c_node * r_coil * c_series * 50 + c_series * l_coil,
                      c_series * 50 + c_node * r_coil + c_series * r_coil, 1.0])
    stiff = ring_pole(shaper_poles(l_coil, r_coil, c_series, c_node, 1e-3, 1e-15))
    assert stiff == pytest.approx(ring_pole(plain), rel=1e-4)


def test_fit_shaper_refuses_an_unreachable_ring():
    # 30 GHz needs far less than any positive capacitance leaves with 4.9 nH and 10 fF
    with pytest.raises(WaveformError, match="shaper fit"):
        fit_shaper(Ring(30e9, 5e9), 4.9e-9, 10e-15, 820.0, 4e-12)


# power density of the on-off train

def test_density_of_a_sine():
    step = 5e-12
    time = np.arange(0, 10e-6, step)
    value = 0.1 * np.sin(2 * np.pi * 5.0005e9 * time)
    freq, dbm = density_dbm_per_mhz(time, value, 0.0, 10e-6 - step / 2, step)
    expected = 10 * np.log10(0.1 ** 2 / 2 / 50 / 1e-3)
    assert dbm[np.argmin(np.abs(freq - 5.0005e9))] == pytest.approx(expected, abs=0.05)
    assert np.max(dbm[np.abs(freq - 5.0005e9) > 5e6]) < expected - 60
    assert density_margin(freq, dbm, -41.3, 3.1e9, 10.6e9) == pytest.approx(-41.3 - expected,
                                                                            abs=0.05)


def test_density_refuses_a_short_record():
    time = np.arange(0, 2e-9, 5e-12)
    with pytest.raises(WaveformError, match="too short"):
        density_dbm_per_mhz(time, np.zeros_like(time), 0.0, 1.9e-9)


# model bench helpers

def test_prbs_is_maximal_length():
    bench = load_bench()
    bits = bench.prbs(2046)
    assert bits[:1023] == bits[1023:]
    assert sum(bits[:1023]) == 512
    # no shorter period: no rotation by a divisor of 1023 gives the sequence back
    for shift in (3, 11, 31, 33, 93, 341):
        assert bits[shift:shift + 1023] != bits[:1023]


def test_expand_inlines_project_includes(monkeypatch):
    bench = load_bench()
    monkeypatch.setattr(bench, "ROOT", ROOT)
    monkeypatch.setenv("PDK_ROOT", "/kits")
    text = bench.expand(".include $ROOT/circuits/inductor.sp\n.include $PDK_ROOT/x.spice\n")
    assert ".subckt inductor a b" in text
    assert ".include /kits/x.spice" in text


def test_expand_refuses_a_missing_include(monkeypatch):
    bench = load_bench()
    monkeypatch.setattr(bench, "ROOT", ROOT)
    monkeypatch.setenv("PDK_ROOT", "/kits")
    with pytest.raises(bench.BenchError, match="include not found"):
        bench.expand(".include $ROOT/circuits/nokit.sp\n")


# biphase train

def pwl_points(text, name):
    block = re.search(rf"^{name} \S+ 0 PWL\(\n(.*?)\n\+ \)", text, re.S | re.M)
    assert block, name
    rows = [line[1:].split() for line in block.group(1).splitlines()]
    return np.array([[float(a), float(b)] for a, b in rows])


def test_biphase_source_sets_data_before_each_falling_edge(tmp_path):
    bench = load_bench()
    bits = [1, 0, 0, 1, 1, 1, 0, 1, 0, 0]
    start = bench.write_biphase_source(tmp_path, bits, 1.2, lead=3)
    text = (tmp_path / "biphase_source.sp").read_text()
    trig = pwl_points(text, "Vtrig")
    data = pwl_points(text, "Vdata")
    assert np.all(np.diff(trig[:, 0]) >= 0) and np.all(np.diff(data[:, 0]) >= 0)

    sequence = bits[-3:] + bits
    edges = bench.TRAIN_START + np.arange(len(sequence)) * bench.PERIOD
    assert start == pytest.approx(edges[3])
    # a rising edge in every period
    before = np.interp(edges - 1e-12, trig[:, 0], trig[:, 1])
    after = np.interp(edges + bench.EDGE, trig[:, 0], trig[:, 1])
    assert np.all(before == 0) and np.all(after == pytest.approx(1.2))

    # data at the operating point is the first pulse's bit, and from a quarter
    # period before each falling edge to three quarters after it, the next pulse's
    assert data[0, 1] == pytest.approx(1.2 * sequence[0])
    falls = edges[:-1] + bench.PERIOD / 2 + bench.EDGE / 2
    for margin in (-bench.PERIOD / 4 + bench.EDGE, 0.0, 3 * bench.PERIOD / 4 - bench.EDGE):
        level = np.interp(falls + margin, data[:, 0], data[:, 1])
        assert list(level / 1.2) == pytest.approx(sequence[1:]), margin


def test_biphase_source_without_lead(tmp_path):
    bench = load_bench()
    start = bench.write_biphase_source(tmp_path, [1, 1, 0], 1.0, lead=0)
    assert start == pytest.approx(bench.TRAIN_START)
    data = pwl_points((tmp_path / "biphase_source.sp").read_text(), "Vdata")
    assert list(data[:, 1]) == [1.0, 1.0, 0.0]


def test_longest_run_end():
    bench = load_bench()
    assert bench.longest_run_end([0, 1, 1, 0, 1, 1, 1, 0], 1) == 6
    assert bench.longest_run_end([0, 0, 1, 0, 0], 0) == 1
    bits = bench.prbs(1023)
    end = bench.longest_run_end(bits, 1)
    assert bits[end - 9:end + 1] == [1] * 10
    end = bench.longest_run_end(bits, 0)
    assert bits[end - 8:end + 1] == [0] * 9
    with pytest.raises(bench.BenchError, match="no 0"):
        bench.longest_run_end([1, 1], 0)


def test_common_mode_added_twenty_db_down():
    bench = load_bench()
    total = bench.add_common(np.array([-50.0, -50.0]), np.array([-50.0, -30.0]))
    assert total == pytest.approx([-50 + 10 * np.log10(1.01), -50 + 10 * np.log10(2)])


def synthetic_biphase(bench, bits, wrong=()):
    """Side A's burst at out for a one, side B's at outb for a zero, settled from the start."""
    lead = bench.BIPHASE_LEAD
    sequence = bits[-lead:] + bits
    step = bench.BIPHASE_STEP
    samples = int(round(bench.PERIOD / step))
    fires_a = np.array(sequence, dtype=float)
    for index in wrong:
        fires_a[lead + index] = 1 - fires_a[lead + index]

    # one burst 1.5 ns into each period, and a quiet stretch ahead of the first
    shape = burst(np.arange(samples) * step, 1.5e-9, 0.06)
    quiet = np.zeros(int(round(bench.TRAIN_START / step)))
    out = np.concatenate((quiet, np.outer(fires_a, shape).ravel(), [0.0]))
    outb = np.concatenate((quiet, np.outer(1 - fires_a, shape).ravel(), [0.0]))
    time = np.arange(len(out)) * step
    return time, out, outb, bench.TRAIN_START + lead * bench.PERIOD


def test_biphase_record_matches_the_formula(tmp_path):
    bench = load_bench()
    bits = bench.prbs(1023)
    time, out, outb, start = synthetic_biphase(bench, bits)
    figures = bench.biphase_record(tmp_path, time, out, outb, bits, start)
    assert figures["train_bpsk_periods"] == 1023
    assert figures["train_bpsk_polarity_errors"] == 0
    single = burst(np.arange(-1e-9, 1e-9, bench.BIPHASE_STEP), 0.0, 0.06)
    assert figures["train_bpsk_pp_one_mv"] == pytest.approx(np.ptp(single) * 1e3, rel=1e-3)
    assert figures["train_bpsk_pp_zero_mv"] == pytest.approx(figures["train_bpsk_pp_one_mv"])
    assert abs(figures["bpsk_formula_difference_db"]) < 0.2
    assert figures["train_bpsk_gps_margin_db"] == pytest.approx(
        figures["formula_bpsk_gps_margin_db"], abs=0.3)
    for name in ("density.txt", "formula.txt"):
        table = np.loadtxt(tmp_path / name, skiprows=1)
        assert table[-1, 0] <= 12.0 and len(table) > 10000


def test_biphase_record_counts_a_wrong_side(tmp_path):
    bench = load_bench()
    bits = bench.prbs(1023)
    time, out, outb, start = synthetic_biphase(bench, bits, wrong=(5, 700))
    figures = bench.biphase_record(tmp_path, time, out, outb, bits, start)
    assert figures["train_bpsk_polarity_errors"] == 2


def test_biphase_figures_refuse_a_missing_record(tmp_path):
    bench = load_bench()
    with pytest.raises(WaveformError, match="not found"):
        bench.biphase_figures(tmp_path, bench.prbs(1023), 0.0)


def test_shaper_out_rings_at_the_pole():
    from measure.model_fit import model_spike, shaper_out

    step = 0.25e-12
    time = np.arange(16000) * step
    out = shaper_out(time, 1.9e-3 * model_spike(time, 80e-12), 4.9e-9, 18.5, 132e-15, 10e-15, 3600.0, 4e-12)
    pole = ring_pole(shaper_poles(4.9e-9, 18.5, 132e-15, 10e-15, 3600.0, 4e-12))
    ring = ring_figures(time, out, 0.4e-9, 3.5e-9)
    assert ring.freq == pytest.approx(pole.imag / (2 * np.pi), rel=0.03)
    assert ring.decay == pytest.approx(-pole.real, rel=0.1)
    assert 0.10 < np.ptp(out) < 0.15


def test_fit_node_recovers_the_node_capacitance():
    from measure.model_fit import fit_node, model_spike, shaper_out

    pole = ring_pole(shaper_poles(4.9e-9, 20.0, 110e-15, 30e-15, 3600.0, 4e-12))
    ring = Ring(pole.imag / (2 * np.pi), -pole.real)
    step = 0.25e-12
    time = np.arange(16000) * step
    target = np.ptp(shaper_out(time, 2e-3 * model_spike(time, 90e-12), 4.9e-9, 20.0, 110e-15, 30e-15,
                               3600.0, 4e-12))
    found = fit_node(ring, 90e-12, 2e-3, target, 4.9e-9, 3600.0, 4e-12)
    assert found.c_node == pytest.approx(30e-15, rel=1e-3)
    assert found.shaper.c_series == pytest.approx(110e-15, rel=1e-3)
    assert found.shaper.r_coil == pytest.approx(20.0, rel=1e-3)


def test_fit_node_refuses_an_output_no_node_gives():
    from measure.model_fit import fit_node

    pole = ring_pole(shaper_poles(4.9e-9, 20.0, 110e-15, 30e-15, 3600.0, 4e-12))
    ring = Ring(pole.imag / (2 * np.pi), -pole.real)
    with pytest.raises(WaveformError, match="node fit"):
        fit_node(ring, 90e-12, 2e-3, 10.0, 4.9e-9, 3600.0, 4e-12)
