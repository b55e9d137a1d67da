import subprocess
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


def sequence_text(cases=ctrlsim.SEQUENCE_CASES, checks=400, failures=0):
    return "".join(f"case {name}: checks = {checks}, failures = {failures}\n" for name in cases)


def test_sequence_results_are_read():
    found = ctrlsim.sequence_results(sequence_text(failures=2))
    assert found == {name: (400, 2) for name in ctrlsim.SEQUENCE_CASES}


def test_a_case_that_reports_nothing_fails():
    with pytest.raises(RuntimeError, match=ctrlsim.SEQUENCE_CASES[-1]):
        ctrlsim.sequence_results(sequence_text(ctrlsim.SEQUENCE_CASES[:-1]))


def test_a_case_that_reports_twice_fails():
    with pytest.raises(RuntimeError):
        ctrlsim.sequence_results(sequence_text() + sequence_text(ctrlsim.SEQUENCE_CASES[:1]))


def test_a_case_with_few_checks_fails():
    with pytest.raises(RuntimeError):
        ctrlsim.sequence_results(sequence_text(checks=3))


def test_no_cocotb_fails(tmp_path, monkeypatch):
    monkeypatch.setitem(sys.modules, "cocotb_tools.runner", None)
    with pytest.raises(RuntimeError, match="cocotb"):
        ctrlsim.run_sequence_cases(tmp_path)


def test_no_icarus_fails(tmp_path):
    script = Path(__file__).resolve().parent / "ctrl/ctrlsim.py"
    done = subprocess.run([sys.executable, str(script)], env={"PATH": str(tmp_path), "SIGNOFF_DIR": str(tmp_path)},
                          capture_output=True, text=True)
    assert done.returncode != 0
    assert "failures =" not in done.stdout
