"""Writes doc/wake_phases.md from the run folders of the wake phase sweep."""

import argparse
import re
import subprocess
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
BENCH = "wake_phase"
FIGURES = ("wake_ns", "pulse_error_pct", "first_edge", "first_clock_edge", "clock_min_ns")
PARAMETERS = ("stopped", "restart", "phase", "code")
FIGURE = re.compile(r"^(\w+) = (\S+)$")
FOLDER = re.compile(r"^(?P<corner>.+?)(?P<at>(?:_(?:%s)_[-+0-9.e]+)+)$" % "|".join(PARAMETERS))
SETTING = re.compile(r"_(%s)_([-+0-9.e]+)" % "|".join(PARAMETERS))
FAULT = re.compile(r"error|too small|abort|interrupted", re.IGNORECASE)

MODES = {
    0: ("Trigger running", "phase", "Phase (ns)"),
    1: ("Trigger held low until it restarts", "restart", "Restart (ns)"),
    2: ("Trigger held high until it restarts", "restart", "Restart (ns)"),
}


@dataclass
class Run:
    folder: Path
    corner: str
    settings: dict
    figures: dict = field(default_factory=dict)
    fault: str = ""

    def value(self, name, defaults):
        return self.settings.get(name, defaults[name])


def deck_defaults(deck):
    """The .param defaults of the bench's parameters."""
    defaults = {}
    for line in deck.read_text().splitlines():
        if line.lower().startswith(".param"):
            for name, value in re.findall(r"(\w+)\s*=\s*([-+0-9.e]+)(?=\s|$)", line):
                if name in PARAMETERS:
                    defaults[name] = float(value)
    lacking = [name for name in PARAMETERS if name not in defaults]
    if lacking:
        raise SystemExit(f"{deck}: no .param default for {', '.join(lacking)}")
    return defaults


def fault_of(folder):
    for name in ("run.log", "post.log"):
        path = folder / name
        if path.is_file():
            lines = [line.strip() for line in path.read_text(errors="replace").splitlines()]
            found = [line for line in lines if FAULT.search(line)]
            if found:
                return f"{name}: {found[-1]}"
    return "no figures printed"


def read_run(folder):
    match = FOLDER.match(folder.name)
    if not match:
        raise SystemExit(f"{folder}: not a run folder of the form CORNER_NAME_VALUE...")
    settings = {name: float(value) for name, value in SETTING.findall(match["at"])}
    run = Run(folder, match["corner"], settings)

    post = folder / "post.log"
    if post.is_file():
        for line in post.read_text(errors="replace").splitlines():
            if found := FIGURE.match(line.strip()):
                try:
                    run.figures[found[1]] = float(found[2])
                except ValueError:
                    pass
    if any(name not in run.figures for name in FIGURES):
        run.figures = {}
        run.fault = fault_of(folder)
    return run


def read_runs(folder):
    runs_folder = folder / "spec" / BENCH
    if not runs_folder.is_dir():
        raise SystemExit(f"{runs_folder} is missing: run signoff sim on the {BENCH} bench first")
    runs = [read_run(path) for path in sorted(runs_folder.iterdir()) if path.is_dir()]
    if not runs:
        raise SystemExit(f"{runs_folder} holds no runs")
    return runs


def command(config, folder, runs):
    corners = sorted({run.corner for run in runs})
    parts = [f"signoff sim {config} {BENCH} --corner {','.join(corners)} --samples 0"]
    for name in PARAMETERS:
        values = sorted({run.settings[name] for run in runs if name in run.settings})
        if values:
            parts.append(f"--at {name}=" + ",".join(f"{value:g}" for value in values))
    parts.append(f"--out {folder}")
    return " ".join(parts)


def commit():
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, check=True,
                          capture_output=True, text=True).stdout.strip()
    status = subprocess.run(["git", "status", "--porcelain"], cwd=ROOT, check=True,
                            capture_output=True, text=True).stdout
    return f"commit {head} with uncommitted changes" if status.strip() else f"commit {head}"


def limits(config):
    """{figure: (row name, min, max, unit)} for the bench's rows."""
    found = {}
    for row in config.get("spec", []):
        bench, figure = row["figure"].split(".", 1)
        if bench == BENCH:
            found[figure] = (row["name"], row.get("min"), row.get("max"), row.get("unit", ""))
    for figure in ("wake_ns", "pulse_error_pct", "clock_min_ns"):
        if figure not in found:
            raise SystemExit(f"the configuration has no row on {BENCH}.{figure}")
    return found


def misses(run, rows):
    return [figure for figure, (_, low, high, _) in rows.items()
            if (low is not None and run.figures[figure] < low)
            or (high is not None and run.figures[figure] > high)]


def rule_edge(code):
    return max(int(code), 1) + 1


def limit_text(low, high, unit):
    if low is not None and high is not None:
        return f"{low:g} to {high:g} {unit}"
    return f"at least {low:g} {unit}" if low is not None else f"at most {high:g} {unit}"


