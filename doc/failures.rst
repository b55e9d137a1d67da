Design failures
===============

Each note gives what failed, its cause and the fix. Figures are from schematic runs at the corner
named, made while the block was designed.

Time register and adder
-----------------------

Enable kick on the bias lines
   With branches enabled by switching their cascode gates, the tap gain read a3 = 0.314 (+4.6 %) in
   ``trcap`` and the adder gain 0.764 in ``addblk`` at tt. A unit source hands about 3 to 4 fC back
   to VBN when its drain leaves triode, and each cascode gate draws about 6 fC from VBC; the bias
   lines take tens of ns to recover, so capture and readout saw different unit currents. The fix is
   dummy MOS capacitors switched with each enable that take the same charge at the same moment,
   and in the adder a small MIM from a delayed enable that supplies the cascode gates' charge.
   After the fix a3 = 0.3001 and the adder gains are 0.698.

Compensation sized from a wrong test deck
   The first dummy capacitors on VBN were half the right size because the characterisation deck
   had the test device's body on its source. Re-measured with the body on VSS.

Compensation lagging the unit drains
   With a minimum pull-down the dummies lagged the unit drains and left a 10 mV, 2 ns spike in
   capture (a3 0.3 % high). A 2 um pull-down fixed it.

Weak enable switch at ss
   A standard PMOS from VBC gave about 3 uA at ss and -40 C, so the readout branch was still
   settling 20 ns after enable. The enable is now a transmission gate with a low-threshold PMOS.

Slow precharge
   A 0.84 um precharge PMOS had an 8 ns time constant on 1 pF at ss and barely settled in phase 3;
   widened to 3 um in the tap register. In the adder a 2/0.25 device was 2 mV short of VDD after
   50 ns at ss, and 0.15 um devices leaked about 40 nA/um at ff; it is now 4/0.18.

Slow trip
   A second inverter of ordinary size switched near 1 V and gave d_T = 1.6 ns at tt (d_A 2.5 ns);
   a longer second stage made it worse. A minimum second stage with a low-threshold NMOS gives
   d_T = 1.11 ns and d_A = 1.12 ns at tt. At ss d_T is still 2.47 ns against the 2 ns budget,
   because the fixed first stage needs 1.4 ns on a 30 mV/ns ramp; this stays on the pending list.

Adder comparator noise
   The first noise estimate gave 95.6 ps at tt and 121.8 ps at ss against 80 ps, almost all from
   the adder's comparator, because the adder's plate crosses the trip at only about 8 V/us. A
   4.5 fF MIM on the first-stage output cut the band to a quarter and gave 73.7 ps at tt, 60.3 at
   ff and 93.3 at ss, with d_A at 2.8 ns at tt and 8.1 ns at ss. A .noise breakdown by device of
   the adder alone with VCTL held quiet (scratch deck, tt, schematic) put 82 % of the first stage's
   output noise in the VCTL starving device, about half of it flicker, which no band limit removes.

   The first stage is now eight slices in parallel, each an exact copy of the tap comparator's
   first stage, with 18 fF of MIM on O1 (4.5 fF for each pair of slices). Every noise source is
   copied eight times while the transconductance grows eightfold, so the input noise power falls
   by about eight. With the plate held at VDD/2, the adder's O1 sits within 1 uV of the replica's,
   so the one replica loop still sets the trip. The figures below are from ``noise`` and
   ``addblk`` at each corner (``signoff sim``, schematic), except d_A before the change at ss,
   which is from a scratch copy of ``addblk`` on the single stage.

   .. list-table::
      :header-rows: 1

      * - Corner
        - Input noise
        - Comparator part
        - Adder stage
        - Output
        - d_A
      * - tt
        - 0.182 mV (0.409 before)
        - 24.0 ps (51.5 before)
        - 44.1 ps
        - 59.0 ps
        - 1.75 ns (2.82 before)
      * - ss
        - 0.189 mV
        - 29.5 ps
        - 49.5 ps
        - 72.5 ps
        - 5.75 ns (8.09 before)
      * - ff
        - 0.175 mV
        - 19.3 ps
        - 39.6 ps
        - 50.8 ps
        - not run

   The slices add about 86 fF to the plate at 1 MHz, mostly gate and Miller capacitance, so the
   slope at the trip falls by 4 % and the adder's readout ramp at 40 ns input lengthens from 66.9 to
   71.7 ns at tt, which raises the readout branch's part from 29.6 to 31.1 ps. The adder gain is
   unchanged (gsum 2.7926 against 2.7918 at tt, 2.7851 against 2.7878 at ss, ``addblk``). The
   zero-input width of ``addblk`` moved from 31.26 to 32.43 ns at tt and from 44.91 to 44.34 ns at
   ss. After the trip the slices conduct until the next precharge, so the whole filter's supply
   current rose from 198.5 to 224.1 uA at tt (``supply``). A transient check with injected noise had
   shown that .noise overstates what a band limit buys once the O1 time constant nears the ramp's
   pass through the trip (beyond about 20 fF on the single stage). The eight slices have twice the
   bandwidth of the single stage with 4.5 fF (92 against 46 MHz at tt), so the estimate stays on the
   safe side of that.

Adder comparator without a band limit
   Eight slices with nothing on O1 gave 0.305 mV at tt and 0.307 mV at ss (scratch ``.noise`` deck
   of the adder alone, schematic), well above the 0.2 mV budget, because O1's bandwidth rose to
   317 MHz at tt and the thermal part grew with it. d_A was 2.66 ns at ss. Four 4.5 fF MIMs bring
   the bandwidth back to 92 MHz.

Adder trip delay at ss
   With eight slices, d_A within 3 ns and 0.2 mV of input noise cannot both be had at ss: no band
   limit gives 2.66 ns and 0.31 mV, 18 fF gives 5.75 ns and 0.19 mV, and a 3.6 um square MIM gives
   6.23 ns and 0.18 mV (scratch copy of ``addblk`` and the scratch ``.noise`` deck at ss,
   schematic). More slices would meet both, but every slice conducts from the trip until the next
   precharge, because the plate stays at the trip level. A scratch copy of ``addblk`` with a supply
   measure read 73.3 uA with one slice, 85.0 with four, 100.3 with eight and 130.1 with sixteen
   (tt), so sixteen slices would take the whole filter close to the 260 uA limit. We kept eight
   slices and 18 fF, so the noise row holds at every corner, and d_A at ss stays on the pending list
   (5.75 ns, from 8.1). A switch that pulls the plate to VSS after the trip would remove that
   current and allow more slices, but it is not built.

Mux delay differing by tap
   A NAND2 + NAND4 selection for TOUT gave a delay that depended on the stack position, and the
   width error reached 0.18 ns at ss; a 63 um PMOS at 0.15 um also leaked 3 uA at ff. The mux is
   now transmission gates with an even taper and 0.18 um devices.

