Design review
=============

The plan was reviewed before design work by reviewers who saw only the requirements and the plan.
Each finding below came with a failing case, and the plan was changed before any circuit was drawn.
A second set of cases arrived later from a reading of the plan and the specification; they are in
the second table. The last column names the run that covers each case, or the part that will bring it.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 1
     - A series-switched branch collapses between pulses, so every capture pays about 1.2 ns of
       input that zero input never pays. Step rows miss by about 1.2 ns and the slope through 0 ns
       reads 2.4 % high.
     - high
     - Steered branches with a dump node at VDD, make-before-break switch pairs, capture charge
       budget of 3 fC.
     - ``trcap`` (hesfir_tr alone at 0, 0.5, 1 and 2 ns on one plate, run with ``signoff sim`` at
       tt, ss and ff, not in CI) prints the excess charge. It is 4.52 fC at tt on the extracted core,
       all from the 0.5 ns pulse, which the drawn CP is too slow to pass, and 0.08 fC on the
       schematic (pending, see :doc:`failures`, "Capture charge error on the extracted core");
       ``gain`` prints each tap's intercept against the zero-input width (``offsetK_ns``) in CI.
   * - 2
     - Switching kicks VBN and VBC differently in capture and readout, by tens of mV.
     - high
     - Branches are enabled 25 ns before their phase, VBN and VBC are decoupled in every cell,
       and each enable carries dummy capacitors that take the same charge from the bias lines.
     - ``gain`` prints VBN and VBC at the start of capture and of readout of a 40 ns capture
       (``vbn_step_mv``, ``vbc_step_mv``, from the corner sequence); ``trcap`` prints the same for
       one register.
   * - 3
     - A doubled unit in hesfir_tr keeps the taps symmetric, so the planted model fault could not
       fail its row.
     - medium
     - The model fault is two extra units in the adder's T1 branch (b1 = 0.36).
     - The [[fault]] ``adder_t1_two_extra_units`` under ``signoff run``, which must fail
       ``model_notch`` because the model bench fits each adder branch's gain from its block run;
       ``tests/test_model.py`` checks that a heavy adder branch shows in the fit.
   * - 4
     - Crossings paired passives with their own transistor corner only, and the noise and output
       window missed the worst passives.
     - medium
     - Crossings with the opposite passives at both supplies and IREF at 9 and 11 uA.
     - ``make crossings`` (:doc:`crossings`); the budgets it misses are on the pending list.
   * - 5
     - A late reset release or a CLK runt left phase 1 one phase late until the next reset.
     - high
     - FRAME reloads the phase register every period, sampled on the falling CLK edge, and RSTN
       is released on a rising edge.
     - Icarus cases in ``ctrlsim``: reset released 0.1 ns either side of an edge, FRAME 0.5 ns
       early and late, one CLK runt. On transistors, the corner sequence runs FRAME 1 ns early
       (``step``) and then 1 ns late (``dcgain``), at tt, ss and ff.
   * - 6
     - The test sequence could not give the coefficients.
     - medium
     - Zero captured for four periods before the reference, TOUT and OUT read in both groups,
       four rounds one slot apart.
     - The cocotb cases in ``ctrlsim`` (nominal model, one adder unit missing, a weak tap-2 plate,
       each flagged on its own tap and plate); ``prodtest`` runs one round on the whole filter at
       tt in CI, and ``make prodtest-corners`` the four rounds at tt, ss and ff.
   * - 7
     - The CI time estimate was not supported.
     - medium
     - One-hot registers with registered decoded controls, the controller timed alone first.
     - ``ctrl`` bench timed at tt and ss with ``signoff sim`` (not in CI); the table in
       :doc:`ci_time`, with the measured time of a whole CI run.
   * - 8
     - Per-register offsets make a period-4 pattern that no row sees.
     - medium
     - A budget of 0.1 ns rms for the fixed pattern.
     - ``mm`` prints the zero-input pattern over the four slots (``pattern0_ps``) and the
       pattern at 40 ns input (``pattern40_ps``).
   * - 9
     - The noise figure depended on how the bench holds the plate.
     - high
     - Branch noise as the current density at the plate integrated over the ramp, comparator
       noise integrated over its whole band, each over its slope.
     - ``noise`` bench, both parts printed.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 30 24

   * - #
     - Case
     - Status
     - What was done
     - Test or run
   * - 1
     - Unit mismatch in the readout branches and comparators of pooled registers makes a
       period-4 pattern of about 156 ps rms at zero input, above the 80 ps noise figure, and no
       row sees it.
     - built; the pattern row is pending
     - Each tap now has one capture branch, one readout branch and one comparator, shared by its
       plates (hesfir_plate), so the pattern over the slots comes from the plates and their
       switches alone. The ``mm`` bench prints the zero-input pattern of every mismatch sample,
       and the project's own row ``pattern_mismatch`` holds it to 80 ps.
     - ``mm``, 20 seeded samples at tt; row ``pattern_mismatch``
   * - 2
     - FRAME changes on the CLK edge that samples it, so skew can shift the filter by one phase.
     - already handled
     - FRAME is sampled on the falling CLK edge in phase 1 and loads phase 2 on the next rising
       edge; its setup and hold are about that falling edge.
     - ``ctrlsim`` cases with FRAME 0.5 ns early and late; the corner sequence runs the whole
       filter with FRAME 1 ns early (``step``) and then 1 ns late (``dcgain``).
   * - 3
     - The first production-test round subtracts a baseline that still holds earlier pulses.
     - fixed
     - The test sequence captures zero for three more periods before n-4 and from n+1 to n+4,
       with the input held off by IN_EN, not by the capture branch, so the baseline plates see the
       same bias load as with a zero-width input.
     - The cocotb case that starts with 40 ns pulses already in the filter, in ``ctrlsim``.
   * - 4
     - The noise bench left out comparator noise below 1/(2T), which reaches the output in full.
     - fixed
     - Comparator noise is integrated from 1 Hz, and branch noise is weighted by the ramp's
       window, which covers flicker noise too.
     - ``noise``
   * - 5
     - The start-up and loop benches left out the cells that load the bias lines.
     - fixed
     - Both benches carry the four tap cells and the adder, with their decoupling and gates, on
       VBN, VBC and VCTL. The pool plates do not touch these lines.
     - ``loop``, ``startup``
   * - 6
     - A capture bus shared by a tap's plates is left at the last plate's voltage and passes about
       2 % of one sample into the next.
     - fixed
     - There is no capture bus. Each plate has its own capture and readout steering NMOS from the
       branch's shared drain, which sits one VGS below the higher steering gate, and the sense line
       is precharged with the plate it last read.
     - ``trcap`` runs one cell with three pool plates; ``mm`` (outputs after the impulse return to
       the zero-input width) is not rerun yet.
   * - 7
     - Two plate selects overlapping by a fraction of a ns at a hand-over short two plates through
       the sense line.
     - fixed
     - A plate's switches turn off on one CLK edge and the next plate's turn on at a later edge,
       at least 50 ns apart.
     - ``ctrlsim`` times every hand-over on the capture node, readout node and sense line of taps
       1 to 3 against 25 ns; the whole-filter run with the switch gates saved at ss and ff is not
       made yet.

