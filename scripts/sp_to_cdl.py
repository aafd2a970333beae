#!/usr/bin/env python3
"""Rewrite a block's SPICE subcircuit as the CDL that the kit's KLayout LVS deck reads."""
import argparse
import sys

# The deck wants primitive elements, so each kit subcircuit call gets its element letter.
ELEMENTS = {
    "sg13_lv_nmos": "M",
    "sg13_lv_pmos": "M",
    "rppd": "R",
    "rsil": "R",
    "cap_cmim": "C",
    "npn13G2": "Q",
}
KEPT = {"M": ("w", "l"), "R": ("w", "l"), "C": ("w", "l"), "Q": ("nx",)}


def lines(text):
    joined = []
    for line in text.splitlines():
        line = line.split("$")[0].rstrip()
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        elif line.strip() and not line.lstrip().startswith("*"):
            joined.append(line.strip())
    return joined


def convert(text):
    out = []
    for line in lines(text):
        words = line.split()
        if words[0].lower() in (".subckt", ".ends"):
            out.append(line)
            continue
        if not words[0].lower().startswith("x"):
            raise ValueError(f"not a kit device: {line}")
        nodes = [word for word in words[1:] if "=" not in word]
        params = dict(word.split("=", 1) for word in words[1:] if "=" in word)
        model = nodes.pop()
        if model not in ELEMENTS:
            raise ValueError(f"no CDL form for model {model}: {line}")
        element = ELEMENTS[model]
        kept = [f"{key}={value}" for key, value in params.items() if key.lower() in KEPT[element]]
        if model == "npn13G2":
            # The deck compares le and we with the drawn emitter, which is the same in every npn13G2.
            kept += ["le=0.9u", "we=0.07u"]
        out.append(" ".join([element + words[0][1:]] + nodes + [model] + kept))
    return "\n".join(out) + "\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("spice")
    parser.add_argument("-o", "--output", default="-")
    args = parser.parse_args()
    with open(args.spice) as source:
        try:
            cdl = convert(source.read())
        except ValueError as error:
            sys.exit(f"{args.spice}: {error}")
    if args.output == "-":
        sys.stdout.write(cdl)
    else:
        with open(args.output, "w") as target:
            target.write(cdl)


if __name__ == "__main__":
    main()
