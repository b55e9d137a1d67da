* hesfir top level
.subckt hesfir VDD VSS CLK FRAME RSTN IN IREF OUT TOUT TEN TSEL0 TSEL1 TEST

* controller, synthesised to sky130_fd_sc_hd
xctrl VDD VSS CLK FRAME RSTN TEN TSEL0 TSEL1 TEST
+ CAPEN CSEL2_0 CSEL2_1 CSEL4_0 CSEL4_1 CSEL4_2 CSEL4_3
+ RDEN RSEL2_0 RSEL2_1 RSEL4_0 RSEL4_1 RSEL4_2 RSEL4_3 SNS2_0 SNS2_1 SNS4_0 SNS4_1 SNS4_2 SNS4_3
+ PRE1_N PRE2_N0 PRE2_N1 PRE4_N0 PRE4_N1 PRE4_N2 PRE4_N3
+ RD_C ADD_PRE_N ADD_RDEN ADD_RD_C TSEL_0 TSEL_1 TSEL_2 TSEL_3 IN_EN hesfir_ctrl

xcore VDD VSS IN IREF OUT TOUT
+ CAPEN CSEL2_0 CSEL2_1 CSEL4_0 CSEL4_1 CSEL4_2 CSEL4_3 RDEN RSEL2_0 RSEL2_1 RSEL4_0 RSEL4_1
+ RSEL4_2 RSEL4_3 SNS2_0 SNS2_1 SNS4_0 SNS4_1 SNS4_2 SNS4_3 PRE1_N PRE2_N0 PRE2_N1 PRE4_N0
+ PRE4_N1 PRE4_N2 PRE4_N3 RD_C ADD_PRE_N ADD_RDEN ADD_RD_C TSEL_0 TSEL_1 TSEL_2 TSEL_3 IN_EN hesfir_core
.ends hesfir

* the same with the synthesised controller in Icarus, for the long whole-filter benches
.subckt hesfir_cosim VDD VSS CLK FRAME RSTN IN IREF OUT TOUT TEN TSEL0 TSEL1 TEST
xctrl VDD VSS CLK FRAME RSTN TEN TSEL0 TSEL1 TEST
+ CAPEN CSEL2_0 CSEL2_1 CSEL4_0 CSEL4_1 CSEL4_2 CSEL4_3
+ RDEN RSEL2_0 RSEL2_1 RSEL4_0 RSEL4_1 RSEL4_2 RSEL4_3 SNS2_0 SNS2_1 SNS4_0 SNS4_1 SNS4_2 SNS4_3
+ PRE1_N PRE2_N0 PRE2_N1 PRE4_N0 PRE4_N1 PRE4_N2 PRE4_N3
+ RD_C ADD_PRE_N ADD_RDEN ADD_RD_C TSEL_0 TSEL_1 TSEL_2 TSEL_3 IN_EN hesfir_ctrl_cosim

xcore VDD VSS IN IREF OUT TOUT
+ CAPEN CSEL2_0 CSEL2_1 CSEL4_0 CSEL4_1 CSEL4_2 CSEL4_3 RDEN RSEL2_0 RSEL2_1 RSEL4_0 RSEL4_1
+ RSEL4_2 RSEL4_3 SNS2_0 SNS2_1 SNS4_0 SNS4_1 SNS4_2 SNS4_3 PRE1_N PRE2_N0 PRE2_N1 PRE4_N0
+ PRE4_N1 PRE4_N2 PRE4_N3 RD_C ADD_PRE_N ADD_RDEN ADD_RD_C TSEL_0 TSEL_1 TSEL_2 TSEL_3 IN_EN hesfir_core
.ends hesfir_cosim

* the same with the controller's outputs through kit inv_2 from inverting bridges, for the mismatch bench
.subckt hesfir_mm VDD VSS CLK FRAME RSTN IN IREF OUT TOUT TEN TSEL0 TSEL1 TEST
xctrl VDD VSS CLK FRAME RSTN TEN TSEL0 TSEL1 TEST
+ CAPEN CSEL2_0 CSEL2_1 CSEL4_0 CSEL4_1 CSEL4_2 CSEL4_3
+ RDEN RSEL2_0 RSEL2_1 RSEL4_0 RSEL4_1 RSEL4_2 RSEL4_3 SNS2_0 SNS2_1 SNS4_0 SNS4_1 SNS4_2 SNS4_3
+ PRE1_N PRE2_N0 PRE2_N1 PRE4_N0 PRE4_N1 PRE4_N2 PRE4_N3
+ RD_C ADD_PRE_N ADD_RDEN ADD_RD_C TSEL_0 TSEL_1 TSEL_2 TSEL_3 IN_EN hesfir_ctrl_cosim_inv

xcore VDD VSS IN IREF OUT TOUT
+ CAPEN CSEL2_0 CSEL2_1 CSEL4_0 CSEL4_1 CSEL4_2 CSEL4_3 RDEN RSEL2_0 RSEL2_1 RSEL4_0 RSEL4_1
+ RSEL4_2 RSEL4_3 SNS2_0 SNS2_1 SNS4_0 SNS4_1 SNS4_2 SNS4_3 PRE1_N PRE2_N0 PRE2_N1 PRE4_N0
+ PRE4_N1 PRE4_N2 PRE4_N3 RD_C ADD_PRE_N ADD_RDEN ADD_RD_C TSEL_0 TSEL_1 TSEL_2 TSEL_3 IN_EN hesfir_core
.ends hesfir_mm

