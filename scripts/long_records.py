#!/usr/bin/env python3
"""Datasheet curves of the model's long records: sweeps against supply and temperature, the on-off and biphase trains.

Usage: python3 scripts/long_records.py RECORDS_FOLDER DOC_FOLDER
RECORDS_FOLDER holds the signoff sim runs of make long-records (train,
biphase, supply, temperature) and commit.txt, the commit they were made at.
Writes DOC_FOLDER/records_sweeps.png, DOC_FOLDER/records_train.png and
DOC_FOLDER/biphase_spectrum.png, and RECORDS_FOLDER/long_records.md, the
table that scripts/datasheet.py puts in the datasheet. Needs matplotlib.
"""

import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
sys.path.insert(0, str(Path(__file__).resolve().parent))
from measure.spectrum import GPS_MASK, UWB_MASK  # noqa: E402

FIGURE = re.compile(r"^(\w+)\s*=\s*(\S+)$")
SWEEP_FIGURES = ["model_amp_pp_mv", "model_f10_low_ghz", "model_f10_high_ghz",
                 "model_gps_margin_db", "spike_fwhm_ps", "spike_peak_ma", "ring_ghz", "ring_q"]
TRAIN_FIGURES = ["train_periods", "train_bit_errors", "train_mask_margin_db",
                 "train_gps_margin_db", "model_amp_pp_mv"]
BIPHASE_FIGURES = ["train_bpsk_periods", "train_bpsk_polarity_errors", "train_bpsk_pp_one_mv",
                   "train_bpsk_pp_zero_mv", "train_bpsk_margin_db", "train_bpsk_gps_margin_db",
                   "formula_bpsk_margin_db", "formula_bpsk_gps_margin_db",
                   "bpsk_formula_difference_db"]


class RecordError(Exception):
    pass


def read_density(path):
    """Frequency in GHz and dBm in each 1 MHz band, as the model bench writes them."""
    if not path.is_file():
        raise RecordError(f"{path}: missing")
    try:
        data = np.loadtxt(path, skiprows=1, ndmin=2)
    except ValueError as error:
        raise RecordError(f"{path}: unreadable ({error})") from None
    if data.shape[0] < 2 or data.shape[1] != 2 or not np.all(np.isfinite(data)):
        raise RecordError(f"{path}: expected rows of two finite numbers")
    return data[:, 0], data[:, 1]


def read_figures(log, names):
    if not log.is_file():
        raise RecordError(f"{log}: missing, the run did not finish")
    found = {}
    for line in log.read_text(errors="replace").splitlines():
        match = FIGURE.match(line.strip())
        if match:
            try:
                value = float(match.group(2))
            except ValueError:
                value = float("nan")
            if not np.isfinite(value):
                raise RecordError(f"{log}: {match.group(1)} is '{match.group(2)}', not a number")
            found[match.group(1)] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise RecordError(f"{log}: no {', '.join(missing)}")
    return found


def sweep(folder, key):
    """Figures of each point of a sweep run, sorted by the swept value."""
    runs = sorted((folder / "spec" / "model_sweep").glob(f"tt_{key}_*"))
    if not runs:
        raise RecordError(f"{folder}: no {key} points")
    points = []
    for run in runs:
        value = float(run.name.split(f"_{key}_")[1])
        points.append((value, read_figures(run / "command.log", SWEEP_FIGURES)))
    return sorted(points, key=lambda point: point[0])


def plot_sweeps(supply, temperature, output):
    figure, axes = plt.subplots(1, 2, figsize=(9, 3.2))
    for axis, points, label in ((axes[0], supply, "supply (V)"),
                                (axes[1], temperature, "temperature (C)")):
        x = [value for value, _ in points]
        amplitude = [figures["model_amp_pp_mv"] for _, figures in points]
        axis.plot(x, amplitude, "o-", color="C0")
        axis.set_xlabel(label)
        axis.set_ylabel("amplitude (mV pp)", color="C0")
        axis.set_ylim(0, 200)
        axis.grid(True)
        edges = axis.twinx()
        edges.plot(x, [figures["model_f10_low_ghz"] for _, figures in points], "s--", color="C1")
        edges.plot(x, [figures["model_f10_high_ghz"] for _, figures in points], "s--", color="C1")
        edges.axhline(3.1, color="C3", linewidth=0.8)
        edges.axhline(10.6, color="C3", linewidth=0.8)
        edges.set_ylim(0, 12)
        edges.set_ylabel("10-dB edges (GHz)", color="C1")
    axes[0].set_title("tt, 27 C", fontsize=9)
    axes[1].set_title("tt, 1.275 V", fontsize=9)
    figure.suptitle("Model, fitted at each point from the extracted block benches", fontsize=10)
    figure.tight_layout()
    figure.savefig(output, dpi=90)
    plt.close(figure)


def draw_masks(axis):
    for limit, low, high in (UWB_MASK, GPS_MASK):
        axis.plot([low / 1e9, high / 1e9], [limit, limit], color="C3", linewidth=1.5)


def plot_train(density_file, output):
    freq, density = read_density(density_file)
    figure, axis = plt.subplots(figsize=(9, 3.2))
    axis.plot(freq, density, linewidth=0.5, label="on-off train, power in each 1 MHz")
    draw_masks(axis)
    axis.set_xlim(0, 12)
    axis.set_ylim(-110, -30)
    axis.set_xlabel("frequency (GHz)")
    axis.set_ylabel("dBm/MHz")
    axis.set_title("Model, tt: 1023-period pseudo-random on-off train at 50 MHz, "
                   "against -41.3 and -75.3 dBm/MHz", fontsize=9)
    axis.grid(True)
    axis.legend(loc="lower right", fontsize=8)
    figure.tight_layout()
    figure.savefig(output, dpi=90)
    plt.close(figure)