Sense switch at the corners
   The sense switch is a standard 0.84/1.68 um transmission gate. Near VDD/2 at ss and -40 C the
   body effect leaves both devices weak, so the sense line trails the ramp: ``trcap`` reads
   t_T = 38.3 ns and d_T = 3.19 ns at ss. A low-threshold gate of twice the width gave 34.7 ns and
   2.59 ns there, but at ff and 85 C the zero-input widths of the four plates spread by 1.5 ns and
   a4 read 0.348 (``trcap``, a scratch copy of the cells with the larger CP NAND below as well). Most
   likely its off-state leakage lets each held plate follow the sense line down while the other
   plates are read. The standard gate stays. The gains do not depend on the lag, because the charge
   is the same.

Short captures lost on the plate gate
   With the pool's pass gates and about 14 fF of bus on CP, a 0.5 ns input captured 4.0 fC less than
   its width predicts at ss and 1.0 fC at tt (``trcap``), where the cell with its own plate lost
   0.18 fC at tt. The slower edge on CP is the likely cause, not traced in the waveforms. A NAND of
   twice the size for CP brings the worst of 0.5, 1 and 2 ns to 0.35 fC at ss and 1.08 fC at ff.

Bias and trip-point loop
------------------------

Reference copy error
   A stack of three series units carries 0.305 of a unit, not 1/3, so the unit got 3.24 uA (+8 %).
   The reference is now three single units plus one stack (error under 0.3 %).

Cascode headroom spread
   A diode over a triode VBC generator let the unit source's drop spread from 0.246 to 0.339 V over
   the corners, because it scales with 1/sqrt(mobility). Narrow 0.42 x 3.4 diodes hold it between
   0.253 and 0.296 V. A 4/2 PMOS in that branch was starved at ss and is now 10/1.

Loop compensation
   A plain five-transistor error amplifier would have needed 60 to 190 pF on VCTL, because the
   replica's gain from VCTL is 14 to 41. Diverting 8/10 of the tail to VDD and 11.6 pF of MOS
   capacitance give 70 to 84 degrees of phase margin.

Loop offset
   Unequal drain voltages on the input pair gave 5.6 mV of offset at ss; an input pair of L = 4
   brings it to 2.6 mV.

MOS capacitor out of the model range
   A 25 x 25 um MOS capacitor had no model ("could not find a valid modelname"); the kit's models
   stop at L = 20 um, so capacitors are 20 um or less.

Benches and tools
-----------------

Model agreement
   The model bench's block deck carries every cell on VBN, VBC and VCTL, so that the bias is
   loaded as in the filter. Its first version read the taps from period 1, where their zero-input
   widths still fell by 0.57 to 0.84 ns up to period 5 (tt), so only reads from period 4 on are
   fitted. A second version fitted the adder on six reads with two or three taps short at once,
   which gave g1 = 0.676 at ss and left the impulse 0.47 ns off. The adder is now fitted on one
   all-zero read and one read a branch with only that tap at 30 ns, as the impulse drives it, and
   ss agreed within 0.167 ns. At tt and ff agree_ns read 0.300 and 0.367 ns (``signoff sim``,
   extracted core). Two causes were found. At the CI's transient settings the block deck places the
   adder's trip early: its all-zero output read 15.70 ns against 15.92 ns at reltol 2.5e-5 and a
   0.125 ns cap and 15.93 ns in the whole filter (tt), while its tap widths agreed with the whole
   filter within 36 ps. And the adder is not linear over its range: the line through single-tap
   reads misses reads with several taps by 0.22 ns at tt and 0.59 ns at ff. Neither was mended then.

   With the taps' inputs through and2_4, as in the core, agree_ns read 0.269, 0.245 and 0.379 ns at
   tt, ss and ff (``signoff sim``, extracted core). At ff the model's taps 0 and 1 came out 5 %
   below the whole filter's (y4 16.74 against 17.11 ns), while its zero-input width agreed within
   17 ps. The block deck at reltol 2.5e-5 and a 0.125 ns cap, with the whole-filter impulse left at
   the CI's settings, gave 0.099, 0.087 and 0.102 ns at tt, ss and ff (``signoff sim`` of the same
   bench, extracted core), in 1,628 s of user time over the three corners against 1,524 s for the
   three runs at the CI's settings (both on a loaded machine). So the block deck, which has none of the controller's edges, runs at those settings, and
   ``make convergence`` compares it with settings four times tighter. The adder's nonlinearity
   over several short taps is still in the model (adder_multi_error_ps), and the impulse drives one
   tap at a time, so agree_ns does not see it.

Mismatch sample that stops
   In the CI run of 3f74e95, sample 11 of the 20 mismatch samples stopped at 2.676 us, 76 ns into
   period 12 and just after CAPEN falls, with "Timestep too small ... trouble with node
   vin#branch" (the input source), so signoff had no value for the four mismatch rows and the run
   failed. The other 19 samples ran. The same deck with itl4 raised from 10 to 40 and to 100
   stopped at the same time point, so more Newton iterations a step do not carry it over.

   A run of the same deck that saved every node from 2.6 us (sample 11's header, tt, schematic with
   the extracted core) showed the cause. At 2676.113 ns, 1 ns after the falling CLK edge, the
   controller's outputs CAPEN, CSEL2_0, CSEL4_0 and ADD_RDEN changed, and their bridges' outputs
   went from rail to rail within 8 fs instead of over the 0.2 ns t_rise; every bridge edge in the
   saved window was such a step. The inv_2 after ADD_RDEN's bridge drove its output to -0.38 V
   while tap 3's comparator was tripping, and the step shrank to 6e-22 s. A two-line deck (a pulse
   through an adc_bridge, d_cosim on a pass-through module and a dac_bridge into 1 kOhm) ramped over
   t_rise with out_low=0 and out_high=1.8, and stepped at once with out_low=1.8 and out_high=0, as
   the mismatch bench's inverting view had them. Only that view, which no other bench uses, had
   the steps. It now inverts each output in the event domain (d_inverter, 1 ps) before a bridge
   from 0 to VDD. Sample 11 then ran to the end (scratch run), and in the CI run of a19ffa0 all 20
   samples ran and the four mismatch rows were met (3-sigma figures of 2.91, 3.48, 5.17 and 2.75 %).

Co-simulation on a path with capitals
   The mismatch bench, run from a clone at /work/mmA, printed no output widths: ngspice warned
   "mismatched XSPICE/co-simulator input counts: 7/0" and OUT never rose. strace showed Icarus
   opening /work/mma/build/ctrl/hesfir_ctrl_cosim.vvp, so ngspice lowercases the path in d_cosim's
   sim_args, and the controller's ports came up empty. The same vvp under a lowercase path ran. The
   co-simulation view's writer (scripts/cosim_netlist.py) now stops the build when the path of the
   model has capitals.

