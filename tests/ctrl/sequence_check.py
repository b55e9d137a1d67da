"""Plates, pools and adder steered by the controller's levels, and what a tester takes from the test sequence."""

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path[:0] = [str(ROOT), str(ROOT / "benches")]
from model.hesfir import POOL  # noqa: E402
import figures  # noqa: E402

NOMINAL_A = (0.3, 0.4, 0.4, 0.3)
NOMINAL_B = (0.21, 0.28, 0.28, 0.21)
FIRST_SAMPLE_NS = 125.0     # TEST is sampled on the falling CLK edge in phase 3
ROUNDS = 4
ROUND_PERIODS = 9
LEAD_PERIODS = 8            # from the period that first samples TEST to the first reference


def bit(value, index):
    return (value >> index) & 1


def plate_controls(k, plate, levels):
    """(capture select, read select, sense switch, precharge_n) of one plate, wired as in the top
    level: plate s of a pool of P captures on select s and reads on the levels of slot s + k mod P."""
    if k == 0:
        return 1, 1, 1, levels["pre1_n"]
    size = "2" if POOL[k] == 2 else "4"
    read = (plate + k) % POOL[k]
    return (bit(levels["csel" + size], plate), bit(levels["rsel" + size], read),
            bit(levels["sns" + size], read), bit(levels[f"pre{size}_n"], read))


class PlateFilter:
    """Each plate holds the input width it has captured since its last precharge. The model turns what
    a plate holds into its tap width and four tap widths into OUT."""

    def __init__(self, model):
        self.model = model
        self.held = [[0.0] * size for size in POOL]
        self.captured = {}      # (tap, period): plate
        self.read_plates = {}   # (tap, period): plate
        self.problems = []

    def capture(self, period, levels, width_ns):
        if not levels["capen"]:
            self.problems.append(f"period {period}: capture branches off in phase 1")
            return
        for k in range(4):
            plates = [j for j in range(POOL[k]) if plate_controls(k, j, levels)[0]]
            if len(plates) != 1:
                self.problems.append(f"period {period}: tap {k} captures on plates {plates}")
                continue
            self.held[k][plates[0]] += width_ns
            self.captured[k, period] = plates[0]

    def read(self, period, levels):
        """The four tap widths of phase 2, None for a tap that reads no plate or more than one."""
        if not (levels["rd"] and levels["rden"]):
            self.problems.append(f"period {period}: no readout edge or readout branches in phase 2")
            return [None] * 4
        widths = []
        for k in range(4):
            plates = [j for j in range(POOL[k]) if all(plate_controls(k, j, levels)[1:3])]
            if len(plates) != 1:
                self.problems.append(f"period {period}: tap {k} reads plates {plates}")
                widths.append(None)
                continue
            self.read_plates[k, period] = plates[0]
            widths.append(self.model.tap_width(k, plates[0], self.held[k][plates[0]]))
        return widths

    def precharge(self, levels):
        for k in range(4):
            for j in range(POOL[k]):
                if not plate_controls(k, j, levels)[3]:
                    self.held[k][j] = 0.0

    def output(self, period, widths, phase1, phase3):
        """OUT width, or None when a tap width is missing or the adder was not precharged in phase 1
        and enabled and read in phase 3."""
        if None in widths:
            return None
        if phase1["add_pre_n"] or not phase3["add_rden"] or not phase3["add_rd"]:
            self.problems.append(f"period {period}: adder not precharged, enabled and read")
            return None
        return self.model.out_width(widths)


def tout_tap(levels):
    """The tap shown on TOUT, None when TOUT is off; more than one select is refused."""
    selects = levels["tout_sel"]
    if selects == 0:
        return None
    if selects & (selects - 1):
        raise ValueError(f"TOUT selects {selects:04b} at once")
    return selects.bit_length() - 1


def reference_periods(first_sample_period):
    return [first_sample_period + LEAD_PERIODS + ROUND_PERIODS * r for r in range(ROUNDS)]


def expected_schedule(first_sample_period, period):
    """(input let in, tap on TOUT or None) of a period once TEST has been sampled."""
    for n in reference_periods(first_sample_period):
        if n - 4 <= period <= n + 3:
            return period == n, (period - n) % 4
    if period <= first_sample_period:
        raise ValueError("the sequence starts after the period that samples TEST")
    return False, None


def model_coefficients(model, k, plate, others, width_ns):
    """a and b of one plate from the model alone, the other taps reading zero on the plates given."""
    zero = [model.tap_width(i, others[i], 0.0) for i in range(4)]
    zero[k] = model.tap_width(k, plate, 0.0)
    loaded = list(zero)
    loaded[k] = model.tap_width(k, plate, width_ns)
    return ((zero[k] - loaded[k]) / width_ns, (model.out_width(loaded) - model.out_width(zero)) / width_ns)


def tester_coefficients(widths, first_sample_period, plates_of_round, width_ns):
    """{(tap, plate): (a, b)} as a tester takes them from OUT and TOUT, over every round."""
    found = {}
    for r, n in enumerate(reference_periods(first_sample_period)):
        figures_of_round = figures.round_coefficients(widths, n, width_ns)
        for k in range(4):
            found[k, plates_of_round[r][k]] = (figures_of_round[f"a{k}"], figures_of_round[f"b{k}"])
    return found


def diagnose(measured, tolerance=0.02):
    """Findings from measured {(tap, plate): (a, b)} against the nominal taps: ('plate', k, j) where a
    plate's a is off, ('adder', k) where every plate of tap k has its a but not its b, and
    ('output', k, j) where only some do."""
    findings = set()
    adder = {}
    for (k, j), (a, b) in measured.items():
        a_off = abs(a / NOMINAL_A[k] - 1) > tolerance
        b_off = abs(b / NOMINAL_B[k] - 1) > tolerance
        if a_off:
            findings.add(("plate", k, j))
        elif b_off:
            adder.setdefault(k, set()).add(j)
    for k, plates in adder.items():
        if plates == set(range(POOL[k])):
            findings.add(("adder", k))
        else:
            findings.update(("output", k, j) for j in plates)
    return findings
