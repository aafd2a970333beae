"""Post script of the ngspice benches: python3 -m measure BENCH [options]."""

import argparse
import math
import os
import sys

from .benches import (pulse_bench, sine_bench, sleep_bench, spike_bench, supply_bench, train_bench,
                      wake_bench, wake_phase_bench)
from .spectrum import Shaper
from .waves import WaveformError


def _parser():
    parser = argparse.ArgumentParser(prog="python3 -m measure")
    parser.add_argument("--dir", help="folder of the run (default: $SIGNOFF_DIR)")
    benches = parser.add_subparsers(dest="bench", required=True, metavar="BENCH")

    pulse = benches.add_parser("pulse")
    pulse.add_argument("--settled", type=int, default=4)
    pulse.add_argument("--amp-min-mv", type=float, default=70.0)

    train = benches.add_parser("train")
    train.add_argument("--settled", type=int, default=4)

    wake = benches.add_parser("wake")
    wake.add_argument("--split", type=float, required=True, metavar="NS")
    wake.add_argument("--tail", type=float, metavar="NS",
                      help="end of the code 1 case (default: the end of the run)")

    wake_phase = benches.add_parser("wake-phase")

    sleep = benches.add_parser("sleep")
    sleep.add_argument("--window", type=float, default=40.0, metavar="NS")

    supply = benches.add_parser("supply")

    sine = benches.add_parser("sine")
    sine.add_argument("--settled", type=int, default=4)

    spike = benches.add_parser("spike")
    spike.add_argument("--window-ns", type=float, default=3.0)
    spike.add_argument("--inductance", type=float, default=Shaper.inductance)
    spike.add_argument("--capacitance", type=float, default=Shaper.capacitance)
    spike.add_argument("--r-load", type=float, default=Shaper.r_load)
    spike.add_argument("--r-out", type=float, default=Shaper.r_out)
    spike.add_argument("--side-b", action="store_true",
                       help="also read side B's spike from spike_b.txt and print the two sides' balance")

    # --dir is accepted after the bench name too
    for bench in (pulse, train, wake, wake_phase, sleep, supply, sine, spike):
        bench.add_argument("--dir", dest="bench_dir", help=argparse.SUPPRESS)
    return parser


def _figures(args, folder):
    if args.bench == "pulse":
        return pulse_bench(folder, args.settled, args.amp_min_mv)
    if args.bench == "train":
        return train_bench(folder, args.settled)
    if args.bench == "wake":
        return wake_bench(folder, args.split, args.tail)
    if args.bench == "wake-phase":
        return wake_phase_bench(folder)
    if args.bench == "sleep":
        return sleep_bench(folder, args.window)
    if args.bench == "supply":
        return supply_bench(folder)
    if args.bench == "sine":
        return sine_bench(folder, args.settled)
    shaper = Shaper(args.inductance, args.capacitance, args.r_load, args.r_out)
    return spike_bench(folder, args.window_ns, shaper, args.side_b)


def main(argv=None):
    args = _parser().parse_args(argv)
    folder = args.bench_dir or args.dir or os.environ.get("SIGNOFF_DIR")
    if not folder:
        print(f"measure {args.bench}: no folder, set SIGNOFF_DIR or pass --dir", file=sys.stderr)
        return 2
    if not os.path.isdir(folder):
        print(f"measure {args.bench}: folder {folder} not found", file=sys.stderr)
        return 2

    # Every figure is computed before any is printed, so a failure part way
    # leaves no half set of figures in the log.
    try:
        figures = _figures(args, folder)
        for name, value in figures.items():
            if not math.isfinite(value):
                raise WaveformError(f"figure {name} is {value}")
    except WaveformError as error:
        print(f"measure {args.bench}: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        text = str(value) if isinstance(value, int) else f"{value:.6g}"
        print(f"{name} = {text}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