Device bypass in the transient settings
   ngspice's ``bypass=1`` option skips a device's evaluation while its terminal voltages move by
   less than the tolerances. On the gain deck cut to five periods (tt, schematic run folder) it
   took 122 s of CPU against 161 s for the same deck run beside it, with the zero-input width 12 ps
   longer. Through ``make convergence`` at the CI's settings with bypass, though, the step bench read
   return_ps at 166 ps at tt and 76.6 ps at ss, against 13.7 and 6.8 ps without it (step_return
   allows 20 ps), and y3_ns moved from 13.96 to 14.18 ns at tt. The model's block deck moved its
   fitted b2 at ss from 0.2797 to 0.2640 and its notch from 53.8 to 37.6 dB. The cause was not
   traced; a likely reading is that a bypassed branch keeps a current that no longer follows the
   slowly falling plate. Not kept: the CI's settings stay at reltol 1e-4 and a 0.5 ns cap.

Step bench one period shorter
   To save CPU the step bench was cut to fifteen periods, with the zero-input width read in
   period 4 alone and the pedestal's settled output in period 8. ``make convergence`` on that deck
   held every judged figure within 6 ps of the tight settings, but the return figure read 27.1 ps at
   tt and 16.1 ps at ss (step_return allows 20 ps), against 13.7 and 6.8 ps with the pedestal read
   in period 9. Period 8 is the first full pedestal output and still carries some of the bias
   settling after power-up, so the step bench keeps its sixteen periods. The dcgain and notchtr
   benches read their zero-input width in period 4 alone, where it enters only a slope.

Flow router held up by the die edge
   The first run of the stock OpenROAD flow on the controller used the default 1 um core margin
   and all eight threads. A met4 power strap landed at the core's right edge, beside the met3 pins
   on the die edge, and the router needed 30 iterations to clear the spacing errors between them
   (995 s wall and 3,144 CPU-s, with waiting threads burning CPU in global placement). A 5 um core
   margin and one thread give a clean route after a few iterations, and the whole flow now takes
   about 240 CPU-s (``make flow``).

Timestep sensitivity of the whole filter
   On the first cut, tap widths moved by up to 1 ns with the step cap (w40 = 14.5 ns at a 5 ns cap
   against 19.3 ns at 0.05 ns, default reltol, ``trcap`` at tt), and whole-filter widths after a
   nonzero input still moved by up to 0.75 ns at reltol = 1e-4 and a 0.5 ns cap. A comparator trip
   that falls between breakpoints was stepped over: the comparators' inner nodes hold only a few fC,
   below the default chgtol of 10 fC, so truncation-error control ignored them. chgtol = 1e-16 C
   removed the step dependence on the first cut, at two to three times the CPU.

   On the pooled plates the same scratch impulse deck (one 30 ns impulse, eight periods with reset,
   controller in Icarus, schematic, ``signoff sim``) gave the same widths less the zero-input width
   at three settings: reltol = 1e-4 with a 0.5 ns cap, chgtol = 1e-16 C with a 2 ns cap, and a 2 ns
   cap with every comparator node copied onto 1 pF by a unity-gain source, so that the default
   chgtol sees it. They agreed within 2 ps at tt and 5 ps at ss, and the absolute widths within
   6 ps. So the whole-filter benches keep reltol = 1e-4 and a 0.5 ns cap, at 46 s a period against
   102 s for chgtol = 1e-16 C. What made the first cut sensitive and the pooled plates not was not
   traced further. ``make convergence`` holds the CI's settings against settings four times tighter.

Input cost in the whole filter
   In the whole filter a nonzero input gave about 0.5 ns less output than the tap gains predict
   (``step`` and ``dcgain`` at tt), which neither ``trcap`` (0.03 ns) nor the input buffer alone
   (19 ps) showed. It was the timestep sensitivity above: at chgtol = 1e-16 C a 30 ns impulse
   gave tap responses within 0.12 ns of the nominal ones, where reltol = 1e-4 with a 0.5 ns cap
   gave them up to 0.30 ns short (a scratch impulse deck of the first cut through ``signoff sim``
   at tt, schematic).

Tap-gain spread over mismatch samples
   The first cut's ``mm`` run gave 3-sigma tap errors of 4.8 to 9.1 %, while the register and the
   adder alone spread by 0.6 % and 1.1 % over three samples each. On the pooled plates, at the same
   transient settings, the CI run's ``mm`` gives 2.9 to 3.8 % (20 samples at tt, schematic). Its
   zero-input pattern over the four slots is still 111 ps rms on average and up to 175 ps, against
   about 30 ps expected from the plates and their switches; that cause is not traced yet.

Adder branch gains and the time step
   While the adder's comparator was changed, ``addblk`` moved its branch gains g0 to g3 by up to
   0.45 % between first stages (0.6948 against 0.6979 at tt), while gsum stayed within 0.1 %. A
   scratch copy of ``addblk`` with a 0.02 ns step cap gave 0.6961 for the single stage and 0.6976
   for the eight slices (tt, schematic), the opposite sign. At the deck's 0.1 ns cap the branch
   gains carry about 0.4 % of step error (30 ps over the 12 ns step), so a comparator change is
   judged on gsum and on the fine-step run.

Measures printed twice
   A ``run`` inside ``.control`` after ``.tran`` printed every ``param=`` measure a second time as
   failed, which the sign-off tool counts. The decks have no ``.control`` around the transient.

Comparison operators in ngspice control blocks
   ``>`` and ``<`` in ``.control`` are file redirections, so a settle check wrote to a file and
   printed 1000 us. The benches use ``gt`` and ``lt``.

Controller outputs on one net
   Yosys merged flip-flops with equal functions, so two output ports shared a net, which a SPICE
   subcircuit cannot express; the first attempt added 63 buffers and made the controller 40 %
   slower to simulate. The controller now outputs each decoded control once per pool slot, and the
   top level fans it out; the netlist writer refuses ports on one net.

Hand-over check blind to a swap in one step
   The first hand-over check of the controller's testbench counted the plates switched onto each
   shared node and timed the gap from the count falling to zero to its rising again. A select moved
   from one plate to the next in a single register update never lets the count reach zero, so a
   0 ns gap passed. The check now compares the set of plates on the node, so any plate turning on
   is timed from the last one turning off, and a mutant with that swap fails it.

Controller model stalled in Icarus
   The whole-filter benches run the synthesised controller in Icarus through ngspice's d_cosim. With
   the pooled plates the controller has 35 outputs, and every run stalled at time zero. A test
   module showed the limit: 32 outputs ran, 33 stalled. Verilator through vlnggen ran 35 outputs but
   lost the bits above 32. The co-simulated controller now holds TOUT's four selects low with kit tie
   cells, which leaves 31 outputs, and the ``tout`` bench runs the controller's transistors. The
   netlist writer refuses more than 32 simulated outputs.


