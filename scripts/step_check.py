"""Compares a bench run at larger time steps or shorter lengths with a 2 ps run of the same deck."""

import argparse
import hashlib
import math
import re
import subprocess
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CORNERS = ("tt", "slow_cold", "fast_hot")
UNITS = {"p": 1e-12, "n": 1e-9}


class StepCheckError(Exception):
    pass


# Tolerances

@dataclass(frozen=True)
class Tolerance:
    label: str
    limit: float
    unit: str
    relative: bool = False

    def difference(self, reference, value):
        if self.relative:
            if reference == 0:
                return 0.0 if value == 0 else math.inf
            return (value - reference) / abs(reference) * 100
        return value - reference

    # A difference of exactly the tolerance counts as inside, also when the
    # printed figures put it a rounding error above.
    def inside(self, reference, value):
        return abs(self.difference(reference, value)) <= self.limit * (1 + 1e-9)

    def text(self):
        if self.limit == 0:
            return "unchanged"
        return f"{self.limit:g} {self.unit}"


AMPLITUDE = Tolerance("amplitude", 0.5, "%", relative=True)
EDGE = Tolerance("10-dB edges", 0.05, "GHz")
MASK = Tolerance("mask margins", 0.2, "dB")
WAKE_TIME = Tolerance("wake time", 0.05, "ns")
WAKE_PULSE = Tolerance("wake pulse error", 0.2, "percentage points")
VCE = Tolerance("peak VCE", 0.005, "V")
FUNCTION = Tolerance("function", 0, "")
BALANCE = Tolerance("balance", 0.1, "percentage points")
COMMON_MODE = Tolerance("common-mode ratio", 0.2, "dB")

# The clock's shortest high or low is read from crossings interpolated
# between time points, so it counts as unchanged within 0.01 ns.
CLOCK = Tolerance("function, clock", 0.01, "ns")

# Power and energy have no tolerance of their own. They are printed beside
# the others and gate nothing.
CLASSES = {
    "amp_pp_mv": AMPLITUDE,
    "bw10_ghz": EDGE,
    "f10_low_ghz": EDGE,
    "f10_high_ghz": EDGE,
    "mask_margin_db": MASK,
    "gps_margin_db": MASK,
    "wake_ns": WAKE_TIME,
    "wake_c3_ns": WAKE_TIME,
    "wake_c1_ns": WAKE_TIME,
    "pulse_error_pct": WAKE_PULSE,
    "pulse_error_c3_pct": WAKE_PULSE,
    "pulse_error_c1_pct": WAKE_PULSE,
    "vce_peak_v": VCE,
    "count_error": FUNCTION,
    "amp_ok": FUNCTION,
    "clock_min_ns": CLOCK,
    "diff_amp_min_mv": AMPLITUDE,
    "diff_amp_1_mv": AMPLITUDE,
    "diff_amp_0_mv": AMPLITUDE,
    "balance_pct": BALANCE,
    "cm_ratio_db": COMMON_MODE,
    "unmod_diff_margin_db": MASK,
    "bpsk_margin_db": MASK,
    "bpsk_gain_db": MASK,
    "polarity_errors": FUNCTION,
    "pattern_periods": FUNCTION,
    "stray_pulses": FUNCTION,
    "power_mw": None,
    "energy_pj": None,
}


@dataclass
class Comparison:
    figure: str
    reference: float
    value: float
    tolerance: Tolerance | None

    @property
    def difference(self):
        if self.tolerance is None:
            return self.value - self.reference
        return self.tolerance.difference(self.reference, self.value)

    @property
    def inside(self):
        return self.tolerance is None or self.tolerance.inside(self.reference, self.value)

    @property
    def share(self):
        """Difference as a share of the tolerance, 0 for an untoleranced figure."""
        if self.tolerance is None:
            return 0.0
        if self.tolerance.limit == 0:
            return 0.0 if self.inside else math.inf
        return abs(self.difference) / self.tolerance.limit


def compare(reference, figures):
    """One Comparison per figure of the reference run, in its order."""
    missing = [name for name in reference if name not in figures]
    extra = [name for name in figures if name not in reference]
    if missing or extra:
        raise StepCheckError("figures differ from the reference run: "
                             + ", ".join([f"{name} missing" for name in missing]
                                         + [f"{name} not in the reference" for name in extra]))
    unknown = [name for name in reference if name not in CLASSES]
    if unknown:
        raise StepCheckError(f"no tolerance is set for {', '.join(unknown)}")
    return [Comparison(name, reference[name], figures[name], CLASSES[name]) for name in reference]


