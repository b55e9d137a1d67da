# hesfir

hesfir is a time-mode third-order low-pass FIR filter IP in SKY130 for a sensor interface whose
front end delivers readings as pulse widths at 5 MHz. It computes

    y[n] = 0.21 x[n] + 0.28 x[n-1] + 0.28 x[n-2] + 0.21 x[n-3]

on input pulses of 0 to 40 ns, from 1.62 to 1.98 V and -40 to 85 C, with zeros at 2.5 MHz and near
1.38 MHz. Every product and sum is a charge on a MIM capacitor. A time register is precharged to
VDD, an input pulse discharges it through a weighted cascode NMOS branch, and a readout ramp through
a reference branch runs until an inverter comparator trips at VDD/2. The comparators' trip point is
held at VDD/2 by a replica-inverter loop. Gains are ratios of identical unit devices on one plate
and one bias, so they move little across the specified corners. The fixed output width O (below) is
a small difference of the adder's and the taps' ramp times and comparator delays, and it moves with
the corner far more than the gains do.

## Block diagram

```
             +-- tap 0: branches, comparator, 1 plate  -- T0 --+
 IN --buf--+-+-- tap 1: branches, comparator, 2 plates -- T1 --+
           | +-- tap 2: branches, comparator, 4 plates -- T2 --+-- time adder ------------ OUT
           | +-- tap 3: branches, comparator, 4 plates -- T3 --+
           |                                     T0..T3 -- 4:1 mux, driver ------ TOUT
 IREF -- cascode mirror (VBN, VBC) -- replica trip-point loop (VCTL) -> every tap and the adder
 CLK, FRAME, RSTN, TEN, TSEL, TEST -- controller (sky130_fd_sc_hd) -> enables, plate selects, precharges
```

Each tap has one capture branch, one readout branch and one comparator, and a pool of plates
that take turns on them (1, 2, 4 and 4 plates for taps 0 to 3). The plate of slot n mod P captures
x[n] in phase 1 of period n and is read onto T_k in phase 2 of period n + k, so no sample is passed
along a delay line and the plates of a tap differ only by their capacitors and switches. The adder
integrates T0..T3 in phase 2 and reads out from the phase 3 edge, so OUT is a pulse of width
O + sum b_k x[n-k], where O is a fixed width (the step bench's zero-input width in the CI run of 077693e,
extracted core: 18.05 ns at tt, 18.77 ns at ss, 13.29 ns at ff).

| Cell | File | Function |
|---|---|---|
| hesfir_tr | cells/hesfir_tr.spice | z^-1 multiplier cell: capture branch of 3 or 4 units, readout branch of 10 units, both steered with a dump, comparator, first plate |
| hesfir_plate | cells/hesfir_plate.spice | pool plate: 1 pF MIM, precharge, its own capture and readout steering NMOS, sense switch onto the comparator input |
| hesfir_add | cells/hesfir_add.spice | time adder: 2 pF MIM, four input branches of 7 units, readout branch of 10 units, comparator of twelve first-stage slices switched off from the trip to the precharge |
| hesfir_cmpbias | cells/hesfir_cmpbias.spice | replica of the comparators' first stage, error amplifier against a resistor divider, VCTL |
| hesfir_bias | cells/hesfir_bias.spice | cascode NMOS mirror from IREF: VBN and VBC |
| hesfir_tout | cells/hesfir_tout.spice | 4:1 selection of T0..T3 and a driver into 2 pF |
| hesfir_ctrl | rtl/hesfir_ctrl.sv | phase and slot registers, FRAME alignment, branch enables and plate controls, TOUT selects and the test sequence; synthesised to sky130_fd_sc_hd |
| hesfir | cells/hesfir.spice | top level |

## Ports

| Port | Dir | Description |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V |
| CLK | in | 20 MHz; each rising edge starts a 50 ns phase |
| FRAME | in | 5 MHz, high during phase 1; sampled by the falling CLK edge 25 ns into phase 1, so its edges may lie anywhere within 24 ns of the phase-1 edges |
| RSTN | in | active low; asserted at once, released on a rising CLK edge |
| IN | in | input pulse, rising 5 ns after the phase-1 edge, 0 to 40 ns wide |
| IREF | in | 10 uA into the mirror |
| OUT | out | output pulse from the phase-3 edge, load 100 fF |
| TOUT | out | tap TSEL's pulse into 2 pF while TEN is high, low otherwise |
| TEN, TSEL[1:0] | in | show a tap on TOUT |
| TEST | in | production test sequence, below; overrides TEN and TSEL |

