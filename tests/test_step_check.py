import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import step_check  # noqa: E402
from step_check import StepCheckError, compare, parse_output, worst  # noqa: E402

BENCHES = ["pulse_2p_184n", "pulse_5p_184n"]
CORNERS = ["tt", "slow_cold"]

PULSE = {"amp_pp_mv": 100.0, "amp_ok": 1, "bw10_ghz": 4.6, "f10_low_ghz": 4.0,
         "f10_high_ghz": 8.6, "mask_margin_db": 5.0, "gps_margin_db": 3.0,
         "vce_peak_v": 1.2, "count_error": 0, "power_mw": 2.5}
WAKE = {"wake_ns": 90.0, "pulse_error_pct": 4.0, "wake_c3_ns": 90.0, "wake_c1_ns": 50.0,
        "pulse_error_c3_pct": 4.0, "pulse_error_c1_pct": 3.0, "vce_peak_v": 1.3,
        "clock_min_ns": 9.9}


def line(bench, corner, figures):
    return f"{bench} {corner}: " + ", ".join(f"{name}={value}" for name, value in figures.items())


def output(lines):
    trailer = "Not a sign-off. Schematic of bias, schmitt; runs in build/steps/pulse/runs/spec"
    return "\n".join(lines + [trailer])


def every_line(figures=PULSE):
    return [line(bench, corner, figures) for bench in BENCHES for corner in CORNERS]


# Parsing

def test_parse_reads_every_run():
    runs = parse_output(output(every_line()), BENCHES, CORNERS)
    assert set(runs) == {(bench, corner) for bench in BENCHES for corner in CORNERS}
    assert runs["pulse_5p_184n", "slow_cold"] == PULSE


@pytest.mark.parametrize("broken", [
    "pulse_5p_184n slow_cold: the post of bench pulse_5p_184n exited with 1: measure pulse: flat",
    "pulse_5p_184n slow_cold: amp_pp_mv=98.1, f10_low_ghz",
    "pulse_5p_184n slow_cold: amp_pp_mv=98.1,f10_low_ghz=4.0",
    "pulse_5p_184n slow_cold: amp_pp_mv=nan",
    "pulse_5p_184n slow_cold: amp_pp_mv=9.8.1",
    "pulse_5p_184n slow_cold: amp_pp_mv=98.1, amp_pp_mv=98.2",
])
def test_parse_fails_on_a_garbled_or_failed_run(broken):
    lines = every_line()[:-1] + [broken]
    with pytest.raises(StepCheckError):
        parse_output(output(lines), BENCHES, CORNERS)


def test_parse_fails_on_a_missing_run():
    with pytest.raises(StepCheckError, match="nothing printed for pulse_5p_184n at slow_cold"):
        parse_output(output(every_line()[:-1]), BENCHES, CORNERS)


@pytest.mark.parametrize("stray", [
    "note: a bench left out",
    "pulse_9p_184n tt: amp_pp_mv=98.1",
    "pulse_5p_184n ff: amp_pp_mv=98.1",
])
def test_parse_fails_on_an_unparsed_line(stray):
    with pytest.raises(StepCheckError, match="unparsed line"):
        parse_output(output(every_line() + [stray]), BENCHES, CORNERS)


def test_parse_fails_on_a_repeated_run():
    with pytest.raises(StepCheckError, match="printed twice"):
        parse_output(output(every_line() + every_line()[:1]), BENCHES, CORNERS)


# Comparison at each tolerance

def inside(figure, reference, value, base=PULSE):
    comparison = {c.figure: c for c in compare(base | {figure: reference}, base | {figure: value})}
    return comparison[figure].inside


