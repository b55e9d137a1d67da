"""Input sequences and measured periods of the whole-filter benches, shared by the deck writer and the figures."""

import math
from dataclasses import dataclass, field

PERIOD = 200e-9          # one sample period, four 50 ns phases
FIRST_FRAME_NS = 200.0   # phase 1 of period 0 starts here
RESET_RELEASE_NS = 112.0
IN_DELAY_NS = 5.0        # IN rises this long after the phase 1 edge

# Outputs count from period 4. The zero-input width still settles by about 0.17 ns over the first
# periods after power-up (26.56 ns in period 1, 26.39 ns from period 5 at tt).


def start_ns(period):
    return FIRST_FRAME_NS + 200.0 * period


@dataclass
class Bench:
    name: str
    inputs: list                       # input width in ns for each period from 0
    outputs: list                      # periods whose OUT width is printed as yN
    about: str = ""
    tap_lines: list = field(default_factory=list)   # periods whose T_k and TOUT widths are printed
    frame_skews: dict = field(default_factory=dict)  # period: FRAME edges against the CLK edges in ns, where not 0
    top: str = "hesfir_cosim"                        # the controller in Icarus; "hesfir" has its transistors

    @property
    def periods(self):
        return len(self.inputs)

    def skew(self, period):
        return self.frame_skews.get(period, 0.0)


@dataclass
class GainBench(Bench):
    zero_period: int = 0
    fit_periods: list = field(default_factory=list)
    bias_period: int = 0          # a 40 ns capture, where VBN and VBC are read at capture and at readout


@dataclass
class StepBench(Bench):
    zero_periods: list = field(default_factory=list)
    step_period: int = 0
    pedestal_period: int = 0     # the pedestal's settled output, which the output four periods after the step must match


@dataclass
class DcBench(Bench):
    zero_periods: list = field(default_factory=list)
    high_periods: list = field(default_factory=list)
    high_width: float = 40.0


@dataclass
class NotchBench(Bench):
    zero_periods: list = field(default_factory=list)
    fit_periods: list = field(default_factory=list)
    frequency: float = 1.38e6
    mean_width: float = 20.0
    amplitude: float = 18.0


def notch_bench():
    frequency, mean, amplitude = 1.38e6, 20.0, 18.0
    sine = [mean + amplitude * math.sin(2 * math.pi * frequency * PERIOD * n) for n in range(10)]
    inputs = [0.0] * 5 + [round(width, 3) for width in sine]
    return NotchBench("notchtr", inputs, [4] + list(range(8, 15)), "sampled 1.38 MHz sine, 20 +- 18 ns",
                      zero_periods=[4], fit_periods=list(range(8, 15)), frequency=frequency,
                      mean_width=mean, amplitude=amplitude)


@dataclass
class ToutBench(Bench):
    selected: dict = field(default_factory=dict)    # period: tap shown on TOUT
    measured_periods: list = field(default_factory=list)


@dataclass
class SupplyBench(Bench):
    average_periods: list = field(default_factory=list)
    blocks: dict = field(default_factory=dict)      # block: pattern of the instance names on its VDD

    @property
    def parts(self):
        """Every draw on the supply: the blocks, and the reference current source."""
        return [*self.blocks, "ref"]


def supply_bench():
    # The input gate and the two readout buffers in hesfir_core count as glue. Each tap cell comes
    # with its pool plates.
    blocks = {"bias": r"xbias", "cmpbias": r"xcmpbias", "taps": r"xtr\d+|xplate\d+_\d+", "add": r"xadd",
              "tout": r"xtout", "glue": r"xgatein|xbufrd|xbufard", "ctrl": r"xctrl"}
    return SupplyBench("supply", [0.0] + [20.0] * 7, [], "20 ns input held", average_periods=[4, 5, 6, 7],
                       top="hesfir", blocks=blocks)


@dataclass
class MismatchBench(Bench):
    step_period: int = 8
    step_width: float = 40.0
    zero_pattern_periods: list = field(default_factory=list)
    high_pattern_periods: list = field(default_factory=list)


