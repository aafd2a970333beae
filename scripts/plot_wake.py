"""Datasheet plot of the wake bench: en, the trigger and out through its three wakes.

Usage: python3 scripts/plot_wake.py OUTPUT.png SOURCE RUN_FOLDER
RUN_FOLDER is a wake bench run (wake.txt), e.g.
build/signoff/pomspike/spec/wake/tt, and SOURCE says what it simulated.
Needs matplotlib.
"""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from measure.waves import read_wrdata  # noqa: E402


def main(output, source, folder):
    folder = Path(folder)
    wave = read_wrdata(folder / "wake.txt", 3)
    time = wave.time * 1e9

    figure, (logic, out) = plt.subplots(2, 1, figsize=(9, 3.6), sharex=True,
                                        gridspec_kw={"height_ratios": [1, 2]})
    logic.plot(time, wave.column(2), linewidth=0.5, color="0.6", label="trig")
    logic.plot(time, wave.column(1), color="C1", label="en")
    logic.set_ylabel("V")
    logic.legend(fontsize=8, loc="upper right")
    out.plot(time, wave.column(0) * 1e3, linewidth=0.6)
    out.set_xlabel("time (ns)")
    out.set_ylabel("out (mV)")
    out.grid(True)
    figure.suptitle(f"wake bench, {folder.name}, {source}: code 3 twice with a sleep between, then code 1", fontsize=10)
    figure.tight_layout()
    figure.savefig(output, dpi=80)


if __name__ == "__main__":
    if len(sys.argv) != 4:
        sys.exit(__doc__)
    main(*sys.argv[1:4])