The Icarus cases run FRAME 0.5 ns early and late, and the whole-filter corner sequence runs it 1 ns
early (zero, the pedestal and its step) and then 1 ns late (40 ns held). FRAME realigns the phase
register every period. The slot register, which picks each pool's plate, is reset only by RSTN, so
a state that is not one-hot (as a CLK runt taken by some of its flops would leave) selects no plate
and reloads 0001 on the next rising CLK edge; two Icarus cases force 0000 and 0011 into it.

## Production test

TEST is sampled on the falling CLK edge in phase 3. From the next period the controller holds the
input off, through a kit and2 in front of the input buffer whose second input (IN_EN) changes only
at the phase-4 edge, so the plates capture zero exactly as they would with no pulse. The tester
drives a 40 ns pulse on IN every period. The reference is let in eight periods after TEST was
sampled (period n), and then every nine periods, four rounds in all, each one slot later, so all 11
plates are measured. TOUT shows T0..T3 in periods n-4 to n-1 and again in n to n+3, which are the
same plates, and OUT in the same periods gives b_k = (y[n+k] - y[n+k-4]) / x_ref. After the fourth
round the input stays off and TOUT low until TEST falls.

The `prodtest` bench runs one round on the whole filter at tt in CI. `make prodtest-corners` runs
all four rounds at tt, ss and ff. The cocotb bench (tests/ctrl/sequence_bench.py, run by `ctrlsim`)
drives the controller in Icarus with the plates and the adder emulated on the model, and checks
that the sequence yields the model's coefficients, flags a missing adder unit and a weak tap-2
plate on the right tap and plate, and leaves no earlier input in the baseline.

Every plate's coefficient from the four rounds of `make prodtest-corners` on this version (whole
filter on the extracted core with the controller in Icarus, OUT widths), all within 4 % of
nominal (at most 3.0 % below, b3 plate 0 at ff). Plate 0 is the first plate inside hesfir_tr, the others are pool plates.

| Tap, plate | tt | ss | ff |
|---|---|---|---|
| b0, plate 0 | 0.2082 | 0.2081 | 0.2078 |
| b1, plate 0 | 0.2746 | 0.2743 | 0.2733 |
| b1, plate 1 | 0.2755 | 0.2752 | 0.2744 |
| b2, plate 0 | 0.2743 | 0.2739 | 0.2723 |
| b2, plate 1 | 0.2753 | 0.2748 | 0.2735 |
| b2, plate 2 | 0.2752 | 0.2747 | 0.2734 |
| b2, plate 3 | 0.2752 | 0.2747 | 0.2734 |
| b3, plate 0 | 0.2059 | 0.2055 | 0.2036 |
| b3, plate 1 | 0.2066 | 0.2063 | 0.2046 |
| b3, plate 2 | 0.2066 | 0.2062 | 0.2045 |
| b3, plate 3 | 0.2066 | 0.2062 | 0.2045 |

## Model

