#!/usr/bin/env python3
"""Model bench: fit the Verilog-A model from block runs, compare it with the macro."""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path.cwd()
sys.path.insert(0, str(ROOT))

from measure.benches import model_pulse_bench, spike_bench, train_bench  # noqa: E402
from measure.biphase import R_CM, R_DIFF, random_data_bands, settled_pulse  # noqa: E402
from measure.model_fit import fit_node, ring_figures  # noqa: E402
from measure.pulse import bursts, peak_to_peak, rising_edges  # noqa: E402
from measure.spectrum import GPS_MASK, UWB_MASK, density_dbm_per_mhz, density_margin  # noqa: E402
from measure.waves import WaveformError, read_wrdata  # noqa: E402

MODEL_VA = ROOT / "model" / "pomspike.va"
MODEL_OSDI = ROOT / "build" / "model" / "pomspike.osdi"
KIT_OSDI = ["psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"]
INCLUDE = re.compile(r"^\s*\.include\s+(\S+)", re.I)
NGSPICE_MINUTES = 30

# shaper elements held by the fit: the coil, and the tap's feed and
# decoupling as drawn
L_COIL = 4.9e-9
R_TAP = 3600.0
C_TAP = 4e-12

# whole periods that the macro's pulse bench runs past its first pulse
PULSE_SETTLED = 2

# The model is compared with the macro's unmodulated train at data 1, which
# ends at the pulse bench's first edge that expects polarity 0 (82 ns), so
# the macro's run stops 2 ns after it instead of running the biphase pattern.
MACRO_STOP = "84n"
TRAN = re.compile(r"^(tran\s+\S+\s+)(\S+)", re.I | re.M)

# on-off train
PERIOD = 20e-9
EDGE = 250e-12
TRAIN_START = 2e-9

# Biphase train: data moves a quarter period after each rising edge, so it is
# set a quarter period ahead of the falling edge that registers it. The
# record starts after the sequence's last few bits, so its first pulses
# follow the same history as its wrap-around would give.
DATA_DELAY = PERIOD / 4
BIPHASE_LEAD = 8
BIPHASE_STEP = 5e-12
COMMON_REJECTION_DB = 20.0
BURST_VOLTS = 0.02


class BenchError(Exception):
    pass


def spiceinit(folder, model=False):
    kit = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck"]
    lines += [f"osdi {kit / name}" for name in KIT_OSDI]
    if model:
        lines.append(f"osdi {MODEL_OSDI}")
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")


def expand(text):
    """Inline the project's own includes and fill in $ROOT and $PDK_ROOT."""
    lines = []
    for line in text.splitlines():
        line = line.replace("$PDK_ROOT", os.environ["PDK_ROOT"])
        match = INCLUDE.match(line)
        if match and match.group(1).startswith("$ROOT/"):
            path = ROOT / match.group(1)[len("$ROOT/"):]
            if not path.is_file():
                raise BenchError(f"{path}: include not found")
            lines.append(f"* {path.relative_to(ROOT)}")
            lines.append(expand(path.read_text()))
            continue
        lines.append(line.replace("$ROOT", str(ROOT)))
    return "\n".join(lines)


class Run:
    """One ngspice run of a deck with the corner's header, in its own folder."""

    def __init__(self, deck, folder, header, netlist=None, params=None, model=False, stop=None):
        self.deck = deck
        self.folder = folder
        folder.mkdir(parents=True, exist_ok=True)
        title, _, body = (ROOT / deck).read_text().partition("\n")
        if stop:
            body, count = TRAN.subn(lambda match: match.group(1) + stop, body)
            if count != 1:
                raise BenchError(f"{deck}: {count} tran lines, so its length can't be set to {stop}")
        parts = [title, header.rstrip()]
        if params:
            parts.append(".param " + " ".join(f"{name}={value:.6g}"
                                              for name, value in params.items()))
        if netlist:
            parts.append(f".include {netlist}")
        parts.append(expand(body))
        (folder / "run.sp").write_text("\n".join(parts) + "\n")
        spiceinit(folder, model)
        self.log = open(folder / "run.log", "w")
        self.process = subprocess.Popen(["ngspice", "-b", "run.sp"], cwd=folder,
                                        stdout=self.log, stderr=subprocess.STDOUT)

    def wait(self):
        try:
            code = self.process.wait(timeout=NGSPICE_MINUTES * 60)
        except subprocess.TimeoutExpired:
            self.process.kill()
            raise BenchError(f"{self.deck}: ngspice ran past {NGSPICE_MINUTES} minutes") from None
        finally:
            self.log.close()
        text = (self.folder / "run.log").read_text(errors="replace")
        errors = [line for line in text.splitlines() if re.match(r"\s*error", line, re.I)]
        if code != 0 or errors:
            raise BenchError(f"{self.deck}: ngspice failed in {self.folder} "
                             f"(exit {code}{'; ' + errors[0] if errors else ''})")
        return self.folder