def worst(comparisons):
    """Worst comparison of each tolerance class, by its share of the tolerance."""
    found = {}
    for comparison in comparisons:
        if comparison.tolerance is None:
            continue
        label = comparison.tolerance.label
        if label not in found or comparison.share > found[label].share:
            found[label] = comparison
    return found


# Times and tran lines

def seconds(text):
    match = re.fullmatch(r"(\d+(?:\.\d+)?)([pn])", text)
    if not match:
        raise StepCheckError(f"time {text!r} is not a number followed by p or n")
    return float(match[1]) * UNITS[match[2]]


@dataclass(frozen=True)
class Setting:
    step: str
    stop: str

    @classmethod
    def parse(cls, text):
        parts = text.split("/")
        if len(parts) != 2:
            raise StepCheckError(f"setting {text!r} is not STEP/STOP, for example 5p/184n")
        seconds(parts[0])
        seconds(parts[1])
        return cls(*parts)

    @property
    def key(self):
        return f"{self.step}_{self.stop}".replace(".", "d")

    def label(self):
        return f"{seconds(self.step) * 1e12:g} ps to {seconds(self.stop) * 1e9:g} ns"

    def same(self, other):
        return (math.isclose(seconds(self.step), seconds(other.step))
                and math.isclose(seconds(self.stop), seconds(other.stop)))


TRAN = re.compile(r"(?im)^([ \t]*\.?tran[ \t]+)(\S+)[ \t]+(\S+)[ \t]+(\S+)[ \t]+(\S+)[ \t]*$")


def tran_line(deck):
    found = list(TRAN.finditer(deck))
    if len(found) != 1:
        raise StepCheckError(f"the deck has {len(found)} tran lines of the form "
                             "'tran TSTEP TSTOP TSTART TMAX', not one")
    return found[0]


def deck_setting(deck):
    line = tran_line(deck)
    return Setting(line[5], line[3])


def with_setting(deck, setting):
    line = tran_line(deck)
    text = f"{line[1]}{line[2]} {setting.stop} {line[4]} {setting.step}"
    return deck[:line.start()] + text + deck[line.end():]


# Configuration

def read_config(path):
    config = tomllib.loads(path.read_text())
    if "include" in config:
        included = tomllib.loads((ROOT / config["include"]).read_text())
        for key in ("kind", "kit", "corner", "models"):
            if key in included:
                config.setdefault(key, included[key])
    return config


def bench_entry(config, name):
    for entry in config.get("bench", []):
        if entry.get("name") == name:
            if "deck" not in entry:
                raise StepCheckError(f"bench {name} is a command bench with no deck")
            return entry
    raise StepCheckError(f"no bench {name} in the configuration")


def toml_value(value):
    if isinstance(value, bool):
        return "true" if value else "false"
    if isinstance(value, (int, float)):
        return repr(value)
    if isinstance(value, str):
        return '"' + value.replace("\\", "\\\\").replace('"', '\\"') + '"'
    if isinstance(value, list):
        return "[" + ", ".join(toml_value(item) for item in value) + "]"
    if isinstance(value, dict):
        return "{" + ", ".join(f"{key} = {toml_value(item)}" for key, item in value.items()) + "}"
    raise StepCheckError(f"can't write {value!r} to TOML")


def toml_table(header, table):
    return [header] + [f"{key} = {toml_value(value)}" for key, value in table.items()] + [""]


def step_config(config, benches, source):
    """The configuration's kind, kit, corners, library and spice settings, with these benches only."""
    lines = [f"# Written by scripts/step_check.py from {source}", ""]
    lines += [f"kind = {toml_value(config['kind'])}", f"kit = {toml_value(config['kit'])}", ""]
    for key in ("models", "library", "spice"):
        if key in config:
            lines += toml_table(f"[{key}]", config[key])
    for corner in config["corner"]:
        lines += toml_table("[[corner]]", corner)
    for entry in benches:
        lines += toml_table("[[bench]]", entry)
    return "\n".join(lines)


# signoff sim output

FIGURE = re.compile(r"(\w+)=(\S+)")


def parse_output(text, benches, corners):
    """{(bench, corner): {figure: value}} from the lines that signoff sim prints."""
    runs, seen, errors = {}, set(), []
    for line in text.splitlines():
        if not line.strip() or line.startswith("Not a sign-off."):
            continue
        match = re.fullmatch(r"(\S+) (\S+): (.*)", line)
        if not match or match[1] not in benches or match[2] not in corners:
            errors.append(f"unparsed line: {line}")
            continue
        bench, corner, body = match.groups()
        if (bench, corner) in seen:
            errors.append(f"{bench} at {corner} printed twice")
            continue
        seen.add((bench, corner))
        try:
            figures = parse_figures(body)
        except StepCheckError as error:
            errors.append(f"{bench} at {corner}: {error}")
            continue
        runs[bench, corner] = figures
    errors += [f"nothing printed for {bench} at {corner}" for bench in benches for corner in corners
               if (bench, corner) not in seen]
    if errors:
        raise StepCheckError("\n".join(errors))
    return runs