model/hesfir.py is the behavioural model on pulse widths in ns. Tap k's plate p gives
w = z[k][p] - a[k][p] (x + c2[k] x^2 + c3[k] x^3), and the adder gives
OUT = O + sum_k g[k] (z[k][0] - w_k), so every plate keeps its own gain and zero-input width and the
model shows the pattern over the four slots. Jitter is the noise estimate of the corner. The
`model` bench (benches/model_bench.py) takes every parameter from that corner's block runs: the
block deck (benches/model_blocks.sp, written by benches/model_deck.py) runs the four tap cells with
their pools and the adder on the real bias cells, each tap with its own input, and the noise deck
gives the jitter. It drives every controller level through a kit buf_2, 0.2 ns after the CLK edge
as the controller in the whole filter does, because several branch edges now fall at the start of
a ramp and the widths depend on that delay (Design failures, "Model agreement with edges at the
ramps' starts"). It prints notch_db and sndr_db from the fitted model and agree_ns against one
whole-filter impulse of 30 ns on transistors at the same corner. The block deck runs at reltol
2.5e-5 and a 0.125 ns cap, because at the whole filter's settings it places the adder's trip early
(Design failures, "Model agreement"); `make convergence` compares it with settings four times
tighter.

## Results

Every row of the specification with its figures at tt, ss and ff, from the CI run of 077693e
(.ci/run in a fresh clone with an empty HOME; its time is in CI time under doc/). The figures come
from the extracted core (hesfir_tr) with the other cells' schematics, from the bench named in the
Run column; the model rows come from the model fitted to that corner's block runs. Rows at typical
alone (supply, notch, logic, flow, production test) have one figure. The noise rows are estimates
from .noise, as the specification asks. Everything not met is listed, with its figure and reason,
in `signoff/pending`. The transient settings were shown to converge on the extracted core (`make
convergence`, doc/convergence.rst) on the version of the linearity work, where every judged figure
of the corner sequence at tt and ss moved by at most 12.9 ps at settings four times tighter and the
model's block deck by at most 4.2 ps. It has not been rerun since the adder's slices and kick
capacitors and the trip-point loop changed, and that rerun stands in `signoff/pending`.

| Row | Limit | tt | ss | ff | Run | Verdict |
|---|---|---|---|---|---|---|
| tap0_gain | 0.2016 to 0.2184 | 0.2110 | 0.2099 | 0.2116 | gain | met |
| tap1_gain | 0.2688 to 0.2912 | 0.2804 | 0.2788 | 0.2807 | gain | met |
| tap2_gain | 0.2688 to 0.2912 | 0.2792 | 0.2788 | 0.2786 | gain | met |
| tap3_gain | 0.2016 to 0.2184 | 0.2104 | 0.2096 | 0.2098 | gain | met |
| tap0_mismatch | at most 6% | 3.801 |  |  | mm | met |
| tap1_mismatch | at most 6% | 2.507 |  |  | mm | met |
| tap2_mismatch | at most 6% | 2.945 |  |  | mm | met |
| tap3_mismatch | at most 6% | 2.271 |  |  | mm | met |
| step_y0 | 13.0 to 15.0 ns | 14.04 | 14.21 | 13.98 | step | met |
| step_y1 | 14.4 to 16.4 ns | 15.36 | 15.58 | 15.29 | step | met |
| step_y2 | 14.4 to 16.4 ns | 15.37 | 15.58 | 15.29 | step | met |
| step_y3 | 13.0 to 15.0 ns | 13.97 | 14.22 | 13.88 | step | met |
| noise | at most 80 ps | 51.74 | 59.28 | 46.26 | noise | met |
| noise_stretch | at most 40 ps | 51.74 | 59.28 | 46.26 | noise | missed (stretch) |
| supply_current | at most 260 uA | 231.6 |  |  | supply | met |
| tout_width | at most 0.2 ns | 0.01397 | 0.1803 | 0.05266 | tout | met |
| notch_transistors | at least 25 dB | 53.08 |  |  | notchtr | met |
| dc_gain | 0.9408 to 1.0192 | 0.9816 | 0.9821 | 0.9804 | dcgain | met |
| loop_phase_margin | at least 45 deg | 84.91 | 81.80 | 87.50 | loop | met |
| loop_startup | at most 20 us | 4.340 | 4.420 | 4.510 | startup | met |
| model_notch | at least 30 dB | 66.95 | 57.44 | 64.60 | model | met |
| model_agreement | at most 0.3 ns | 0.06102 | 0.05086 | 0.07217 | model | met |
| sndr | at least 40 dB | 47.94 | 44.24 | 48.27 | model | met (stretch) |
| logic_bench | at most 0 | 0 |  |  | ctrlsim | met |
| logic_reset | at most 0 | 0 |  |  | ctrlsim | met |
| flow_violations | at most 0 | 0 |  |  | flow | met |
| flow_setup | at least 0 ns | 0.7398 |  |  | flow | met |
| flow_hold | at least 0 ns | 0.1065 |  |  | flow | met |
| pattern_mismatch | at most 80 ps | 103.6 |  |  | mm | missed (pending) |
| noise_mismatch | at most 75 ps | 57.00 |  |  | mm | met |
| step_return | at most 20 ps | 2.900 | 2.650 | 4.410 | step | met |
| gain_linearity | at most 60 ps | 20.30 | 36.99 | 29.23 | gain | met |
| prodtest_b0 | 0.2016 to 0.2184 | 0.2105 |  |  | prodtest | met |
| prodtest_b1 | 0.2688 to 0.2912 | 0.2809 |  |  | prodtest | met |
| prodtest_b2 | 0.2688 to 0.2912 | 0.2806 |  |  | prodtest | met |
| prodtest_b3 | 0.2016 to 0.2184 | 0.2106 |  |  | prodtest | met |
| model_notch_tt | at least 30 dB | 66.95 |  |  | model | met |

step_return, gain_linearity, noise_mismatch, pattern_mismatch, model_notch_tt and the prodtest
rows are the project's own. The gain, step, dcgain, tout and gain_linearity rows come from one run of
the corner sequence a corner; gain_linearity is the rms of its outputs about the least-squares taps
and offset, over inputs from 0 to 40 ns at most 5 ns apart. The tap mismatch figure is the mean plus
three sample standard deviations of the tap's gain error over the 20 samples, as signoff judges it
against the specification's row, whose locked limit is a bound above. The mean less three sample
standard deviations is -2.57, -3.48, -2.89 and -4.35 % on taps 0 to 3, so the error's size is
within 6 % on both sides. noise_mismatch is each sample's noise estimate at 40 ns input, with every
compared plate held at its own trip: 46.9 to 57.0 ps. pattern_mismatch takes, in each sample, the rms
of the output widths over the four pool slots at 0 and at 40 ns input, the larger of the two
root-sum-square with that sample's noise estimate: 3.9 to 19.8 ps at zero input and 10.2 to 92.3 ps
at 40 ns, so 8 of the 20 exceed 80 ps (worst 103.6 ps, sample 17).

Current of each block at tt, from the same run's `supply` bench (whole filter, 20 ns input held,
every block fed from the one supply through its own 0 V source, average over periods 5 to 8):