def mm_bench():
    # Zero, then 40 ns held. The rise gives each tap's gain, and four slots at each level give the patterns.
    # The controller drives through kit inv_2 from inverting bridges, about a fifth cheaper a period
    # than buf_2 and within 2 ps of it at tt (see CI time).
    inputs = [0.0] * 8 + [40.0] * 7
    return MismatchBench("mm", inputs, list(range(4, 15)), "zero, then 40 ns held",
                         step_period=8, step_width=40.0, zero_pattern_periods=[4, 5, 6, 7],
                         high_pattern_periods=[11, 12, 13, 14], top="hesfir_mm")


@dataclass
class ImpulseBench(Bench):
    zero_period: int = 8
    impulse_period: int = 4
    impulse_width: float = 30.0


def impulse_bench():
    inputs = [0.0] * 4 + [30.0] + [0.0] * 4
    return ImpulseBench("impulse", inputs, list(range(4, 9)), "one 30 ns impulse")


@dataclass
class HandoverBench(Bench):
    # sense switch gates of each pooled tap: (plate, NMOS gate net, PMOS gate net or None)
    # The first plate's PMOS gate is inside hesfir_tr, named xplate.snsn in the schematic and
    # xplate_snsn in the extraction, so only its NMOS gate, a port, is saved.
    pools: dict = field(default_factory=dict)
    first_start_period: int = 1      # hand-overs counted from here; before it every plate sits on the sense line


def handover_bench():
    core = "xdut.xcore"
    pools = {
        "tap1": [("xtr1", "xdut.sns2_1", None), ("xplate1_1", "xdut.sns2_0", f"{core}.xplate1_1.xdev.snsn")],
        "tap2": [("xtr2", "xdut.sns4_2", None), ("xplate2_1", "xdut.sns4_3", f"{core}.xplate2_1.xdev.snsn"),
                 ("xplate2_2", "xdut.sns4_0", f"{core}.xplate2_2.xdev.snsn"),
                 ("xplate2_3", "xdut.sns4_1", f"{core}.xplate2_3.xdev.snsn")],
        "tap3": [("xtr3", "xdut.sns4_3", None), ("xplate3_1", "xdut.sns4_0", f"{core}.xplate3_1.xdev.snsn"),
                 ("xplate3_2", "xdut.sns4_1", f"{core}.xplate3_2.xdev.snsn"),
                 ("xplate3_3", "xdut.sns4_2", f"{core}.xplate3_3.xdev.snsn")],
    }
    return HandoverBench("handover", [0.0, 40.0, 10.0, 30.0, 20.0, 40.0, 0.0], [],
                         "sense switch gates saved over six slot hand-overs", pools=pools)


@dataclass
class ProdtestBench(Bench):
    # TEST rises in phase 4 of the period before test_period, so phase 3 of test_period samples it
    # first. The controller then captures zero for seven periods and lets the reference in at
    # test_period + 8, and every nine periods after that, each round one slot later.
    test_period: int = 1
    rounds: int = 1
    reference_width: float = 40.0

    @property
    def reference_periods(self):
        return [self.test_period + 8 + 9 * round for round in range(self.rounds)]

    @property
    def test_rise_ns(self):
        return start_ns(self.test_period - 1) + 160


def prodtest_bench(rounds=1, name="prodtest"):
    # A 40 ns pulse arrives every period, before TEST as well, and the controller gates all but the
    # references. With test_period 1 the first baseline output is period 5, after the bias settles.
    test_period = 1
    last = test_period + 8 + 9 * (rounds - 1) + 3
    outputs = [p for round in range(rounds) for p in range(test_period + 4 + 9 * round, test_period + 12 + 9 * round)]
    about = "production test sequence, 40 ns on IN every period" + (f", {rounds} rounds" if rounds > 1 else ", one round")
    return ProdtestBench(name, [40.0] * (last + 1), outputs, about, tap_lines=list(outputs),
                         test_period=test_period, rounds=rounds)