Review of the first cut
-----------------------

The first cut of the whole filter was reviewed against the specification and the plan once it ran
at typical. The plan's second round of findings (pooled plates on shared branches) is folded in
here where the first cut did not already cover it.

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 30 24

   * - #
     - Case
     - Status
     - What was done
     - Test or run
   * - 1
     - Whole-filter widths moved with the transient settings by up to 1.8 ns, because a
       comparator trip that falls between breakpoints was stepped over: its inner nodes hold a few
       fC, under the default charge tolerance, so truncation-error control did not see them.
     - fixed
     - chgtol = 1e-16 C removed the step dependence on the first cut. On the pooled plates the
       CI's settings (reltol 1e-4, 0.5 ns cap) agree with it within 5 ps, at less than half the
       CPU, so they stay.
     - ``make convergence`` (the corner sequence at tt and ss against settings four times tighter),
       outside CI, recorded in :doc:`convergence`.
   * - 2
     - CI took 74 minutes on 8 cores and would not land on 2.
     - open
     - The long benches run the synthesised controller in Icarus through d_cosim, the sequences
       start in period 1, and the gain bench fits all taps to one mixed sequence.
     - :doc:`ci_time`, with the measured figures of the last whole CI run.
   * - 3
     - Per-register branches and comparators made a 176 to 923 ps pattern over the pool slots.
     - built
     - One capture branch, one readout branch and one comparator per tap, shared by its plates
       (hesfir_plate). No node carries a plate's voltage into the next capture, and a plate's
       switches turn off at least 50 ns before the next plate's turn on.
     - ``mm`` (row ``pattern_mismatch``: the pattern over the slots at 0 and at 40 ns input,
       root-sum-square with the sample's noise estimate), ``step`` (``return_ps``, the output four periods after
       the 30 ns sample against the pedestal's, row ``step_return``), ``ctrlsim`` (hand-over
       gaps). The first ``mm`` run of the pooled plates still gave 111 ps rms, from the sense
       switches (see :doc:`failures`, "Pattern over the pool slots in mismatch samples"), which
       are now four times wider. At 40 ns input the plates of a tap still differ in gain by up to
       0.5 %, and the row misses in some samples (pending, see :doc:`failures`, "Pattern over the
       slots at 40 ns input").
   * - 4
     - Output noise was 93.3 ps at ss, almost all from the adder's comparator.
     - fixed
     - The adder's first stage is eight copies of the tap comparator's first stage with an 18 fF
       band limit, so the one replica's VCTL still sets its trip point.
     - ``noise`` at tt, ss and ff
   * - 5
     - Tap 0 and tap 3 gains and mismatch were measured with the step sensitivity of case 1.
     - re-measured in CI
     - No circuit was changed for them before the settings were fixed.
     - ``gain``, ``mm``
   * - 6
     - TOUT width error of 0.341 ns at ss, against 0.03 ns for the cell alone.
     - fixed
     - With the ORs gone the error was 0.235 ns at ss. A scratch deck with the tap's own output
       NOR and line load in front of the mux, both widths at VDD/2, gave 0.155 ns at ss, so the
       cause is the tap line's slow rise, which ``toutblk``'s sharp edges do not show. The mux
       driver's first NMOS is now 1 um, and ``tout`` reads 0.180 ns at ss (corner sequence, CI run of
       a19ffa0, extracted core).
     - ``tout`` at tt, ss and ff; see :doc:`failures`, "TOUT short at ss".
   * - 7
     - d_T of 2.47 ns at ss and O of 36.7 ns at ss.
     - open
     - d_T was 3.19 ns at ss on the pooled plates and 2.03 ns with the wider sense switches
       (schematic), and is 2.66 ns at tt and 6.09 ns at the cold, slow, low-supply crossing on the
       extracted core. d_A is 5.75 ns at ss (schematic). O stays inside the window at every CI
       corner, and falls to 7.8 ns at 11 uA, 1.62 V and low passives (``make crossings``). All
       are on the pending list.
     - ``trcap``, ``addblk``; ``make crossings`` (:doc:`crossings`).
   * - 8
     - A random sequence differed from the ideal filter by 0.13 to 0.44 ns rms, with a constant
       offset at tt.
     - partly covered
     - The gain bench fits the taps and the offset to a mixed sequence and prints the residual
       (``fit_rms_ps``) and the offset against the zero-input width (``offset_ns``).
     - ``gain``
   * - 9
     - The schematic pool plates lack the plate-node capacitance of the drawn first plate.
     - fixed
     - hesfir_plate carries the totals that ``signoff extract`` gives on the drawn first plate's
       nets (35 fF on the plate node, 9 and 11 fF on the steering gates), and every whole-filter
       bench runs the extracted core.
     - ``trgain`` on the extracted core; every whole-filter bench