| Block | Current at tt (uA) |
|---|---|
| hesfir_bias (unit mirrors for VBN and VBC) | 19.29 |
| hesfir_cmpbias (divider, replica and error amplifier) | 13.43 |
| four hesfir_tr tap cells with their pool plates | 105.59 |
| hesfir_add | 56.46 |
| hesfir_tout (disabled) | 0.0002 |
| input gate and readout buffers | 2.34 |
| controller (standard cells as transistors) | 24.40 |
| IREF (10 uA source with its 10 Mohm) | 10.10 |
| total (supply_current row) | 231.60 |

## Drawn core

The tap cell hesfir_tr is drawn by `layout/hesfir_tr.py` with klayout.db (`make layout` writes
build/layout/hesfir_tr.gds). Every device sits in one row, the gates' contacts in a line above it,
and each net runs on its own met2 track in the channel above the row, reached by one met1 stub from
each terminal. The 14 branch units are interleaved in the row (capture units at slots 2, 5, 10 and 13)
between two shorted dummies, and the first plate's MIM sits above the channel over the plate's own
devices, with the comparator next to them. Every port, including the pool buses DC, DR, SENSE, CP and
RP, is labelled on its track. The same function draws the plate for a later hesfir_plate cell.
`make layout` then checks that nsdm and psdm enclose every diffusion and tap by 0.125 um (the kit's
rules nsd.5a and psd.5a, `layout/implants.py`). signoff's drc does not report these: the kit's
KLayout deck has no such rule, and Magic's rules work on its own diffusion types, with no implant
layer.

![hesfir_tr](doc/layout.png)

`signoff run signoff/hesfir_tr.toml` (kind analog) checks DRC, LVS and extraction and runs the
`trgain` bench on the extracted core with three schematic pool plates, the real bias cells and the
adder's and TOUT's input stages on OUT. The figures below are from that run in this version.

| Row | Limit | tt | ss | ff | Run | Verdict |
|---|---|---|---|---|---|---|
| tr_gain | 0.384 to 0.416 | 0.4064 | 0.4076 | 0.4043 | trgain, extracted core | pending |

The row is open because the bench's other cells have no layout yet, so signoff counts it as met on
the schematic. signoff/hesfir.toml gives hesfir_tr its layout key, so every whole-filter bench runs
the extracted core. The pool plates are still schematic and carry the totals that `signoff extract`
gives on the first plate's nets (35 fF on the plate node, 9 and 11 fF on the steering gates).

## Tools

