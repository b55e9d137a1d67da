#!/usr/bin/env python3
"""Gap between one plate's sense switch turning off and the next plate's turning on, from gates.txt."""

import math
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import sequences  # noqa: E402

# A switch counts as on from 10 % of VDD on its NMOS gate or below 90 % on its PMOS gate, well
# before either device conducts, so the gap printed is the smaller one.
NMOS_ON = 0.1
PMOS_ON = 0.9


class BadWaveform(Exception):
    pass


def read_gates(path):
    """{vector name: samples} and the time axis from wrdata's single-scale table with names."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise BadWaveform(f"{path}: {error.strerror}") from None
    if len(lines) < 3:
        raise BadWaveform(f"{path} holds no samples")
    names = lines[0].split()
    try:
        table = np.array([[float(value) for value in line.split()] for line in lines[1:]])
    except ValueError:
        raise BadWaveform(f"{path} has a line that is not numbers") from None
    if table.ndim != 2 or table.shape[1] != len(names) or not np.all(np.isfinite(table)):
        raise BadWaveform(f"{path} is garbled")
    time = table[:, 0]
    if np.any(np.diff(time) <= 0):
        raise BadWaveform(f"{path}: time does not increase")
    return time, {name.lower(): table[:, column] for column, name in enumerate(names) if column}


def crossing_intervals(time, wave, level, high_is_on):
    """On-intervals of a gate, with each edge interpolated to where the wave crosses level."""
    above = wave > level
    on = above if high_is_on else ~above
    intervals = []
    start = time[0] if on[0] else None
    for i in np.nonzero(on[1:] != on[:-1])[0]:
        t0, t1, v0, v1 = time[i], time[i + 1], wave[i], wave[i + 1]
        edge = t0 + (level - v0) * (t1 - t0) / (v1 - v0)
        if start is None:
            start = edge
        else:
            intervals.append((start, edge))
            start = None
    if start is not None:
        intervals.append((start, math.inf))
    return intervals


def union(intervals):
    merged = []
    for start, end in sorted(intervals):
        if merged and start <= merged[-1][1]:
            merged[-1] = (merged[-1][0], max(merged[-1][1], end))
        else:
            merged.append((start, end))
    return merged


def gaps(plates, from_s):
    """Every turn-on of a plate's switch after from_s, less the latest turn-off of another plate
    whose switch turned on before it; negative where two plates were on together."""
    found = []
    for index, intervals in enumerate(plates):
        for start, _ in intervals:
            if start < from_s:
                continue
            ends = [end for other, spans in enumerate(plates) if other != index for s, end in spans if s < start]
            if not ends:
                raise BadWaveform("a switch turned on with no other plate's switch before it")
            found.append(start - max(ends))
    return found


def handover(time, waves, vdd, bench=sequences.HANDOVER):
    figures = {}
    from_s = sequences.start_ns(bench.first_start_period) * 1e-9 - 25e-9
    for tap, members in bench.pools.items():
        plates = []
        for _, nmos, pmos in members:
            spans = []
            for net, level, high_is_on in ((nmos, NMOS_ON, True), (pmos, PMOS_ON, False)):
                if net is None:
                    continue
                key = f"v({net})"
                if key not in waves:
                    raise BadWaveform(f"{key} was not saved")
                spans += crossing_intervals(time, waves[key], level * vdd, high_is_on)
            plates.append(union(spans))
        tap_gaps = gaps(plates, from_s)
        # one hand-over a period after the first, so a run of P periods must show P - 1 of them
        expected = bench.periods - bench.first_start_period
        if len(tap_gaps) < expected:
            raise BadWaveform(f"{tap}: {len(tap_gaps)} hand-overs found, {expected} expected")
        figures[f"{tap}_gap_ns"] = 1e9 * min(tap_gaps)
        figures[f"{tap}_handovers"] = len(tap_gaps)
    figures["gap_ns"] = min(value for name, value in figures.items() if name.endswith("_gap_ns"))
    return figures


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    vdd = os.environ.get("SIGNOFF_VDD")
    if not folder or not vdd:
        raise SystemExit("SIGNOFF_DIR and SIGNOFF_VDD must be set")
    try:
        time, waves = read_gates(Path(folder, "gates.txt"))
        figures = handover(time, waves, float(vdd))
    except BadWaveform as error:
        raise SystemExit(f"handover: {error}") from None
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
