CI time
=======

The controller was timed alone first, then the whole filter. Figures are ngspice CPU seconds on
this machine for schematic runs (``signoff sim``), one thread per run. A period is 200 ns of
simulated time; every whole-filter deck also simulates the first 200 ns of reset.

Controller alone
----------------

``ctrl`` runs the synthesised controller (96 kit cells, about 1,500 transistors) for 11 periods.

.. list-table::
   :header-rows: 1

   * - Corner
     - CPU for 11 periods
     - CPU per period
   * - tt
     - 48.7 s
     - 4.4 s
   * - ss
     - 58.3 s
     - 5.3 s

Whole filter
------------

About 4,200 transistors with the controller. With the tolerances the decks need (reltol = 1e-4, a
0.5 ns step cap; see the design failures), a period costs 45 to 55 s of CPU at tt and ss, measured on
``supply`` (400 s for 9 periods), ``dcgain`` (607 s for 12 periods at tt, 647 s at ss) and ``mm``
(1,227 s for two samples of 13 periods). The first estimate of 15 to 35 s from the review was low
because the tight tolerance roughly doubles the number of timepoints.

.. list-table::
   :header-rows: 1

   * - Bench
     - Periods a run
     - Runs in CI
     - Periods in CI
   * - gain
     - 25
     - 3 corners
     - 75
   * - step
     - 15
     - 3 corners
     - 45
   * - dcgain
     - 12
     - 3 corners
     - 36
   * - tout
     - 11
     - 3 corners
     - 33
   * - notchtr
     - 27
     - tt
     - 27
   * - supply
     - 9
     - tt
     - 9
   * - mm
     - 13
     - 20 samples at tt
     - 260
   * - total
     -
     -
     - 485

At 50 s a period that is about 24,000 s of CPU, or about 51 minutes on 8 cores when the runs share
them evenly. The block benches (``trcap``, ``addblk``, ``toutblk``, ``loop``, ``startup``,
``noise``, ``ctrl``) add a few minutes. This misses the 30-minute aim; the mismatch runs are more
than half of it.

Measured: the first whole CI run (.ci/run in a fresh clone with an empty HOME, this machine's 8
cores) took 4,453 s, of which the specification check took 4,407 s and the planted fault 39 s. The
sine bench ``notchtr`` ran last and alone for its final 20 minutes, so the order of the runs cost up to a
quarter of the wall time.
