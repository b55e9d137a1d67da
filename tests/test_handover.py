import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import handover  # noqa: E402
import sequences  # noqa: E402

VDD = 1.8
EDGE_NS = 0.2
STEP_NS = 0.01
BENCH = sequences.HANDOVER


def ramp(t, at, rising):
    """0 to 1 over EDGE_NS from at (or 1 to 0)."""
    x = np.clip((t - at) / EDGE_NS, 0, 1)
    return x if rising else 1 - x


def gates(off_ns=150.0, on_ns=2.0, lag_ns=0.1, late=None):
    """Waves of every saved gate. Line s of a pool of N (sns4_s, sns2_s) is on from on_ns into each
    period n with n % N == s to off_ns, and all lines are on through reset. A PMOS gate is the
    inverse of its NMOS gate lag_ns later. late maps (pool size, period) to an extra delay of
    that period's turn-off."""
    late = late or {}
    stop = sequences.start_ns(BENCH.periods)
    t = np.arange(0, stop, STEP_NS)
    waves = {}
    for plates in BENCH.pools.values():
        for _, nmos, pmos in plates:
            size, slot = (4 if "sns4_" in nmos else 2), int(nmos[-1])
            level = ramp(t, sequences.start_ns(0) + on_ns, False)
            for n in range(slot, BENCH.periods, size):
                start = sequences.start_ns(n)
                level = level + ramp(t, start + on_ns, True) * ramp(t, start + off_ns + late.get((size, n), 0), False)
            waves[f"v({nmos})"] = VDD * level
            if pmos:
                delayed = np.interp(t - lag_ns, t, level, left=1.0)
                waves[f"v({pmos})"] = VDD * (1 - delayed)
    return t * 1e-9, waves


def expected_gap(off_ns=150.0, on_ns=2.0, lag_ns=0.1, pmos=True):
    off = off_ns + 0.9 * EDGE_NS + (lag_ns if pmos else 0)
    on = 200.0 + on_ns + 0.1 * EDGE_NS
    return on - off


def test_gap_of_each_pool():
    t, waves = gates()
    figures = handover.handover(t, waves, VDD)
    assert figures["gap_ns"] == pytest.approx(expected_gap(), abs=0.02)
    for tap in BENCH.pools:
        assert figures[f"{tap}_handovers"] == BENCH.periods - BENCH.first_start_period


def test_pmos_lag_counts():
    # a slow PMOS gate keeps the switch on longer, so the gap shrinks by the lag
    short = handover.handover(*gates(lag_ns=0.1), VDD)["gap_ns"]
    long = handover.handover(*gates(lag_ns=2.0), VDD)["gap_ns"]
    assert short - long == pytest.approx(1.9, abs=0.02)


def test_overlap_is_negative():
    t, waves = gates(off_ns=202.5)
    assert handover.handover(t, waves, VDD)["gap_ns"] == pytest.approx(expected_gap(off_ns=202.5), abs=0.02)
    assert handover.handover(t, waves, VDD)["gap_ns"] < 0


@pytest.mark.parametrize("late", [{(4, 4): 20.0, (4, 5): 5.0}, {(4, 4): 5.0, (4, 5): 20.0}])
def test_worst_hand_over_in_either_order(late):
    figures = handover.handover(*gates(late=late), VDD)
    # lines 0 and 1 drive pool plates in taps 2 and 3
    assert figures["tap2_gap_ns"] == pytest.approx(expected_gap() - 20.0, abs=0.02)
    assert figures["tap3_gap_ns"] == pytest.approx(expected_gap() - 20.0, abs=0.02)
    assert figures["tap1_gap_ns"] == pytest.approx(expected_gap(), abs=0.02)
    assert figures["gap_ns"] == pytest.approx(expected_gap() - 20.0, abs=0.02)


def test_missing_gate_fails():
    t, waves = gates()
    del waves[f"v({BENCH.pools['tap3'][2][1]})"]
    with pytest.raises(handover.BadWaveform):
        handover.handover(t, waves, VDD)


def test_stuck_gate_fails():
    # a pool whose lines never move shows no hand-over at all
    t, waves = gates()
    for _, nmos, pmos in BENCH.pools["tap1"]:
        waves[f"v({nmos})"] = np.zeros_like(t)
        if pmos:
            waves[f"v({pmos})"] = np.full_like(t, VDD)
    with pytest.raises(handover.BadWaveform):
        handover.handover(t, waves, VDD)


def write(path, t, waves):
    names = ["time"] + list(waves)
    rows = np.column_stack([t] + [waves[name] for name in waves])
    path.write_text(" ".join(names) + "\n" + "\n".join(" ".join(f"{v:.9e}" for v in row) for row in rows[::50]) + "\n")


def test_file_round_trip(tmp_path):
    t, waves = gates()
    write(tmp_path / "gates.txt", t, waves)
    time, read = handover.read_gates(tmp_path / "gates.txt")
    # every 50th sample only, so the edges are interpolated over 0.5 ns
    assert handover.handover(time, read, VDD)["gap_ns"] == pytest.approx(expected_gap(), abs=0.2)


def test_missing_or_garbled_file_fails(tmp_path):
    with pytest.raises(handover.BadWaveform):
        handover.read_gates(tmp_path / "gates.txt")
    t, waves = gates()
    write(tmp_path / "gates.txt", t, waves)
    text = (tmp_path / "gates.txt").read_text().splitlines()
    text[10] = text[10].replace("e", "x", 1)
    (tmp_path / "gates.txt").write_text("\n".join(text) + "\n")
    with pytest.raises(handover.BadWaveform):
        handover.read_gates(tmp_path / "gates.txt")
