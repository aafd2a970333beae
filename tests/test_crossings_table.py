import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import crossings_table  # noqa: E402

MACRO_ROWS = [
    {"name": "amplitude", "figure": "pulse.amp_pp_mv", "min": 70, "unit": "mV"},
    {"name": "band_low", "figure": "pulse.f10_low_ghz", "min": 3.1, "unit": "GHz"},
    {"name": "band_high", "figure": "pulse.f10_high_ghz", "max": 10.6, "unit": "GHz"},
    {"name": "mask_margin", "figure": "pulse.mask_margin_db", "min": 0, "unit": "dB"},
    {"name": "gps_margin", "figure": "pulse.gps_margin_db", "min": 0, "unit": "dB", "stretch": True},
    {"name": "peak_vce", "figure": "pulse.vce_peak_v", "max": 1.40, "unit": "V"},
]

CONFIG = {
    "corner": [{"name": "tt", "process": "tt", "vdd": 1.275, "temp": 27},
               {"name": "ff_wcs", "process": "ff", "vdd": 1.35, "temp": 70,
                "res": "wcs", "cap": "wcs", "hbt": "wcs"}],
    "spec": [{"name": "settling", "figure": "bias.bias_settle_ns", "max": 15, "unit": "ns", "cell": "bias"},
             {"name": "width", "figure": "spike.spike_fwhm_ps", "unit": "ps", "stretch": True}] + MACRO_ROWS,
}

MACRO_VALUES = {"amplitude": (112.4, 131.9), "band_low": (3.62, 3.48), "band_high": (8.91, 8.55),
                "mask_margin": (6.2, 4.8), "gps_margin": (2.9, 1.7), "peak_vce": (1.21, 1.33)}


def write_values(folder, text):
    path = folder / "values.csv"
    path.write_text("row,where,value,unit,netlist\n" + text)
    return path


def macro_text(**changed):
    records = []
    for name, (typical, crossing) in {**MACRO_VALUES, **changed}.items():
        if typical is not None:
            records.append(f"{name},tt,{typical},,schematic\n")
        if crossing is not None:
            records.append(f"{name},ff_wcs,{crossing},,schematic\n")
    return "".join(records)


def table_row(text, figure):
    return next(line for line in text.splitlines() if f"| {figure} |" in line)


def test_miss_and_pass_marked(tmp_path):
    values = crossings_table.read_values(write_values(tmp_path, "settling,tt,12.5,ns,schematic\n"
                                                      "settling,ff_wcs,30,ns,schematic\n"
                                                      "width,tt,80,ps,schematic\n"
                                                      "width,ff_wcs,95,ps,schematic\n"
                                                      + macro_text()))
    text, missing = crossings_table.render(CONFIG, values, "abc1234")
    row = next(line for line in text.splitlines() if "bias_settle_ns" in line)
    assert row.split(" | ")[4:] == ["12.5", "**30 miss** |"]
    assert missing == 0
    assert "commit abc1234" in text
    assert "| wcs |" in text


def test_value_missing_counts(tmp_path):
    values = crossings_table.read_values(write_values(tmp_path, "settling,tt,12.5,ns,schematic\n"
                                                      + macro_text()))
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


def test_macro_rows_beside_block_rows(tmp_path):
    values = crossings_table.read_values(write_values(tmp_path, "settling,tt,12.5,ns,schematic\n"
                                                      "settling,ff_wcs,13,ns,schematic\n"
                                                      "width,tt,80,ps,schematic\n"
                                                      "width,ff_wcs,95,ps,schematic\n"
                                                      + macro_text(band_low=(3.62, 3.05),
                                                                   gps_margin=(2.9, -0.4))))
    text, missing = crossings_table.render(CONFIG, values, "abc1234")
    assert missing == 0
    assert table_row(text, "amp_pp_mv").split(" | ")[:4] == ["| macro", "pulse", "amp_pp_mv", "at least 70 mV"]
    assert table_row(text, "amp_pp_mv").split(" | ")[4:] == ["112.4", "131.9 |"]
    assert table_row(text, "f10_low_ghz").split(" | ")[4:] == ["3.62", "**3.05 miss** |"]
    assert table_row(text, "f10_high_ghz").split(" | ")[3:] == ["at most 10.6 GHz", "8.91", "8.55 |"]
    assert table_row(text, "mask_margin_db").split(" | ")[3:] == ["at least 0 dB", "6.2", "4.8 |"]
    assert table_row(text, "gps_margin_db").split(" | ")[3:] == ["at least 0 dB (stretch)", "2.9",
                                                                 "**-0.4 miss** |"]
    assert table_row(text, "vce_peak_v").split(" | ")[3:] == ["at most 1.4 V", "1.21", "1.33 |"]

    lines = text.splitlines()
    assert lines.index(table_row(text, "bias_settle_ns")) < lines.index(table_row(text, "amp_pp_mv"))


def test_macro_figure_missing_fails(tmp_path):
    values = crossings_table.read_values(write_values(tmp_path, "settling,tt,12.5,ns,schematic\n"
                                                      "settling,ff_wcs,13,ns,schematic\n"
                                                      "width,tt,80,ps,schematic\n"
                                                      "width,ff_wcs,95,ps,schematic\n"
                                                      + macro_text(mask_margin=(6.2, None))))
    text, missing = crossings_table.render(CONFIG, values, "abc1234")
    assert missing == 1
    assert table_row(text, "mask_margin_db").split(" | ")[4:] == ["6.2", "**no value** |"]


def test_macro_figure_missing_fails_the_script(tmp_path):
    config = tmp_path / "crossings.toml"
    config.write_text("""
[[corner]]
name = "tt"
process = "tt"
vdd = 1.275
temp = 27
""" + "".join(f"""
[[spec]]
name = "{row['name']}"
figure = "{row['figure']}"
""" for row in MACRO_ROWS))
    run = tmp_path / "run"
    (run / "spec").mkdir(parents=True)
    write_values(run / "spec", "".join(f"{row['name']},tt,1,,schematic\n" for row in MACRO_ROWS[:-1]))
    output = tmp_path / "crossings.md"

    assert crossings_table.main(["--config", str(config), "--run", str(run), "-o", str(output)]) == 1
    assert "**no value**" in table_row(output.read_text(), "vce_peak_v")


def test_macro_row_absent_from_config_fails(tmp_path):
    config = {**CONFIG, "spec": [row for row in CONFIG["spec"] if row["name"] != "peak_vce"]}
    values = crossings_table.read_values(write_values(tmp_path, macro_text()))
    with pytest.raises(SystemExit, match="pulse.vce_peak_v"):
        crossings_table.render(config, values, "abc1234")


@pytest.mark.parametrize("vce, cell", [(1.3999, "1.4"), (1.40, "1.4"), (1.4001, "**1.4001 miss**"),
                                       (1.40004, "**1.40004 miss**"), (1.39996, "1.4")])
def test_peak_vce_at_its_limit(tmp_path, vce, cell):
    values = crossings_table.read_values(write_values(tmp_path, macro_text(peak_vce=(1.21, vce))))
    text, _ = crossings_table.render(CONFIG, values, "abc1234")
    assert table_row(text, "vce_peak_v").split(" | ")[4:] == ["1.21", f"{cell} |"]