@pytest.mark.parametrize("figure, reference, near, far, base", [
    ("amp_pp_mv", 100.0, 0.499, 0.501, PULSE),
    ("f10_low_ghz", 4.0, 0.049, 0.051, PULSE),
    ("f10_high_ghz", 8.6, 0.049, 0.051, PULSE),
    ("bw10_ghz", 4.6, 0.049, 0.051, PULSE),
    ("mask_margin_db", 5.0, 0.199, 0.201, PULSE),
    ("gps_margin_db", 3.0, 0.199, 0.201, PULSE),
    ("vce_peak_v", 1.2, 0.0049, 0.0051, PULSE),
    ("wake_ns", 90.0, 0.049, 0.051, WAKE),
    ("wake_c1_ns", 50.0, 0.049, 0.051, WAKE),
    ("pulse_error_pct", 4.0, 0.199, 0.201, WAKE),
    ("vce_peak_v", 1.3, 0.0049, 0.0051, WAKE),
    ("clock_min_ns", 9.9, 0.0099, 0.0101, WAKE),
])
@pytest.mark.parametrize("sign", [1, -1])
def test_just_inside_and_just_outside(figure, reference, near, far, base, sign):
    assert inside(figure, reference, reference + sign * near, base)
    assert not inside(figure, reference, reference + sign * far, base)


@pytest.mark.parametrize("figure", ["count_error", "amp_ok"])
def test_a_count_must_be_unchanged(figure):
    assert inside(figure, 0, 0)
    assert not inside(figure, 0, 1)
    assert not inside(figure, 1, 0)


def test_clock_width_must_be_unchanged():
    assert not inside("clock_min_ns", 9.9, 4.9, WAKE)


def test_power_is_shown_and_never_judged():
    assert inside("power_mw", 2.5, 3.5)


def test_amplitude_is_relative_to_the_reference():
    comparison = compare({"amp_pp_mv": 80.0}, {"amp_pp_mv": 80.4})[0]
    assert comparison.difference == pytest.approx(0.5)
    assert comparison.inside
    assert not compare({"amp_pp_mv": 80.0}, {"amp_pp_mv": 79.59})[0].inside


@pytest.mark.parametrize("figures", [
    {name: value for name, value in PULSE.items() if name != "mask_margin_db"},
    PULSE | {"spare_db": 1.0},
])
def test_compare_fails_on_a_missing_or_extra_figure(figures):
    with pytest.raises(StepCheckError, match="figures differ"):
        compare(PULSE, figures)


def test_compare_fails_on_a_figure_without_a_tolerance():
    with pytest.raises(StepCheckError, match="no tolerance"):
        compare({"spare_db": 1.0}, {"spare_db": 1.0})


# Worst of a class, whichever comes first

@pytest.mark.parametrize("order", [1, -1])
def test_worst_edge_is_the_one_outside(order):
    changed = PULSE | {"f10_low_ghz": 4.0 + 0.051, "f10_high_ghz": 8.6 - 0.049}
    comparisons = compare(PULSE, changed)[::order]
    found = worst(comparisons)["10-dB edges"]
    assert found.figure == "f10_low_ghz"
    assert not found.inside


@pytest.mark.parametrize("order", [1, -1])
def test_worst_wake_time_is_the_one_outside(order):
    changed = WAKE | {"wake_c3_ns": 90.0 - 0.051, "wake_c1_ns": 50.0 + 0.049, "wake_ns": 90.0 - 0.051}
    comparisons = compare(WAKE, changed)[::order]
    found = worst(comparisons)["wake time"]
    assert abs(found.difference) == pytest.approx(0.051)
    assert not found.inside


@pytest.mark.parametrize("order", [1, -1])
def test_worst_amplitude_is_relative(order):
    reference = {"amp_pp_mv": 100.0, "bw10_ghz": 4.6}
    base = {"amp_pp_mv": 100.0 * 1.004, "bw10_ghz": 4.6}
    comparisons = compare(reference, base)[::order]
    assert worst(comparisons)["amplitude"].inside


# Decks and settings

DECK = """* pulse bench
.control
save v(out)
tran 1p 184n 0 2p
wrdata out.txt v(out)
.endc
.end
"""


def test_setting_changes_the_tran_line_alone():
    changed = step_check.with_setting(DECK, step_check.Setting.parse("5p/144n"))
    assert changed == DECK.replace("tran 1p 184n 0 2p", "tran 1p 144n 0 5p")
    assert step_check.deck_setting(changed) == step_check.Setting("5p", "144n")


@pytest.mark.parametrize("deck", [DECK.replace("tran 1p 184n 0 2p\n", ""),
                                  DECK.replace("tran 1p 184n 0 2p", "tran 1p 184n 0 2p\ntran 1p 10n 0 1p"),
                                  DECK.replace("tran 1p 184n 0 2p", "tran 1p 184n")])
