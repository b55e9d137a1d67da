CI time
=======

The budget for a whole CI run is 12,000 CPU-seconds, which is under 30 minutes on 8 cores and
inside the 120-minute limit on 2. Figures below are ngspice CPU seconds on this machine for
schematic runs through ``signoff sim``, one thread a run. A period is 200 ns of simulated time, and
every whole-filter deck also simulates the first 200 ns of reset, counted here as a period.

Cost of a period
----------------

Measured on a scratch deck of the whole filter on the pooled plates (one 30 ns impulse, eight
periods with reset) at tt, with the controller in Icarus.

.. list-table::
   :header-rows: 1

   * - Transient settings
     - CPU for 8 periods
     - CPU per period
   * - reltol 1e-4, 0.5 ns step cap (the CI's)
     - 366 s
     - 46 s
   * - reltol 1e-4, chgtol 1e-16 C, 2 ns step cap
     - 815 s (854 s at ss)
     - 102 s (107 s at ss)

All three agree within 2 ps on every width less the zero-input width (see :doc:`failures`, "Timestep
sensitivity of the whole filter"). On the first cut, ngspice's own accounting of a four-period run
at chgtol 1e-16 C put 74 % of the CPU into device evaluation, over about 2,600 accepted time points
a period.

The controller costs more than its share as transistors: on the first cut at chgtol 1e-16 C, eight
periods took 1,269 s with the controller in Icarus and had not finished after 1,800 s with its
transistors. So the long benches run the synthesised netlist in Icarus through d_cosim, and its
transistor form keeps benches of its own (``ctrl`` at every corner, ``supply`` and ``tout``, which
needs TOUT's selects; see :doc:`failures`, "Controller model stalled in Icarus").

Where a period's CPU goes
-------------------------

We took a scratch deck of the whole filter (a 40 ns impulse in period 2, six periods with reset,
controller in Icarus, CI settings) and changed one thing at a time, at tt, schematic, through
``signoff sim``. The CPU of a run moved by up to a third with what else shared the cores, so the
table also gives ngspice's accepted time points and Newton iterations, which do not depend on load.
Widths are every OUT width of periods 1 to 5 against the unchanged deck.

.. list-table::
   :header-rows: 1

   * - Change
     - CPU a period
     - Time points a period
     - Iterations a period
     - Largest OUT change
   * - none (1,210 MOS)
     - 38.7 s
     - 1,302
     - 5,542
     -
   * - TOUT mux and driver left out (33 MOS)
     - 39.0 s
     - 1,304
     - 5,566
     - 8.1 ps
   * - controller outputs straight from the bridges, kit buffers left out (186 MOS)
     - 29.7 s
     - 1,186
     - 4,891
     - 6.0 ps
   * - inverted bridge into inv_2, the output stage of buf_2 (124 MOS)
     - 51.4 s (heavier load)
     - 1,325
     - 5,492
     - 2.0 ps
   * - 2 ns step cap
     - 47.7 s (heavier load)
     - 1,080
     - 5,166
     - 6.7 ps

Device evaluation takes three quarters of the CPU (205 of 271 s in the unchanged run), and about a
fifth of the time points are rejected. The 0.5 ns cap adds only about 220 points a period to those
the edges force, and a 2 ns cap saved no CPU. The TOUT mux and driver are static in these benches
and cost nothing, but the mux's pass gates load the tap lines, so leaving them out moved the
outputs by 8 ps. The kit buffers between the controller model and the analog blocks cost about a
quarter of a period, mostly through the fast inner edge of each buffer. Driving inv_2 from an
inverted bridge keeps the output stage and drops that edge. It held within 2 ps at tt, but in the
mismatch sequence at ss without mismatch it moved y5 and y6 by 7 ps (CPU 697 s against 873 s),
because the buffer's first stage delays the plate controls against IN by a corner-dependent amount.
So the corner benches keep buf_2, and the mismatch bench, which runs at tt alone, drives inv_2
from inverting bridges (top level ``hesfir_mm``). A run of its deck without mismatch on the
current circuit moved every output by at most 6 ps and the patterns by under 1 ps against buf_2,
at 12 % less CPU on a loaded machine (912 against 1,041 s).

Periods per bench
-----------------

Outputs count from period 4, because the zero-input width settles by about 0.17 ns over the
first periods after power-up. Every whole-filter run also simulates the reset period. TOUT is
compared with the tap line in the same period, so that comparison starts in period 1.

The gain, step, dcgain and tout rows take their figures from one run of the corner sequence a
corner (benches/seq.py): zero, a 10 ns pedestal stepped to 30 ns for one sample, 40 ns held, then
25, 5, 35, 15 and 20 ns, with each tap on TOUT in turn. The last five samples are there for the
gain_linearity row, whose inputs must run from 0 to 40 ns at most 5 ns apart; they cost five
periods a corner. The first of the four benches at a corner simulates it, and the
others wait for it and read its log.

.. list-table::
   :header-rows: 1

   * - Bench
     - Periods a run, with reset
     - Runs in CI
     - Periods in CI
   * - gain, step, dcgain and tout (one corner sequence)
     - 27
     - 3 corners
     - 81
   * - notchtr
     - 16
     - tt
     - 16
   * - prodtest
     - 14
     - tt
     - 14
   * - supply (controller as transistors)
     - 9
     - tt
     - 9
   * - mm (inv_2 drive)
     - 16, and the noise decks
     - 20 samples at tt
     - 320
   * - model (whole-filter impulse)
     - 10, and its block deck (at reltol 2.5e-5 and a 0.125 ns cap) and noise decks
     - 3 corners, and 1 more (tt) for its planted fault
     - 40
   * - total
     -
     -
     - 480

Attempts at the budget
----------------------

1. Pooled plates, the controller in Icarus and a least-squares gain sequence (earlier versions)
   brought the whole CI from 74 minutes on 8 cores to 20,021 CPU-seconds.
2. This version: the dcgain, notchtr and tout sequences are shorter (step was tried at fifteen
   periods and put back, see :doc:`failures`, "Step bench one period shorter"), tout runs the
   controller in Icarus now that the wrapper splits its outputs into ports of at most 32 bits
   (it ran the controller's transistors before), the mismatch bench drives inv_2, and the noise
   decks run on 20 points a decade, which gave the same estimate to four digits as 200 and 50 a
   decade (54.56, 67.19 and 47.25 ps at tt, ss and ff) in about a fifth of the CPU of 200 a decade
   (21 s a run against 54 s at 50 a decade). Together these save about 4,000 CPU-seconds, while the
   model, prodtest and flow benches add about 6,000.
3. Looser transient settings. The step bench at reltol 2e-4 and a 1 ns cap took 23 % less CPU and
   agreed at tt, but at ss its return figure read 15 ps above the tight settings' (16.0 against
   1.1 ps, step_return allows 20 ps). reltol 4e-4 with a 2 ns cap moved absolute widths by 0.7
   to 0.9 ns. A 1 ns cap alone and reltol 2e-4 alone differed from each other by up to 32 ps at ss.
   The CI keeps reltol 1e-4 and a 0.5 ns cap.
4. Device bypass (ngspice's ``bypass=1``). It saved about a quarter of a period's CPU, but the step
   bench's return figure read 166 ps at tt and 77 ps at ss against 14 and 7 ps without it, so it
   was not kept (see :doc:`failures`, "Device bypass in the transient settings").
5. One corner sequence for four benches, and the model fault at one corner. The gain (14 periods),
   step (16), dcgain (10) and tout (10) benches ran 50 periods a corner; one run of 22 periods now
   gives all four their figures, which saves 84 periods over the three corners. At tt it gave the
   taps 0.2125, 0.2849, 0.2838 and 0.2114 (0.2146, 0.2855, 0.2831 and 0.2117 from the gain bench
   in the CI run of 3f74e95), step_y0 to step_y3 within 55 ps of the step bench's, the DC gain
   0.9886 (0.9884) and TOUT's error 0.014 ns (scratch run through ``signoff sim``, extracted core,
   before the last change of the co-simulation view). The planted adder fault is judged on the
   model's notch at tt alone (row model_notch_tt), so its model bench runs once rather than three
   times; model_notch still holds the figure at every corner in the spec check. Together these took
   the whole CI from 20,167 to 17,185 CPU-seconds (CI runs of 3f74e95 and a19ffa0).

The budget cannot be met with these rows. The mismatch bench alone needs 20 samples of at least
fifteen whole-filter periods (four to settle, four slots at zero, three to fill, four slots at
40 ns), about 10,000 CPU-seconds under the CI's load, before anything else runs. The one lever left
that keeps accuracy is the settling after power-up, which costs four periods in every run. Its
cause is the charge that the branch enables draw from VBC every period (:doc:`failures`, "Outputs
counted too early"), which the linearity work on the enable edges addresses.

Measured
--------

The CI run of 077693e (.ci/run in a fresh clone with an empty HOME, this machine's 8 cores) took
6,573 s of wall time and 27,931 CPU-seconds of user time (121 s of system time). It
shared the machine with other work for most of its length (``make crossings`` two at a time, two
whole-filter ``gain`` runs and, niced, ``make convergence``), about twelve busy processes on eight
cores, so its CPU-seconds are inflated against a run alone: the corner sequence took 2,208 CPU-seconds
at tt against 1,019 in the CI run of 92175fc on the same deck length. ngspice's own analysis
times in that run, summed by bench from the run folders' logs:

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - CPU-seconds
   * - mm (whole filter)
     - 20 samples at tt
     - 20,554 for the whole-filter runs, and the noise decks, which now also search each
       compared plate's trip
   * - corner sequence (gain, step, dcgain, tout, gain_linearity)
     - tt, ss, ff
     - 2,208, 2,366, 2,251
   * - model (block decks)
     - tt, ss, ff
     - 943, 963, 915
   * - supply (controller as transistors)
     - tt
     - 1,061
   * - notchtr
     - tt
     - 892
   * - prodtest
     - tt
     - 705

We estimate, without having measured it, that the run alone would take about as much as the CI run
of 92175fc on the same deck lengths, 18,012 CPU-seconds and 3,143 s, plus the noise decks' trip
search (about 25 CPU-seconds a sample). That is 1.5 times the 12,000-second budget and about 150
minutes on 2 cores, so it would not land there, and the budget stays on the pending list.
