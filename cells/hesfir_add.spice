* hesfir_add: time adder, four steered 7-unit branches and a 10-unit readout ramp on a 2 pF plate

* one adder unit, source then cascode
.subckt hesfir_add_unit VSS VBN CG D
xsource MID VBN VSS VSS sky130_fd_pr__nfet_01v8 w=0.85 l=4 ad=0.2465 as=0.2465 pd=2.28 ps=2.28 $ adder unit source, fixed
xcascode D CG MID VSS sky130_fd_pr__nfet_01v8 w=0.85 l=1 ad=0.2465 as=0.2465 pd=2.28 ps=2.28 $ adder unit cascode, fixed
.ends hesfir_add_unit

* cascode gate to VBC while EN, else to VSS
* OFF and ON also drive the charge compensation placed beside each branch.
.subckt hesfir_add_enable VDD VSS VBC EN CG OFF ON
xoffp OFF EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum, drives gates only
xoffn OFF EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, drives gates only
xonp ON OFF VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum, delays the kick edge by one gate
xonn ON OFF VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, delays the kick edge by one gate
xpassp CG OFF VBC VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum, the cascode gates draw no DC current
xpassn CG EN VBC VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, carries VBC near the middle of the supply
xclamp CG OFF VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
.ends hesfir_add_enable

* steering pair at a branch drain, onto the plate while ON_N is low, else into VDD
.subckt hesfir_add_steer VDD VSS ON_N D PLATE
xinvp ON ON_N VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum
xinvn ON ON_N VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum

* cross-coupled NANDs, so a gate falls only after the other one has risen
xgpp1 GP ON_N VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum
xgpp2 GP GD VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum
xgpn1 GP ON_N GPS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xgpn2 GPS GD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xgdp1 GD ON VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum
xgdp2 GD GP VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum
xgdn1 GD ON GDS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xgdn2 GDS GP VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum

* switches
xplate PLATE GP D VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small drop at 16 uA, keeps the cascode drain up at ss
xdump VDD GD D VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same as xplate, so the drain sits at one level in both states
.ends hesfir_add_steer

* one comparator first-stage slice, the tap comparator's first stage starved by VCTL
* After the trip the plate rests just below VDD/2 until the precharge, so ARM opens the slice's
* current path there. The switch sits above the starved source, where its drop leaves the source's
* gate-source voltage and so the trip point alone.
.subckt hesfir_add_slice VDD VSS VCTL IN O1 ARM
xmp1 O1 IN VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.55 l=0.5 ad=0.16 as=0.16 pd=1.68 ps=1.68 $ as in hesfir_tr
xmn1 O1 IN NS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as in hesfir_tr
xarm NS ARM NSW VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ about 2 mV at 8 uA, 1 mV of trip shift at tt
xmns NSW VCTL VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as in hesfir_tr
.ends hesfir_add_slice

.subckt hesfir_add VDD VSS VBN VBC VCTL T0 T1 T2 T3 INEN RDEN RD PRE_N OUT

* plate, two 1 pF halves
xcap0 PLATE VSS sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 $ 1 pF
xcap1 PLATE VSS sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 $ 1 pF

* precharge
xpre PLATE PRE_N VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.18 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ settles within 1 mV in 20 ns at ss; 0.18 um cuts off-state leakage into the plate at ff

* input branches
* Enabling a branch pushes about 3 fC a unit onto VBN, as the unit sources leave
* triode, and its cascode gates take about as much from VBC. The bias lines take
* some 100 ns to recover, which alone moved the gain from 0.70 to 0.76. So xcomp
* soaks up the source charge as OFF falls, and xkick supplies the gate charge as ON rises.
* INEN is also the taps' readout enable. The drawn tap cells take about 120 fC from VBC at
* that edge and 190 fC at the capture enable 25 ns before it, through the wiring on their
* cascode gates, which left every tap gain about 2 % low. So xkick also hands VBC about
* 230 fC over the four branches at tt, just before the capture window opens.

* input branch 0
xgate0p ON0_N T0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum, light load on the tap lines
xgate0q ON0_N INEN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum, light load on the tap lines
xgate0n ON0_N T0 GATE0S VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, light load on the tap lines
xgate0m GATE0S INEN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, light load on the tap lines
xsteer0 VDD VSS ON0_N D0 PLATE hesfir_add_steer
xen0 VDD VSS VBC INEN CG0 OFF0 ON0 hesfir_add_enable
xkick0 CG0 ON0 sky130_fd_pr__cap_mim_m3_1 w=7.1 l=7.1 $ 105 fF, the branch's gate charge and a quarter of the tap cells'
xcomp0 OFF0 VBN OFF0 VSS sky130_fd_pr__nfet_01v8 w=1.54 l=4 ad=0.4466 as=0.4466 pd=3.66 ps=3.66 $ charge of 7 unit sources
xu0a VSS VBN CG0 D0 hesfir_add_unit
xu0b VSS VBN CG0 D0 hesfir_add_unit
xu0c VSS VBN CG0 D0 hesfir_add_unit
xu0d VSS VBN CG0 D0 hesfir_add_unit
xu0e VSS VBN CG0 D0 hesfir_add_unit
xu0f VSS VBN CG0 D0 hesfir_add_unit
xu0g VSS VBN CG0 D0 hesfir_add_unit