def test_a_deck_needs_one_full_tran_line(deck):
    with pytest.raises(StepCheckError, match="tran lines"):
        step_check.deck_setting(deck)


@pytest.mark.parametrize("text", ["5p", "5p/184", "5ps/184n", "5p/184n/0"])
def test_a_setting_is_step_and_stop(text):
    with pytest.raises(StepCheckError):
        step_check.Setting.parse(text)


def test_same_setting_in_other_words():
    assert step_check.Setting.parse("5p/184n").same(step_check.Setting.parse("5.0p/184.0n"))
    assert not step_check.Setting.parse("5p/184n").same(step_check.Setting.parse("5p/144n"))


def test_a_difference_of_exactly_the_tolerance_is_inside():
    assert inside("f10_high_ghz", 8.85, 8.8)
    assert inside("mask_margin_db", 9.3019, 9.1019)


# Run folders

def run_folder(path, tran="tran 1p 184n 0 2p", cells="R1 a b 1k\n", title="bench_a"):
    path.mkdir(parents=True)
    (path / "cells.spice").write_text(f"* The cells of bench {title}\n{cells}")
    (path / "run.sp").write_text(f"* run at tt\n.include cells.spice\n.control\n{tran}\n.endc\n.end\n")
    return path


def test_runs_that_differ_in_their_tran_line_alone_are_the_same_circuit(tmp_path):
    folders = [run_folder(tmp_path / "a"), run_folder(tmp_path / "b", "tran 1p 124n 0 5p", title="bench_b")]
    step_check.check_same_circuit(folders)


@pytest.mark.parametrize("change", [{"cells": "R1 a b 2k\n"},
                                    {"tran": "tran 1p 124n 0 5p\nalter r1 2k"}])
def test_a_changed_circuit_fails(tmp_path, change):
    folders = [run_folder(tmp_path / "a"), run_folder(tmp_path / "b", **change)]
    with pytest.raises(StepCheckError):
        step_check.check_same_circuit(folders)


def test_a_run_without_its_log_fails(tmp_path):
    with pytest.raises(StepCheckError, match="no run.log"):
        step_check.run_seconds(run_folder(tmp_path / "a"))


# The testbench's own tran line

def bench_result(own, candidate_value):
    reference, candidate = step_check.Setting.parse("2p/184n"), step_check.Setting.parse("5p/184n")
    figures, seconds = {}, {}
    for corner in step_check.CORNERS:
        figures[reference, corner] = PULSE
        figures[candidate, corner] = PULSE | {"amp_pp_mv": candidate_value}
        seconds[reference, corner] = seconds[candidate, corner] = 1.0
    return step_check.BenchResult("pulse", "benches/pulse.sp", "python3 -m measure pulse",
                                  step_check.Setting.parse(own),
                                  reference, [candidate], figures, seconds, {})


def test_own_setting_inside_is_accepted():
    assert bench_result("5p/184n", 100.4).own_problem() is None
    assert bench_result("2p/184n", 90.0).own_problem() is None


def test_own_setting_outside_or_not_run_fails():
    assert "outside" in bench_result("5p/184n", 100.6).own_problem()
    assert "not among the runs" in bench_result("4p/184n", 100.0).own_problem()


def test_own_setting_above_a_failing_smaller_step_fails():
    reference = step_check.Setting.parse("2p/184n")
    finer, own = step_check.Setting.parse("5p/184n"), step_check.Setting.parse("10p/184n")
    shorter = step_check.Setting.parse("5p/77n")
    figures, seconds = {}, {}
    for corner in step_check.CORNERS:
        figures[reference, corner] = figures[own, corner] = PULSE
        figures[finer, corner] = figures[shorter, corner] = PULSE | {"amp_pp_mv": 99.0}
        for setting in (reference, finer, own, shorter):
            seconds[setting, corner] = 1.0
    result = step_check.BenchResult("pulse", "benches/pulse.sp", "", own, reference,
                                    [finer, own, shorter], figures, seconds, {})
    assert "smaller step of 5 ps to 184 ns" in result.own_problem()
    result.candidates = [own, shorter]
    assert result.own_problem() is None