def plot_biphase(record_file, formula_file, periods, made_by, output):
    record = read_density(record_file)
    formula = read_density(formula_file)
    figure, axes = plt.subplots(1, 2, figsize=(10, 3.4), sharey=True)
    for axis, (freq, dbm), label in (
            (axes[0], record, f"model, {periods:.0f}-period pseudo-random record"),
            (axes[1], formula, "random-data formula from two settled pulses")):
        axis.plot(freq, dbm, linewidth=0.5)
        draw_masks(axis)
        axis.set_xlim(0, 12)
        axis.set_ylim(-110, -30)
        axis.set_xlabel("frequency (GHz)")
        axis.set_title(label, fontsize=9)
        axis.grid(True)
    axes[0].set_ylabel("dBm/MHz")
    figure.suptitle(f"Biphase train at tt: out - outb into 100 ohm with the common mode 20 dB down, "
                    f"against -41.3 and -75.3 dBm/MHz (commit {made_by})", fontsize=9)
    figure.tight_layout()
    figure.savefig(output, dpi=80)
    plt.close(figure)


def table(supply, temperature, train, biphase, made_by):
    lines = [f"Model records of make long-records at commit {made_by}, tabled by scripts/long_records.py.",
             "",
             "| Point | Amplitude (mV pp) | Lower edge (GHz) | Upper edge (GHz) | GPS-band margin (dB) | "
             "Spike FWHM (ps) | Spike peak (mA) | Ring (GHz) | Ring Q |",
             "|---|---|---|---|---|---|---|---|---|"]
    for name, points, unit in (("vdd", supply, "V"), ("temp", temperature, "C")):
        for value, figures in points:
            lines.append(f"| {name} {value:g} {unit} | {figures['model_amp_pp_mv']:.1f} | "
                         f"{figures['model_f10_low_ghz']:.2f} | {figures['model_f10_high_ghz']:.2f} | "
                         f"{figures['model_gps_margin_db']:.1f} | {figures['spike_fwhm_ps']:.1f} | {figures['spike_peak_ma']:.2f} | "
                         f"{figures['ring_ghz']:.2f} | {figures['ring_q']:.2f} |")
    lines += ["",
              "| On-off train at tt | Value |",
              "|---|---|",
              f"| Periods | {train['train_periods']:.0f} |",
              f"| Periods whose pulse count differs from the bit | {train['train_bit_errors']:.0f} |",
              f"| Margin to -41.3 dBm/MHz, 3.1 to 10.6 GHz | {train['train_mask_margin_db']:.1f} dB |",
              f"| Margin to -75.3 dBm/MHz, 0.96 to 1.61 GHz | {train['train_gps_margin_db']:.1f} dB |",
              "",
              "| Biphase train at tt | Record | Formula |",
              "|---|---|---|",
              f"| Periods | {biphase['train_bpsk_periods']:.0f} | |",
              f"| Periods without exactly one pulse, on the side of their bit | "
              f"{biphase['train_bpsk_polarity_errors']:.0f} | |",
              f"| Peak-to-peak of out - outb, data 1 and data 0 | {biphase['train_bpsk_pp_one_mv']:.1f} and "
              f"{biphase['train_bpsk_pp_zero_mv']:.1f} mV | |",
              f"| Margin to -41.3 dBm/MHz, 3.1 to 10.6 GHz | {biphase['train_bpsk_margin_db']:.1f} dB | "
              f"{biphase['formula_bpsk_margin_db']:.1f} dB |",
              f"| Margin to -75.3 dBm/MHz, 0.96 to 1.61 GHz | {biphase['train_bpsk_gps_margin_db']:.1f} dB | "
              f"{biphase['formula_bpsk_gps_margin_db']:.1f} dB |",
              f"| Record less formula, 3.1 to 10.6 GHz | {biphase['bpsk_formula_difference_db']:.2f} dB | |",
              ""]
    return "\n".join(lines)


def main(records, doc):
    records, doc = Path(records), Path(doc)
    supply = sweep(records / "supply", "vdd")
    temperature = sweep(records / "temperature", "temp")
    train_run = records / "train" / "spec" / "model_train" / "tt"
    train = read_figures(train_run / "command.log", TRAIN_FIGURES)
    density = train_run / "train" / "density.txt"
    biphase_run = records / "biphase" / "spec" / "model_biphase" / "tt"
    biphase = read_figures(biphase_run / "command.log", BIPHASE_FIGURES)

    stamp = records / "commit.txt"
    if not stamp.is_file():
        raise RecordError(f"{stamp}: missing, so the commit the runs were made at is unknown")
    made_by = stamp.read_text().strip()

    plot_sweeps(supply, temperature, doc / "records_sweeps.png")
    plot_train(density, doc / "records_train.png")
    plot_biphase(biphase_run / "biphase" / "density.txt", biphase_run / "biphase" / "formula.txt",
                 biphase["train_bpsk_periods"], made_by, doc / "biphase_spectrum.png")
    (records / "long_records.md").write_text(table(supply, temperature, train, biphase, made_by))


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit(__doc__)
    try:
        main(*sys.argv[1:])
    except RecordError as error:
        sys.exit(f"long_records: {error}")
