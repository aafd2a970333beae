import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import crossings_table  # noqa: E402

CONFIG = {
    "corner": [{"name": "tt", "process": "tt", "vdd": 1.275, "temp": 27},
               {"name": "ff_wcs", "process": "ff", "vdd": 1.35, "temp": 70,
                "res": "wcs", "cap": "wcs", "hbt": "wcs"}],
    "spec": [{"name": "settling", "figure": "bias.bias_settle_ns", "max": 15, "unit": "ns", "cell": "bias"},
             {"name": "width", "figure": "spike.spike_fwhm_ps", "unit": "ps", "stretch": True}],
}


def write_values(folder, text):
    path = folder / "values.csv"
    path.write_text("row,where,value,unit,netlist\n" + text)
    return path


def test_miss_and_pass_marked(tmp_path):
    values = crossings_table.read_values(write_values(tmp_path, "settling,tt,12.5,ns,schematic\n"
                                                      "settling,ff_wcs,30,ns,schematic\n"
                                                      "width,tt,80,ps,schematic\n"
                                                      "width,ff_wcs,95,ps,schematic\n"))
    text, missing = crossings_table.render(CONFIG, values, "abc1234")
    row = next(line for line in text.splitlines() if "bias_settle_ns" in line)
    assert row.split(" | ")[4:] == ["12.5", "**30 miss** |"]
    assert missing == 0
    assert "commit abc1234" in text
    assert "| wcs |" in text


def test_value_missing_counts(tmp_path):
    values = crossings_table.read_values(write_values(tmp_path, "settling,tt,12.5,ns,schematic\n"))
    text, missing = crossings_table.render(CONFIG, values, "abc1234")
    assert missing == 3
    assert "**no value**" in text


def test_missing_or_garbled_values_fail(tmp_path):
    with pytest.raises(SystemExit):
        crossings_table.read_values(tmp_path / "values.csv")
    with pytest.raises(SystemExit):
        crossings_table.read_values(write_values(tmp_path, "settling,tt,lots,ns,schematic\n"))
    with pytest.raises(SystemExit):
        crossings_table.read_values(write_values(tmp_path, ""))
