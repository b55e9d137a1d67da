"""cocotb bench of the controller's test sequence, with the plates and adder emulated on the model."""

import os
import sys
from pathlib import Path

import cocotb
from cocotb.clock import Clock
from cocotb.simtime import get_sim_time
from cocotb.triggers import Timer, ValueChange

sys.path.insert(0, str(Path(__file__).resolve().parent))
import sequence_check as check  # noqa: E402
from model.hesfir import POOL, nominal  # noqa: E402

FIRST_FRAME_NS = 200.0
RESET_RELEASE_NS = 112.0
IN_DELAY_NS = 5.0
REFERENCE_NS = 40.0
TIGHT = 1e-6
LEVELS = ["capen", "csel2", "csel4", "rden", "rsel2", "rsel4", "sns2", "sns4", "pre1_n", "pre2_n", "pre4_n",
          "rd", "add_pre_n", "add_rden", "add_rd", "tout_sel", "in_en"]
TAPS_ALL = {(k, j) for k in range(4) for j in range(POOL[k])}


def near(value, want, what):
    return abs(value - want) <= TIGHT, f"{what}: {value:.9f} against {want:.9f}"


def start_ns(period):
    return FIRST_FRAME_NS + 200.0 * period


class Tally:
    def __init__(self, dut, name):
        self.log = dut._log
        self.name = name
        self.checks = 0
        self.failures = 0

    def __call__(self, passed, what):
        self.checks += 1
        if not passed:
            self.failures += 1
            if self.failures <= 30:
                self.log.error(f"{self.name}: {what}")

    def report(self):
        path = os.environ.get("SEQUENCE_RESULTS")
        line = f"case {self.name}: checks = {self.checks}, failures = {self.failures}\n"
        if path:
            with open(path, "a") as results:
                results.write(line)
        self.log.info(line.strip())


async def wait_until(time_ns):
    now = get_sim_time("ns")
    if time_ns > now:
        await Timer(time_ns - now, unit="ns")


def sample(dut, tally, where):
    levels = {}
    for name in LEVELS:
        value = getattr(dut, name).value
        if not value.is_resolvable:
            tally(False, f"{name} unknown {where}")
            levels[name] = 0
        else:
            levels[name] = int(value)
    return levels


async def frame_and_reset(dut):
    dut.frame.value = 0
    dut.rst_n.value = 0
    await wait_until(RESET_RELEASE_NS)
    dut.rst_n.value = 1
    await wait_until(FIRST_FRAME_NS)
    while True:
        dut.frame.value = 1
        await Timer(50, unit="ns")
        dut.frame.value = 0
        await Timer(150, unit="ns")


async def drive_test(dut, rise_ns, fall_ns):
    dut.test.value = 0
    await wait_until(rise_ns)
    dut.test.value = 1
    if fall_ns is not None:
        await wait_until(fall_ns)
        dut.test.value = 0


async def watch_edges(dut, tally):
    """in_en may change only in phases 3 and 4, TOUT's selects never in phase 2, where the tap pulses
    are. Period 0 is left out, because the controller aligns to FRAME in it."""
    async def watch(signal, name, forbidden):
        while True:
            await ValueChange(signal)
            now = get_sim_time("ns")
            if now >= start_ns(1):
                into = (now - FIRST_FRAME_NS) % 200.0
                tally(not forbidden[0] <= into < forbidden[1], f"{name} changed {into:.1f} ns into a period at {now:.1f} ns")

    cocotb.start_soon(watch(dut.in_en, "in_en", (0.0, 100.0)))
    cocotb.start_soon(watch(dut.tout_sel, "tout_sel", (50.0, 100.0)))


