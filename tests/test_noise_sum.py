import math
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches" / "noise_sum.py"
sys.path.insert(0, str(ROOT / "benches"))
import noise_sum  # noqa: E402

# slopes of 30 V/us on the tap plate and 8.5 V/us on the adder plate
TR_CURRENT = 30e-6
ADD_CURRENT = 17e-6


def charge2(ps, current):
    """Charge variance that moves a ramp of this current by ps rms."""
    return (current * ps * 1e-12) ** 2


def figures(**changes):
    values = {
        "itr_read": TR_CURRENT, "itr_cap3": 9e-6, "itr_cap4": 12e-6,
        "iadd_read": ADD_CURRENT, "iadd_in": 11.9e-6, "ctr": 1e-12, "cadd": 2e-12,
        "ttr3": 18e-9, "ttr4": 14e-9, "tadd": 60e-9,
        "q2tr_read3": charge2(3, TR_CURRENT), "q2tr_cap3": charge2(4, TR_CURRENT),
        "q2tr_read4": charge2(4, TR_CURRENT), "q2tr_cap4": charge2(3, TR_CURRENT),
        "q2add_read": charge2(20, ADD_CURRENT),
        "q2add_in3": charge2(15, ADD_CURRENT) / 4, "q2add_in4": charge2(15, ADD_CURRENT) / 4,
        "v2tr_cmp": (12e-12 * 30e6) ** 2, "v2add_cmp": (60e-12 * 8.5e6) ** 2,
        "v2tr_vctl": 0.0, "v2add_vctl": 0.0, "v2vctl_lag": 0.0,
        "trip_tr_mv": -3.5, "trip_add_mv": 12.0, "o1tr_mv": 0.3, "o1add_mv": -0.2,
    }
    values.update(changes)
    return values


def log_text(values, skip=(), replace=None):
    """The figures as ngspice prints them, less those in skip, with replace's texts."""
    replace = replace or {}
    lines = ["Doing analysis at TEMP = 27.000000 and TNOM = 27.000000"]
    for name, value in values.items():
        if name not in skip:
            lines.append(f"{name} = {replace.get(name, f'{value:.6e}')}")
    return "\n".join(lines) + "\n"


def run(tmp_path, text):
    log = tmp_path / "run.log"
    log.write_text(text)
    return subprocess.run([sys.executable, str(SCRIPT), str(log)], capture_output=True, text=True)


def printed(output):
    return {name: float(value) for name, value in
            (line.split(" = ") for line in output.strip().splitlines())}


def test_known_parts_and_total(tmp_path):
    result = run(tmp_path, log_text(figures()))
    assert result.returncode == 0, result.stderr
    parts = printed(result.stdout)
    assert parts["tap21_ps"] == pytest.approx(13, rel=1e-3)
    assert parts["tap28_ps"] == pytest.approx(13, rel=1e-3)
    assert parts["tap_ps"] == pytest.approx(13, rel=1e-3)
    assert parts["add_in_ps"] == pytest.approx(15, rel=1e-3)
    assert parts["adder_ps"] == pytest.approx(65, rel=1e-3)
    assert parts["vctl_ps"] == pytest.approx(0, abs=1e-6)
    assert parts["out_ps"] == pytest.approx(math.sqrt(65**2 + 0.7**2 * 4 * 13**2), rel=1e-3)


def test_common_vctl_shift_partly_cancels():
    # the same 100 uV rms trip shift at every comparator, fully correlated over the lag
    shift2 = 1e-8
    parts = noise_sum.estimate(figures(v2tr_vctl=shift2, v2add_vctl=shift2, v2vctl_lag=shift2))
    taps = 4 * 0.7 * 1e-4 / 30e6
    adder = 1e-4 / 8.5e6
    assert parts["vctl_ps"] == pytest.approx(abs(adder - taps) * 1e12, rel=1e-3)


def test_uncorrelated_vctl_shift_adds_in_power():
    parts = noise_sum.estimate(figures(v2tr_vctl=1e-8, v2add_vctl=1e-8))
    taps = 4 * 0.7 * 1e-4 / 30e6
    adder = 1e-4 / 8.5e6
    assert parts["vctl_ps"] == pytest.approx(math.hypot(taps, adder) * 1e12, rel=1e-3)


def test_missing_line_fails(tmp_path):
    result = run(tmp_path, log_text(figures(), skip=("v2add_cmp",)))
    assert result.returncode != 0
    assert "v2add_cmp" in result.stderr


@pytest.mark.parametrize("garble", ["nan", "1.2.3e-31", "failed"])
def test_garbled_number_fails(tmp_path, garble):
    result = run(tmp_path, log_text(figures(), replace={"q2add_read": garble}))
    assert result.returncode != 0
    assert result.stdout == ""


def test_readout_left_on_its_dump_fails(tmp_path):
    result = run(tmp_path, log_text(figures(itr_read=3.7e-11)))
    assert result.returncode != 0


@pytest.mark.parametrize("name", ["trip_tr_mv", "trip_add_mv"])
@pytest.mark.parametrize("offset", [99.9, -99.9])
def test_trip_search_at_its_end_fails(tmp_path, name, offset):
    result = run(tmp_path, log_text(figures(**{name: offset})))
    assert result.returncode != 0
    assert name in result.stderr


@pytest.mark.parametrize("name", ["o1tr_mv", "o1add_mv"])
@pytest.mark.parametrize("offset", [45.0, -45.0])
def test_plate_held_off_its_trip_fails(tmp_path, name, offset):
    result = run(tmp_path, log_text(figures(**{name: offset})))
    assert result.returncode != 0
    assert name in result.stderr


def test_trip_offsets_of_either_sign_pass(tmp_path):
    result = run(tmp_path, log_text(figures(trip_tr_mv=52.8, trip_add_mv=-19.7, o1tr_mv=-0.3, o1add_mv=0.15)))
    assert result.returncode == 0, result.stderr


def test_missing_trip_fails(tmp_path):
    result = run(tmp_path, log_text(figures(), skip=("trip_add_mv",)))
    assert result.returncode != 0
    assert "trip_add_mv" in result.stderr