Cheaper controller drive not equivalent at ss
   The kit buffers after the co-simulated controller cost about a quarter of a whole-filter period.
   An inverted bridge into inv_2, which is buf_2 without its input inverter, held every OUT width
   within 2 ps at tt on a scratch deck, but in the mismatch sequence at ss without mismatch it moved
   y5 and y6 by 7 ps (signoff sim, controller in Icarus, schematic). The buffer's first stage
   delays the plate controls against IN by an amount that depends on the corner, which a fixed
   bridge edge cannot copy. The buffers stay.

Outputs counted too early
   To save CPU, the whole-filter sequences were first started in period 1. The zero-input width
   then read 26.56 ns in period 1 and 26.50 ns in period 2 against 26.39 ns from period 5 (step bench
   and a scratch impulse deck at tt, schematic), so a zero reference taken early shifted every width
   difference by up to 0.17 ns. The filter settles over the first periods after power-up, so the
   sequences count outputs from period 4 again.

   The settling is in the cascode bias. A scratch deck at tt (zero input, a 40 ns impulse in period
   2, VBN, VBC and VCTL read at each frame edge, controller in Icarus, schematic) had VBC at
   1.0527 V at the first frame, its level with nothing switching, and 1.0319, 1.0193, 1.0152,
   1.0142 and 1.0140 V at the next five. VBN rose by 2.3 mV over the same periods and VCTL held
   within 0.1 mV from the first frame. Every tap's zero-input width fell with VBC (tap 0 from
   31.92 ns in period 1 to 31.78 ns in period 5) and no tap showed a step at its plates' first use,
   so the plates' first precharge is not the cause. The branch enables draw charge from VBC every
   period, and its loaded level sits 39 mV below its idle one.

   An initial condition does not cut the settling. With VBC and VBN started at their loaded levels
   (1.0140 V and 0.8228 V), VBC relaxed back to 1.0393 V over the 200 ns reset period, where
   nothing switches, and the zero-input width still read 26.50, 26.46, 26.42, 26.40 and 26.39 ns in
   periods 1 to 5 against 26.387 ns in period 6. Outputs keep counting from period 4. Note that
   even there the zero-input width sits about 14 ps above its settled value.

Pattern over the pool slots in mismatch samples
   The first mismatch run of the pooled plates gave a zero-input pattern over the four slots of
   111 ps rms on average and 175 ps at worst (``mm``, 20 samples at tt, schematic), where the
   capacitors alone account for a few ps. Tap widths taken in the same deck showed fixed offsets
   of up to 0.54 ns between the plates of one tap. A scratch copy of ``trcap`` with sixteen periods
   and three mismatch samples placed the cause: every plate reached 1.0 V within 30 ps of the
   others, the sense line reached it up to 0.2 ns apart, and the trips were up to 0.39 ns apart.
   Near VDD/2 both devices of the 0.84/1.68 um sense switch are barely on, so the sense line
   trails the plate by the switch's resistance times the comparator's Miller-loaded input, and
   that resistance follows each switch's own threshold. Switches of twice the width left up to
   98 ps between plates, four times the width up to 38 ps, which we use. The wider switch also
   brings d_T at ss from 3.19 to 2.03 ns (``trcap``).

TOUT short at ss
   TOUT read 0.235 ns shorter than the tap line at ss (``tout``), while ``toutblk`` gave 0.03 ns. A
   tap line rises in about 0.5 ns at ss and falls in 0.2 ns, because its driver's PMOS are stacked,
   and ``toutblk`` drives the mux with sharp edges through 500 ohm. A scratch deck with the tap's
   output NOR, 40 fF of line, the adder's input gate and the mux gave 0.04, 0.155 and 0.007 ns at
   tt, ss and ff. An NMOS of 1 um in the driver's first stage in place of 0.5 um catches the slow
   rise earlier and gave 0.025, 0.066 and 0.043 ns there.

Narrow nwell over a row of small PMOS
   The first GDS of the drawn core failed nwell.1 in KLayout and Magic: a group of 0.42 um PMOS got
   an nwell 0.82 um tall, 0.2 um around the diffusion. The well now reaches 0.25 um above the row,
   which makes every group's well at least 0.87 um tall.

Implant short of the strip before a tap
   Where a group's tap stands after a strip, the tap's implant began 0.2 um before the tap, 0.1 um
   from the strip, so the strip kept 0.1 um of its own implant against the 0.125 um of nsd.5a and
   psd.5a (13 N and 1 P diffusion edges, layout/implants.py on the earlier GDS). signoff's drc did
   not report them: the kit's KLayout deck has no such rule, and Magic's rules work on its own
   diffusion types, with no implant layer. The two implants now meet halfway in the 0.3 um gap, and
   `make layout` checks both rules. The extracted netlist did not change.

First plate read long against the pool plates
   On the first extraction the core's first plate node carried 60 fF against the pool plates'
   10 fF estimate, and the trgain readout of a 30 ns input on that plate came out 1.7 ns long
   (fit residual 1.2 ns, tt, extracted core with schematic pool plates). 48 fF of it went to VSS,
   largely from a met4 sheet over the whole MIM, which Magic counts as met4-to-met3 area capacitance
   although the capm beneath shields it. The top plate is now met4 fingers over the via3 columns
   only, which took 20 fF off the node, the plate node and comparator nets take the lowest channel
   tracks, and the pool plate carries the first plate's extracted totals (34 fF on the plate node).
   The largest residual is now 76 ps at tt (trgain, extracted core).

Adder bench at the ramp-time extremes
   ``make crossings`` first ran ``addblk`` with its fixed 31 ns tap pulses. With 11 uA at 1.62 V and
   low capacitance the four pulses took the plate to VDD/2 within phase 2, so the adder tripped early
   and one branch gain read zero. With 9 uA at 1.98 V and high capacitance the period with all four
   taps shortened ran its output past the end of the bench. A tap's zero-input width scales with the
   ramp time (25.3 and 43.5 ns at those crossings), while the bench's did not. ``addblk`` now takes
   its tap width as a parameter (tapw, 31 ns by default as in CI), and ``make crossings`` sets it to
   ``trcap``'s zero-input width at each crossing, so the plate margin and the zero-input output are
   the filter's own there.

Trip delay read from the sense line
   At ss, -40 C and 1.62 V with low passives, ``trcap``'s d_T came out at -2.94 ns, and at -1.38 ns
   at ff, -40 C and 1.62 V (``make crossings``, schematic). In the ss case the sense line stood
   185 mV above the plate 25 ns into the readout and caught up just before the trip, so the straight
   line through two sense-line samples reached VDD/2 after the comparator had tripped. ``trcap`` now
   also extrapolates the plate's own ramp (``d_tp_ns``), which is the delay that the output offset
   counts. It reads 6.08 and 2.93 ns at those two crossings against the 2 ns budget, so the sense
   switch's lag near VDD/2 costs more at the cold, low-supply crossings than the CI's ss figure shows.
   d_T stays on the pending list.

