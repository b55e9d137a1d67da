import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import crossings  # noqa: E402

TRCAP = {"w0_ns": 30.0, "w40_ns": 18.0, "w4_0_ns": 30.0, "w4_40_ns": 14.0, "a3": 0.3, "a4": 0.4,
         "d_t_ns": 1.2, "d_tp_ns": 1.3, "q_worst_fc": -0.4,
         "vbn_step_mv": 0.1, "vbc_step_mv": -0.2}
ADDBLK = {"tap_ns": 31.0, "y0_ns": 20.0, "g0": 0.7, "g1": 0.7, "g2": 0.7, "g3": 0.7, "d_a_ns": 1.1, "vmin_mv": 100.0,
          "ramp_a": 0.95, "ramp_b": 0.89}
OTHERS = {"toutblk": {"skew_ns": 0.03}, "loop": {"pm_deg": 70.0},
          "startup": {"settle_us": 2.0}, "noise": {"out_ps": 60.0, "tap_ps": 12.0, "adder_ps": 25.0}}


def printed(trcap=None, addblk=None):
    return {"trcap": TRCAP | (trcap or {}), "addblk": ADDBLK | (addblk or {})} | OTHERS


def verdicts(figures):
    return {row.key: (value, held) for row, value, held in crossings.judge(crossings.derive(figures))}


def log(figures):
    return "\n".join(f"{name:20s}=  {value} targ= 1e-07 trig= 2e-07" for name, value in figures.items())


def test_known_answer():
    values = crossings.derive(printed())
    # each tap line 1 ns shorter than addblk's 31 ns lengthens the output by g_k ns
    assert values["offset_ns"] == pytest.approx(20.0 + 4 * 0.7 * 1.0)
    assert values["output_max_ns"] == pytest.approx(20.0 + 1.4 * 13.0 + 1.4 * 17.0)
    # plate slope 10 mV/ns, so 2.8 ns less discharge leaves 28 mV more
    assert values["adder_margin_mv"] == pytest.approx(128.0)
    assert values["gain_error_pct"] == pytest.approx(0.0, abs=1e-9)
    assert values["tap_longest_ns"] == 30.0 and values["tap_shortest_ns"] == 14.0
    assert all(held for _, held in verdicts(printed()).values())


def test_longer_tap_pulses_eat_the_adder_margin():
    values = crossings.derive(printed(trcap={"w0_ns": 36.0, "w4_0_ns": 36.0}))
    assert values["offset_ns"] == pytest.approx(20.0 - 4 * 0.7 * 5.0)
    assert values["adder_margin_mv"] == pytest.approx(100.0 - 10 * 2.8 * 5.0)
    result = verdicts(printed(trcap={"w0_ns": 38.0, "w4_0_ns": 38.0}))
    assert result["adder_margin_mv"] == (pytest.approx(100.0 - 10 * 2.8 * 7.0), False)
    assert not result["offset_ns"][1]


def test_offset_window_both_ends():
    for y0, held in ((5.19, False), (5.21, True), (37.19, True), (37.21, False)):
        assert verdicts(printed(addblk={"y0_ns": y0}))["offset_ns"][1] is held


def test_worst_tap_gain_either_tap():
    for trcap, addblk in (({"a3": 0.3072}, {}), ({}, {"g2": 0.7168}), ({"a4": 0.3904}, {})):
        value, held = verdicts(printed(trcap, addblk))["gain_error_pct"]
        assert value == pytest.approx(2.4, abs=0.01)
        assert not held
    assert verdicts(printed({"a3": 0.3045}))["gain_error_pct"][1]


def test_worst_of_two_in_both_orders():
    for trcap in ({"vbn_step_mv": 0.7, "vbc_step_mv": 0.1}, {"vbn_step_mv": 0.1, "vbc_step_mv": -0.7}):
        assert verdicts(printed(trcap))["bias_step_mv"] == (pytest.approx(0.7), False)
    for trcap in ({"w0_ns": 47.0, "w4_0_ns": 30.0}, {"w0_ns": 30.0, "w4_0_ns": 47.0}):
        assert verdicts(printed(trcap))["tap_longest_ns"] == (47.0, False)
    for trcap in ({"w40_ns": 3.5, "w4_40_ns": 14.0}, {"w40_ns": 14.0, "w4_40_ns": 3.5}):
        assert verdicts(printed(trcap))["tap_shortest_ns"] == (3.5, False)


