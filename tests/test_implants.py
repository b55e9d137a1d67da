"""The implant enclosure check on small drawn cases with known answers, and on unreadable input."""

import importlib.util
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parents[1]
SPEC = importlib.util.spec_from_file_location("implants", ROOT / "layout" / "implants.py")
implants = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(implants)


def drawn(*shapes):
    """A one-cell layout; each shape is (layer, x0, y0, x1, y1) in um."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("case")
    for spec, x0, y0, x1, y1 in shapes:
        cell.shapes(layout.layer(*spec)).insert(db.DBox(x0, y0, x1, y1))
    return layout, cell


def found(*shapes):
    return implants.misses(*drawn(*shapes))


def test_ndiff_enclosed_by_exactly_the_rule_passes():
    assert found((implants.DIFF, 0, 0, 1, 1), (implants.NSDM, -0.125, -0.125, 1.125, 1.125)) == []


def test_ndiff_short_on_its_right_side_is_one_miss_there():
    result = found((implants.DIFF, 0, 0, 1, 1), (implants.NSDM, -0.125, -0.125, 1.1, 1.125))
    assert [(rule, round(x, 3)) for rule, x, _ in result] == [("nsd.5a", 1.0)]


def test_ndiff_short_on_its_left_side_is_one_miss_there():
    result = found((implants.DIFF, 0, 0, 1, 1), (implants.NSDM, -0.06, -0.125, 1.125, 1.125))
    assert [(rule, round(x, 3)) for rule, x, _ in result] == [("nsd.5a", 0.0)]


def test_pdiff_in_the_well_needs_psdm_not_nsdm():
    well = (implants.NWELL, -1, -1, 2, 2)
    assert found((implants.DIFF, 0, 0, 1, 1), (implants.PSDM, -0.2, -0.2, 1.2, 1.2), well) == []
    result = found((implants.DIFF, 0, 0, 1, 1), (implants.NSDM, -0.2, -0.2, 1.2, 1.2), well)
    assert [rule for rule, _, _ in result] == ["psd.5a"]


def test_taps_take_the_implant_opposite_to_their_diffusion():
    assert found((implants.TAP, 0, 0, 0.41, 0.41), (implants.PSDM, -0.2, -0.2, 0.61, 0.61)) == []
    result = found((implants.TAP, 0, 0, 0.41, 0.41), (implants.NSDM, -0.2, -0.2, 0.61, 0.61))
    assert [rule for rule, _, _ in result] == ["psd.5a"]
    well = (implants.NWELL, -1, -1, 2, 2)
    assert found((implants.TAP, 0, 0, 0.41, 0.41), (implants.NSDM, -0.2, -0.2, 0.61, 0.61), well) == []
    result = found((implants.TAP, 0, 0, 0.41, 0.41), (implants.NSDM, -0.1, -0.2, 0.61, 0.61), well)
    assert [(rule, round(x, 3)) for rule, x, _ in result] == [("nsd.5a", 0.0)]


def test_implants_meeting_halfway_between_a_strip_and_a_tap_pass_and_closer_to_the_strip_miss():
    strip, tap = (implants.DIFF, 0, -1, 1, 0), (implants.TAP, 1.3, -0.41, 1.71, 0)
    halfway = found(strip, tap, (implants.NSDM, -0.2, -1.2, 1.15, 0.2), (implants.PSDM, 1.15, -1.2, 2, 0.2))
    assert halfway == []
    near = found(strip, tap, (implants.NSDM, -0.2, -1.2, 1.1, 0.2), (implants.PSDM, 1.1, -1.2, 2, 0.2))
    assert [(rule, round(x, 3)) for rule, x, _ in near] == [("nsd.5a", 1.0)]


def test_a_cell_with_no_diffusion_is_an_error():
    with pytest.raises(ValueError):
        found((implants.NSDM, 0, 0, 1, 1))


def run(*args):
    return subprocess.run([sys.executable, str(ROOT / "layout" / "implants.py"), *args], capture_output=True, text=True)


def test_command_fails_on_missing_garbled_or_wrong_cell(tmp_path):
    assert run(str(tmp_path / "none.gds"), "case").returncode == 2
    garbled = tmp_path / "garbled.gds"
    garbled.write_text("not a layout\n")
    assert run(str(garbled), "case").returncode == 2
    layout, _ = drawn((implants.DIFF, 0, 0, 1, 1), (implants.NSDM, -0.2, -0.2, 1.2, 1.2))
    good = tmp_path / "good.gds"
    layout.write(str(good))
    assert run(str(good), "other").returncode == 2
    assert run(str(good), "case").returncode == 0


def test_command_exits_1_and_prints_each_miss(tmp_path):
    layout, _ = drawn((implants.DIFF, 0, 0, 1, 1), (implants.NSDM, -0.2, -0.2, 1.05, 1.2))
    path = tmp_path / "short.gds"
    layout.write(str(path))
    result = run(str(path), "case")
    assert result.returncode == 1
    assert "nsd.5a at (1.000, 0.500)" in result.stdout
    assert "1 misses" in result.stdout
