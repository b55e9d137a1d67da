hesfir datasheet
================

hesfir is a time-mode third-order low-pass FIR filter for SKY130. It takes one input pulse per
200 ns sample period, 0 to 40 ns wide, and gives an output pulse whose width is

.. math::

   y[n] = O + 0.21\,x[n] + 0.28\,x[n-1] + 0.28\,x[n-2] + 0.21\,x[n-3]

where O is a fixed width that depends on the corner. The taps put zeros at 2.5 MHz and near
1.38 MHz for the 5 MHz sample rate, and the gain at DC is 0.98. The IP runs from a 1.62 to 1.98 V
supply over -40 to 85 C, with no trim.

Every product and sum is a charge on a MIM capacitor. A time register is precharged to VDD, the
input pulse discharges it through a cascode NMOS branch of 3 or 4 unit devices, and in the next
phase a readout branch of 10 units ramps it down until an inverter comparator trips at VDD/2. The
tap pulse runs from the readout edge to the trip, so it gets shorter as the input grows. The adder
integrates the four tap pulses through branches of 7 units and reads out the same way, which
turns the sum the right way up again. A replica-inverter loop holds every comparator's trip point
at VDD/2. Because every gain is a ratio of identical unit devices on one plate and one bias, the
coefficients move little across the specified corners. The width O is a small difference of the
adder's and the taps' ramp times and comparator delays, and it moves with the corner far more than
the coefficients do.

Block diagram
-------------

::

                 +-- tap 0: branches, comparator, 1 plate  -- T0 --+
     IN --buf--+-+-- tap 1: branches, comparator, 2 plates -- T1 --+
               | +-- tap 2: branches, comparator, 4 plates -- T2 --+-- time adder ------------ OUT
               | +-- tap 3: branches, comparator, 4 plates -- T3 --+
               |                                     T0..T3 -- 4:1 mux, driver ------ TOUT
     IREF -- cascode mirror (VBN, VBC) -- replica trip-point loop (VCTL) -> every tap and the adder
     CLK, FRAME, RSTN, TEN, TSEL, TEST -- controller (sky130_fd_sc_hd) -> enables, plate selects, precharges

A plate holds its sample for up to three periods, so each tap has a small pool of plates that take
turns on its one capture branch, readout branch and comparator. The plate of slot n mod P captures
x[n] and is read onto T_k k periods later. No sample is passed along a delay line, and the plates
of a tap differ only by their capacitors and switches. The controller is synthesised from
SystemVerilog to sky130_fd_sc_hd and only drives levels that change between pulses.

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 18 10 72

   * - Pin
     - Direction
     - Description
   * - VDD, VSS
     - supply
     - 1.62 to 1.98 V
   * - CLK
     - input
     - 20 MHz phase clock, each rising edge starts a 50 ns phase
   * - FRAME
     - input
     - 5 MHz sample clock from the front end, high during phase 1
   * - RSTN
     - input
     - active-low reset
   * - IN
     - input
     - input pulse in phase 1, 0 to 40 ns wide
   * - IREF
     - input
     - 10 uA reference current into the bias mirror
   * - OUT
     - output
     - output pulse from the phase-3 edge, load 100 fF
   * - TOUT
     - output
     - the tap pulse selected by TSEL while TEN is high, or by the test sequence, into 2 pF, low otherwise
   * - TEN, TSEL[1:0]
     - input
     - show tap TSEL on TOUT
   * - TEST
     - input
     - runs the production test sequence, overrides TEN and TSEL

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Parameter
     - Range
   * - Supply VDD
     - 1.62 to 1.98 V
   * - Temperature
     - -40 to 85 C
   * - IREF
     - 10 uA
   * - CLK
     - 20 MHz
   * - Input pulse width
     - 0 to 40 ns
   * - OUT load
     - 100 fF
   * - TOUT load
     - 2 pF

The results below are simulated at three corners:

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - VDD
     - Temperature
     - Resistors and capacitors
   * - tt
     - typical
     - 1.8 V
     - 27 C
     - typical
   * - ss
     - slow
     - 1.62 V
     - -40 C
     - high
   * - ff
     - fast
     - 1.98 V
     - 85 C
     - low

The filter is specified at the tt, ss and ff process corners, each crossed with the supply and
temperature range above. It fails at the skewed corner with slow NMOS and fast PMOS at 1.62 V and
-40 C. There the adder's ramp time and comparator delay come down to about 2.8 times those of the
taps, so O collapses and the outputs near zero input are compressed.

Timing
------

CLK runs at 20 MHz and every rising edge starts a 50 ns phase, so a sample period of 200 ns has
four phases. The controller uses both edges. Rising edges move the phase, the readout edges, the
precharges, the TOUT and input gates and most branch enables, and the falling edges, 25 ns into
each phase, sample FRAME and TEST. Every edge that moves the bias lines or a plate falls where no
capture or readout ramp runs, because a ramp that is still running when the bias lines take a kick
would ramp at another rate than one that has ended, and the transfer would bend there.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Branches
     - On
     - Off
   * - capture branches and capture selects
     - 25 ns into phase 4
     - phase 2 edge, as the tap readouts start
   * - tap readout branches, the adder's input branches, read selects
     - phase 1 edge, 5 ns before IN rises
     - phase 3 edge, as the adder's readout starts
   * - sense switches
     - phase 1 edge
     - phase 4 edge
   * - adder readout branch
     - phase 2 edge
     - 25 ns into phase 4