def test_limits_flag_misses():
    assert not verdicts(printed({"d_tp_ns": 2.1}))["d_tp_ns"][1]
    assert not verdicts(printed(addblk={"d_a_ns": 3.2}))["d_a_ns"][1]
    assert not verdicts(printed() | {"loop": {"pm_deg": 44.0}})["pm_deg"][1]
    assert not verdicts(printed() | {"noise": {"out_ps": 81.0, "tap_ps": 12.0, "adder_ps": 25.0}})["noise_ps"][1]
    # a delay that meets its maximum only by being negative is a broken measurement
    assert not verdicts(printed({"d_t_ns": -2.9}))["d_t_ns"][1]


def test_missing_bench_is_not_held():
    figures = printed()
    del figures["addblk"]
    result = verdicts(figures)
    assert result["offset_ns"] == (None, False)
    assert result["d_a_ns"] == (None, False)
    assert result["d_tp_ns"][1]


def test_read_figures_from_a_log():
    assert crossings.read_figures(log(TRCAP) + "\nTotal analysis time (seconds) = 3.2\n",
                                  crossings.NEEDED["trcap"]) == TRCAP


def test_missing_or_garbled_figure_fails():
    names = crossings.NEEDED["addblk"]
    with pytest.raises(crossings.Unread):
        crossings.read_figures(log({k: v for k, v in ADDBLK.items() if k != "vmin_mv"}), names)
    for garbled in ("failed", "nan", "1.2.3"):
        with pytest.raises(crossings.Unread):
            crossings.read_figures(log(ADDBLK | {"d_a_ns": garbled}), names)
    with pytest.raises(crossings.Unread):
        crossings.read_figures("", names)


def test_failed_or_absent_run_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(crossings, "ROOT", tmp_path)
    with pytest.raises(crossings.Unread):
        crossings.collect("loop", "ss_hot_1v62")
    kept = tmp_path / crossings.folder("loop", "ss_hot_1v62")
    run = kept / "spec" / "loop" / "ss_hot_1v62"
    run.mkdir(parents=True)
    (run / "run.log").write_text("pm_deg = 70.5\n")
    (kept.parent / "ss_hot_1v62.log").write_text("cpu 6.1 0.4\nexit 1\n")
    with pytest.raises(crossings.Unread):
        crossings.collect("loop", "ss_hot_1v62")
    (kept.parent / "ss_hot_1v62.log").write_text("cpu 6.1 0.4\nexit 0\n")
    assert crossings.collect("loop", "ss_hot_1v62") == ({"pm_deg": 70.5}, pytest.approx(6.5))


def test_report_marks_misses_and_failures():
    corners = [{"name": "hot", "process": "ff", "vdd": 1.62, "temp": 85, "res": "high", "cap": "high"},
               {"name": "cold", "process": "ss", "vdd": 1.98, "temp": -40, "res": "low", "cap": "low",
                "params": {"iref": 9e-6}}]
    good = crossings.judge(crossings.derive(printed()))
    text, status = crossings.report(corners, {"hot": good, "cold": good}, {}, {("loop", "hot"): 6.0})
    assert status == 0 and "missed" not in text
    bad = crossings.judge(crossings.derive(printed(addblk={"d_a_ns": 3.5})))
    text, status = crossings.report(corners, {"hot": good, "cold": bad}, {}, {})
    assert status == 1 and "**3.5** (missed)" in text and "- cold: adder trip delay d_A is 3.5 ns" in text
    text, status = crossings.report(corners, {"hot": good, "cold": bad}, {("noise", "hot"): "never run"}, {})
    assert status == 2 and "``noise`` gave no figures" in text


def test_adder_runs_at_the_registers_width():
    calls = []

    def run(bench, corner, at=()):
        calls.append((bench, corner, at))
        return (TRCAP | {"w0_ns": 24.5}, 300.0) if bench == "trcap" else (ADDBLK, 60.0)

    results = crossings.register_and_adder("cold", run)
    assert calls[1] == ("addblk", "cold", (("tapw", pytest.approx(24.5e-9)),))
    assert results["addblk"] == (ADDBLK, 60.0)

    def failing(bench, corner, at=()):
        raise crossings.Unread("signoff sim failed")

    results = crossings.register_and_adder("cold", failing)
    assert isinstance(results["trcap"], crossings.Unread) and isinstance(results["addblk"], crossings.Unread)
