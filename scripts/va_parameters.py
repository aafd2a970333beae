#!/usr/bin/env python3
"""Defaults of a Verilog-A model's real parameters, as Icarus plusargs."""

import argparse
import re
import sys

# Verilog-A scale factors are case-sensitive, and M is mega there, not milli as in SPICE.
SCALE = {"T": 1e12, "G": 1e9, "M": 1e6, "K": 1e3, "k": 1e3, "m": 1e-3, "u": 1e-6,
         "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}

DECLARATION = re.compile(r"\bparameter\s+real\s+([^;]*);")
ASSIGNMENT = re.compile(r"^\s*(\w+)\s*=(.*)$", re.S)
RANGE = re.compile(r"\b(?:from|exclude)\b")
NUMBER = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?)([A-Za-z]*)$")


def value(text):
    match = NUMBER.match(text)
    if not match:
        raise ValueError(f"'{text}' is not a plain number")
    number, suffix = match.groups()
    if suffix and suffix not in SCALE:
        raise ValueError(f"'{text}' has an unknown scale factor '{suffix}'")
    return float(number) * SCALE.get(suffix, 1.0)


def strip_comments(source):
    source = re.sub(r"/\*.*?\*/", " ", source, flags=re.S)
    return re.sub(r"//[^\n]*", "", source)


def parameters(source):
    """Every real parameter's default text, by name, in the order declared."""
    found = {}
    for declaration in DECLARATION.finditer(strip_comments(source)):
        for part in declaration[1].split(","):
            match = ASSIGNMENT.match(part)
            if not match:
                continue
            name, text = match.groups()
            text = RANGE.split(text)[0].strip()
            found.setdefault(name, []).append(text)
    return found


def read(source, names):
    """Values in SI units of the names asked for; raises ValueError naming every problem."""
    found = parameters(source)
    problems = []
    values = {}
    for name in names:
        texts = found.get(name)
        if not texts:
            problems.append(f"parameter real {name} is missing")
        elif len(texts) > 1:
            problems.append(f"parameter real {name} is declared {len(texts)} times")
        else:
            try:
                values[name] = value(texts[0])
            except ValueError as error:
                problems.append(f"parameter real {name}: {error}")
    if problems:
        raise ValueError("; ".join(problems))
    return values


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("model", help="Verilog-A file")
    parser.add_argument("names", nargs="+", help="parameters needed")
    args = parser.parse_args()

    try:
        with open(args.model) as file:
            values = read(file.read(), args.names)
    except (OSError, ValueError) as error:
        print(f"{args.model}: {error}", file=sys.stderr)
        return 1

    print(" ".join(f"+{name}={values[name]:.12g}" for name in args.names))
    return 0


if __name__ == "__main__":
    sys.exit(main())
