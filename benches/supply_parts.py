#!/usr/bin/env python3
"""Checks that the supply bench's block currents add up to its total, and prints their sum."""

import math
import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import sequences  # noqa: E402

# The parts meet at one node, so they sum to the total to within the printed digits. A part that
# is not on its own source, or one that is on two, moves the sum by its whole current.
TOLERANCE_UA = 0.05
FIGURE = re.compile(r"(?m)^\s*([A-Za-z_]\w*)\s*=\s*(\S+)")


class BadLog(Exception):
    pass


def read_currents(text, parts=sequences.SUPPLY.parts):
    """{name: uA} of idd_ua and every part's idd_PART_ua; a missing, repeated or garbled figure is refused."""
    wanted = ["idd_ua", *(f"idd_{part}_ua" for part in parts)]
    found = {}
    for name, value in FIGURE.findall(text):
        if name in wanted:
            if name in found:
                raise BadLog(f"{name} was printed twice")
            found[name] = value
    currents = {}
    for name in wanted:
        if name not in found:
            raise BadLog(f"{name} was not printed")
        try:
            currents[name] = float(found[name])
        except ValueError:
            raise BadLog(f"{name} = {found[name]} is not a number") from None
        if not math.isfinite(currents[name]):
            raise BadLog(f"{name} = {found[name]} is not finite")
    if currents["idd_ua"] <= 0:
        raise BadLog(f"idd_ua = {currents['idd_ua']} is no current drawn from the supply")
    return currents


def check_sum(currents):
    """The sum of the parts and its difference from the total; refused beyond TOLERANCE_UA."""
    parts = sum(value for name, value in currents.items() if name != "idd_ua")
    difference = parts - currents["idd_ua"]
    if abs(difference) > TOLERANCE_UA:
        raise BadLog(f"the parts add up to {parts:.4f} uA, {difference:+.4f} uA from idd_ua = {currents['idd_ua']:.4f}")
    return {"idd_parts_ua": parts, "idd_parts_diff_ua": difference}


def main(argv):
    folder = os.environ.get("SIGNOFF_DIR")
    if len(argv) < 2 and not folder:
        print("supply_parts: give the run log or set SIGNOFF_DIR", file=sys.stderr)
        return 1
    log = Path(argv[1]) if len(argv) > 1 else Path(folder) / "run.log"
    try:
        figures = check_sum(read_currents(log.read_text()))
    except (OSError, BadLog) as error:
        print(f"supply_parts: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
