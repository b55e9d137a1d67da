import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import convergence  # noqa: E402

JUDGED = {"y0_ns": 13.5, "y1_ns": 15.0, "y2_ns": 15.1, "y3_ns": 13.9, "return_ps": 4.0}


def printed(**changes):
    values = JUDGED | {"y4": 27.5e-9, "y5": 27.6e-9, "y10": 41.0e-9} | changes
    return "step tt: " + ", ".join(f"{name}={value:.6g}" if isinstance(value, float) else f"{name}={value}"
                                   for name, value in values.items())


def rows(ci, tight):
    return {row[0]: row for row in convergence.compare(convergence.figures(ci, "step", "tt"),
                                                        convergence.figures(tight, "step", "tt"))}


def test_equal_runs_hold():
    assert all(row[-1] for row in rows(printed(), printed()).values())


def test_judged_figure_bound_in_both_directions():
    for shift, held in ((0.015, True), (-0.015, True), (0.025, False), (-0.025, False)):
        row = rows(printed(y1_ns=15.0 + shift), printed())["y1_ns"]
        assert row[3] == pytest.approx(1000 * shift, abs=0.01)
        assert row[-1] is held
    # a difference of 30 ps with the runs swapped is caught too
    assert not rows(printed(), printed(y2_ns=15.13))["y2_ns"][-1]


def test_return_figure_is_in_ps_already():
    row = rows(printed(return_ps=30.0), printed(return_ps=5.0))["return_ps"]
    assert row[3] == pytest.approx(25.0)
    assert not row[-1]


def test_absolute_width_bound():
    assert rows(printed(y10=41.15e-9), printed())["y10"][-1]
    assert not rows(printed(y10=41.3e-9), printed())["y10"][-1]
    assert not rows(printed(), printed(y10=40.7e-9))["y10"][-1]


def test_missing_figure_fails():
    text = printed().replace(", return_ps=4", "")
    with pytest.raises(convergence.Unconverged):
        convergence.compare(convergence.figures(text, "step", "tt"), convergence.figures(printed(), "step", "tt"))


def test_garbled_or_absent_line_fails():
    with pytest.raises(convergence.Unconverged):
        convergence.figures(printed(y4="nan?"), "step", "tt")
    with pytest.raises(convergence.Unconverged):
        convergence.figures(printed().replace("y5=", "y5 "), "step", "tt")
    with pytest.raises(convergence.Unconverged):
        convergence.figures(printed(), "step", "ss")


MODEL = {"y4_model_ns": 22.25, "y5_model_ns": 24.35, "y6_model_ns": 24.30, "y7_model_ns": 22.20,
         "y8_model_ns": 15.95, "agree_ns": 0.10}


def model_rows(first, second):
    return {row[0]: row for row in convergence.compare_model(MODEL | first, MODEL | second)}


def test_model_runs_agree():
    rows = model_rows({}, {})
    assert all(row[-1] for row in rows.values())
    # four responses less the zero-input width, agree_ns and five absolute widths
    assert len(rows) == 10


def test_model_response_is_judged_against_the_zero_input_width():
    # a shift common to every width leaves the responses alone but shows in the absolute widths
    shifted = {name: value + 0.15 for name, value in MODEL.items() if name.endswith("_model_ns")}
    rows = model_rows(shifted, {})
    assert rows["y5_model_ns less y8_model_ns"][3] == pytest.approx(0.0, abs=1e-6)
    assert rows["y5_model_ns"][3] == pytest.approx(0.15)
    assert rows["y5_model_ns"][-1]
    assert not model_rows({name: value + 0.25 for name, value in shifted.items()}, {})["y4_model_ns"][-1]


def test_model_response_bound_in_both_orders():
    for first, second in (({"y6_model_ns": 24.33}, {}), ({}, {"y6_model_ns": 24.33})):
        row = model_rows(first, second)["y6_model_ns less y8_model_ns"]
        assert abs(row[3]) == pytest.approx(30.0)
        assert not row[-1]
    assert model_rows({"y6_model_ns": 24.31}, {})["y6_model_ns less y8_model_ns"][-1]
    # agree_ns is in ns and judged in ps
    row = model_rows({"agree_ns": 0.125}, {})["agree_ns"]
    assert row[3] == pytest.approx(25.0)
    assert not row[-1]


def test_model_missing_figure_fails():
    without = {name: value for name, value in MODEL.items() if name != "y7_model_ns"}
    with pytest.raises(convergence.Unconverged):
        convergence.compare_model(without, MODEL)
    with pytest.raises(convergence.Unconverged):
        convergence.compare_model(MODEL, {name: value for name, value in MODEL.items() if name != "agree_ns"})


def test_logged_figures_read_every_line_and_refuse_garbage():
    text = "agree_ns = 0.099\nnotch_db = 64.2\nsome note without a figure\ny4_model_ns = 22.24\n"
    found = convergence.logged_figures(text, "command.log")
    assert found == {"agree_ns": 0.099, "notch_db": 64.2, "y4_model_ns": 22.24}
    with pytest.raises(convergence.Unconverged):
        convergence.logged_figures("agree_ns = 0.1x\n", "command.log")
    with pytest.raises(convergence.Unconverged):
        convergence.logged_figures("model: ngspice on blocks.sp exited with 1\n", "command.log")