Second round of the plan
------------------------

The plan's second round of findings came with the pooled plates. Each is listed with the run that
covers it.

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 30 24

   * - #
     - Case
     - Status
     - What was done
     - Test or run
   * - 10
     - A shared capture bus left at the last plate's voltage would pass about 2 % of one sample
       into the next.
     - fixed
     - There is no capture bus. Each plate has its own capture and readout steering NMOS from
       the branch's shared drain, and the sense line is precharged with the plate it last read.
     - ``step``, row ``step_return`` (the output four periods after the 30 ns sample against the
       pedestal's settled output on the same plates, at most 20 ps)
   * - 11
     - Accuracy and cost budgets fight if the step sensitivity is truncation error.
     - partly met
     - The cause was a trip between breakpoints that the step control did not see. On the
       extracted core the CI's settings hold every judged figure within 6 ps and every absolute
       width within 11 ps of settings four times tighter, at 39 s of CPU a period (``make
       convergence``, corner sequence at tt). The CI still misses its CPU budget.
     - ``make convergence`` (:doc:`convergence`), :doc:`ci_time`; pending row ``budget_ci_time``
   * - 12
     - The extracted first plate would differ from schematic pool plates.
     - fixed
     - The first plate is drawn by the same code as a later hesfir_plate, and the schematic pool
       plates carry its extracted net totals.
     - ``trgain`` (extracted core with three pool plates); ``mm`` pattern over the slots
   * - 13
     - Two plates could meet on the sense line at a slot hand-over.
     - fixed
     - A plate's switches turn off on one CLK edge and the next plate's turn on at a later edge.
       In the whole filter (extracted core, controller in Icarus through the kit buffers) the
       shortest gap between one plate's sense switch turning off and the next one's turning on
       is 49.59 ns at ss and 49.76 ns at ff, over six hand-overs of each pooled tap. A switch
       counts as on from 10 % of VDD on its NMOS gate or below 90 % on its PMOS gate.
     - ``make handover`` (``handover`` bench through ``signoff sim`` at ss and ff); ``ctrlsim``
       times every hand-over at the controller's outputs.
   * - 14
     - The adder stage's noise budget left nothing for its branches.
     - fixed
     - The adder's first stage is eight copies of the tap comparator's first stage with an 18 fF
       band limit.
     - ``noise`` at tt, ss and ff

Third round: the built filter
-----------------------------

A review of the built filter ran a sine, a random sequence and a ramp through it on transistors
and read the built cells, controller and benches. Each finding is listed with the run that covers
it, or with the work that is still to come.

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 30 24

   * - #
     - Case
     - Status
     - What was done
     - Test or run
   * - 15
     - The readout branches' enable, 25 ns into phase 1, falls inside the capture window, so
       captures still running take the kick that 68 units give VBN and VBC, and every tap's
       output steps by 100 to 210 ps where its input passes about 20 to 27 ns.
     - fixed
     - rden and the read selects rise at the phase 1 edge, before the capture window, and fall at
       the phase 3 edge; capen falls at the phase 2 edge (rtl/hesfir_ctrl.sv). The readout
       branches stay on for 100 ns, and the supply row fell to 244.6 uA at tt.
     - ``make ramp``: 22.4 and 7.6 ps rms at tt and ss, no step (94 and 83 before); row
       gain_linearity in the spec check, 20.5, 35.0 and 31.5 ps at tt, ss and ff in the CI run of
       92175fc (:doc:`failures`,
       "Steps in the transfer where captures outlast the readout enable").
   * - 16
     - rden's fall 25 ns into phase 3 hands the cascode gates' charge back to VBC inside the
       adder's readout ramp, so outputs still running then ramp about 1 % slow.
     - fixed
     - rden falls at the phase 3 edge, as the adder's readout starts, so every output takes the
       same dip from its start; the adder's readout branch is disabled 25 ns into phase 4, after
       its readout. No edge falls inside a running ramp now.
     - ``make ramp`` prints VBN and VBC 1 ns before and 10 ns after every branch edge (VBC 22.4 mV
       down after rden's fall at tt, now at the ramp's start); ``ctrlsim`` checks every enable on
       both sides of its edge.
   * - 17
     - The one-hot slot register, reset only by RSTN, never leaves 0000 or 0011 once a CLK runt
       that some of its flops take has put it there.
     - fixed
     - A slot state that is not one-hot selects no plate and reloads 0001 on the next rising CLK
       edge (rtl/hesfir_ctrl.sv).
     - ``ctrlsim`` cases ``slot_none`` and ``slot_two`` force 0000 and 0011 in period 6 and check
       that no tap has two plates on a node and each tap one capture select from period 7 on, and
       the whole schedule again from period 11. On the controller before the change they gave 162
       and 405 failures.
   * - 18
     - At slow NMOS and fast PMOS, 1.62 V and -40 C, O collapses and outputs near zero input are
       compressed.
     - open
     - The datasheet names this corner as failing.
     - A whole-filter run at this corner, not a project bench.

The linearity work that followed these findings, item by item:

.. list-table::
   :header-rows: 1
   :widths: 30 40 30

   * - Item
     - What was done
     - Run
   * - Show both kinks with a bench of the project and name their edges
     - ``make ramp`` runs the whole filter through 12 to 32 ns at tt and ss and prints VBN and VBC
       around the readout and capture enables and disables.
     - ``make ramp``, before and after (:doc:`failures`)
   * - Keep every bias-moving edge out of the running ramps, within the supply row
     - Edges moved to the phase 1, 2 and 3 edges and 25 ns into phase 4; no circuit changed. The
       supply row holds (244.6 uA at tt).
     - ``supply``, ``ctrlsim``
   * - A project row guards the fix
     - The corner sequence gained five samples (25, 5, 35, 15 and 20 ns), so its inputs run from 0
       to 40 ns at most 5 ns apart; gain_linearity holds its fit residual to 60 ps at every corner.
     - ``gain`` in the spec check
   * - The slot register recovers
     - See finding 17.
     - ``ctrlsim`` cases ``slot_none`` and ``slot_two``
   * - Refit and rerun
     - The model bench's block deck and the trcap, trgain and addblk decks drive the new schedule,
       the block deck through buf_2 after the controller's delay (without it the model missed the
       0.3 ns agreement at ff), so the model is fitted to the new schedule at every corner; make
       convergence and make crossings were run again, and the datasheet's figures and plots come
       from the CI run of 92175fc, whose sign-off left only pending rows open.
     - ``model``, ``make convergence``, ``make crossings``, ``make datasheet``