Output offset at the long-ramp crossing
   With 9 uA, 1.98 V and high capacitance at tt (ramp time about 1.38 of nominal), the zero-input
   output O is 40.5 ns against the 8 to 40 ns window (``make crossings``, schematic). O scales with
   the ramp time, and it is already 26.4 ns at tt (``step``), where the plan expected about 20 ns.
   It is not mended, because a shorter adder readout ramp moves every CI figure. The output at 40 ns
   input is 79.7 ns there, inside the 95 ns that phases 3 and 4 leave.

Cascode bias step between capture and readout
   ``trcap`` reads VBC 2.92 mV higher at the start of readout than at the start of capture at tt
   (``signoff sim``, schematic), and 1.4 to 3.8 mV at the crossings, against the 0.5 mV budget. VBN
   moves by under 0.1 mV. The tap gain errors stay within 1.9 % at every crossing.

   The tap cell's compensation hands each enable's charge back at the disable edges, so one cell
   takes about 22 fC from VBC at the capture disable and 51 fC at the readout disable (schematic,
   ideal lines, tt), and the bias cell recovers over about 100 ns, still during the next capture.
   A scratch copy of ``trcap`` (tt, schematic) with ideal current pulses handing that charge back at
   both disable edges read 0.34 mV.

Capture charge error on the extracted core
   ``trcap`` read a capture charge error of 8.31 fC at tt on the extracted core (``signoff sim``) and
   5.8 to 10.2 fC at the crossings (``make crossings``), against 0.3 to 1.1 fC on the schematic and
   the 3 fC budget. Its parts were 2.79, 7.56 and 8.31 fC for the 0.5, 1 and 2 ns pulses at tt. The
   bench captured 0, 0.5, 1 and 2 ns in periods 0 to 3 on four different plates. In period 0 the
   cascode bias is still on its way to its loaded level, and in a scratch copy of ``trcap`` with zero
   input (tt, extracted core) a capture on the first plate in period 0 read 296 ps longer than the
   same plate from period 2 on, which alone adds 9 fC to every part. The plates also differ at 40 ns
   input (see "Pattern over the slots at 40 ns input"), and the 40 ns reference was read in a period
   with W4 high.

   ``trcap`` now takes every input of the figure on the core's first plate: the 40 ns reference in
   period 1 and then 0, 0.5, 1 and 2 ns in periods 3, 5, 7 and 9, each read in the next period with
   W4 low. A zero-input capture in period 1 reads within 5 ps of the settled width, which moves a3
   by under 0.05 %. The W4 captures moved into a block of their own at the end (periods 11 to 13).
   With W4 high the fourth unit is disabled at the phase 2 edge, as that period's readout starts,
   and in scratch copies (tt, extracted core) this moved the read starting there by 57 to 84 ps, so
   no read of the first plate may fall in a W4 period. The bench grew from 2.0 to 2.8 us of
   simulated time. The new figures (``signoff sim``, extracted core) are below. On the schematic
   core the worst part is 0.08 fC at tt. a3 was 0.3070 at tt before, raised mostly by the long
   zero-input width of period 0.

   .. list-table::
      :header-rows: 1

      * - Corner
        - 0.5 ns
        - 1 ns
        - 2 ns
        - Worst
        - a3
      * - tt
        - -4.52 fC
        - -0.24 fC
        - 0.08 fC
        - 4.52 fC
        - 0.2971
      * - ss
        - -4.51 fC
        - -0.50 fC
        - 0.87 fC
        - 4.51 fC
        - 0.2980
      * - ff
        - -2.88 fC
        - -0.39 fC
        - -0.20 fC
        - 2.88 fC
        - 0.2955

   What is left is the 0.5 ns pulse, which the drawn core hardly captures. A scratch copy with 0.25,
   0.5, 0.75, 1 and 1.5 ns on the first plate (tt, extracted core) read 0.25 and 0.5 ns within 0.1 ps
   of zero input, and 0.75, 1 and 1.5 ns as 0.70, 0.97 and 1.50 ns of input. In its waveforms CP
   rose to only 1.56 V and the plate's steering gate to 1.48 V before a 0.5 ns pulse ended, while DC
   sat at 0.91 V. The plate's steering NMOS, whose source is DC, barely conducted, and CD had already
   fallen far enough to turn the dump off, so the unit current came out of DC's own capacitance,
   which dipped by 0.1 V and was refilled through the dump after the pulse. The plate came back to
   within 0.1 mV of its level, so no charge from the steering gate or the switches stays on it, and
   the sense line plays no part because both samples are read on the same plate in the same way.

   The drawn core carries 24.9 fF of wiring on CP, where the schematic has none. In scratch copies of
   the extracted netlist the 0.5 ns part came to about +1.4 fC with the wiring on CP and the steering
   gate taken out, -1.4 fC with the CP NAND at twice its size, and -3.9 fC with only the bench's
   12 fF CP bus cut to 1 fF (tt). This is "Short captures lost on the plate gate" again, brought back
   by the drawn wiring on CP. Inputs of 1 ns and more stay within 0.9 fC. Mending it needs a faster
   CP in the drawn core, which this change leaves alone, so the budget stays on the pending list.

Mismatch bench without the pattern at 40 ns
   The pattern row first took only the zero-input widths over the four slots (29.5 ps at worst over
   the 20 samples, CI run, extracted core), so a plate whose gain differed from its neighbours'
   would pass it. ``mm`` now holds zero and then 40 ns, takes the tap gains from the rise and both
   patterns from four slots at each level, and runs the noise decks on the same sample, so the row
   holds the larger pattern root-sum-square with that sample's noise estimate.

