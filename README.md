# hesfir

hesfir is a time-mode third-order low-pass FIR filter IP in SKY130 for a sensor interface whose
front end delivers readings as pulse widths at 5 MHz. It computes

    y[n] = 0.21 x[n] + 0.28 x[n-1] + 0.28 x[n-2] + 0.21 x[n-3]

on input pulses of 0 to 40 ns, from 1.62 to 1.98 V and -40 to 85 C, with zeros at 2.5 MHz and near
1.38 MHz. Every product and sum is a charge on a MIM capacitor. A time register is precharged to
VDD, an input pulse discharges it through a weighted cascode NMOS branch, and a readout ramp through
a reference branch runs until an inverter comparator trips at VDD/2. The comparators' trip point is
held at VDD/2 by a replica-inverter loop. Gains are ratios of identical unit devices on one plate
and one bias, so they do not depend on process, supply, temperature or the capacitor's value.

## Block diagram

```
             +-- tap 0: 1 time register  --OR-- T0 --+
 IN --buf--+-+-- tap 1: 2 time registers --OR-- T1 --+
           | +-- tap 2: 4 time registers --OR-- T2 --+-- time adder ------------ OUT
           | +-- tap 3: 4 time registers --OR-- T3 --+
           |                                   T0..T3 -- 4:1 mux, driver ------ TOUT
 IREF -- cascode mirror (VBN, VBC) -- replica trip-point loop (VCTL) -> every register and the adder
 CLK, FRAME, RSTN, TEN, TSEL, TEST -- controller (sky130_fd_sc_hd) -> enables, readout and precharge levels
```

A tap register of tap k captures x[n] in phase 1 of period n and reads it onto T_k in phase 2 of
period n + k; taps 1 to 3 own pools of 2, 4 and 4 registers that take turns, so no sample is passed
along a delay line. The adder integrates T0..T3 in phase 2 and reads out from the phase 3 edge, so
OUT is a pulse of width O + sum b_k x[n-k], where O is a fixed width of about 26 ns at typical.

| Cell | File | Function |
|---|---|---|
| hesfir_tr | cells/hesfir_tr.spice | time register: 1 pF MIM, precharge, capture branch of 3 or 4 units, readout branch of 10 units, comparator |
| hesfir_add | cells/hesfir_add.spice | time adder: 2 pF MIM, four input branches of 7 units, readout branch of 10 units, comparator |
| hesfir_cmpbias | cells/hesfir_cmpbias.spice | replica of the comparators' first stage, error amplifier against a resistor divider, VCTL |
| hesfir_bias | cells/hesfir_bias.spice | cascode NMOS mirror from IREF: VBN and VBC |
| hesfir_tout | cells/hesfir_tout.spice | 4:1 selection of T0..T3 and a driver into 2 pF |
| hesfir_ctrl | rtl/hesfir_ctrl.sv | phase and slot registers, FRAME alignment, register controls; synthesised to sky130_fd_sc_hd |
| hesfir | cells/hesfir.spice | top level |

## Results

Every row of the specification with its figure at typical (tt, 1.8 V, 27 C). All figures below are
from the schematic (no layout exists yet), from the `signoff sim` runs named in the last column.
The full three-corner verdict is what `signoff run signoff/hesfir.toml` prints in CI; what is not
met is listed in `signoff/pending`.

RESULTS_TABLE

## Tools

The project needs `signoff`, the sign-off command installed on the build machine. Its last line is
the verdict, and only `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that everything that failed
is on `signoff/pending`. It also needs ngspice 45, Yosys with read_slang, Icarus Verilog 13, the
sky130A kit under `$PDK_ROOT`, and Python 3 with numpy, scipy and pytest (`requirements.txt`).

## Use

Set up, then run the main job (the whole filter on transistors at typical, fed with impulses of 0 to
40 ns; it prints the output widths yN and the tap gains bK):

    make setup
    make demo

Run the tests:

    make test

CI (`.ci/run`) builds everything from source, runs `signoff run` on each configuration in
`signoff/`, prints `signoff/pending` and runs `make test`.

## Repository

| Folder | Contents |
|---|---|
| cells/ | hand-written SPICE, one block a file, and the top level |
| rtl/ | the controller in SystemVerilog |
| benches/ | ngspice decks; the whole-filter decks are written by scripts/make_benches.py from benches/sequences.py, and benches/figures.py turns their output widths into figures |
| scripts/ | deck writer and the netlist writer that turns Yosys's netlist into SPICE |
| signoff/ | configuration, the locked limits' copy, and the pending list |
| tests/ | unit tests of the measurements and scripts, the controller's Icarus testbench |
| doc/ | design review, design failures, CI time |
