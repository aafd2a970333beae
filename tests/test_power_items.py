"""The supply-split copy of the macro's top in the power bench keeps the top's own lines."""

import re
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
ITEM_SUPPLY = re.compile(r"\bvcc_\w+\b")


def body(text, name):
    start = text.index(f".subckt {name}")
    stop = text.index(f".ends {name}")
    lines = []
    for line in text[start:stop].splitlines()[1:]:
        code = line.split("$")[0].strip()
        if code and not code.startswith("*"):
            lines.append(" ".join(code.split()))
    return lines


def test_items_top_matches_macro_top():
    top = body((ROOT / "circuits/pomspike.sp").read_text(), "pomspike")
    items = body((ROOT / "benches/power_items.sp").read_text(), "pomspike_items")
    assert [ITEM_SUPPLY.sub("vcc", line) for line in items] == top


def test_every_block_on_a_supply_of_its_own():
    items = body((ROOT / "benches/power_items.sp").read_text(), "pomspike_items")
    for line in items:
        assert " vcc " not in f" {line} ", f"block left on the shared supply: {line}"
