"""Tables and plots of the model's long records, from made-up runs."""

import importlib.util
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]

SWEEP = {"model_amp_pp_mv": 120.0, "model_f10_low_ghz": 3.9, "model_f10_high_ghz": 8.6,
         "model_gps_margin_db": 5.0, "spike_fwhm_ps": 80.0, "spike_peak_ma": 1.8,
         "ring_ghz": 6.0, "ring_q": 3.1}
TRAIN = {"train_periods": 1023, "train_bit_errors": 0, "train_mask_margin_db": 14.9,
         "train_gps_margin_db": 10.7, "model_amp_pp_mv": 120.0}
BIPHASE = {"train_bpsk_periods": 1023, "train_bpsk_polarity_errors": 0,
           "train_bpsk_pp_one_mv": 128.3, "train_bpsk_pp_zero_mv": 128.2,
           "train_bpsk_margin_db": 27.28, "train_bpsk_gps_margin_db": 20.02,
           "formula_bpsk_margin_db": 27.22, "formula_bpsk_gps_margin_db": 19.97,
           "bpsk_formula_difference_db": 0.066}


def load_records():
    spec = importlib.util.spec_from_file_location("long_records", ROOT / "scripts" / "long_records.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def write_log(folder, figures):
    folder.mkdir(parents=True, exist_ok=True)
    text = "".join(f"{name} = {value:.6g}\n" for name, value in figures.items())
    (folder / "command.log").write_text(text)


def write_density(path, level):
    path.parent.mkdir(parents=True, exist_ok=True)
    freq = np.arange(0.0005, 12, 0.001)
    rows = "".join(f"{f:.4f} {level - 20 * abs(f - 6) / 6:.3f}\n" for f in freq)
    path.write_text("freq_ghz dbm_per_mhz\n" + rows)


@pytest.fixture
def records(tmp_path):
    folder = tmp_path / "records"
    for key, values in (("vdd", (1.2, 1.35)), ("temp", (0, 70))):
        run = folder / ("supply" if key == "vdd" else "temperature") / "spec" / "model_sweep"
        for value in values:
            write_log(run / f"tt_{key}_{value}", SWEEP)
    train = folder / "train" / "spec" / "model_train" / "tt"
    write_log(train, TRAIN)
    write_density(train / "train" / "density.txt", -56.0)
    biphase = folder / "biphase" / "spec" / "model_biphase" / "tt"
    write_log(biphase, BIPHASE)
    write_density(biphase / "biphase" / "density.txt", -69.0)
    write_density(biphase / "biphase" / "formula.txt", -69.1)
    (folder / "commit.txt").write_text("abc1234\n")
    (tmp_path / "doc").mkdir()
    return folder


def test_tables_and_plots(records):
    module = load_records()
    doc = records.parent / "doc"
    module.main(records, doc)
    for name in ("records_sweeps.png", "records_train.png", "biphase_spectrum.png"):
        assert (doc / name).stat().st_size > 1000, name
    assert (doc / "biphase_spectrum.png").stat().st_size < 100_000

    table = (records / "long_records.md").read_text()
    assert "at commit abc1234" in table
    assert "| Biphase train at tt | Record | Formula |" in table
    assert "| Margin to -41.3 dBm/MHz, 3.1 to 10.6 GHz | 27.3 dB | 27.2 dB |" in table
    assert "| Margin to -75.3 dBm/MHz, 0.96 to 1.61 GHz | 20.0 dB | 20.0 dB |" in table
    assert "| Peak-to-peak of out - outb, data 1 and data 0 | 128.3 and 128.2 mV | |" in table
    assert "| Record less formula, 3.1 to 10.6 GHz | 0.07 dB | |" in table
    assert "| Periods without exactly one pulse, on the side of their bit | 0 | |" in table


@pytest.mark.parametrize("missing", ["biphase/spec/model_biphase/tt/command.log",
                                     "biphase/spec/model_biphase/tt/biphase/density.txt",
                                     "biphase/spec/model_biphase/tt/biphase/formula.txt",
                                     "train/spec/model_train/tt/train/density.txt",
                                     "commit.txt"])
def test_a_missing_file_fails(records, missing):
    module = load_records()
    (records / missing).unlink()
    with pytest.raises(module.RecordError, match="missing"):
        module.main(records, records.parent / "doc")
    assert not (records / "long_records.md").exists()


def test_a_missing_biphase_figure_fails(records):
    module = load_records()
    log = records / "biphase" / "spec" / "model_biphase" / "tt" / "command.log"
    figures = dict(BIPHASE)
    del figures["formula_bpsk_margin_db"]
    write_log(log.parent, figures)
    with pytest.raises(module.RecordError, match="no formula_bpsk_margin_db"):
        module.main(records, records.parent / "doc")


def test_figures_are_read_from_their_lines(tmp_path):
    module = load_records()
    log = tmp_path / "command.log"
    log.write_text("fitting\ntrain_periods = 1023\n  train_bit_errors=0  \nnote: x = y z\n")
    found = module.read_figures(log, ["train_periods", "train_bit_errors"])
    assert found == {"train_periods": 1023.0, "train_bit_errors": 0.0}


@pytest.mark.parametrize("text", ["train_periods = nan\n", "train_periods = inf\n",
                                  "train_periods = many\n"])
def test_a_figure_that_is_no_number_fails(tmp_path, text):
    module = load_records()
    log = tmp_path / "command.log"
    log.write_text(text)
    with pytest.raises(module.RecordError, match="not a number"):
        module.read_figures(log, ["train_periods"])


@pytest.mark.parametrize("text", ["freq_ghz dbm_per_mhz\n1.0 -50\n2.0\n",
                                  "freq_ghz dbm_per_mhz\n1.0 -50\n2.0 nan\n",
                                  "freq_ghz dbm_per_mhz\n1.0 -50 3\n2.0 -50 3\n",
                                  "freq_ghz dbm_per_mhz\n1.0 -50\n",
                                  "freq_ghz dbm_per_mhz\n1.0 -50\n2.0 x\n"])
def test_a_broken_density_fails(tmp_path, text):
    module = load_records()
    path = tmp_path / "density.txt"
    path.write_text(text)
    with pytest.raises(module.RecordError, match=str(path)):
        module.read_density(path)