def parse_figures(body):
    figures = {}
    for part in body.split(", "):
        pair = FIGURE.fullmatch(part)
        if not pair:
            raise StepCheckError(f"failed: {body}")
        try:
            value = float(pair[2])
        except ValueError:
            raise StepCheckError(f"{part} is not a number") from None
        if not math.isfinite(value):
            raise StepCheckError(f"{part} is not a finite number")
        if pair[1] in figures:
            raise StepCheckError(f"{pair[1]} printed twice")
        figures[pair[1]] = value
    return figures


# Run folders

def run_seconds(folder):
    """Wall time of ngspice, from the command file that signoff writes before it and the log."""
    start, end = folder / "run.log.cmd", folder / "run.log"
    if not start.is_file() or not end.is_file():
        raise StepCheckError(f"{folder} holds no run.log")
    return end.stat().st_mtime - start.stat().st_mtime


def circuit_text(folder):
    """The run's cells and deck, less their title lines and the tran line."""
    cells = (folder / "cells.spice").read_text().split("\n", 1)[1]
    deck = (folder / "run.sp").read_text().split("\n", 1)[1]
    line = tran_line(deck)
    return cells + deck[:line.start()] + deck[line.end():]


def check_same_circuit(folders):
    """Every run at one corner must have simulated the same cells and deck apart from its tran line.

    A schematic saved while the runs go on would otherwise show up as an
    error of the time step.
    """
    texts = {folder: circuit_text(folder) for folder in folders}
    first = texts[folders[0]]
    changed = [str(folder) for folder, text in texts.items() if text != first]
    if changed:
        raise StepCheckError(f"the circuit of {', '.join(changed)} differs from that of {folders[0]}")
    return hashlib.sha256(first.encode()).hexdigest()[:12]


# One bench

@dataclass
class BenchResult:
    name: str
    deck: str
    post: str
    own: Setting
    reference: Setting
    candidates: list
    figures: dict
    seconds: dict
    digests: dict

    def comparisons(self, candidate, corner):
        return compare(self.figures[self.reference, corner], self.figures[candidate, corner])

    def passes(self, candidate):
        return all(comparison.inside for corner in CORNERS
                   for comparison in self.comparisons(candidate, corner))

    def own_problem(self):
        """Why the testbench's own tran line is not backed by these runs, or None."""
        runs = [self.reference, *self.candidates]
        own = next((setting for setting in runs if setting.same(self.own)), None)
        if own is None:
            return f"{self.deck} runs at {self.own.label()}, which is not among the runs"
        if own != self.reference and not self.passes(own):
            return f"{self.deck} runs at {own.label()}, which is outside the tolerances"

        # A step that passes above one that fails at the same length passes by
        # where its time points fall on the peaks, and the next circuit change
        # can undo it, so every smaller step must pass too.
        finer = [setting for setting in self.candidates
                 if math.isclose(seconds(setting.stop), seconds(own.stop))
                 and seconds(setting.step) < seconds(own.step) and not self.passes(setting)]
        if finer:
            return (f"{self.deck} runs at {own.label()}, but the smaller step of "
                    f"{', '.join(setting.label() for setting in finer)} is outside the tolerances")
        return None


