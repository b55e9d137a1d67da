#!/usr/bin/env python3
"""Writes benches/model_blocks.sp, the model bench's block deck, from the input sequence below."""

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]

# Transient settings of the block deck. At the whole filter's settings (reltol 1e-4, 0.5 ns cap) this
# deck, which has none of the controller's edges, placed the adder's trip early: at tt the output with
# every tap at zero input read 15.70 ns, against 15.92 ns at reltol 2.5e-5 and a 0.125 ns cap and 15.93 ns
# in the whole filter, and the model missed the whole filter's impulse by up to 0.38 ns at ff (see
# Design failures, "Model agreement"). So the model bench runs it at the tighter settings, and
# make convergence compares them with settings four times tighter again ("check").
SETTINGS = {
    "model": {"options": "klu reltol=2.5e-5", "cap_ns": 0.125, "deck": "model_blocks.sp",
              "about": "reltol 2.5e-5, 0.125 ns step cap"},
    "check": {"options": "klu reltol=6.25e-6", "cap_ns": 0.03125, "deck": "model_blocks_check.sp",
              "about": "reltol 6.25e-6, 0.03125 ns step cap"},
}
DECKS = {setting: ROOT / "benches" / values["deck"] for setting, values in SETTINGS.items()}
DECK = DECKS["model"]

POOL = (1, 2, 4, 4)
FIRST_NS = 200.0
EDGE_NS = 0.2
IN_DELAY_NS = 5.0
# The controller's levels reach the analog blocks as in the whole filter: each from a 0.2 ns ramp
# that starts as CLK crosses half the supply, about 0.1 ns after the clock source's edge starts,
# through a kit buf_2. Edges that fall at the start of a ramp make the widths depend on this delay.
CONTROLLER_DELAY_NS = 0.2

# Captured widths in ns, one row a tap, one column a capture period. Tap 0 reads its one plate in
# the period of the capture, and the pools read each plate in the period after. The widths settle
# from the operating point over the first periods (tap 0 at zero input read 36.00 ns in period 1
# and 35.43 ns in period 5 at tt), so periods 0 to 3 hold zero and only the reads of periods 4 to
# 11 are fitted, which also puts them where the whole-filter benches count their outputs.
#
# The adder is measured as in the filter's impulse response: one read with every tap at zero input
# (period 7) and one for each branch with only its tap at 30 ns (periods 6, 8, 5 and 9 for taps 0
# to 3). The adder is not linear over its whole range: the line through those reads misses the
# reads with several short taps by 0.22 ns at tt and 0.59 ns at ff, so these (periods 4, 10 and
# 11) serve only the taps. With the others, tap 0 and plate 1 of tap 1 sweep the input range for
# the gain polynomials, and every plate of taps 2 and 3 is read at zero and at a width.
INPUTS = (
    (0, 0, 0, 0, 40, 0, 30, 0, 0, 0, 10, 20),
    (0, 0, 0, 20, 0, 0, 0, 30, 0, 40, 40, 0),
    (0, 0, 0, 40, 30, 0, 0, 0, 0, 20, 10, 0),
    (0, 0, 0, 40, 0, 0, 0, 0, 30, 10, 25, 0),
)
CAPTURES = len(INPUTS[0])
READS = list(range(4, 12))


def start_ns(period):
    return FIRST_NS + 200.0 * period


def capture_period(k, period):
    """Period whose capture tap k reads in the given period."""
    return period if POOL[k] == 1 else period - 1


def read_plate(k, period):
    return capture_period(k, period) % POOL[k]


def read_input(k, period):
    captured = capture_period(k, period)
    return float(INPUTS[k][captured]) if 0 <= captured < CAPTURES else 0.0


def adder_reads():
    """Reads with at most one tap away from zero input, the ones that the adder is fitted on."""
    return [n for n in READS if sum(read_input(k, n) > 0 for k in range(4)) <= 1]