Pattern over the slots at 40 ns input
   With the pattern row taken at 40 ns input as well, two mismatch samples gave 48.9 and 61.5 ps at
   40 ns against 11.7 and 15.4 ps at zero, and with the noise estimates of 53.9 and 58.9 ps the row
   read 76.6 and 81.8 ps against 80 ps (``mm``, tt, extracted core). A scratch copy of ``mm``
   without mismatch, with every tap line's width printed, showed the spread without mismatch.
   At 40 ns input the extracted first plate of tap 1 reads 80 ps longer than its pool plate, while
   the two agree within 20 ps at zero input, so the plates' gains differ by 0.5 %. In taps 2 and 3
   the first plate reads 20 to 70 ps longer than the pool plates, and one pool plate of tap 2 reads
   50 ps shorter than the other two. A charge that enters the plate at a fixed time during readout
   would do this, because the zero-input ramp is still running 25 ns into phase 2 and the 40 ns
   ramp has ended. In the CI run the row read 63.9 to 93.5 ps over the 20 samples, 7 of them above
   80 ps, and it stays on the pending list. In the CI run of a19ffa0, after the three attempts
   below, it read 58.2 to 95.8 ps, 9 of the 20 samples above 80 ps. In the CI run of 92175fc,
   with every branch edge out of the capture window, it read 57.1 to 88.7 ps, 5 of the 20 above
   80 ps.

   A scratch copy of ``trgain`` with every plate of the pool reading zero twice and then 40 ns
   twice, once the bias had settled, gave the same spread at the block level (tt): the readout
   widths from zero to 40 ns differed by 16.189, 16.188 and 16.227 ns on the three pool plates and
   16.135 ns on the extracted first plate, and by 15.970 to 15.990 ns on all four with the core's
   schematic. The extraction puts 2.25 fF between the first plate's node and the sense line, whose
   tracks are neighbours in the channel. The sense line is precharged while the plate holds its
   sample and then joins it, so the charge on that capacitance drops out of the sample, a fraction
   C/1 pF of it. The same capacitance couples the first plate's capture swing into the pool plate
   that is being read in that period. The plate node was then kept a track away from the sense line
   (attempt 1). That cut the capacitance to 0.96 fF and the pool plate's excess from 38 to 19 ps,
   but left the first plate's deficit at 55 ps, because DR, now the plate node's neighbour, took
   1.73 fF. DR follows the plate during readout too, through the readout steering NMOS, and DC
   follows it during capture, so what a plate loses is about (C to SENSE + C to DR - C to DC) over
   1 pF of its sample. That sum was 2.45 fF before and 2.36 fF after attempt 1, which was not kept.

   Attempt 2 kept the plate node a track away from both SENSE and DR. That gave 1.03 fF to SENSE,
   0.35 fF to DR and 1.58 fF to DC, and the scratch bench read 16.107, 16.102 and 16.130 ns on the
   pool plates and 16.104 ns on the first plate, so the first plate's deficit was gone. DRC and LVS
   passed and ``make convergence`` held every judged figure within 4 ps. In the whole filter,
   though, the first eight mismatch samples of ``mm`` gave the zero-input pattern at 28 to 50 ps
   against 10 to 30 ps before, the pattern at 40 ns at 39 to 64 ps, and the row at 64 to 91 ps
   against 66 to 94 ps over the same samples before (tt, extracted core), so the row was not
   mended and the change was not kept. The zero-input pattern rose although the plate node's total
   stayed at 34.7 fF, which is not traced yet. d_T also rose from 2.82 to 2.96 ns at tt
   (``make crossings``), because SENSE moved two tracks up.

   Attempt 3 left the drawn core alone and gave the schematic pool plates the first plate's
   coupling net by net, as ``signoff extract`` gives it (2.25 fF from the plate node to SENSE,
   0.53 fF to DR, 0.33 fF to DC and the smaller ones to the other ports, the rest to VSS), so that
   every plate of a tap would lose the same share of its sample. A run of ``mm`` without mismatch
   (tt, extracted core, ``signoff sim``) gave a zero-input pattern of 65.6 ps against 12.3 ps
   with the totals to VSS, and 56.1 ps against 49.7 ps at 40 ns. Slot 0 read 110 ps above the
   other three and every zero-input width fell by about 150 ps, so the shared sense line, which
   now carries 2.25 fF from each held plate, moves the plates by slot. This was not traced
   further and not kept. The row stays on the pending list with the CI run's figure, and the
   pattern of the pool plates waits for hesfir_plate's own layout.

Return figure across slots
   The first corner sequence (zero, 40 ns held, a 10 ns pedestal for four samples, the 30 ns step,
   four more pedestal samples) compared the output four periods after the step (period 17) with
   the pedestal's output in period 12, and step_return read 32.2 ps at tt against 20 ps (scratch
   run, ``signoff sim``, extracted core). Periods 12 and 17 read different plates (slot 0 and slot
   1), so the figure held the slot pattern at 10 ns as well as any charge passed on; the step bench
   before it had compared periods 9 and 14, also different slots, and read 13.6 ps. The sequence
   now runs the pedestal for seven samples before the step, so that the pedestal's settled output
   (period 8) and the output four periods after the step (period 16) come from the same plates, and
   the row reads 4.7 ps at tt. The slot pattern is the pattern row's to judge.

Slot register without recovery
   The slot register was a one-hot ring of four flops that only RSTN reset; FRAME realigned the
   phase every period but not the slot. A CLK runt taken by some of its flops would leave 0000, so
   that no pool plate is read and taps 1 to 3 never trip, or two bits, so that two plates of a
   pool share the capture node and the sense line, until the next reset. Icarus cases that force
   0000 and 0011 into the register in period 6 gave 162 and 405 failures of the schedule's checks.
   A state that is not one-hot now selects no plate and reloads 0001 on the next rising CLK edge,
   and both cases pass (``ctrlsim``).

