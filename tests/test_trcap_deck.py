import re
from pathlib import Path

import pytest

DECK = Path(__file__).resolve().parents[1] / "benches" / "trcap.sp"
PERIOD_NS = 200.0
PLATES = 4

# figure: (plate, input ns, W4) of the capture that each width measure reads
CAPTURES = {
    "w0": (0, 0.0, False), "w0p5": (0, 0.5, False), "w1": (0, 1.0, False), "w2": (0, 2.0, False),
    "w40": (0, 40.0, False), "w20": (None, 20.0, False), "w4_0": (None, 0.0, True), "w4_40": (None, 40.0, True),
}


class Garbled(Exception):
    pass


def statements(text):
    """Deck lines with continuations joined, comments dropped."""
    joined = []
    for line in text.splitlines():
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        elif line.strip() and not line.startswith("*"):
            joined.append(line)
    return joined


def source(text, name):
    for line in statements(text):
        if line.split()[0].lower() == name:
            return line
    raise Garbled(f"no source {name}")


def ns(token):
    """A PWL time in ns: '274.9n' or '{305n-edge/2}' (the edge's centre)."""
    match = re.fullmatch(r"\{?([\d.]+)n(?:[-+]edge/2)?\}?", token)
    if not match:
        raise Garbled(f"time {token!r}")
    return float(match[1])


def high(text, name):
    """Intervals (ns) where a PWL source sits at {vdd}, taken at the edges' centres."""
    body = re.search(r"pwl\((.*)\)", source(text, name))
    if not body:
        raise Garbled(f"{name} is not a PWL source")
    tokens = body[1].split()
    if len(tokens) % 2 or any(v not in ("0", "{vdd}") for v in tokens[1::2]):
        raise Garbled(f"{name} is not a PWL between 0 and {{vdd}}")
    points = [(0.0 if t == "0" else ns(t), v == "{vdd}") for t, v in zip(tokens[::2], tokens[1::2])]
    intervals, start = [], 0.0 if points[0][1] else None
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        if not v0 and v1:
            start = (t0 + t1) / 2
        elif v0 and not v1:
            intervals.append((start, (t0 + t1) / 2))
            start = None
    if start is not None:
        intervals.append((start, float("inf")))
    return intervals


def first_edge(text):
    match = re.search(r"pulse\(0 \{vdd\} \{([\d.]+)n-edge/2\}", source(text, "vcap"))
    if not match:
        raise Garbled("vcap is not the CAPEN pulse")
    return float(match[1]) + 25.0


def schedule(text):
    """Captures {period: (plate, input ns)}, reads {period: plate}, W4 by period and each measure's read period."""
    t0 = first_edge(text)
    period = lambda t: round((t - t0) / PERIOD_NS)
    captures, reads = {}, {}
    for plate in range(PLATES):
        for start, end in high(text, f"vcsel{plate}"):
            k = period(start + 25)
            if (start, end) != (t0 + k * PERIOD_NS - 25, t0 + k * PERIOD_NS + 50):
                raise Garbled(f"plate {plate} capture select at {start} to {end} ns")
            if k in captures:
                raise Garbled(f"two plates capture in period {k}")
            captures[k] = [plate, 0.0]
        for start, end in high(text, f"vrsel{plate}"):
            k = period(start)
            if (start, end) != (t0 + k * PERIOD_NS, t0 + k * PERIOD_NS + 100) or k in reads:
                raise Garbled(f"plate {plate} read select at {start} to {end} ns")
            reads[k] = plate
    for start, end in high(text, "vin"):
        k = period(start - 5)
        if start != t0 + k * PERIOD_NS + 5 or k not in captures:
            raise Garbled(f"input pulse at {start} ns outside a capture")
        captures[k][1] = end - start

    # W4 only acts while CAPEN is high, from 25 ns before phase 1 to the phase 2 edge
    w4 = {}
    for k in set(captures) | set(reads):
        window = (t0 + k * PERIOD_NS - 25, t0 + k * PERIOD_NS + 50)
        inside = [a <= window[0] and window[1] <= b for a, b in high(text, "vw4")]
        if any(a < window[1] and window[0] < b for a, b in high(text, "vw4")) and not any(inside):
            raise Garbled(f"W4 changes while CAPEN is high in period {k}")
        w4[k] = any(inside)

    measured = {}
    for line in statements(text):
        match = re.match(r"\.meas tran (\w+)s trig v\(out\) .*td=([\d.]+)n", line)
        if match:
            measured[match[1]] = period(float(match[2]) - 40)
    return {k: tuple(v) for k, v in captures.items()}, reads, w4, measured


def problems(text):
    captures, reads, w4, measured = schedule(text)
    found = []
    for figure, (plate, width, high_w4) in CAPTURES.items():
        if figure not in measured:
            found.append(f"{figure} is not measured")
            continue
        k = measured[figure]
        if (k - 1) not in captures or reads.get(k) != captures[k - 1][0]:
            found.append(f"{figure} reads period {k}, which holds no capture of the previous period")
            continue
        got_plate, got_width = captures[k - 1]
        if plate is not None and got_plate != plate:
            found.append(f"{figure} comes from plate {got_plate}")
        if abs(got_width - width) > 1e-6:
            found.append(f"{figure} captures {got_width} ns")
        if w4[k - 1] != high_w4 or w4[k] != high_w4:
            found.append(f"{figure} has W4 {'low' if high_w4 else 'high'} in its capture or read")
    if min(measured[f] for f in CAPTURES if CAPTURES[f][0] == 0) < 2:
        found.append("plate 0 captures in period 0, before the bias settles")
    return found


def test_deck_schedule():
    assert problems(DECK.read_text()) == []


def test_every_plate_read_one_period_after_capture():
    captures, reads, _, _ = schedule(DECK.read_text())
    last = max(reads)
    for k, (plate, _) in captures.items():
        if k + 1 <= last:
            assert reads[k + 1] == plate


def test_measure_moved_to_a_pool_plate_is_caught():
    text = DECK.read_text()
    measured = schedule(text)[3]
    td = first_edge(text) + PERIOD_NS * measured["w1"] + 40
    moved = text.replace(f"td={td:g}n rise=1 targ v(out) val='vdd/2' td={td:g}n",
                         f"td={td + PERIOD_NS:g}n rise=1 targ v(out) val='vdd/2' td={td + PERIOD_NS:g}n")
    assert moved != text
    assert any(p.startswith("w1 ") for p in problems(moved))


def test_w4_over_a_plate_0_read_is_caught():
    text = DECK.read_text()
    early = re.sub(r"vw4 w4_drive 0 pwl\(0 0 \{\d+n-edge/2\} 0 \{\d+n\+edge/2\}",
                   "vw4 w4_drive 0 pwl(0 0 {1825n-edge/2} 0 {1825n+edge/2}", text)
    assert early != text
    assert any("W4" in p for p in problems(early))


def test_missing_plate_source_fails():
    text = "\n".join(line for line in DECK.read_text().splitlines() if not line.startswith("vrsel2"))
    with pytest.raises(Garbled):
        schedule(text)


def test_garbled_level_fails():
    text = DECK.read_text().replace("349.9n {vdd} 350.1n 0", "349.9n 1.8 350.1n 0", 1)
    with pytest.raises(Garbled):
        schedule(text)


def test_garbled_time_fails():
    text = DECK.read_text().replace("274.9n 0 275.1n", "274.9 0 275.1n", 1)
    with pytest.raises(Garbled):
        schedule(text)