def run_bench(config, source, name, reference, candidates, build, schematic, jobs):
    entry = bench_entry(config, name)
    deck_path = ROOT / entry["deck"]
    deck = deck_path.read_text()
    folder = build / name
    folder.mkdir(parents=True, exist_ok=True)

    # decks and configuration
    settings = [reference, *candidates]
    benches, names = [], {}
    for setting in settings:
        bench = f"{name}_{setting.key}"
        copy = folder / f"{bench}.sp"
        copy.write_text(with_setting(deck, setting))
        benches.append(entry | {"name": bench, "deck": str(copy.relative_to(ROOT))})
        names[bench] = setting
    config_path = build / f"{name}.toml"
    config_path.write_text(step_config(config, benches, source))
    validated = subprocess.run(["signoff", "validate", str(config_path)], cwd=ROOT,
                               capture_output=True, text=True)
    if validated.returncode != 0:
        raise StepCheckError(f"signoff validate {config_path}: {validated.stdout}{validated.stderr}")

    # runs
    runs = folder / "runs"
    command = ["signoff", "sim", str(config_path.relative_to(ROOT)), *names, "--corner", ",".join(CORNERS),
               "--samples", "0", "-j", str(jobs), "--out", str(runs.relative_to(ROOT))]
    if schematic:
        command.append("--schematic")
    print(" ".join(command), flush=True)
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    (folder / "sim.log").write_text(done.stdout + done.stderr)
    printed = parse_output(done.stdout, list(names), CORNERS)
    if done.returncode != 0:
        raise StepCheckError(f"signoff sim exited with {done.returncode}, see {folder / 'sim.log'}")

    figures, times, digests = {}, {}, {}
    for corner in CORNERS:
        folders = [runs / "spec" / bench / corner for bench in names]
        digests[corner] = check_same_circuit(folders)
        for bench, setting in names.items():
            figures[setting, corner] = printed[bench, corner]
            times[setting, corner] = run_seconds(runs / "spec" / bench / corner)
    result = BenchResult(name, entry["deck"], entry.get("post", ""), deck_setting(deck), reference,
                         list(candidates), figures, times, digests)
    for candidate in candidates:
        for corner in CORNERS:
            result.comparisons(candidate, corner)
    return result


# Document

def number(value):
    return f"{value:.5g}"


def signed(value):
    return f"{value:+.3g}" if value else "0"


def cell(comparison):
    text = signed(comparison.difference)
    if comparison.tolerance is not None and comparison.tolerance.relative:
        text += " %"
    return text if comparison.inside else f"**{text} out**"


def bench_section(result, jobs=3):
    reference = result.reference
    passing = [candidate for candidate in result.candidates if result.passes(candidate)]
    lines = [f"## {result.name}", ""]
    if passing:
        lines.append(f"Inside every tolerance at every corner: {', '.join(c.label() for c in passing)}.")
    else:
        lines.append("No candidate stays inside every tolerance at every corner.")
    problem = result.own_problem()
    if problem:
        lines.append(f"**The testbench {problem}.**")
    else:
        lines.append(f"The testbench ({result.deck}) runs at {result.own.label()}.")
    if result.post:
        lines.append(f"Every run's figures come from the post script `{result.post}`.")
    lines += ["", f"Figures of the {reference.label()} reference, and the difference of each candidate. "
              "Amplitude differences are relative, the others are in the figure's unit.", ""]

    header = ["Figure", "Corner", reference.label()] + [c.label() for c in result.candidates]
    lines += ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    for figure in result.figures[reference, CORNERS[0]]:
        for corner in CORNERS:
            row = [figure, corner, number(result.figures[reference, corner][figure])]
            for candidate in result.candidates:
                comparison = {c.figure: c for c in result.comparisons(candidate, corner)}[figure]
                row.append(cell(comparison))
            lines.append("| " + " | ".join(row) + " |")

    digests = ", ".join(f"{result.digests[corner]} at {corner}" for corner in CORNERS)
    lines += ["", "Every run of a corner simulated the same cells and deck apart from the tran line "
              f"(SHA-256 starting {digests}).", ""]
    lines += [f"Wall seconds of ngspice for each run, with up to {jobs} runs at a time on a shared machine:", ""]
    lines += ["| Run | " + " | ".join(CORNERS) + " | Inside |", "|---|" + "---|" * (len(CORNERS) + 1)]
    for setting in [reference, *result.candidates]:
        times = [f"{result.seconds[setting, corner]:.0f}" for corner in CORNERS]
        verdict = "reference" if setting == reference else "yes" if result.passes(setting) else "no"
        lines.append(f"| {setting.label()} | " + " | ".join(times) + f" | {verdict} |")
    lines.append("")
    return lines


def commit():
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, check=True,
                          capture_output=True, text=True).stdout.strip()
    status = subprocess.run(["git", "status", "--porcelain", "circuits", "benches", "measure"],
                            cwd=ROOT, check=True, capture_output=True, text=True).stdout
    return head + (" with uncommitted changes to circuits, benches or measure" if status.strip() else "")