Steps in the transfer where captures outlast the readout enable
   ``make ramp`` ran the whole filter through a ramp of 12 to 32 ns in 1 ns steps (extracted core,
   controller in Icarus, the CI's settings, ``signoff sim``). Over four periods, one output from
   each slot so that the slot pattern drops out, the output rose 0.99 ns a step up to an input of
   22 ns at tt and then 1.02, 1.03, 1.07, 1.09 and 1.10 ns a step at 23 to 27 ns before falling back
   to 0.96 ns at 32 ns: a step of about 0.4 ns in all as each tap's input passes 23 to 27 ns. At ss
   the rise held at 0.99 ns up to 26 ns and reached 1.08 ns at 30 ns. The residual about
   least-squares taps was 94 ps rms at tt and 83 ps at ss (the ramp does not separate the taps
   well, so only the residual and the rise are figures). In the period whose input is 23 ns, VBC
   fell 9.8 mV (tt) and 14.7 mV (ss) over the 10 ns after rden's rise 25 ns into phase 1, inside
   the capture window, and VBN 2.0 and 2.2 mV; it fell 22.5 and 20.7 mV after rden's fall 25 ns
   into phase 3, inside the adder's readout, 18.6 and 19.1 mV after capen's rise 25 ns into phase
   4, and 7.8 and 8.4 mV after capen's fall 25 ns into phase 2. A capture still running at rden's
   rise takes that kick and a shorter one does not, which the controller's delay moves with the
   corner. The same kind of kick came 25 ns into phase 2 from capen's fall, inside the tap
   readouts, and 25 ns into phase 3 from rden's fall, which slowed the adder outputs still running
   then (the hinge near an output of 25 ns).

   The fix moves the edges, not the circuits. rden and the read selects now rise at the phase 1
   edge, 5 ns before IN rises, and fall at the phase 3 edge, after the last tap has tripped and as
   the adder's readout starts. capen and the capture selects fall at the phase 2 edge, as the tap
   readouts start. The adder's readout branch runs from the phase 2 edge to 25 ns into phase 4, and
   the sense switches from the phase 1 edge to the phase 4 edge. Each of these outputs is the AND of
   two registered levels on opposite CLK edges where it needs both. The readout branches stay on for
   100 ns, so the supply row fell from 250.9 to 244.6 uA at tt (supply, ``signoff sim``), because the
   capture branches and the adder's readout branch are on 25 ns less. The same ramp then rose
   0.958 to 0.963 ns a step at tt and 0.951 to 0.957 ns at ss, with no step, and left 22.4 and 7.6
   ps rms (94 and 83 before). VBC still falls 9.6, 7.9, 22.4 and 19.2 mV after the four edges at
   tt, but each now falls before a ramp starts. The corner sequence, now with inputs at most 5 ns
   apart, leaves 20.5, 35.0 and 31.5 ps rms at tt, ss and ff (gain_linearity, at most 60 ps).

Tap gains lower with the readout enable at the phase 1 edge
   With the readout branches enabled at the phase 1 edge, VBN at the start of a capture (4.9 ns into
   phase 1) sits 7.7 mV above its level at the readout edge, against 1.5 mV with the enable 25 ns into
   phase 1, and VBC 13.1 mV below it against 3.3 mV (gain, corner sequence at tt, ``signoff sim``).
   The enable's kick decays through the capture window, so a short capture gets a little more charge
   a nanosecond than a long one, and every tap's slope fell by about 3.5 %: the taps are 0.2068,
   0.2746, 0.2733 and 0.2059 at tt (1.5 to 2.4 % below nominal, against 1 to 2 % above before) and
   the DC gain 0.960 at tt, 0.961 at ss and 0.958 at ff. Every gain row still holds. The readout
   enable cannot move earlier within the supply row, because 25 ns more of the 68 readout units
   cost about 21 uA. What is left is the kick itself, which the compensation capacitors of the
   tap cell were sized to cancel at tt and do not. The mismatch samples carry the same offset: in
   the CI run of 92175fc the taps' mean error over the 20 samples was -1.5 to -3.4 %, so the mean
   less three sample standard deviations reached -6.14 and -6.52 % on taps 2 and 3, outside 6 % on
   the side that signoff does not judge. The charge is now handed back (see "Tap gains low from the
   drawn tap cell's enable charge"), and in the CI run of 077693e the mean less three standard
   deviations is -2.57, -3.48, -2.89 and -4.35 % on taps 0 to 3.

Tap gains low from the drawn tap cell's enable charge
   The tap cell's enable compensation was sized on its schematic, where each enable takes under
   2 fC from VBC. The drawn cell's cascode gate nets carry wiring that the schematic does not have
   (in the extraction 13.8 fF from CGA to CGB, 15.9 fF from CGB to RG and 13.0 fF from RG to VSS),
   and the enable's transmission gate charges it from VBC. We put one block at a time on ideal VBN
   and VBC sources and integrated their currents after each edge (scratch deck, tt, extracted
   core). One drawn tap cell takes 55 fC from VBC at the capture enable, 21 fC at the readout enable,
   38 fC at the capture disable and 56 fC at the readout disable (40, 38, 15 and 56 fC with three
   capture units, whose idle fourth gate keeps RG's wiring to CGB at VSS). Its schematic takes 2, 2,
   22 and 51 fC. The adder's input branches take under 2 fC at either edge, and no block moves more
   than 2 fC on VBN, which follows VBC through the bias cell's reference cascode. So the four taps
   take about 190 fC from VBC 25 ns before the phase 1 edge and 120 fC at it.

   The loss is in the tap registers. In the corner sequence at tt (``gain``, ``signoff sim``,
   extracted core) the tap lines give a = 0.2960, 0.3932, 0.3925 and 0.2942, 1.3 to 2.0 % low,
   while each b_k/a_k is within 0.5 % of 0.7, and one tap cell with an idle adder reads
   a4 = 0.3989 (``trgain``, tt). So neither the capture against the readout current at the plate's
   voltages nor the capture charge (offset_ns -0.074 ns) accounts for it. A scratch deck made from
   the model bench's block deck, with the four tap cells on one plate each, the adder and the bias
   at the CI's settings, gave a 1.3 to 1.8 % low at tt. Ideal current pulses into VBC in that deck
   showed which edges matter:

   .. list-table::
      :header-rows: 1

      * - Charge handed to VBC
        - Tap gains a
      * - none
        - 1.3 to 1.8 % low
      * - 85 fC at the readout enable
        - 0.7 to 1.1 % low
      * - 200 fC at the capture enable
        - 0.3 to 0.6 % low
      * - 120 fC at the readout enable and 222 fC at the readout disable
        - 0.2 to 0.4 % low
      * - 250 fC at the readout enable
        - 0.2 % low to 0.05 % high

   VBC recovers over about 100 ns, so charge handed over at the phase 1 edge stands in for the
   capture enable's as well. hesfir_tr is drawn and stays as it is. The adder's input branches are
   enabled by the same net, so their kick capacitors are now 105 fF (7.1 um square) instead of
   28 fF, and the four branches hand VBC 231 fC at the phase 1 edge at tt, 179 fC at ss and 264 fC
   at ff (the scratch deck on ideal lines at each corner's bias). The kick gives C(VDD - VBC), so it
   grows from ss to ff while the tap cells' charge stays within about 10 %. A 117 fF capacitor
   (7.5 um) gave b0 = 0.2121 at ff, 0.99 % high, and was reduced. The figures below are from
   ``gain`` at each corner (``signoff sim``, extracted core). Those before the change at ss and ff
   are from the CI run of 92175fc.

   .. list-table::
      :header-rows: 1

      * - Corner
        - b0
        - b1
        - b2
        - b3
        - fit_rms_ps
      * - tt
        - 0.2111 (0.2068 before)
        - 0.2806 (0.2746)
        - 0.2794 (0.2733)
        - 0.2104 (0.2059)
        - 20.1 (20.5)
      * - ss
        - 0.2100 (0.2056)
        - 0.2789 (0.2729)
        - 0.2789 (0.2730)
        - 0.2097 (0.2052)
        - 36.2 (35.0)
      * - ff
        - 0.2117 (0.2073)
        - 0.2808 (0.2747)
        - 0.2787 (0.2725)
        - 0.2099 (0.2052)
        - 29.5 (31.5)

   Every tap is within 0.8 % of nominal. The tap registers give a within 1.0 %, and the adder's
   branch gains b_k/a_k rose to 0.2 to 0.9 % above 0.7 at tt and ff. ``addblk``, where the adder
   alone takes the whole kick, moved from g0 = 0.6961 to 0.7011 and gsum from 2.7941 to 2.8068 at
   tt (``signoff sim``, and a scratch copy of its run with the old capacitors). The supply row
   reads 246.3 uA at tt (``supply``, ``signoff sim``) against 244.6 uA in the CI run of 92175fc,
   because every ON edge now charges a larger capacitor.

   VBC still rises through the capture window: ``gain`` reads it 16.3 mV higher at the readout edge
   than at the capture start at tt, 14.7 mV at ss and 11.7 mV at ff (13.1 mV at tt before), and VBN
   8.4 mV lower at tt. Most of that is likely the recovery from the readout disable's 222 fC at the
   phase 3 edge. In the scratch deck, 308 fC at the readout enable and 222 fC at
   the readout disable held VBC within 2 mV over the capture and the tap gains within 0.3 %. A MOS
   capacitor on VBC switched by OFF in each branch would hand over the second, but with the larger
   kick it needs it cost 4.7 uA of the adder's supply at tt (ideal lines) and spreads more over the
   corners, so it is not built. The tap cell's own compensation should count its wiring when its
   layout is next changed.

Model agreement with edges at the ramps' starts
   With the branch edges moved to the phase edges, the model bench's impulse agreed with the whole
   filter to 0.269 ns at tt and missed the 0.3 ns row at ff with 0.336 ns (``signoff sim``, model
   bench, extracted core). The block deck drove every controller level from an ideal source centred
   on the CLK edge, while the whole filter takes them from the controller about 0.2 ns after the
   edge and through a kit buf_2. Before, no branch edge met a ramp's start, so that skew did not
   matter. Now capen falls as the tap readouts start and rden as the adder's readout starts, and the
   tap widths at zero input in the block deck came out up to 0.12 ns shorter than the filter's, which
   moved the model's offset by about 0.2 ns. The block deck now drives each controller level from
   a ramp 0.2 ns after the edge through buf_2, as the filter does, and the agreement is 0.071 ns at
   tt and 0.096 ns at ff.

Adder comparator current after the trip
   The whole filter drew 244.6 uA at tt against the 260 uA row (``supply``, ``signoff sim``, extracted
   core), 69.9 uA of it in the adder. After the trip the adder's plate rests just below VDD/2 until
   the precharge at the next phase 1 edge, and each of the eight slices kept drawing about 8.4 uA
   there (operating point of the noise deck at tt). Each slice now has an NMOS switch between its
   input NMOS and its starved source, driven by the trip latch's Q_N, so the slices draw nothing from
   the trip until RD falls at the phase 1 edge, when the precharge starts. The switch sits above the
   starved source, so its drop leaves that device's gate-source voltage alone. Below it, the same
   switch moved the first stage's output by 119 mV at the held trip (about 6 mV of input) at tt, and
   above it by 23 mV (scratch noise decks, tt, schematic). With twelve slices (see "Noise over
   mismatch samples") the filter draws 229.7 uA at tt (``supply``, ``signoff sim``).

Noise over mismatch samples
   The noise estimate was 54.6, 67.2 and 47.3 ps at tt, ss and ff (``noise``, ``signoff sim``,
   extracted core), and 50.0 to 66.7 ps over the 20 mismatch samples of CI's seeds at tt (``noise``
   with ``--samples 20``). A .noise breakdown by device (scratch decks, schematic and extracted core,
   each device's density weighted as the bench weights the whole) gave these parts:

   .. list-table::
      :header-rows: 1

      * - Output of the run
        - Largest parts
      * - VCTL
        - the replica's starved source, 85 % of the power at tt and 91 % at ss, nearly all flicker;
          the replica's PMOS 10 % and 7 %
      * - adder first stage, VCTL held quiet
        - the slices' starved sources, about 80 %
      * - adder readout branch over its ramp (ss)
        - its own unit sources 63 % (44 % thermal, 19 % flicker) and the three reference sources of
          the bias cell on VBN 35 %

   VCTL's flicker noise moves the taps' trips and the adder's trip together. The part slower than the
   100 ns between them largely cancels in the output, and the part between that and the loop's
   bandwidth (about 2 MHz at ss) does not, which made the VCTL part 31.4 ps at ss. The loop now has
   46 pF on VCTL and its input pair takes 2 of 18 shares of the tail, which puts its bandwidth at
   0.12 to 0.33 MHz (``loop``; phase margin 81.8 deg at worst, start-up 4.51 us at worst), and the
   adder has twelve slices. The nominal estimate is now 51.8, 59.3 and 46.3 ps at tt, ss and ff
   (``noise``, ``signoff sim``).

   Several other steps were tried and not kept. Four replica copies would have cut VCTL further but
   cost 8.4 uA each at tt. A replica starved source of twice the width and length put the first
   stage's output 0.65 V off at the trip, and one made of four unit devices in series and parallel
   moved it by 0.13 V, so the replica keeps the exact copy. Sixteen and twenty slices gave 59.2 and
   59.3 ps at ss against 59.5 with twelve (scratch decks), because each slice's input capacitance
   carries its own noise into the readout branch's figure. 6 pF more on VBN in the adder took the
   readout branch's part from 34.0 to 32.5 ps at ss, but VBN then recovered so slowly between periods
   that step_return rose from 4.4 to 14.9 ps at tt (``step`` through ``signoff sim``, with and
   without it). Twice the first stage's band capacitance gave 58.3 ps at ss, but d_A rose from 6.8
   to 8.9 ns at ss and the adder's branch gains there spread by 0.4 % (``addblk``).

   The worst samples of CI's draw at tt were 3 and 11 (65.0 and 66.7 ps). In sample 3 the bench held
   the adder's plate at VDD/2, where the first stage sat at 0.53 V instead of about 0.9 V. With the
   diluted loop pair its tap comparator sat at 1.41 V and gave 75.4 ps, because that comparator's trip
   was 52.8 mV above VDD/2. The bench now finds each compared plate's trip by halving a 200 mV
   interval twelve times, to where the first stage sits at VDD/2 as the replica's does, and holds it
   there. noise_sum refuses a search that ran to either end or a first stage left more than 20 mV
   off. The bench also took the VCTL covariance between the taps and the adder from the taps'
   spectrum alone, which made the VCTL part negative, and so zero, in samples whose comparators
   differ in their sensitivity to VCTL. It now uses the geometric mean of the two spectra.

   Over CI's draw (seeds 1 to 20) the estimate ran from 46.6 to 57.3 ps at tt, with sample 3 the
   largest (``noise`` with ``--samples 20``, 35 pF on VCTL). A second draw with
   seeds 101 to 120 (scratch copies of the noise deck at tt, with the VBN capacitance) gave 47.0 to
   55.4 ps, mean 50.4 ps (that draw still had the 6 pF on VBN that was not kept). The project row
   noise_mismatch holds every sample of the mismatch bench at most 75 ps, and in the CI run of 077693e
   (``mm``, extracted core) the samples ran from 46.9 to 57.0 ps.

Pattern at 40 ns input after the margin changes
   In the CI run of 077693e the pattern over the four pool slots at 40 ns input reached 10.2 to
   92.3 ps over the mismatch samples (``mm``, extracted core), against 15.0 to 69.5 ps in the CI run
   of 92175fc, and 8 of the 20 samples exceed the pattern row's 80 ps against 5 before. Between the
   two runs the adder's slices, its input-branch kick capacitors and the trip-point loop changed,
   and the tap gains moved from 1.3 to 2.7 % low to within 0.8 % of nominal. Which of these widened
   the plates' spread is not traced yet, and the row stays on the pending list.