.. list-table::
   :header-rows: 1
   :widths: 16 28 28 28

   * - Phase
     - Input
     - Taps
     - Adder
   * - 1 (0 to 50 ns)
     - IN rises 5 ns after the edge, 0 to 40 ns wide
     - the plate due in each pool captures x[n]
     - precharge
   * - 2 (50 to 100 ns)
     -
     - the plate holding x[n-k] reads out onto T_k
     - integrates T0..T3
   * - 3 (100 to 150 ns)
     -
     - the plates read in phase 2 precharge
     - readout, OUT rises at the edge
   * - 4 (150 to 200 ns)
     -
     - hold
     - readout continues

FRAME
   FRAME is sampled by the falling CLK edge 25 ns into phase 1 and reloads the phase counter, so
   phase 2 starts at the next rising edge and the filter realigns to the front end every period.
   FRAME must be high at that falling edge and low at the falling edges of phases 2, 3 and 4. Its
   rising edge may therefore lie anywhere within 24 ns of the phase-1 edge, and its falling edge
   within 24 ns of the phase-2 edge, which keeps 1 ns of setup and hold against the sampling
   edges. The controller's Icarus cases move FRAME 0.5 ns early and late, and the whole-filter
   ``step`` and ``dcgain`` benches run it 1 ns early and 1 ns late.

RSTN
   RSTN is asserted at once and released through two flip-flops on rising CLK edges. Reset
   precharges every plate and the adder, and OUT is valid from the fourth period after the first
   FRAME.

IN
   The input pulse rises 5 ns after the phase-1 edge and is 0 to 40 ns wide, so it ends by 45 ns.
   The controller places no edge that moves the bias lines or a plate between 5 and 45 ns into
   phase 1, where a capture still running would take the kick and one already ended would not.

OUT
   OUT rises at the phase-3 edge of period n and its width is y[n]. The sample captured in phase 1
   of the same period is already in it through tap 0. OUT drives 100 fF.

TOUT
   While TEN is high and TEST is low, TOUT shows the tap pulse T_k with k = TSEL, which starts at
   the phase-2 edge. TEN and TSEL are registered on every rising CLK edge, so a change made in
   phase 3 or 4 takes effect before the next tap pulse. Its width on TOUT follows the in-line
   width within the tout_width row below.

Production test
---------------

With TEST high the controller gates IN to zero except for one reference pulse every nine periods,
and steps TOUT through T0..T3 before and after it. A tester can then drive IN with the reference
width x_ref in every period and read all four coefficients of every plate from one time-interval
run on OUT and TOUT.

TEST is sampled by the falling CLK edge 25 ns into phase 3, and each decision holds for the next
period, because the input gate and the TOUT selects change at the phase-4 edge. Count periods from
m, the period whose phase 3 first sees TEST high. The reference periods are n = m + 8, m + 17,
m + 26 and m + 35, and each round runs as follows.

.. list-table::
   :header-rows: 1

   * - Period
     - IN
     - TOUT
   * - m + 1 to m + 3 (first round only)
     - gated to zero
     - low
   * - n - 4 to n - 1
     - gated to zero
     - T0, T1, T2, T3
   * - n
     - reference let in
     - T0
   * - n + 1 to n + 3
     - gated to zero
     - T1, T2, T3
   * - n + 4
     - gated to zero
     - low

The three leading periods flush any input captured before TEST. The baseline periods n - 4 to
n - 1 read the same plates as n to n + 3, because every pool size divides 4, so

.. math::

   b_k = \frac{y[n+k] - y[n+k-4]}{x_\mathrm{ref}}, \qquad
   a_k = \frac{w_k[n+k-4] - w_k[n+k]}{x_\mathrm{ref}}

where w_k is the width on TOUT and a_k the tap register's own gain (b_k = 0.7 a_k). Nine periods
move the reference one slot on, so the four rounds reach all 11 plates. After the fourth round IN
stays gated and TOUT low until TEST is sampled low, and IN is let in again from the next period. The ``prodtest`` bench runs one round on the whole filter at tt and gives the
prodtest rows below, and ``make prodtest-corners`` runs the four rounds at tt, ss and ff outside CI.

Electrical characteristics
--------------------------

The table is written by ``make datasheet`` (scripts/datasheet.py) from the spec folder of the
sign-off run named in its title, and every figure in it comes from that run. Each row is held at
the corners given, and the tt, ss and ff columns give its worst figure there. The Bench column
names the bench that made the figure, and the Netlist column says what it simulated:

- extracted core: the drawn tap cell hesfir_tr as extracted from its layout, with every other
  cell from its schematic (every whole-filter bench, and the block benches that load the bias
  lines with the taps);
- model: the behavioural model, with parameters fitted to block runs at the same corner;
- logic: the controller's own benches (Icarus and the OpenROAD flow), which have no process corner.

The mismatch rows give the upper 3-sigma bound of the tap-gain error over seeded samples at tt
(the mean plus three sample standard deviations, as the sign-off judges it); the lower bound in the
CI run of 077693e is -2.57, -3.48, -2.89 and -4.35 % on taps 0 to 3. The
pattern row gives the worst sample. The noise rows are estimates from .noise of each time register and
comparator, divided by the slope at the trip point and summed root-sum-square, because ngspice has
no periodic noise analysis. A stretch row gates nothing. A row marked pending is not met yet or
not built, and the pending list of the sign-off configuration gives its figure and reason.

.. include:: datasheet_results.rst

Drawn core
----------

The tap cell hesfir_tr is drawn by a klayout.db script, with the 14 branch units interleaved in
one row between dummies, the first plate's MIM above the routing channel and the comparator beside
it. It is checked for DRC and LVS and simulated after extraction by its own sign-off configuration.
The other cells are schematic until they are drawn.

.. figure:: layout.png

   hesfir_tr as drawn (``make layout-plot``).