The project needs `signoff`, the sign-off command installed on the build machine. Its last line is
the verdict, and only `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that everything that failed
is on `signoff/pending`. It also needs ngspice 45 with its d_cosim bridge to Icarus (ivlng), Yosys
with read_slang, Icarus Verilog 13, OpenROAD-flow-scripts under `$FLOW_HOME`, the sky130A kit under
`$PDK_ROOT`, Python 3 with numpy, scipy, pytest and cocotb (`requirements.txt`), and a Python with
the klayout module for the layout (`$PYTHON_EXE`).

The whole-filter benches run the synthesised controller in Icarus through d_cosim, with its
outputs through kit buffers into the analog blocks (top level `hesfir_cosim`). Icarus passes each
port as one 32-bit word, so the wrapper splits the outputs into ports of at most 32 bits. The
mismatch bench drives kit inv_2 instead (top level `hesfir_mm`), each output inverted in the event
domain before its bridge, which is cheaper a period and agreed with the buffers within 6 ps at tt.
(A bridge whose low level lies above its high level steps at once rather than over its rise time.)

The `gain`, `step`, `dcgain` and `tout` benches take their figures from one run of the corner
sequence (benches/seq.py): the first of them at a corner simulates it in build/seq/, under a folder
named by a hash of everything the run reads (deck, corner, netlists, controller model and
settings), and the others wait for its lock and read its log, so a changed cell or corner gets a
run of its own. `rm -rf build/seq` clears them. The `supply` bench runs the
controller's transistors, in a copy of `hesfir` and `hesfir_core` that the deck writer puts into
the deck (`split_hesfir`) with each block on its own VDD net. Every block and the reference
current are fed from the one supply through a 0 V source of their own, so the bench prints each
block's current (`idd_bias_ua`, `idd_taps_ua` and so on) beside the total `idd_ua`, and
benches/supply_parts.py fails the run when the parts do not add up to the total within 0.05 uA.
ngspice lowercases the path in d_cosim's sim_args, so the project must lie on a path without
capitals; the build stops with a message otherwise.

## Use

Set up, then run the main job (the whole filter on transistors at typical, fed with one 30 ns
impulse; it prints the output widths yN and the tap gains bK, in about 4.5 minutes of CPU on one core):

    make setup
    make demo

Run the tests:

    make test

CI (`.ci/run`) builds everything from source, runs `signoff run` on each configuration in
`signoff/`, prints `signoff/pending` and runs `make test`.

Outside CI, `make convergence` runs the corner sequence at tt and ss at the CI's transient settings and at
settings four times tighter, and writes the comparison into doc/convergence.rst.
`make handover` runs the whole filter at ss and ff with the sense switch gates saved, and prints the
shortest gap between one plate's switch turning off and the next one's turning on in each pooled
tap (49.59 ns at ss and 49.76 ns at ff in this version, extracted core).
`make ramp` runs the whole filter through a ramp of 12 to 32 ns in 1 ns steps at tt and ss and prints
the residual about least-squares taps, the output's increment per step and VBN and VBC around every
branch edge.
`make crossings` runs the block benches at the crossings of process, temperature, supply, passives and
IREF, and writes their figures against the budgets into doc/crossings.rst.
`make flow` runs the controller through the stock OpenROAD flow (flow/run_flow.py, into build/flow)
and prints its violations and its worst setup and hold slack over the slow and fast corners; CI
runs the same script as the `flow` bench.

## Repository

| Folder | Contents |
|---|---|
| cells/ | hand-written SPICE, one block a file, and the top level |
| rtl/ | the controller in SystemVerilog |
| layout/ | the drawn core's klayout.db script and its implant enclosure check |
| model/ | the behavioural model (model/hesfir.py) |
| flow/ | the stock OpenROAD flow's configuration, SDC and script for the controller |
| benches/ | ngspice decks; the whole-filter decks are written by scripts/make_benches.py from benches/sequences.py, and benches/figures.py turns their output widths into figures |
| scripts/ | deck writer, the netlist writers that turn Yosys's netlist into SPICE and into the co-simulated view, the convergence comparison and the datasheet's tables and plots (scripts/datasheet.py, `make datasheet`) |
| signoff/ | configuration, the locked limits' copies, the pending list, and the configurations of `make demo` (demo/), `make convergence` (convergence/), `make handover` (handover/), `make crossings` (crossings/) and `make prodtest-corners` (prodtest/) |
| tests/ | unit tests of the measurements and scripts, the controller's Icarus and cocotb benches (ctrl/), planted faults (faults/) and our test inputs (cases/) |
| doc/ | datasheet, design review, design failures, CI time, transient convergence, crossings, the plots |
