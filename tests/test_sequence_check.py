import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tests/ctrl"))
import sequence_check as check  # noqa: E402
from model.hesfir import POOL, nominal  # noqa: E402

ALL_PLATES = [(k, j) for k in range(4) for j in range(POOL[k])]


def levels(**set_to):
    values = {name: 0 for name in ("capen", "csel2", "csel4", "rden", "rsel2", "rsel4", "sns2", "sns4", "rd",
                                   "add_pre_n", "add_rden", "add_rd", "tout_sel", "in_en")}
    values.update(pre1_n=1, pre2_n=0b11, pre4_n=0b1111)
    values.update(set_to)
    return values


def test_plate_controls_follow_the_top_level():
    # each plate's select, read, sense and precharge nets in cells/hesfir.spice, such as RSEL4_3
    text = (ROOT / "cells/hesfir.spice").read_text()
    plates = {}
    for name, nets in re.findall(r"(?m)^x(tr[123]|plate[123]_[123]) VDD VSS (.*) hesfir_(?:tr|plate)$", text):
        if name.startswith("tr"):
            plates[int(name[-1]), 0] = nets.split()[-10:-6]
        else:
            plates[int(name[5]), int(name[-1])] = nets.split()[-4:]
    assert len(plates) == 10
    for (k, j), nets in plates.items():
        for role, net in enumerate(nets):
            kind, size, index = re.fullmatch(r"(CSEL|RSEL|SNS|PRE)([24])_N?(\d)", net).groups()
            level = f"pre{size}_n" if kind == "PRE" else f"{kind.lower()}{size}"
            mask = (1 << int(size)) - 1
            # a precharge is active low
            on, off = (mask & ~(1 << int(index)), mask) if kind == "PRE" else (1 << int(index), 0)
            got = [check.plate_controls(k, j, levels(**{level: value}))[role] for value in (on, off)]
            assert got == ([0, 1] if kind == "PRE" else [1, 0]), (k, j, net)


def test_a_plate_holds_what_it_captured_until_precharged():
    model = nominal()
    emulated = check.PlateFilter(model)
    emulated.capture(0, levels(capen=1, csel2=0b10, csel4=0b0100), 40.0)
    assert emulated.held[0][0] == 40.0 and emulated.held[1][1] == 40.0 and emulated.held[2][2] == 40.0
    assert emulated.captured[3, 0] == 2
    # tap 2's plate 2 reads on slot 0, tap 3's plate 2 on slot 1
    widths = emulated.read(2, levels(rd=1, rden=1, rsel4=0b0001, sns4=0b0001, rsel2=0b01, sns2=0b01))
    assert widths[2] == pytest.approx(model.tap_width(2, 2, 40.0))
    assert widths[3] == pytest.approx(model.tap_width(3, 0, 0.0))
    assert widths[1] == pytest.approx(model.tap_width(1, 1, 40.0))
    emulated.precharge(levels(pre4_n=0b1110))
    assert emulated.held[2][2] == 0.0 and emulated.held[3][1] == 0.0 and emulated.held[1][1] == 40.0
    assert emulated.problems == []


def test_two_captures_without_a_precharge_add_up():
    emulated = check.PlateFilter(nominal())
    for period in (0, 4):
        emulated.capture(period, levels(capen=1, csel2=0b01, csel4=0b0001), 10.0)
    assert emulated.held[2][0] == 20.0


def test_a_tap_on_two_plates_or_none_is_a_problem():
    emulated = check.PlateFilter(nominal())
    widths = emulated.read(5, levels(rd=1, rden=1, rsel4=0b0011, sns4=0b0011, rsel2=0b00, sns2=0b00))
    assert widths[1] is None and widths[2] is None and widths[3] is None and widths[0] is not None
    assert len(emulated.problems) == 3
    assert emulated.output(5, widths, levels(), levels(add_rden=1, add_rd=1)) is None


