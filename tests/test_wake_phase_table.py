import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import wake_phase_table  # noqa: E402

CONFIG = {"spec": [{"name": "wake_time", "figure": "wake_phase.wake_ns", "max": 100, "unit": "ns"},
                   {"name": "wake_pulse_error", "figure": "wake_phase.pulse_error_pct", "max": 10,
                    "unit": "%"},
                   {"name": "wake_clock", "figure": "wake_phase.clock_min_ns", "min": 5, "unit": "ns"}]}
DEFAULTS = {"stopped": 0, "restart": 10, "phase": 8, "code": 3}


def write_run(root, name, post=None, log="No. of Data Rows : 10\n"):
    folder = root / "spec" / "wake_phase" / name
    folder.mkdir(parents=True)
    (folder / "run.log").write_text(log)
    if post is not None:
        (folder / "post.log").write_text(post)


def figures(wake, error, edge, clock, width=9.7):
    return (f"wake_ns = {wake}\npulse_error_pct = {error}\n"
            f"first_edge = {edge}\nfirst_clock_edge = {clock}\nclock_min_ns = {width}\n")


def test_table_marks_misses_failures_and_rule(tmp_path):
    write_run(tmp_path, "ss_hot_low_code_1.0_phase_0.5", figures(14.3, 0.6, 2, 2))
    write_run(tmp_path, "ss_hot_low_code_3.0_phase_12.5", figures(101.2, 0.2, 4, 5))
    write_run(tmp_path, "ss_hot_low_code_3.0_phase_19.5", figures(59.9, 0.2, 3, 4, 0.12))
    write_run(tmp_path, "tt_code_1.0_restart_5.0_stopped_2.0", figures(25.0, 12.0, 1, 2))
    write_run(tmp_path, "tt_code_3.0_restart_30.0_stopped_1.0",
              log="doAnalyses: TRAN:  Timestep too small; time = 4.1e-08\n")
    runs = wake_phase_table.read_runs(tmp_path)
    text, failed = wake_phase_table.render("crossings/wake_phase.toml", CONFIG, {Path("run"): runs},
                                           runs, DEFAULTS, "commit abc1234")

    assert failed == 1
    assert "commit abc1234" in text
    assert "--corner ss_hot_low,tt --samples 0 --at stopped=1,2 --at restart=5,30 " \
           "--at phase=0.5,12.5,19.5 --at code=1,3 --out run" in text
    assert "| 0.5 | ss_hot_low | 1 | 14.30 | 0.60 | 2 | 2 | 9.70 | met |" in text
    assert "| 12.5 | ss_hot_low | 3 | 101.20 | 0.20 | 4 | 5 | 9.70 | **missed** (wake_ns) |" in text
    assert "| 19.5 | ss_hot_low | 3 | 59.90 | 0.20 | 3 | 4 | 0.12 | **missed** (clock_min_ns) |" in text
    assert "| 5 | tt | 1 | 25.00 | 12.00 | 1 | 2 | 9.70 | **missed** (pulse_error_pct) |" in text
    assert "| 30 | tt | 3 | | | | | | **failed** |" in text
    assert "Timestep too small" in text
    assert "| Trigger running | wake_ns | at most 100 ns | 101.20 | ss_hot_low, code 3, phase 12.5 ns |" in text
    assert "| Trigger running | clock_min_ns | at least 5 ns | 0.12 | ss_hot_low, code 3, phase 19.5 ns |" in text
    assert "1 runs fired on a clock edge other than max(c, 1) + 1: ss_hot_low_code_3.0_phase_12.5 (5)" in text