def gain_class(k, plate):
    """Plates that the fit gives one gain. The pool plates of a pool of 4 are one schematic on one set
    of buses, so only the first plate, drawn in the core, keeps a gain of its own there."""
    return plate if POOL[k] <= 2 else min(plate, 1)


LOW, HIGH = "0", "{vdd}"


def windows(high_ns):
    """PWL points (time in ns, level) of a level that is high in the given (start, end) windows,
    else low."""
    out = [(0, LOW)]
    for start, end in high_ns:
        out += [(start - EDGE_NS / 2, LOW), (start + EDGE_NS / 2, HIGH), (end - EDGE_NS / 2, HIGH),
                (end + EDGE_NS / 2, LOW)]
    return out


def inverted(high_ns, first_low_end_ns):
    """PWL points of a level that is low until first_low_end_ns and in the given windows, else high."""
    out = [(0, LOW), (first_low_end_ns - EDGE_NS / 2, LOW), (first_low_end_ns + EDGE_NS / 2, HIGH)]
    for start, end in high_ns:
        out += [(start - EDGE_NS / 2, HIGH), (start + EDGE_NS / 2, LOW), (end - EDGE_NS / 2, LOW),
                (end + EDGE_NS / 2, HIGH)]
    return out


def source(name, node, points, controller=True):
    """A PWL level: a controller output through buf_2, every edge later by the controller's delay,
    or an input through 500 ohm as the bench's sources drive the filter."""
    delay_ns = CONTROLLER_DELAY_NS if controller else 0.0
    points = [f"0 {level}" if time == 0 else f"{time + delay_ns:.2f}n {level}" for time, level in points]
    lines = [f"v{name} {node}_drive 0 pwl("]
    for index in range(0, len(points), 8):
        lines.append("+ " + " ".join(points[index:index + 8]))
    lines.append("+ )")
    lines.append(driver(name, node) if controller else f"r{name} {node}_drive {node} 500")
    return lines


def driver(name, node):
    return f"x{name} {node}_drive 0 0 vdd vdd {node} sky130_fd_sc_hd__buf_2"


def periodic(name, node, delay_ns, width_ns):
    return [f"v{name} {node}_drive 0 pulse(0 {{vdd}} {delay_ns + CONTROLLER_DELAY_NS - EDGE_NS / 2:g}n {{edge}} {{edge}} "
            f"{{{width_ns:g}n-edge}} 200n)", driver(name, node)]


def pool_controls(size):
    """CSEL, RSEL, SNS and PRE_N of each plate of a pool, read one period after its capture."""
    lines = []
    periods = CAPTURES + 1
    for p in range(size):
        captures = [n for n in range(CAPTURES) if n % size == p]
        reads = [n for n in range(periods) if (n - 1) % size == p]
        name = f"{size}_{p}"
        lines += [f"* plate {p} of a pool of {size}"]
        lines += source(f"csel{name}", f"csel{name}", windows([(start_ns(n) - 25, start_ns(n) + 50) for n in captures]))
        lines += source(f"rsel{name}", f"rsel{name}", windows([(start_ns(n), start_ns(n) + 100) for n in reads]))
        # every sense line sits on its precharged plates until the first capture
        lines += source(f"sns{name}", f"sns{name}",
                        [(0, HIGH), (start_ns(0) - 50 - EDGE_NS / 2, HIGH), (start_ns(0) - 50 + EDGE_NS / 2, LOW)]
                        + windows([(start_ns(n), start_ns(n) + 150) for n in reads])[1:])
        lines += source(f"pre{name}", f"pre{name}_n", inverted([(start_ns(n) + 100, start_ns(n) + 150) for n in reads],
                                                               start_ns(0) - 50))
    return lines


