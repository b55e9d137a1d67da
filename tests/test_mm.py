import math
import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "tests"))
import mm  # noqa: E402
import noise_sum  # noqa: E402
import test_figures  # noqa: E402
import test_noise_sum  # noqa: E402

DECK = "title line\n.include cells/hesfir.spice\n.include /abs/other.spice\nv1 a 0 {vdd}\n.end\n"


def noise_log():
    return test_noise_sum.log_text(test_noise_sum.figures())


def test_compose_puts_the_sample_first_and_vdd_last():
    lines = mm.compose(DECK, "/run/header.spice", "/run/cells.spice", "1.62").splitlines()
    assert lines[0] == "title line"
    assert lines[1] == ".include /run/header.spice"
    assert lines[2] == ".include /run/cells.spice"
    assert lines[3] == f".include {ROOT / 'cells/hesfir.spice'}"
    assert lines[4] == ".include /abs/other.spice"
    assert lines[-2:] == [".param vdd=1.62", ".end"]


def test_compose_ends_a_deck_without_end():
    lines = mm.compose(DECK.replace(".end\n", ""), "h", "n", "1.8").splitlines()
    assert lines[-3:] == ["v1 a 0 {vdd}", ".param vdd=1.8", ".end"]


def test_compose_refuses_an_empty_deck():
    with pytest.raises(mm.FailedRun):
        mm.compose("title only\n.end\n", "h", "n", "1.8")


def test_pattern_is_the_larger_level_with_noise():
    taps = test_figures.TAPS
    filter_log = test_figures.mismatch_log(taps, (0.03, -0.03, 0.03, -0.03), (0.0, 0.12, 0.0, 0.0))
    noise = noise_sum.estimate(noise_sum.read_figures(noise_log()))["out_ps"]
    result = mm.sample_figures(filter_log, noise_log())
    assert result["pattern0_ps"] == pytest.approx(30.0, abs=1e-3)
    assert result["pattern40_ps"] > result["pattern0_ps"]
    assert result["noise_ps"] == pytest.approx(noise)
    assert result["pattern_ps"] == pytest.approx(math.hypot(result["pattern40_ps"], noise))


def test_pattern_at_zero_can_be_the_larger():
    filter_log = test_figures.mismatch_log(test_figures.TAPS, (0.1, -0.1, 0.1, -0.1), (0.0, 0.1, 0.0, 0.0))
    result = mm.sample_figures(filter_log, noise_log())
    assert result["pattern0_ps"] > result["pattern40_ps"]
    assert result["pattern_ps"] == pytest.approx(math.hypot(100.0, result["noise_ps"]))


def test_a_missing_noise_figure_fails():
    filter_log = test_figures.mismatch_log(test_figures.TAPS, (0, 0, 0, 0), (0, 0, 0, 0))
    text = test_noise_sum.log_text(test_noise_sum.figures(), skip=("v2add_cmp",))
    with pytest.raises(mm.FailedRun):
        mm.sample_figures(filter_log, text)


def test_a_failed_width_fails():
    filter_log = test_figures.mismatch_log(test_figures.TAPS, (0, 0, 0, 0), (0, 0, 0, 0))
    with pytest.raises(mm.FailedRun):
        mm.sample_figures(filter_log.replace("y9 = ", "y9 = failed "), noise_log())


def test_the_script_fails_outside_a_run(tmp_path):
    done = subprocess.run([sys.executable, str(ROOT / "benches/mm.py")], env={"PATH": "/usr/bin:/bin"},
                          capture_output=True, text=True)
    assert done.returncode != 0


def test_the_script_fails_when_ngspice_fails(tmp_path):
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    (tmp_path / "header.spice").write_text("* empty\n")
    (tmp_path / "cells.spice").write_text(".subckt broken a\n")
    env = {"PATH": os.environ["PATH"], "SIGNOFF_HEADER": str(tmp_path / "header.spice"),
           "SIGNOFF_NETLIST": str(tmp_path / "cells.spice"), "SIGNOFF_DIR": str(tmp_path), "SIGNOFF_VDD": "1.8"}
    done = subprocess.run([sys.executable, str(ROOT / "benches/mm.py")], env=env, capture_output=True, text=True,
                          timeout=300)
    assert done.returncode != 0