* analog blocks and their steering cells
.subckt hesfir_core VDD VSS IN IREF OUT TOUT
+ CAPEN CSEL2_0 CSEL2_1 CSEL4_0 CSEL4_1 CSEL4_2 CSEL4_3 RDEN RSEL2_0 RSEL2_1 RSEL4_0 RSEL4_1
+ RSEL4_2 RSEL4_3 SNS2_0 SNS2_1 SNS4_0 SNS4_1 SNS4_2 SNS4_3 PRE1_N PRE2_N0 PRE2_N1 PRE4_N0
+ PRE4_N1 PRE4_N2 PRE4_N3 RD_C ADD_PRE_N ADD_RDEN ADD_RD_C TSEL_0 TSEL_1 TSEL_2 TSEL_3 IN_EN

* bias and trip-point loop
xbias VDD VSS IREF VBN VBC hesfir_bias
xcmpbias VDD VSS VBN VBC VCTL VCTL hesfir_cmpbias

* the input and the readout edges are buffered once, so every tap sees the same edge
* IN is gated here, not in the controller, so that a test period of zero captures with the same
* branch enables and bias load as a zero-width input. and2_4 has buf_4's output stage. IN is on A,
* next to the output node, and IN_EN, a level that changes at the phase 4 edge, on B.
xgatein IN IN_EN VSS VSS VDD VDD IN_B sky130_fd_sc_hd__and2_4
xbufrd RD_C VSS VSS VDD VDD RD sky130_fd_sc_hd__buf_4
xbufard ADD_RD_C VSS VSS VDD VDD ADD_RD sky130_fd_sc_hd__buf_4

* taps
* Plate s of a tap captures in the periods of slot s and is read k periods later, so its read
* levels are those of slot s + k (mod 2 in tap 1, mod 4 in taps 2 and 3). The first plate of
* each tap is inside its hesfir_tr.

* tap 0: a = 3/10, one plate, always selected
xtr0 VDD VSS VBN VBC VCTL IN_B CAPEN RDEN RD VSS VDD VDD VDD PRE1_N T0 DC0 DR0 S0 CP0 RP0 hesfir_tr

* tap 1: a = 4/10, a pool of 2
xtr1 VDD VSS VBN VBC VCTL IN_B CAPEN RDEN RD VDD CSEL2_0 RSEL2_1 SNS2_1 PRE2_N1 T1 DC1 DR1 S1 CP1 RP1 hesfir_tr
xplate1_1 VDD VSS DC1 DR1 S1 CP1 RP1 CSEL2_1 RSEL2_0 SNS2_0 PRE2_N0 hesfir_plate

* tap 2: a = 4/10, a pool of 4
xtr2 VDD VSS VBN VBC VCTL IN_B CAPEN RDEN RD VDD CSEL4_0 RSEL4_2 SNS4_2 PRE4_N2 T2 DC2 DR2 S2 CP2 RP2 hesfir_tr
xplate2_1 VDD VSS DC2 DR2 S2 CP2 RP2 CSEL4_1 RSEL4_3 SNS4_3 PRE4_N3 hesfir_plate
xplate2_2 VDD VSS DC2 DR2 S2 CP2 RP2 CSEL4_2 RSEL4_0 SNS4_0 PRE4_N0 hesfir_plate
xplate2_3 VDD VSS DC2 DR2 S2 CP2 RP2 CSEL4_3 RSEL4_1 SNS4_1 PRE4_N1 hesfir_plate

* tap 3: a = 3/10, a pool of 4
xtr3 VDD VSS VBN VBC VCTL IN_B CAPEN RDEN RD VSS CSEL4_0 RSEL4_3 SNS4_3 PRE4_N3 T3 DC3 DR3 S3 CP3 RP3 hesfir_tr
xplate3_1 VDD VSS DC3 DR3 S3 CP3 RP3 CSEL4_1 RSEL4_0 SNS4_0 PRE4_N0 hesfir_plate
xplate3_2 VDD VSS DC3 DR3 S3 CP3 RP3 CSEL4_2 RSEL4_1 SNS4_1 PRE4_N1 hesfir_plate
xplate3_3 VDD VSS DC3 DR3 S3 CP3 RP3 CSEL4_3 RSEL4_2 SNS4_2 PRE4_N2 hesfir_plate

* adder and test output
* The adder's input branches are enabled with the tap readout branches.
xadd VDD VSS VBN VBC VCTL T0 T1 T2 T3 RDEN ADD_RDEN ADD_RD ADD_PRE_N OUT hesfir_add
xtout VDD VSS T0 T1 T2 T3 TSEL_0 TSEL_1 TSEL_2 TSEL_3 TOUT hesfir_tout

* estimated wire loads: 0.1 fF/um of route plus pin stubs
cw_in IN_B VSS 60f
cw_rd RD VSS 60f
cw_capen CAPEN VSS 60f
cw_rden RDEN VSS 80f
cw_t0 T0 VSS 40f
cw_t1 T1 VSS 40f
cw_t2 T2 VSS 40f
cw_t3 T3 VSS 40f
cw_vbn VBN VSS 150f
cw_vbc VBC VSS 150f
cw_vctl VCTL VSS 100f
cw_ard ADD_RD VSS 10f

* pool buses along each tap's plates, about 30 um a plate
cw_dc1 DC1 VSS 4f
cw_dr1 DR1 VSS 4f
cw_s1 S1 VSS 4f
cw_cp1 CP1 VSS 4f
cw_rp1 RP1 VSS 4f
cw_dc2 DC2 VSS 12f
cw_dr2 DR2 VSS 12f
cw_s2 S2 VSS 12f
cw_cp2 CP2 VSS 12f
cw_rp2 RP2 VSS 12f
cw_dc3 DC3 VSS 12f
cw_dr3 DR3 VSS 12f
cw_s3 S3 VSS 12f
cw_cp3 CP3 VSS 12f
cw_rp3 RP3 VSS 12f
.ends hesfir_core
