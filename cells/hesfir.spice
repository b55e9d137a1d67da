* hesfir top level
.subckt hesfir VDD VSS CLK FRAME RSTN IN IREF OUT TOUT TEN TSEL0 TSEL1 TEST

* controller, synthesised to sky130_fd_sc_hd
xctrl VDD VSS CLK FRAME RSTN TEN TSEL0 TSEL1 TEST
+ CAP1 CAP2_0 CAP2_1 CAP4_0 CAP4_1 CAP4_2 CAP4_3 RDEN2_0 RDEN2_1 RDEN4_0 RDEN4_1 RDEN4_2 RDEN4_3
+ PRE1_N PRE2_N0 PRE2_N1 PRE4_N0 PRE4_N1 PRE4_N2 PRE4_N3
+ RD_C ADD_PRE_N ADD_INEN ADD_RDEN ADD_RD_C TSEL_0 TSEL_1 TSEL_2 TSEL_3 hesfir_ctrl

xcore VDD VSS IN IREF OUT TOUT
+ CAP1 CAP2_0 CAP2_1 CAP4_0 CAP4_1 CAP4_2 CAP4_3 RDEN2_0 RDEN2_1 RDEN4_0 RDEN4_1 RDEN4_2
+ RDEN4_3 PRE1_N PRE2_N0 PRE2_N1 PRE4_N0 PRE4_N1 PRE4_N2 PRE4_N3 RD_C ADD_PRE_N ADD_INEN ADD_RDEN
+ ADD_RD_C TSEL_0 TSEL_1 TSEL_2 TSEL_3 hesfir_core
.ends hesfir

* the same with the synthesised controller in Icarus, for the long whole-filter benches
.subckt hesfir_cosim VDD VSS CLK FRAME RSTN IN IREF OUT TOUT TEN TSEL0 TSEL1 TEST
xctrl VDD VSS CLK FRAME RSTN TEN TSEL0 TSEL1 TEST
+ CAP1 CAP2_0 CAP2_1 CAP4_0 CAP4_1 CAP4_2 CAP4_3 RDEN2_0 RDEN2_1 RDEN4_0 RDEN4_1 RDEN4_2 RDEN4_3
+ PRE1_N PRE2_N0 PRE2_N1 PRE4_N0 PRE4_N1 PRE4_N2 PRE4_N3
+ RD_C ADD_PRE_N ADD_INEN ADD_RDEN ADD_RD_C TSEL_0 TSEL_1 TSEL_2 TSEL_3 hesfir_ctrl_cosim

xcore VDD VSS IN IREF OUT TOUT
+ CAP1 CAP2_0 CAP2_1 CAP4_0 CAP4_1 CAP4_2 CAP4_3 RDEN2_0 RDEN2_1 RDEN4_0 RDEN4_1 RDEN4_2
+ RDEN4_3 PRE1_N PRE2_N0 PRE2_N1 PRE4_N0 PRE4_N1 PRE4_N2 PRE4_N3 RD_C ADD_PRE_N ADD_INEN ADD_RDEN
+ ADD_RD_C TSEL_0 TSEL_1 TSEL_2 TSEL_3 hesfir_core
.ends hesfir_cosim

* analog blocks and their steering cells
.subckt hesfir_core VDD VSS IN IREF OUT TOUT
+ CAP1 CAP2_0 CAP2_1 CAP4_0 CAP4_1 CAP4_2 CAP4_3 RDEN2_0 RDEN2_1 RDEN4_0 RDEN4_1 RDEN4_2
+ RDEN4_3 PRE1_N PRE2_N0 PRE2_N1 PRE4_N0 PRE4_N1 PRE4_N2 PRE4_N3 RD_C ADD_PRE_N ADD_INEN ADD_RDEN
+ ADD_RD_C TSEL_0 TSEL_1 TSEL_2 TSEL_3

* bias and trip-point loop
xbias VDD VSS IREF VBN VBC hesfir_bias
xcmpbias VDD VSS VBN VBC VCTL VCTL hesfir_cmpbias

