import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches" / "supply_parts.py"
sys.path.insert(0, str(ROOT / "benches"))
import supply_parts  # noqa: E402

# a made-up split that adds up to 244.6 uA
PARTS = {"bias": 21.5, "cmpbias": 18.25, "taps": 120.0, "add": 40.5, "tout": 0.75, "glue": 8.5, "ctrl": 25.0, "ref": 10.1}


def log_text(parts=PARTS, total=244.6, skip=(), replace=None):
    """The figures as ngspice prints them, less those in skip, with replace's texts."""
    replace = replace or {}
    values = {"idd_ua": total} | {f"idd_{part}_ua": value for part, value in parts.items()}
    lines = ["Doing analysis at TEMP = 27.000000 and TNOM = 27.000000", f"iavg = {-total * 1e-6:.6e}"]
    for name, value in values.items():
        if name not in skip:
            lines.append(f"{name:<20}=  {replace.get(name, f'{value:.6e}')}")
    return "\n".join(lines) + "\n"


def run(tmp_path, text):
    log = tmp_path / "run.log"
    log.write_text(text)
    return subprocess.run([sys.executable, str(SCRIPT), str(log)], capture_output=True, text=True)


def printed(output):
    return {name: float(value) for name, value in (line.split(" = ") for line in output.strip().splitlines())}


def test_parts_that_add_up(tmp_path):
    result = run(tmp_path, log_text())
    assert result.returncode == 0, result.stderr
    figures = printed(result.stdout)
    assert figures["idd_parts_ua"] == pytest.approx(244.6, abs=1e-3)
    assert figures["idd_parts_diff_ua"] == pytest.approx(0, abs=1e-3)


def test_every_part_is_read():
    currents = supply_parts.read_currents(log_text())
    assert currents["idd_taps_ua"] == 120.0
    assert currents["idd_ref_ua"] == 10.1
    assert len(currents) == len(PARTS) + 1


def test_a_part_left_out_of_the_split_fails(tmp_path):
    result = run(tmp_path, log_text(parts=PARTS | {"glue": 0.0}))
    assert result.returncode != 0
    assert "-8.5" in result.stderr


@pytest.mark.parametrize("part", ["ref", "taps"])
def test_a_swapped_sign_fails(tmp_path, part):
    result = run(tmp_path, log_text(parts=PARTS | {part: -PARTS[part]}))
    assert result.returncode != 0


def test_a_total_read_with_its_source_sign_fails(tmp_path):
    result = run(tmp_path, log_text(total=-244.6))
    assert result.returncode != 0


def test_a_missing_part_fails(tmp_path):
    result = run(tmp_path, log_text(skip=("idd_cmpbias_ua",)))
    assert result.returncode != 0
    assert "idd_cmpbias_ua" in result.stderr


@pytest.mark.parametrize("garble", ["nan", "2.1.3e+01", "failed"])
def test_garbled_figure_fails(tmp_path, garble):
    result = run(tmp_path, log_text(replace={"idd_add_ua": garble}))
    assert result.returncode != 0
    assert result.stdout == ""


def test_a_figure_printed_twice_fails(tmp_path):
    result = run(tmp_path, log_text() + "idd_tout_ua = 1.0\n")
    assert result.returncode != 0


def test_no_log_fails(tmp_path):
    result = subprocess.run([sys.executable, str(SCRIPT), str(tmp_path / "run.log")], capture_output=True, text=True)
    assert result.returncode != 0