@dataclass
class CornerBench(GainBench, StepBench, DcBench, ToutBench):
    """One sequence a corner that serves the gain, step, dcgain and tout rows."""


def corner_bench():
    # Zero; a 10 ns pedestal stepped to 30 ns for one sample, FRAME 1 ns early; then 40 ns held for
    # four samples, FRAME 1 ns late, for the DC gain. The pedestal runs seven samples before the step,
    # so that the pedestal's settled output (period 8) comes from the plates that give the output four
    # periods after the step (period 16), and the return shows charge passed on, not the slot pattern.
    # Five more samples fill the gaps to at most 5 ns over 0 to 40 ns, on both sides of 20 ns, so
    # that a step in the transfer shows in the fit's residual. The taps come by least squares over
    # every output from period 5. TOUT shows tap p mod 4 in period p, so the tap lines carry the
    # same load in periods 8 and 16.
    inputs = [0.0] * 5 + [10.0] * 7 + [30.0] + [10.0] * 4 + [40.0] * 4 + [25.0, 5.0, 35.0, 15.0, 20.0]
    periods = len(inputs)
    return CornerBench("seq", inputs, list(range(4, periods)),
                       "zero, then a 10 ns pedestal stepped to 30 ns for one sample with FRAME 1 ns early, "
                       "then 40 ns held with FRAME 1 ns late, then 25, 5, 35, 15 and 20 ns; "
                       "each tap on TOUT in turn",
                       tap_lines=list(range(1, periods)),
                       frame_skews={period: (-1.0 if period <= 16 else 1.0) for period in range(periods)},
                       zero_period=4, fit_periods=list(range(5, periods)), bias_period=17,
                       zero_periods=[4], step_period=12, pedestal_period=8,
                       high_periods=[20], high_width=40.0,
                       selected={period: period % 4 for period in range(1, periods)},
                       measured_periods=list(range(1, periods)))


@dataclass
class RampBench(Bench):
    zero_period: int = 4
    fit_periods: list = field(default_factory=list)
    full_period: int = 0          # first period whose four taps all hold ramp samples
    step_ns: float = 1.0
    bias_period: int = 0          # period whose VBN and VBC are printed around every branch edge
    edges_ns: dict = field(default_factory=dict)   # CLK edges that switch branches, ns into a period


def ramp_bench():
    # 12 to 32 ns in 1 ns steps, through 20 ns, where a capture ends 25 ns into phase 1, and
    # through outputs of 25 ns, which end 25 ns into phase 3. VBN and VBC are read 1 ns before and
    # 10 ns after each CLK edge that switches branches, in the period whose input is 23 ns: the
    # readout branches' enable at the phase 1 edge, the capture branches' disable and the adder
    # readout branch's enable at the phase 2 edge, the readout branches' disable at the phase 3
    # edge, and the capture branches' enable and the adder readout branch's disable 25 ns into
    # phase 4.
    inputs = [0.0] * 5 + [12.0 + i for i in range(21)]
    edges = {"rden_on": 0.0, "capen_off": 50.0, "rden_off": 100.0, "capen_on": 175.0}
    return RampBench("ramp", inputs, list(range(4, len(inputs))), "12 to 32 ns in 1 ns steps",
                     fit_periods=list(range(5, len(inputs))), full_period=8, bias_period=16, edges_ns=edges)


# The gain, step, dcgain and tout benches read their figures from one run of this sequence a corner
SEQ = corner_bench()
GAIN = STEP = DCGAIN = SEQ
NOTCH = notch_bench()
TOUT = SEQ
SUPPLY = supply_bench()
MM = mm_bench()
IMPULSE = impulse_bench()
HANDOVER = handover_bench()
PRODTEST = prodtest_bench()
PRODTEST_ALL = prodtest_bench(rounds=4, name="prodtest_all")
RAMP = ramp_bench()
ALL = [SEQ, NOTCH, SUPPLY, MM, IMPULSE, HANDOVER, PRODTEST, PRODTEST_ALL, RAMP]