* the input and the readout edges are buffered once, so every register sees the same edge
xbufin IN VSS VSS VDD VDD IN_B sky130_fd_sc_hd__buf_4
xbufrd RD_C VSS VSS VDD VDD RD sky130_fd_sc_hd__buf_4
xbufard ADD_RD_C VSS VSS VDD VDD ADD_RD sky130_fd_sc_hd__buf_4

* tap registers: a pool-of-2 register of slot s reads in periods of parity s + 1,
* a register of tap k in a pool of 4 in slots s + k
* tap 0: pool of 1, a = 3/10
xtr0 VDD VSS VBN VBC VCTL IN_B CAP1 ADD_INEN RD PRE1_N VSS O0 hesfir_tr
xor0 O0 VSS VSS VSS VSS VSS VDD VDD T0 sky130_fd_sc_hd__or4_1

* tap 1: pool of 2, a = 4/10
xtr1 VDD VSS VBN VBC VCTL IN_B CAP2_0 RDEN2_1 RD PRE2_N1 VDD O1 hesfir_tr
xtr2 VDD VSS VBN VBC VCTL IN_B CAP2_1 RDEN2_0 RD PRE2_N0 VDD O2 hesfir_tr
xor1 O1 O2 VSS VSS VSS VSS VDD VDD T1 sky130_fd_sc_hd__or4_1

* tap 2: pool of 4, a = 4/10
xtr3 VDD VSS VBN VBC VCTL IN_B CAP4_0 RDEN4_2 RD PRE4_N2 VDD O3 hesfir_tr
xtr4 VDD VSS VBN VBC VCTL IN_B CAP4_1 RDEN4_3 RD PRE4_N3 VDD O4 hesfir_tr
xtr5 VDD VSS VBN VBC VCTL IN_B CAP4_2 RDEN4_0 RD PRE4_N0 VDD O5 hesfir_tr
xtr6 VDD VSS VBN VBC VCTL IN_B CAP4_3 RDEN4_1 RD PRE4_N1 VDD O6 hesfir_tr
xor2 O3 O4 O5 O6 VSS VSS VDD VDD T2 sky130_fd_sc_hd__or4_1

* tap 3: pool of 4, a = 3/10
xtr7 VDD VSS VBN VBC VCTL IN_B CAP4_0 RDEN4_3 RD PRE4_N3 VSS O7 hesfir_tr
xtr8 VDD VSS VBN VBC VCTL IN_B CAP4_1 RDEN4_0 RD PRE4_N0 VSS O8 hesfir_tr
xtr9 VDD VSS VBN VBC VCTL IN_B CAP4_2 RDEN4_1 RD PRE4_N1 VSS O9 hesfir_tr
xtr10 VDD VSS VBN VBC VCTL IN_B CAP4_3 RDEN4_2 RD PRE4_N2 VSS O10 hesfir_tr
xor3 O7 O8 O9 O10 VSS VSS VDD VDD T3 sky130_fd_sc_hd__or4_1

* adder and test output
xadd VDD VSS VBN VBC VCTL T0 T1 T2 T3 ADD_INEN ADD_RDEN ADD_RD ADD_PRE_N OUT hesfir_add
xtout VDD VSS T0 T1 T2 T3 TSEL_0 TSEL_1 TSEL_2 TSEL_3 TOUT hesfir_tout

* estimated wire loads: 0.1 fF/um of route plus pin stubs
cw_in IN_B VSS 60f
cw_rd RD VSS 60f
cw_t0 T0 VSS 40f
cw_t1 T1 VSS 40f
cw_t2 T2 VSS 40f
cw_t3 T3 VSS 40f
cw_vbn VBN VSS 150f
cw_vbc VBC VSS 150f
cw_vctl VCTL VSS 100f
cw_ard ADD_RD VSS 10f
cw_o0 O0 VSS 20f
cw_o1 O1 VSS 20f
cw_o2 O2 VSS 20f
cw_o3 O3 VSS 20f
cw_o4 O4 VSS 20f
cw_o5 O5 VSS 20f
cw_o6 O6 VSS 20f
cw_o7 O7 VSS 20f
cw_o8 O8 VSS 20f
cw_o9 O9 VSS 20f
cw_o10 O10 VSS 20f
.ends hesfir_core