def render(config_path, config, folders, runs, defaults, revision):
    rows = limits(config)
    lines = [
        "# Wake phases",
        "",
        f"Generated by `scripts/wake_phase_table.py` from {', '.join(str(f) for f in folders)}. "
        "Do not edit by hand.",
        "",
        "Each run wakes the macro once from power-down, on the extracted netlists of the four drawn blocks, "
        "with en rising a set phase after a rising trigger edge, or with the trigger held low or high "
        "until it restarts a set time after en. Both times count from a point 10 ns into the run, "
        "and en starts 75 ps after that point, off the trigger's 0.125 ns grid. The runs were made at "
        f"{revision} with these commands:",
        "",
        "```",
        *[command(config_path, folder, folder_runs) for folder, folder_runs in folders.items()],
        "```",
        "",
        "The blanking rule puts the first pulse on rising edge max(c, 1) + 1 of sq_cmos after en, counting "
        "the edge the sequencer synchronises on. We count these edges as first_clock_edge and the rising "
        "trigger edges after en up to the one that fired as first_edge. sq_cmos first rises at the rising "
        "trigger edge where the wake release lets go, the first after the hold has passed its threshold, "
        "so first_edge is one more than first_clock_edge when the release passes over the first edge "
        "after en. clock_min_ns is the shortest high or low of sq_cmos after en. With the trigger "
        "stopped, its first rising edge comes restart ns after en when held low and restart + 10 ns "
        "when held high, and the count starts there at the earliest, so wake_ns grows with restart. "
        "The 100 ns row is the specification's for a running 50 MHz trigger; a stopped-trigger run "
        "that misses it is listed as missed all the same.",
    ]

    departures = [run for run in runs if not run.fault
                  and run.figures["first_clock_edge"] != rule_edge(run.value("code", defaults))]
    failed = [run for run in runs if run.fault]
    worst = []
    for mode, (title, swept, heading) in MODES.items():
        chosen = [run for run in runs if run.value("stopped", defaults) == mode]
        if not chosen:
            continue
        chosen.sort(key=lambda run: (run.corner, run.value("code", defaults), run.value(swept, defaults)))
        lines += ["", f"## {title}", "",
                  f"| {heading} | Corner | Code | wake_ns | pulse_error_pct | first_edge | first_clock_edge "
                  "| clock_min_ns | Status |",
                  "|---|---|---|---|---|---|---|---|---|"]
        for run in chosen:
            head = f"| {run.value(swept, defaults):g} | {run.corner} | {run.value('code', defaults):g} |"
            if run.fault:
                lines.append(f"{head} | | | | | **failed** |")
                continue
            figures = run.figures
            missed = misses(run, rows)
            status = f"**missed** ({', '.join(missed)})" if missed else "met"
            lines.append(f"{head} {figures['wake_ns']:.2f} | {figures['pulse_error_pct']:.2f} | "
                         f"{figures['first_edge']:g} | {figures['first_clock_edge']:g} | "
                         f"{figures['clock_min_ns']:.2f} | {status} |")

        for figure, (name, low, high, unit) in rows.items():
            measured = [run for run in chosen if not run.fault]
            if not measured:
                worst.append(f"| {title} | {figure} | {limit_text(low, high, unit)} | none | all runs failed |")
                continue
            pick = min if high is None else max
            run = pick(measured, key=lambda run: run.figures[figure])
            where = (f"{run.corner}, code {run.value('code', defaults):g}, "
                     f"{swept} {run.value(swept, defaults):g} ns")
            worst.append(f"| {title} | {figure} | {limit_text(low, high, unit)} | "
                         f"{run.figures[figure]:.2f} | {where} |")

    lines += ["", "## Worst cases", "",
              "| Mode | Figure | Limit | Worst | Where |", "|---|---|---|---|---|", *worst, ""]
    if departures:
        lines.append(f"{len(departures)} runs fired on a clock edge other than max(c, 1) + 1: "
                     + ", ".join(f"{run.folder.name} ({run.figures['first_clock_edge']:g})"
                                 for run in departures) + ".")
    else:
        lines.append("Every measured run fired on clock edge max(c, 1) + 1.")
    if failed:
        lines += ["", f"{len(failed)} runs failed and count as misses:", ""]
        lines += [f"- {run.folder}: {run.fault}" for run in failed]
    else:
        lines.append("No run failed.")
    lines.append("")
    return "\n".join(lines), len(failed)


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--config", default="crossings/wake_phase.toml")
    parser.add_argument("--deck", default="benches/wake_phase.sp")
    parser.add_argument("--run", action="append", required=True,
                        help="folder given to signoff sim --out, once for each")
    parser.add_argument("--commit", help="where the runs were made, when not at the checked-out "
                        "commit (default: 'commit HASH', from git)")
    parser.add_argument("-o", "--output", default="doc/wake_phases.md")
    args = parser.parse_args(argv)

    config = tomllib.loads((ROOT / args.config).read_text())
    defaults = deck_defaults(ROOT / args.deck)
    folders = {Path(folder): read_runs(ROOT / folder) for folder in args.run}
    runs = [run for folder_runs in folders.values() for run in folder_runs]
    text, failed = render(args.config, config, folders, runs, defaults, args.commit or commit())
    (ROOT / args.output).write_text(text)
    if failed:
        print(f"{failed} runs failed, see {args.output}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