* input branch 1
xgate1p ON1_N T1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum, light load on the tap lines
xgate1q ON1_N INEN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum, light load on the tap lines
xgate1n ON1_N T1 GATE1S VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, light load on the tap lines
xgate1m GATE1S INEN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, light load on the tap lines
xsteer1 VDD VSS ON1_N D1 PLATE hesfir_add_steer
xen1 VDD VSS VBC INEN CG1 OFF1 ON1 hesfir_add_enable
xkick1 CG1 ON1 sky130_fd_pr__cap_mim_m3_1 w=7.1 l=7.1 $ 105 fF, the branch's gate charge and a quarter of the tap cells'
xcomp1 OFF1 VBN OFF1 VSS sky130_fd_pr__nfet_01v8 w=1.54 l=4 ad=0.4466 as=0.4466 pd=3.66 ps=3.66 $ charge of 7 unit sources
xu1a VSS VBN CG1 D1 hesfir_add_unit
xu1b VSS VBN CG1 D1 hesfir_add_unit
xu1c VSS VBN CG1 D1 hesfir_add_unit
xu1d VSS VBN CG1 D1 hesfir_add_unit
xu1e VSS VBN CG1 D1 hesfir_add_unit
xu1f VSS VBN CG1 D1 hesfir_add_unit
xu1g VSS VBN CG1 D1 hesfir_add_unit

* input branch 2
xgate2p ON2_N T2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum, light load on the tap lines
xgate2q ON2_N INEN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum, light load on the tap lines
xgate2n ON2_N T2 GATE2S VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, light load on the tap lines
xgate2m GATE2S INEN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, light load on the tap lines
xsteer2 VDD VSS ON2_N D2 PLATE hesfir_add_steer
xen2 VDD VSS VBC INEN CG2 OFF2 ON2 hesfir_add_enable
xkick2 CG2 ON2 sky130_fd_pr__cap_mim_m3_1 w=7.1 l=7.1 $ 105 fF, the branch's gate charge and a quarter of the tap cells'
xcomp2 OFF2 VBN OFF2 VSS sky130_fd_pr__nfet_01v8 w=1.54 l=4 ad=0.4466 as=0.4466 pd=3.66 ps=3.66 $ charge of 7 unit sources
xu2a VSS VBN CG2 D2 hesfir_add_unit
xu2b VSS VBN CG2 D2 hesfir_add_unit
xu2c VSS VBN CG2 D2 hesfir_add_unit
xu2d VSS VBN CG2 D2 hesfir_add_unit
xu2e VSS VBN CG2 D2 hesfir_add_unit
xu2f VSS VBN CG2 D2 hesfir_add_unit
xu2g VSS VBN CG2 D2 hesfir_add_unit

* input branch 3
xgate3p ON3_N T3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum, light load on the tap lines
xgate3q ON3_N INEN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum, light load on the tap lines
xgate3n ON3_N T3 GATE3S VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, light load on the tap lines
xgate3m GATE3S INEN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, light load on the tap lines
xsteer3 VDD VSS ON3_N D3 PLATE hesfir_add_steer
xen3 VDD VSS VBC INEN CG3 OFF3 ON3 hesfir_add_enable
xkick3 CG3 ON3 sky130_fd_pr__cap_mim_m3_1 w=7.1 l=7.1 $ 105 fF, the branch's gate charge and a quarter of the tap cells'
xcomp3 OFF3 VBN OFF3 VSS sky130_fd_pr__nfet_01v8 w=1.54 l=4 ad=0.4466 as=0.4466 pd=3.66 ps=3.66 $ charge of 7 unit sources
xu3a VSS VBN CG3 D3 hesfir_add_unit
xu3b VSS VBN CG3 D3 hesfir_add_unit
xu3c VSS VBN CG3 D3 hesfir_add_unit
xu3d VSS VBN CG3 D3 hesfir_add_unit
xu3e VSS VBN CG3 D3 hesfir_add_unit
xu3f VSS VBN CG3 D3 hesfir_add_unit
xu3g VSS VBN CG3 D3 hesfir_add_unit