def fit(work, header, netlist):
    """Spike from the Schmitt-driven spike bench, ring from the output stage."""
    spike_run = Run("benches/spike.sp", work / "spike", header, netlist)
    ring_run = Run("benches/output_stage.sp", work / "ring", header, netlist)
    spike = spike_bench(spike_run.wait())

    wave = read_wrdata(ring_run.wait() / "ring.txt", 1)
    time, out = wave.time, wave.column(0)

    # The drive bends the first half cycle, so the ring is read from the
    # second crossing after the first dip, as the output-stage bench does.
    window = (time > 2e-9) & (time < 3e-9)
    dips = rising_edges(time, -out, level=0.5 * np.max(-out[window]))
    if len(dips) == 0:
        raise WaveformError("ring: out never dips after the spike")
    after = time > dips[0]
    sign = out[after] > 0
    crossings = time[after][1:][sign[1:] != sign[:-1]]
    if len(crossings) < 2:
        raise WaveformError("ring: out does not cross zero after its dip")
    ring = ring_figures(time, out, crossings[1] - 1e-12, 10e-9)

    # The node capacitance is the third element of the shaper. Q_out's four
    # units near saturation and the drawn wiring make it more than the
    # devices' own, so it is fitted so that the model's spike gives the spike
    # bench's own output; the ring then sets the series capacitor and the loss.
    folder = spike_run.folder
    bench_out = read_wrdata(folder / "out.txt", 1)
    marks = read_wrdata(folder / "spike.txt", 2)
    start = rising_edges(marks.time, marks.column(1))[0] - 0.2e-9
    target = peak_to_peak(bench_out.time, bench_out.column(0), start, start + 3e-9)
    node = fit_node(ring, spike["spike_fwhm_ps"] * 1e-12, spike["spike_peak_ma"] * 1e-3, target,
                    L_COIL, R_TAP, C_TAP)
    shaper = node.shaper

    params = {
        "tau_spike": spike["spike_fwhm_ps"] * 1e-12,
        "i_peak": spike["spike_peak_ma"] * 1e-3,
        "i_hold": spike["spike_hold_ma"] * 1e-3,
        "l_coil": L_COIL,
        "c_node": node.c_node,
        "r_tap": R_TAP,
        "c_tap": C_TAP,
        "c_series": shaper.c_series,
        "r_coil": shaper.r_coil,
    }
    figures = {
        "spike_fwhm_ps": params["tau_spike"] * 1e12,
        "spike_peak_ma": params["i_peak"] * 1e3,
        "spike_hold_ma": params["i_hold"] * 1e3,
        "ring_ghz": ring.freq / 1e9,
        "ring_q": ring.q,
        "c_series_ff": params["c_series"] * 1e15,
        "r_coil_ohm": params["r_coil"],
        "c_node_ff": params["c_node"] * 1e15,
        "spike_bench_out_mv": target * 1e3,
    }
    return params, figures


def prbs(count, seed=0x3FF):
    """Bits of the 10-bit maximal-length sequence x^10 + x^7 + 1."""
    state = seed
    bits = []
    for _ in range(count):
        bit = ((state >> 9) ^ (state >> 6)) & 1
        state = ((state << 1) | bit) & 0x3FF
        bits.append(bit)
    return bits


def write_train_source(folder, bits, vdd):
    """Trigger with a rising edge in each period whose bit is one."""
    points = [(0.0, 0.0)]
    for index, bit in enumerate(bits):
        if bit:
            start = TRAIN_START + index * PERIOD
            points += [(start, 0.0), (start + EDGE, vdd),
                       (start + PERIOD / 2, vdd), (start + PERIOD / 2 + EDGE, 0.0)]
    lines = ["Vtrig trig_source 0 PWL("]
    lines += [f"+ {time:.6e} {value:.6g}" for time, value in points]
    lines.append("+ )")
    (folder / "train_source.sp").write_text("\n".join(lines) + "\n")