def test_output_needs_the_adder_sequence():
    model = nominal()
    emulated = check.PlateFilter(model)
    widths = [model.tap_width(k, 0, 0.0) for k in range(4)]
    assert emulated.output(1, widths, levels(), levels(add_rden=1, add_rd=1)) == pytest.approx(model.out_width(widths))
    assert emulated.output(2, widths, levels(add_pre_n=1), levels(add_rden=1, add_rd=1)) is None
    assert emulated.output(3, widths, levels(), levels(add_rden=1)) is None
    assert len(emulated.problems) == 2


def test_tout_tap():
    assert check.tout_tap(levels(tout_sel=0b0100)) == 2
    assert check.tout_tap(levels(tout_sel=0)) is None
    with pytest.raises(ValueError):
        check.tout_tap(levels(tout_sel=0b0110))


def test_schedule_of_the_first_round():
    first = 3
    n = first + 8
    assert check.reference_periods(first) == [n, n + 9, n + 18, n + 27]
    assert [check.expected_schedule(first, p) for p in range(first + 1, n - 4)] == [(False, None)] * 3
    assert [check.expected_schedule(first, p) for p in range(n - 4, n + 5)] == (
        [(False, k) for k in range(4)] + [(True, 0)] + [(False, k) for k in (1, 2, 3)] + [(False, None)])
    with pytest.raises(ValueError):
        check.expected_schedule(first, first)


def test_model_coefficients_of_a_weak_plate():
    model = nominal().with_plate_gain(2, 3, 0.9)
    a, b = check.model_coefficients(model, 2, 3, [0, 0, 0, 0], 40.0)
    assert a == pytest.approx(0.36) and b == pytest.approx(0.252)
    assert check.model_coefficients(model, 2, 1, [0, 0, 0, 0], 40.0) == pytest.approx((0.4, 0.28))


def measured(change=None):
    values = {(k, j): (check.NOMINAL_A[k], check.NOMINAL_B[k]) for k, j in ALL_PLATES}
    values.update(change or {})
    return values


def test_nominal_has_no_findings():
    assert check.diagnose(measured()) == set()


@pytest.mark.parametrize("k,j", [(2, 3), (3, 0)])
def test_a_weak_plate_is_named(k, j):
    found = check.diagnose(measured({(k, j): (check.NOMINAL_A[k] * 0.9, check.NOMINAL_B[k] * 0.9)}))
    assert found == {("plate", k, j)}


@pytest.mark.parametrize("k", [1, 2])
def test_a_missing_adder_unit_is_named(k):
    change = {(k, j): (check.NOMINAL_A[k], check.NOMINAL_B[k] * 6 / 7) for j in range(POOL[k])}
    assert check.diagnose(measured(change)) == {("adder", k)}


def test_one_plate_with_a_short_output_is_not_an_adder_fault():
    found = check.diagnose(measured({(3, 1): (0.3, 0.18)}))
    assert found == {("output", 3, 1)}


def test_small_errors_are_not_findings():
    assert check.diagnose(measured({(1, 0): (0.4 * 1.015, 0.28 * 0.985)})) == set()


def test_tester_coefficients_from_widths():
    first = 1
    widths = {}
    references = check.reference_periods(first)
    for n in references:
        for k in range(4):
            widths["y", n + k - 4] = 20.0
            widths["y", n + k] = 20.0 + 40.0 * check.NOMINAL_B[k] * (1.1 if k == 2 else 1.0)
            widths["tout", n + k - 4] = 31.0
            widths["tout", n + k] = 31.0 - 40.0 * check.NOMINAL_A[k]
    plates = [[0, n % 2, n % 4, n % 4] for n in references]
    found = check.tester_coefficients(widths, first, plates, 40.0)
    assert set(found) == set(ALL_PLATES)
    assert found[2, 0] == pytest.approx((0.4, 0.308))
    del widths["tout", references[1] + 3]
    with pytest.raises(check.figures.MissingWidth):
        check.tester_coefficients(widths, first, plates, 40.0)
