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

Periods per bench
-----------------

Outputs count from period 4, because the zero-input width settles by about 0.17 ns over the
first periods after power-up. Every whole-filter run also simulates the reset period.

.. list-table::
   :header-rows: 1

   * - Bench
     - Periods a run, with reset
     - Runs in CI
     - Periods in CI
   * - gain
     - 14
     - 3 corners
     - 42
   * - step
     - 16
     - 3 corners
     - 48
   * - dcgain
     - 12
     - 3 corners
     - 36
   * - notchtr
     - 21
     - tt
     - 21
   * - tout (controller as transistors)
     - 11
     - 3 corners
     - 33
   * - supply (controller as transistors)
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
     - 449

At 46 s a period that is about 20,700 CPU-seconds for the whole-filter benches, before the block
benches (``trcap``, ``addblk``, ``toutblk``, ``loop``, ``startup``, ``noise``, ``ctrl``) and the
planted fault. This misses the 12,000-second budget. The mismatch bench alone needs about 12,000 s,
because its 20 samples each run the whole filter for thirteen periods.

Measured
--------

The last whole CI run (.ci/run in a fresh clone with an empty HOME, this machine's 8 cores, at the
version before the pending list gained its pattern row) took 3,697 s of wall time and 23,535
CPU-seconds, with the spec check at 3,670 s and the planted fault at 21 s. Two runs of ``make
convergence`` shared the machine for most of it. That is about twice the 12,000-second budget, so
the run would not land on a 2-core machine, and the budget stays on the pending list. The spec
check ran the mismatch samples and the gain bench first, and the transistor-controller ``tout``
bench and the notch bench last.