def write_biphase_source(folder, bits, vdd, lead=BIPHASE_LEAD):
    """Trigger in every period and data at the bit of each pulse; returns the record's start."""
    sequence = bits[len(bits) - lead:] + bits
    trig = [(0.0, 0.0)]
    data = [(0.0, vdd * sequence[0])]
    for index, bit in enumerate(sequence):
        start = TRAIN_START + index * PERIOD
        trig += [(start, 0.0), (start + EDGE, vdd),
                 (start + PERIOD / 2, vdd), (start + PERIOD / 2 + EDGE, 0.0)]
        following = sequence[index + 1] if index + 1 < len(sequence) else bit
        if following != bit:
            change = start + DATA_DELAY
            data += [(change, vdd * bit), (change + EDGE, vdd * following)]

    lines = []
    for name, node, points in (("Vtrig", "trig_source", trig), ("Vdata", "data", data)):
        lines.append(f"{name} {node} 0 PWL(")
        lines += [f"+ {time:.6e} {value:.6g}" for time, value in points]
        lines.append("+ )")
    (folder / "biphase_source.sp").write_text("\n".join(lines) + "\n")
    return TRAIN_START + lead * PERIOD


def burst_counts(time, value, start, count):
    """Bursts starting in each of count periods from start."""
    found = bursts(time, value, BURST_VOLTS, start, start + count * PERIOD, baseline=0.0)
    counts = [0] * count
    for burst in found:
        counts[min(int((burst.start - start) // PERIOD), count - 1)] += 1
    return counts


def longest_run_end(bits, value):
    """Index of the last bit of the first longest run of value."""
    best, best_end, run = 0, None, 0
    for index, bit in enumerate(bits):
        run = run + 1 if bit == value else 0
        if run > best:
            best, best_end = run, index
    if best_end is None:
        raise BenchError(f"the bits hold no {value}")
    return best_end


def add_common(differential_dbm, common_dbm):
    """Differential band power with the common mode's added, rejected by the load."""
    watts = 10 ** (differential_dbm / 10) + 10 ** ((common_dbm - COMMON_REJECTION_DB) / 10)
    return 10 * np.log10(watts)


def write_density(path, freq, dbm):
    with open(path, "w") as table:
        table.write("freq_ghz dbm_per_mhz\n")
        for f, d in zip(freq, dbm):
            if f <= 12e9:
                table.write(f"{f / 1e9:.4f} {d:.3f}\n")


def biphase_figures(folder, bits, start):
    wave = read_wrdata(folder / "out.txt", 2)
    return biphase_record(folder, wave.time, wave.column(0), wave.column(1), bits, start)


def biphase_record(folder, time, out, outb, bits, start):
    """Polarity, random-data spectrum and its formula from settled pulses of the record."""
    stop = start + len(bits) * PERIOD
    differential = out - outb
    common = (out + outb) / 2

    # a one fires side A alone, a zero side B alone
    counts_a = burst_counts(time, out, start, len(bits))
    counts_b = burst_counts(time, outb, start, len(bits))
    errors = sum((a, b) != (bit, 1 - bit) for a, b, bit in zip(counts_a, counts_b, bits))

    freq, differential_dbm = density_dbm_per_mhz(time, differential, start, stop,
                                                 BIPHASE_STEP, load=R_DIFF)
    _, common_dbm = density_dbm_per_mhz(time, common, start, stop, BIPHASE_STEP, load=R_CM)
    record = add_common(differential_dbm, common_dbm)
    write_density(folder / "density.txt", freq, record)

    one = start + longest_run_end(bits, 1) * PERIOD
    zero = start + longest_run_end(bits, 0) * PERIOD
    p1, p0, c1, c0 = (settled_pulse(time, value, begin, PERIOD, BIPHASE_STEP)
                      for value, begin in ((differential, one), (differential, zero),
                                           (common, one), (common, zero)))
    centres, formula = random_data_bands(p1, p0, PERIOD, BIPHASE_STEP, c1=c1, c0=c0,
                                         bandwidth=1e6, r_diff=R_DIFF, r_cm=R_CM,
                                         cm_rejection_db=COMMON_REJECTION_DB)
    centres, formula = np.asarray(centres), np.asarray(formula)
    write_density(folder / "formula.txt", centres, formula)

    margin = density_margin(freq, record, *UWB_MASK)
    formula_margin = density_margin(centres, formula, *UWB_MASK)
    return {
        "train_bpsk_periods": len(bits),
        "train_bpsk_polarity_errors": errors,
        "train_bpsk_pp_one_mv": np.ptp(p1) * 1e3,
        "train_bpsk_pp_zero_mv": np.ptp(p0) * 1e3,
        "train_bpsk_margin_db": margin,
        "train_bpsk_gps_margin_db": density_margin(freq, record, *GPS_MASK),
        "formula_bpsk_margin_db": formula_margin,
        "formula_bpsk_gps_margin_db": density_margin(centres, formula, *GPS_MASK),
        "bpsk_formula_difference_db": margin - formula_margin,
    }


def train_figures(folder, bits):
    wave = read_wrdata(folder / "out.txt", 1)
    time, out = wave.time, wave.column(0)
    stop = TRAIN_START + len(bits) * PERIOD

    # each one-bit period holds exactly one burst, each zero-bit period none
    counts = burst_counts(time, out, TRAIN_START, len(bits))
    errors = sum(count != bit for count, bit in zip(counts, bits))

    freq, density = density_dbm_per_mhz(time, out, TRAIN_START, stop)
    write_density(folder / "density.txt", freq, density)
    return {
        "train_periods": len(bits),
        "train_bit_errors": errors,
        "train_mask_margin_db": density_margin(freq, density, *UWB_MASK),
        "train_gps_margin_db": density_margin(freq, density, *GPS_MASK),
    }


def main(argv=None):
    parser = argparse.ArgumentParser(prog="scripts/model_bench.py")
    parser.add_argument("--model-only", action="store_true",
                        help="fit and simulate the model, leave out the macro's pulse bench")
    parser.add_argument("--train", type=int, metavar="PERIODS",
                        help="also run the model over a pseudo-random on-off train")
    parser.add_argument("--biphase", type=int, metavar="PERIODS",
                        help="also run the model over a pseudo-random biphase train")
    args = parser.parse_args(argv)

    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "PDK_ROOT"):
        if not os.environ.get(name):
            raise BenchError(f"${name} is not set")
    if not MODEL_OSDI.is_file():
        raise BenchError(f"{MODEL_OSDI.relative_to(ROOT)} is missing (make model)")
    if MODEL_OSDI.stat().st_mtime < MODEL_VA.stat().st_mtime:
        raise BenchError(f"{MODEL_OSDI.relative_to(ROOT)} is older than the model (make model)")

    work = Path(os.environ["SIGNOFF_DIR"])
    header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
    netlist = os.environ["SIGNOFF_NETLIST"]

    # The macro's pulse bench is the long run, so it starts first.
    macro_run = None
    if not args.model_only:
        macro_run = Run("benches/pulse.sp", work / "macro", header, netlist, stop=MACRO_STOP)
    try:
        figures = model_figures(args, work, header, netlist, macro_run)
    finally:
        if macro_run and macro_run.process.poll() is None:
            macro_run.process.kill()
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


def model_figures(args, work, header, netlist, macro_run):
    params, figures = fit(work, header, netlist)
    model = model_pulse_bench(Run("benches/model_pulse.sp", work / "model", header,
                                  params=params, model=True).wait())
    figures.update({
        "model_amp_pp_mv": model["amp_pp_mv"],
        "model_f10_low_ghz": model["f10_low_ghz"],
        "model_f10_high_ghz": model["f10_high_ghz"],
        "model_mask_margin_db": model["mask_margin_db"],
        "model_gps_margin_db": model["gps_margin_db"],
    })

    if args.train:
        bits = prbs(args.train)
        folder = work / "train"
        folder.mkdir(parents=True, exist_ok=True)
        write_train_source(folder, bits, float(os.environ["SIGNOFF_VDD"]))
        stop = TRAIN_START + len(bits) * PERIOD
        Run("benches/model_train.sp", folder, header,
            params=dict(params, train_stop=stop), model=True).wait()
        figures.update(train_figures(folder, bits))

    if args.biphase:
        bits = prbs(args.biphase)
        folder = work / "biphase"
        folder.mkdir(parents=True, exist_ok=True)
        start = write_biphase_source(folder, bits, float(os.environ["SIGNOFF_VDD"]))
        stop = start + len(bits) * PERIOD
        Run("benches/model_biphase.sp", folder, header,
            params=dict(params, train_stop=stop), model=True).wait()
        figures.update(biphase_figures(folder, bits, start))

    if macro_run:
        macro = train_bench(macro_run.wait(), settled=PULSE_SETTLED)
        for name in ("amp_pp_mv", "f10_low_ghz", "f10_high_ghz", "gps_margin_db"):
            figures[f"macro_{name}"] = macro[name]
        figures["amp_error_pct"] = abs(model["amp_pp_mv"] / macro["amp_pp_mv"] - 1) * 100
    return figures


if __name__ == "__main__":
    try:
        main()
    except (BenchError, WaveformError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