A later review of the built filter found the margins thinnest on the noise over mismatch, the
supply current and the systematic gain. What was done, part by part:

.. list-table::
   :header-rows: 1
   :widths: 30 40 30

   * - Part
     - What was done
     - Run
   * - Find which devices' mismatch moves the noise estimate
     - A .noise breakdown by device put VCTL's noise in the replica's starved source and the
       adder comparator's in its slices' starved sources. The worst mismatch samples had a
       comparator held off its own trip, where its first stage is flat (Design failures, "Noise
       over mismatch samples").
     - scratch .noise decks at tt and ss; ``noise`` with ``--samples 20``
   * - Nominal noise at most 60 ps at every corner, largest CI sample at most 70 ps at tt, no
       supply current given back
     - Twelve adder slices, 46 pF on VCTL and a diluted loop pair; the bench holds each compared
       plate at its own trip and takes the VCTL cross spectrum from both comparators.
     - ``noise`` at tt, ss and ff; ``mm`` in CI
   * - A second draw of our own seed
     - Seeds 101 to 120 of the noise deck at tt (Design failures, "Noise over mismatch samples").
     - scratch copies of ``noise``
   * - A project row on the per-sample noise estimate
     - noise_mismatch holds every mismatch sample at most 75 ps.
     - ``mm`` in the spec check
   * - Supply current at most 234 uA at tt, and the current of each block
     - The adder's slices are switched off by the trip latch from the trip to the precharge
       (Design failures, "Adder comparator current after the trip"). The supply bench feeds each
       block through its own 0 V source and checks that the parts add up to the total.
     - ``supply``
   * - Systematic gain within 1 % of nominal
     - Traced with block runs to the charge the readout and capture enables take from VBC through
       the drawn cells' cascode gate wiring; the adder's input-branch enables, which switch at the
       same edge, now hand VBC that charge (Design failures, "Tap gains low from the drawn tap cell's enable charge").
     - ``gain`` at tt, ss and ff
   * - The capture charge figure
     - ``trcap`` takes every input of the figure on one plate after the bias has settled (Design
       failures, "Capture charge error on the extracted core").
     - ``trcap``, ``make crossings``
