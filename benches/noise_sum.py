#!/usr/bin/env python3
"""Output pulse-width noise from the figures that benches/noise.sp prints."""

import math
import os
import re
import sys
from pathlib import Path

GAIN = 0.7
FIGURE = re.compile(r"(?m)^\s*([A-Za-z_]\w*)\s*=\s*(\S+)")
NEEDED = (
    "itr_read", "itr_cap3", "itr_cap4", "iadd_read", "iadd_in", "ctr", "cadd",
    "ttr3", "ttr4", "tadd",
    "q2tr_read3", "q2tr_read4", "q2tr_cap3", "q2tr_cap4",
    "q2add_read", "q2add_in3", "q2add_in4",
    "v2tr_cmp", "v2add_cmp", "v2tr_vctl", "v2add_vctl", "v2vctl_lag",
    "trip_tr_mv", "trip_add_mv", "o1tr_mv", "o1add_mv",
)
SIGNED = ("v2vctl_lag", "trip_tr_mv", "trip_add_mv", "o1tr_mv", "o1add_mv")

# a compared plate held off its trip leaves the first stage on a flat part of its transfer
TRIP_RANGE_MV = 95
O1_OFF_MV = 20


class BadLog(Exception):
    pass


def read_figures(text):
    """{name: value} of the needed lines; a missing, garbled or negative figure is refused."""
    found = {}
    for name, value in FIGURE.findall(text):
        if name in NEEDED:
            found[name] = value
    figures = {}
    for name in NEEDED:
        if name not in found:
            raise BadLog(f"{name} was not printed")
        try:
            number = float(found[name])
        except ValueError:
            raise BadLog(f"{name} = {found[name]} is not a number") from None
        # the covariance over the lag and the trip offsets may be negative, the rest are sizes or powers
        if not math.isfinite(number) or (number < 0 and name not in SIGNED):
            raise BadLog(f"{name} = {found[name]} is not a finite positive number")
        figures[name] = number
    return figures


def check_setup(f):
    """Unit ratios of the branch currents, so that a branch left on its dump is caught."""
    ratios = {
        "readout to 3-unit capture": (f["itr_read"] / max(f["itr_cap3"], 1e-30), 10 / 3),
        "4-unit to 3-unit capture": (f["itr_cap4"] / max(f["itr_cap3"], 1e-30), 4 / 3),
        "adder readout to input": (f["iadd_read"] / max(f["iadd_in"], 1e-30), 10 / 7),
    }
    for what, (ratio, want) in ratios.items():
        if abs(ratio / want - 1) > 0.2:
            raise BadLog(f"{what} current ratio is {ratio:.3g}, not about {want:.3g}")
    for name in ("ttr3", "ttr4", "tadd"):
        if f[name] <= 0:
            raise BadLog(f"{name} is not a positive ramp time")
    for name in ("trip_tr_mv", "trip_add_mv"):
        if abs(f[name]) > TRIP_RANGE_MV:
            raise BadLog(f"{name} = {f[name]:.3g} mV: the trip search ran to the end of its interval")
    for name in ("o1tr_mv", "o1add_mv"):
        if abs(f[name]) > O1_OFF_MV:
            raise BadLog(f"{name} = {f[name]:.3g} mV: the compared plate is not held at its trip")


def estimate(f):
    """Every part in ps, with the total out_ps."""
    check_setup(f)
    slope_tr = f["itr_read"] / f["ctr"]
    slope_add = f["iadd_read"] / f["cadd"]
    ps = {}

    # tap registers, by tap gain (0.21 with 3 capture units, 0.28 with 4)
    ps["tap21_read_ps"] = math.sqrt(f["q2tr_read3"]) / f["itr_read"]
    ps["tap21_cap_ps"] = math.sqrt(f["q2tr_cap3"]) / f["itr_read"]
    ps["tap28_read_ps"] = math.sqrt(f["q2tr_read4"]) / f["itr_read"]
    ps["tap28_cap_ps"] = math.sqrt(f["q2tr_cap4"]) / f["itr_read"]
    ps["tr_cmp_ps"] = math.sqrt(f["v2tr_cmp"]) / slope_tr
    ps["tap21_ps"] = math.hypot(ps["tap21_read_ps"], ps["tap21_cap_ps"], ps["tr_cmp_ps"])
    ps["tap28_ps"] = math.hypot(ps["tap28_read_ps"], ps["tap28_cap_ps"], ps["tr_cmp_ps"])
    ps["tap_ps"] = max(ps["tap21_ps"], ps["tap28_ps"])

    # adder, input branches for two taps of each gain
    ps["add_read_ps"] = math.sqrt(f["q2add_read"]) / f["iadd_read"]
    ps["add_in_ps"] = math.sqrt(2 * f["q2add_in3"] + 2 * f["q2add_in4"]) / f["iadd_read"]
    ps["add_cmp_ps"] = math.sqrt(f["v2add_cmp"]) / slope_add
    ps["adder_ps"] = math.hypot(ps["add_read_ps"], ps["add_in_ps"], ps["add_cmp_ps"])

    # replica loop noise on VCTL
    # A trip level raised by VCTL shortens every tap pulse, which lengthens y by 4 g times the
    # shift, and shortens y through the adder's own trip. The four tap comparators trip within
    # a few ns and take the same shift, the adder's trip comes later and partly cancels it.
    taps_vctl = 4 * GAIN / slope_tr
    adder_vctl = 1 / slope_add
    vctl2 = (taps_vctl**2 * f["v2tr_vctl"] + adder_vctl**2 * f["v2add_vctl"]
             - 2 * taps_vctl * adder_vctl * f["v2vctl_lag"])
    ps["vctl_ps"] = math.sqrt(max(vctl2, 0.0))

    taps = 2 * ps["tap21_ps"] ** 2 + 2 * ps["tap28_ps"] ** 2
    ps["out_ps"] = math.sqrt(ps["adder_ps"] ** 2 + GAIN**2 * taps + ps["vctl_ps"] ** 2)
    return {name: value * 1e12 for name, value in ps.items()}


def main(argv):
    folder = os.environ.get("SIGNOFF_DIR")
    if len(argv) < 2 and not folder:
        print("noise_sum: give the run log or set SIGNOFF_DIR", file=sys.stderr)
        return 1
    log = Path(argv[1]) if len(argv) > 1 else Path(folder) / "run.log"
    try:
        parts = estimate(read_figures(log.read_text()))
    except (OSError, BadLog) as error:
        print(f"noise_sum: {error}", file=sys.stderr)
        return 1
    for name, value in parts.items():
        print(f"{name} = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