def render(results, failures, schematic, revision, command, title="Time steps of the testbenches", jobs=3):
    netlist = "schematics of the drawn blocks" if schematic else "extracted drawn blocks"
    tolerances = {}
    for tolerance in CLASSES.values():
        if tolerance is not None:
            tolerances.setdefault(tolerance.label, tolerance)
    lines = [
        f"Generated by scripts/step_check.py from runs at commit {revision}. Do not edit by hand.",
        "",
        f"# {title}",
        "",
        "The pulse, wake and sine testbenches set their maximum time step and their length in the tran",
        "line of the deck, and these set most of the sign-off's run time. We take the largest step, and",
        "for the pulse testbench the shortest run, whose figures stay within the tolerances below of a",
        "2 ps run of the same deck at every corner. Each candidate deck differs from the testbench only",
        "in its tran line, and every run of one corner is checked to have simulated the same netlist.",
        "",
        "The differences do not always grow with the step. Peak amplitudes are read from the time",
        "points that ngspice chose, so a larger step can land closer to the peaks than a smaller one.",
        "A step counts only if every smaller step of the same length stays inside as well.",
        "",
        "| Figures | Tolerance |",
        "|---|---|",
    ]
    for label, tolerance in tolerances.items():
        figures = ", ".join(f"`{name}`" for name, found in CLASSES.items() if found is tolerance)
        lines.append(f"| {label} ({figures}) | {tolerance.text()} |")
    lines += [
        "",
        "The amplitude tolerance is relative to the reference. The function figures must not change,",
        "but the sequencer clock's shortest high or low is read from crossings interpolated between",
        "time points, so it counts as unchanged within 0.01 ns. The supply power and pulse energy are",
        "shown but have no tolerance. A difference in bold is outside its tolerance.",
        "",
        f"The runs used the {netlist}, at the corners tt, slow_cold and fast_hot with no mismatch samples,",
        f"through `{command}`.",
        "",
    ]
    for result in results:
        lines += bench_section(result, jobs)
    for name, error in failures.items():
        lines += [f"## {name}", "", "No comparison could be made:", "",
                  *(f"    {line}" for line in str(error).replace(f"{ROOT}/", "").splitlines()), ""]
    return "\n".join(lines)


def summary(result):
    lines = []
    for candidate in result.candidates:
        verdict = "inside" if result.passes(candidate) else "OUTSIDE"
        lines.append(f"{result.name} {candidate.label()}: {verdict}")
        for corner in CORNERS:
            found = worst(result.comparisons(candidate, corner))
            parts = [f"{label} {signed(c.difference)}{' %' if c.tolerance.relative else ''} ({c.figure})"
                     for label, c in found.items()]
            time = result.seconds[candidate, corner] / result.seconds[result.reference, corner]
            lines.append(f"  {corner}: " + ", ".join(parts) + f"; time x{time:.2f}")
    return "\n".join(lines)


# Command line

def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--config", default="signoff/pomspike.toml")
    parser.add_argument("--build", default="build/steps")
    parser.add_argument("--schematic", action="store_true")
    parser.add_argument("-j", "--jobs", type=int, default=3)
    parser.add_argument("-o", "--output", required=True)
    parser.add_argument("--title", default="Time steps of the testbenches", help="the document's title")
    parser.add_argument("--bench", action="append", nargs="+", required=True,
                        metavar=("NAME REFERENCE", "CANDIDATE"),
                        help="a bench, its reference STEP/STOP and its candidates, for example "
                             "pulse 2p/184n 5p/184n 5p/144n")
    args = parser.parse_args(argv)
    command = " ".join(["python3 scripts/step_check.py", *(sys.argv[1:] if argv is None else argv)])

    try:
        config = read_config(ROOT / args.config)
        plans = []
        for given in args.bench:
            if len(given) < 3:
                raise StepCheckError(f"--bench {' '.join(given)}: give a reference and one candidate or more")
            name, reference, *candidates = given
            bench_entry(config, name)
            plans.append((name, Setting.parse(reference), [Setting.parse(text) for text in candidates]))
    except StepCheckError as error:
        print(f"step_check: {error}", file=sys.stderr)
        return 2

    # A bench that gives no figures is written up as such, and the others still run.
    revision = commit()
    results, failures = [], {}
    for name, reference, candidates in plans:
        try:
            result = run_bench(config, args.config, name, reference, candidates,
                               ROOT / args.build, args.schematic, args.jobs)
            print(summary(result), flush=True)
            results.append(result)
        except StepCheckError as error:
            failures[name] = error

    output = ROOT / args.output
    output.parent.mkdir(parents=True, exist_ok=True)
    output.write_text(render(results, failures, args.schematic, revision, command, args.title, args.jobs))

    # The testbench's own tran line must be one of the runs, and inside.
    problems = [f"{name}: {error}" for name, error in failures.items()]
    problems += [f"{result.name}: {result.own_problem()}" for result in results if result.own_problem()]
    for problem in problems:
        print(f"step_check: {problem}", file=sys.stderr)
    return 1 if problems else 0


if __name__ == "__main__":
    sys.exit(main())
