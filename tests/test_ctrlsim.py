import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent / "ctrl"))
import ctrlsim  # noqa: E402


def test_figures_are_read():
    text = "FAIL period 7 ...\nchecks = 1006\nfailures = 3\nunknown_outputs = 2\n"
    assert ctrlsim.figures(text) == {"checks": 1006, "failures": 3, "unknown_outputs": 2}


def test_a_missing_figure_fails():
    with pytest.raises(RuntimeError):
        ctrlsim.figures("checks = 1006\nfailures = 0\n")


def test_a_garbled_figure_fails():
    with pytest.raises(RuntimeError):
        ctrlsim.figures("checks = 1006\nfailures = x\nunknown_outputs = 0\n")