* readout branch, steered by the same gate that drives OUT
xsteerr VDD VSS READ_N DR PLATE hesfir_add_steer
xenr VDD VSS VBC RDEN CGR OFFR ONR hesfir_add_enable
xkickr CGR ONR sky130_fd_pr__cap_mim_m3_1 w=4.3 l=4.3 $ 40 fF, 10/7 of an input branch's
xcompr OFFR VBN OFFR VSS sky130_fd_pr__nfet_01v8 w=2.2 l=4 ad=0.638 as=0.638 pd=4.98 ps=4.98 $ charge of 10 unit sources
xura VSS VBN CGR DR hesfir_add_unit
xurb VSS VBN CGR DR hesfir_add_unit
xurc VSS VBN CGR DR hesfir_add_unit
xurd VSS VBN CGR DR hesfir_add_unit
xure VSS VBN CGR DR hesfir_add_unit
xurf VSS VBN CGR DR hesfir_add_unit
xurg VSS VBN CGR DR hesfir_add_unit
xurh VSS VBN CGR DR hesfir_add_unit
xuri VSS VBN CGR DR hesfir_add_unit
xurj VSS VBN CGR DR hesfir_add_unit

* comparator first stage, twelve slices in parallel
* The plate crosses the trip at only about 8 V/us, so the first stage's noise is shared out
* over twelve slices. They draw current only while the plate is near the trip and untripped.
* Each slice copies the tap comparator's first stage exactly, which keeps
* the trip point on the one replica that sets VCTL.
xslicea VDD VSS VCTL PLATE O1 Q_N hesfir_add_slice
xsliceb VDD VSS VCTL PLATE O1 Q_N hesfir_add_slice
xslicec VDD VSS VCTL PLATE O1 Q_N hesfir_add_slice
xsliced VDD VSS VCTL PLATE O1 Q_N hesfir_add_slice
xslicee VDD VSS VCTL PLATE O1 Q_N hesfir_add_slice
xslicef VDD VSS VCTL PLATE O1 Q_N hesfir_add_slice
xsliceg VDD VSS VCTL PLATE O1 Q_N hesfir_add_slice
xsliceh VDD VSS VCTL PLATE O1 Q_N hesfir_add_slice
xslicei VDD VSS VCTL PLATE O1 Q_N hesfir_add_slice
xslicej VDD VSS VCTL PLATE O1 Q_N hesfir_add_slice
xslicek VDD VSS VCTL PLATE O1 Q_N hesfir_add_slice
xslicel VDD VSS VCTL PLATE O1 Q_N hesfir_add_slice

* first-stage band limit
* Each fF on O1 narrows the noise band and adds trip delay, most at ss. Keep the O1 time
* constant well inside the ramp's pass through the trip, or .noise overstates what it buys.
xcbanda O1 VSS sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5 $ 4.5 fF for each pair of slices
xcbandb O1 VSS sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5 $ 4.5 fF for each pair of slices
xcbandc O1 VSS sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5 $ 4.5 fF for each pair of slices
xcbandd O1 VSS sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5 $ 4.5 fF for each pair of slices
xcbande O1 VSS sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5 $ 4.5 fF for each pair of slices
xcbandf O1 VSS sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5 $ 4.5 fF for each pair of slices

* two inverters
xo2p O2 O1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, light load on O1
xo2n O2 O1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ lvt lowers the threshold, so the trip lags the plate less
xhold O1 Q_N VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, only has to outpull the starved NMOS
xtripp TRIP O2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum
xtripn TRIP O2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum

* trip latch, set by TRIP while RD, held reset while RD is low
xsetp1 SET_N TRIP VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum
xsetp2 SET_N RD VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum
xsetn1 SET_N TRIP SETS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xsetn2 SETS RD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xqp1 Q SET_N VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum
xqp2 Q Q_N VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum
xqn1 Q SET_N QS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xqn2 QS Q_N VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xqbp1 Q_N RD VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum
xqbp2 Q_N Q VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum
xqbn1 Q_N RD QBS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xqbn2 QBS Q VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum

* read gate, low while RD and not tripped
xreadp1 READ_N RD VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum
xreadp2 READ_N Q_N VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum
xreadn1 READ_N RD READS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xreadn2 READS Q_N VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum

* output driver for 100 fF
xoutp OUT READ_N VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 100 fF in about 0.2 ns
xoutn OUT READ_N VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 100 fF in about 0.2 ns

* bias decoupling, about 2 pF each
xdcn0 VSS VBN VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=8.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 0.5 pF at 0.82 V
xdcn1 VSS VBN VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=8.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 0.5 pF at 0.82 V
xdcn2 VSS VBN VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=8.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 0.5 pF at 0.82 V
xdcn3 VSS VBN VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=8.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 0.5 pF at 0.82 V
xdcc0 VSS VBC VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 0.5 pF at 1.05 V
xdcc1 VSS VBC VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 0.5 pF at 1.05 V
xdcc2 VSS VBC VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 0.5 pF at 1.05 V
xdcc3 VSS VBC VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 0.5 pF at 1.05 V

.ends hesfir_add