def input_pulses(k):
    points = [(0, LOW)]
    for n, width in enumerate(INPUTS[k]):
        if width <= 0:
            continue
        rise = start_ns(n) + IN_DELAY_NS - EDGE_NS / 2
        points += [(rise, LOW), (rise + EDGE_NS, HIGH), (rise + width, HIGH), (rise + width + EDGE_NS, LOW)]
    return source(f"in{k}", f"in{k}", points, controller=False)


def width(name, node, after_ns):
    return (f".meas tran {name} trig v({node}) val='vdd/2' td={after_ns:.1f}n rise=1 "
            f"targ v({node}) val='vdd/2' td={after_ns:.1f}n fall=1")


def deck(setting="model"):
    stop = start_ns(READS[-1] + 1)
    values = SETTINGS[setting]
    lines = [
        "model_blocks: the four tap cells with their pools and the adder on the real bias cells, one input a tap"
        + ("" if setting == "model" else f", {values['about']}"),
        "* generated by benches/model_deck.py; do not edit",
        "",
        ".param vdd=1.8",
        ".param edge=0.2n",
        f"* {values['about']} (see the settings in benches/model_deck.py)",
        f".option {values['options']}",
        "",
        "vdd vdd 0 {vdd}",
        "",
        "* reference current and bias",
        "iref vdd iref 10u",
        "rref vdd iref 10meg",
        "xbias vdd 0 iref vbn vbc hesfir_bias",
        "xcmpbias vdd 0 vbn vbc vctl vctl hesfir_cmpbias",
        "",
        "* enables and readout edges at the controller's times, 200 ns period from 200 ns",
        "* CAPEN from 25 ns before phase 1 to the phase 2 edge, RDEN (also the adder's input enable)",
        "* from the phase 1 edge to the phase 3 edge, RD in phase 2, the adder's RDEN from the phase 2",
        "* edge to 25 ns into phase 4, its precharge in phase 1 and its RD in phases 3 and 4.",
    ]
    lines += periodic("capen", "capen", start_ns(0) - 25, 75)
    lines += periodic("rden", "rden", start_ns(0), 100)
    lines += periodic("rd", "rd_c", start_ns(0) + 50, 50)
    lines += periodic("addrden", "add_rden", start_ns(0) + 50, 125)
    lines += periodic("addpre", "add_pre_n", start_ns(0) + 50, 150)
    lines += periodic("addrd", "add_rd_c", start_ns(0) + 100, 100)
    lines += ["", "* tap 0's plate precharges in every phase 3"]
    lines += source("pre1", "pre1_n", inverted([(start_ns(n) + 100, start_ns(n) + 150) for n in range(CAPTURES + 1)],
                                               start_ns(0) - 50))
    lines += [""]
    lines += pool_controls(2) + [""] + pool_controls(4)
    lines += ["", "* inputs 5 ns into phase 1, widths at half swing, one source a tap"]
    for k in range(4):
        lines += input_pulses(k)
    lines += [
        "",
        "* input gates and readout buffers as in the core",
        "xgatein0 in0 vdd 0 0 vdd vdd in0_b sky130_fd_sc_hd__and2_4",
        "xgatein1 in1 vdd 0 0 vdd vdd in1_b sky130_fd_sc_hd__and2_4",
        "xgatein2 in2 vdd 0 0 vdd vdd in2_b sky130_fd_sc_hd__and2_4",
        "xgatein3 in3 vdd 0 0 vdd vdd in3_b sky130_fd_sc_hd__and2_4",
        "xbufrd rd_c 0 0 vdd vdd rd sky130_fd_sc_hd__buf_4",
        "xbufard add_rd_c 0 0 vdd vdd add_rd sky130_fd_sc_hd__buf_4",
        "",
        "* taps wired as in the core, a = 3/10, 4/10, 4/10, 3/10",
        "xtr0 vdd 0 vbn vbc vctl in0_b capen rden rd 0 vdd vdd vdd pre1_n t0 dc0 dr0 s0 cp0 rp0 hesfir_tr",
        "xtr1 vdd 0 vbn vbc vctl in1_b capen rden rd vdd csel2_0 rsel2_0 sns2_0 pre2_0_n t1 dc1 dr1 s1 cp1 rp1 hesfir_tr",
        "xplate1_1 vdd 0 dc1 dr1 s1 cp1 rp1 csel2_1 rsel2_1 sns2_1 pre2_1_n hesfir_plate",
        "xtr2 vdd 0 vbn vbc vctl in2_b capen rden rd vdd csel4_0 rsel4_0 sns4_0 pre4_0_n t2 dc2 dr2 s2 cp2 rp2 hesfir_tr",
        "xplate2_1 vdd 0 dc2 dr2 s2 cp2 rp2 csel4_1 rsel4_1 sns4_1 pre4_1_n hesfir_plate",
        "xplate2_2 vdd 0 dc2 dr2 s2 cp2 rp2 csel4_2 rsel4_2 sns4_2 pre4_2_n hesfir_plate",
        "xplate2_3 vdd 0 dc2 dr2 s2 cp2 rp2 csel4_3 rsel4_3 sns4_3 pre4_3_n hesfir_plate",
        "xtr3 vdd 0 vbn vbc vctl in3_b capen rden rd 0 csel4_0 rsel4_0 sns4_0 pre4_0_n t3 dc3 dr3 s3 cp3 rp3 hesfir_tr",
        "xplate3_1 vdd 0 dc3 dr3 s3 cp3 rp3 csel4_1 rsel4_1 sns4_1 pre4_1_n hesfir_plate",
        "xplate3_2 vdd 0 dc3 dr3 s3 cp3 rp3 csel4_2 rsel4_2 sns4_2 pre4_2_n hesfir_plate",
        "xplate3_3 vdd 0 dc3 dr3 s3 cp3 rp3 csel4_3 rsel4_3 sns4_3 pre4_3_n hesfir_plate",
        "",
        "* adder and the idle test output on the tap lines",
        "xadd vdd 0 vbn vbc vctl t0 t1 t2 t3 rden add_rden add_rd add_pre_n out hesfir_add",
        "xtout vdd 0 t0 t1 t2 t3 0 0 0 0 tout hesfir_tout",
        "cout out 0 100f",
        "ctout tout 0 2p",
        "",
        "* the core's estimated wire loads; each input line carries the shared one's",
        "cw_in0 in0_b 0 60f",
        "cw_in1 in1_b 0 60f",
        "cw_in2 in2_b 0 60f",
        "cw_in3 in3_b 0 60f",
        "cw_rd rd 0 60f",
        "cw_capen capen 0 60f",
        "cw_rden rden 0 80f",
        "cw_t0 t0 0 40f",
        "cw_t1 t1 0 40f",
        "cw_t2 t2 0 40f",
        "cw_t3 t3 0 40f",
        "cw_vbn vbn 0 150f",
        "cw_vbc vbc 0 150f",
        "cw_vctl vctl 0 100f",
        "cw_ard add_rd 0 10f",
    ]
    for k, size in ((1, 4), (2, 12), (3, 12)):
        lines += [f"cw_{net}{k} {net}{k} 0 {size}f" for net in ("dc", "dr", "s", "cp", "rp")]
    lines += ["", ".save v(out) v(t0) v(t1) v(t2) v(t3)", f".tran 0.1n {stop:.0f}n 0 {values['cap_ns']:g}n", "",
              "* tap widths and OUT in each period"]
    for n in READS:
        lines += [width(f"t{k}_{n}", f"t{k}", start_ns(n) + 45) for k in range(4)]
        lines += [width(f"y_{n}", "out", start_ns(n) + 95)]
    lines += ["", ".end"]
    return "\n".join(lines) + "\n"


def main():
    for setting, path in DECKS.items():
        path.write_text(deck(setting))
        print(f"wrote {path.relative_to(ROOT)}")


if __name__ == "__main__":
    sys.exit(main())