async def run_case(dut, name, model, before_ns, test_rise_ns, findings, ten=0, tsel=0, baseline=False, release=False):
    tally = Tally(dut, name)
    first = next(p for p in range(100) if start_ns(p) + check.FIRST_SAMPLE_NS > test_rise_ns)
    references = check.reference_periods(first)
    sequence_end = references[-1] + 4
    release_period = sequence_end + 3 if release else None
    periods = release_period + 3 if release else sequence_end + 1
    fall_ns = start_ns(release_period - 1) + 160 if release else None

    cocotb.start_soon(Clock(dut.clk, 50, unit="ns").start(start_high=True))
    dut.ten.value = ten
    dut.tsel.value = tsel
    cocotb.start_soon(drive_test(dut, test_rise_ns, fall_ns))
    cocotb.start_soon(frame_and_reset(dut))
    await watch_edges(dut, tally)

    # Period 0 starts in reset's idle phase, so the plates are emulated from period 1, all precharged.
    emulated = check.PlateFilter(model)
    widths = {}
    for p in range(1, periods):
        s = start_ns(p)

        # phase 1: the tester's pulse, gated by in_en
        await wait_until(s + 2)
        early = sample(dut, tally, f"early in period {p}")
        offered = REFERENCE_NS if test_rise_ns < s + IN_DELAY_NS else before_ns
        await wait_until(s + 30)
        phase1 = sample(dut, tally, f"in phase 1 of period {p}")
        await wait_until(s + 48)
        late = sample(dut, tally, f"late in phase 1 of period {p}")
        for level in ("in_en", "capen", "csel2", "csel4"):
            tally(early[level] == phase1[level] == late[level], f"{level} moved during the input pulse of period {p}")
        emulated.capture(p, phase1, offered if phase1["in_en"] else 0.0)

        # phase 2: tap pulses, TOUT
        await wait_until(s + 52)
        early = sample(dut, tally, f"early in phase 2 of period {p}")
        await wait_until(s + 70)
        phase2 = sample(dut, tally, f"in phase 2 of period {p}")
        await wait_until(s + 98)
        late = sample(dut, tally, f"late in phase 2 of period {p}")
        tally(early["tout_sel"] == phase2["tout_sel"] == late["tout_sel"], f"TOUT moved during phase 2 of period {p}")
        taps = emulated.read(p, phase2)
        try:
            shown = check.tout_tap(phase2)
        except ValueError as error:
            tally(False, f"period {p}: {error}")
            shown = None
        if shown is not None and taps[shown] is not None:
            widths["tout", p] = taps[shown]

        # phase 3: OUT, precharge
        await wait_until(s + 120)
        phase3 = sample(dut, tally, f"in phase 3 of period {p}")
        out = emulated.output(p, taps, phase1, phase3)
        if out is not None:
            widths["y", p] = out
        emulated.precharge(phase3)

        # schedule
        if p <= first:
            tally(phase1["in_en"] == 1, f"input gated before the sequence in period {p}")
            if test_rise_ns > s + 100:
                tally(shown == (tsel if ten else None), f"TOUT shows {shown} before TEST in period {p}")
            elif test_rise_ns < s:
                tally(shown is None, f"TOUT shows {shown} with TEST high before the sequence in period {p}")
        elif p < sequence_end:
            let_in, tap = check.expected_schedule(first, p)
            tally(phase1["in_en"] == let_in, f"in_en {phase1['in_en']} in period {p}, want {int(let_in)}")
            tally(shown == tap, f"TOUT shows {shown} in period {p}, want {tap}")
        elif release_period is None or p < release_period:
            tally(phase1["in_en"] == 0 and shown is None, f"period {p} after the sequence: in_en {phase1['in_en']}, TOUT {shown}")
        elif p > release_period:
            tally(phase1["in_en"] == 1, f"input still gated in period {p} after TEST fell")
            tally(shown == (tsel if ten else None), f"TOUT shows {shown} in period {p} after TEST fell")

    for problem in emulated.problems:
        tally(False, problem)

    # what a tester takes from OUT and TOUT
    try:
        plates = [[emulated.captured[k, n] for k in range(4)] for n in references]
        measured = check.tester_coefficients(widths, first, plates, REFERENCE_NS)
    except (KeyError, check.figures.MissingWidth) as error:
        tally(False, f"no coefficients: {error!r}")
        tally.report()
        return
    tally(set(measured) == TAPS_ALL, f"plates measured: {sorted(measured)}")

    for r, n in enumerate(references):
        for k in range(4):
            j = plates[r][k]
            others = [emulated.read_plates.get((i, n + k), 0) for i in range(4)]
            want_a, want_b = check.model_coefficients(model, k, j, others, REFERENCE_NS)
            a, b = measured[k, j]
            tally(*near(a, want_a, f"a of tap {k} plate {j}"))
            tally(*near(b, want_b, f"b of tap {k} plate {j}"))
            if not findings:
                tally(*near(b, model.coefficients()[k], f"b of tap {k} plate {j} against the model's own"))
        if baseline:
            for p in range(n - 4, n):
                zero = model.out_width([model.tap_width(i, emulated.read_plates.get((i, p), 0), 0.0) for i in range(4)])
                tally(*near(widths.get(("y", p), float("nan")), zero, f"baseline output of period {p}"))

    found = check.diagnose(measured)
    tally(found == findings, f"findings {sorted(found)}, want {sorted(findings)}")
    tally.report()


@cocotb.test()
async def nominal_taps(dut):
    # TEN shows tap 1 before and after, and TEST overrides it in between
    await run_case(dut, "nominal_taps", nominal(), 0.0, start_ns(3) + 60, set(), ten=1, tsel=1, release=True)


@cocotb.test()
async def adder_unit_missing(dut):
    await run_case(dut, "adder_unit_missing", nominal().with_adder_units(1, 6), 20.0, start_ns(2) + 160,
                   {("adder", 1)})


@cocotb.test()
async def weak_tap2_plate(dut):
    await run_case(dut, "weak_tap2_plate", nominal().with_plate_gain(2, 3, 0.9), 10.0, start_ns(4) + 10,
                   {("plate", 2, 3)})


@cocotb.test()
async def pulses_in_filter(dut):
    # 40 ns pulses fill every plate when TEST is first sampled, 5 ns before the phase 3 edge samples it
    await run_case(dut, "pulses_in_filter", nominal(), 40.0, start_ns(6) + 120, set(), baseline=True)
