"""Datasheet plot of the pulse bench: one pulse and the line spectrum against both masks, a trace a corner.

Usage: python3 scripts/plot_pulse.py OUTPUT.png SOURCE RUN_FOLDER...
Each RUN_FOLDER is a pulse bench run (out.txt, trig.txt) named after its
corner, e.g. build/signoff/pomspike/spec/pulse/tt, and SOURCE says what it
simulated (schematic or extracted), for the title. Needs matplotlib.
"""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from measure.pulse import rising_edges  # noqa: E402
from measure.spectrum import GPS_MASK, UWB_MASK, line_spectrum  # noqa: E402
from measure.waves import read_wrdata  # noqa: E402


def main(output, source, folders):
    figure, (pulse, spectrum) = plt.subplots(1, 2, figsize=(9, 3.2))
    for folder in map(Path, folders):
        out = read_wrdata(folder / "out.txt", 1)
        trig = read_wrdata(folder / "trig.txt", 1)
        edges = rising_edges(trig.time, trig.column(0))
        start, stop = edges[-2], edges[-1]
        lines = line_spectrum(out.time, out.column(0), start, stop - start)

        near = (out.time >= start) & (out.time <= start + 1.5e-9)
        pulse.plot((out.time[near] - start) * 1e9, out.column(0)[near] * 1e3, label=folder.name)
        shown = lines.freq <= 14e9
        spectrum.plot(lines.freq[shown] / 1e9, lines.dbm[shown], ".", markersize=2,
                      label=folder.name)

    pulse.set_xlabel("time after trigger edge (ns)")
    pulse.set_ylabel("out into 50 ohm (mV)")
    pulse.grid(True)
    pulse.legend(fontsize=8)
    for limit, low, high in (UWB_MASK, GPS_MASK):
        spectrum.hlines(limit, low / 1e9, high / 1e9, colors="r")
    spectrum.set_ylim(-110, -30)
    spectrum.set_xlabel("frequency (GHz)")
    spectrum.set_ylabel("50 MHz line power (dBm)")
    spectrum.grid(True)

    figure.suptitle(f"pulse bench, {source}", fontsize=10)
    figure.tight_layout()
    figure.savefig(output, dpi=80)


if __name__ == "__main__":
    if len(sys.argv) < 4:
        sys.exit(__doc__)
    main(sys.argv[1], sys.argv[2], sys.argv[3:])
