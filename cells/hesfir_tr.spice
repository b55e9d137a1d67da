* hesfir_tr: z^-1 multiplier cell, the tap's branches, comparator and first plate
.subckt hesfir_tr VDD VSS VBN VBC VCTL IN CAPEN RDEN RD W4 CSEL RSEL SNS PRE_N OUT DC DR SENSE CP RP

* first plate
* Pool plates join DC, DR, SENSE, CP and RP through the ports. The drawn cell carries its
* wire loads in the extracted netlist, so the schematic has none.
xplate VDD VSS DC DR SENSE CP RP CSEL RSEL SNS PRE_N PL CPL RPL plate_devices

* capture units, the 4th only with W4
xmcs1 CS1 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=4 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ unit source
xmcc1 DC CGA CS1 VSS sky130_fd_pr__nfet_01v8 w=1.5 l=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ unit cascode
xmcs2 CS2 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=4 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ unit source
xmcc2 DC CGA CS2 VSS sky130_fd_pr__nfet_01v8 w=1.5 l=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ unit cascode
xmcs3 CS3 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=4 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ unit source
xmcc3 DC CGA CS3 VSS sky130_fd_pr__nfet_01v8 w=1.5 l=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ unit cascode
xmcs4 CS4 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=4 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ unit source
xmcc4 DC CGB CS4 VSS sky130_fd_pr__nfet_01v8 w=1.5 l=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ unit cascode

* capture dump
* Each plate has its own NMOS from DC, so the shared drain sits one VGS below the higher gate
* in either state and holds no charge of the last plate.
xmcd VDD CD DC VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches xmcp

* readout units
xmrs1 RS1 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=4 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ unit source
xmrc1 DR RG RS1 VSS sky130_fd_pr__nfet_01v8 w=1.5 l=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ unit cascode
xmrs2 RS2 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=4 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ unit source
xmrc2 DR RG RS2 VSS sky130_fd_pr__nfet_01v8 w=1.5 l=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ unit cascode
xmrs3 RS3 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=4 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ unit source
xmrc3 DR RG RS3 VSS sky130_fd_pr__nfet_01v8 w=1.5 l=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ unit cascode
xmrs4 RS4 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=4 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ unit source
xmrc4 DR RG RS4 VSS sky130_fd_pr__nfet_01v8 w=1.5 l=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ unit cascode
xmrs5 RS5 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=4 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ unit source
xmrc5 DR RG RS5 VSS sky130_fd_pr__nfet_01v8 w=1.5 l=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ unit cascode
xmrs6 RS6 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=4 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ unit source
xmrc6 DR RG RS6 VSS sky130_fd_pr__nfet_01v8 w=1.5 l=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ unit cascode
xmrs7 RS7 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=4 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ unit source
xmrc7 DR RG RS7 VSS sky130_fd_pr__nfet_01v8 w=1.5 l=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ unit cascode
xmrs8 RS8 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=4 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ unit source
xmrc8 DR RG RS8 VSS sky130_fd_pr__nfet_01v8 w=1.5 l=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ unit cascode
xmrs9 RS9 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=4 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ unit source
xmrc9 DR RG RS9 VSS sky130_fd_pr__nfet_01v8 w=1.5 l=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ unit cascode
xmrs10 RS10 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=4 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ unit source
xmrc10 DR RG RS10 VSS sky130_fd_pr__nfet_01v8 w=1.5 l=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ unit cascode

* readout dump
xmrd VDD RDU DR VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches the plates' readout steering NMOS

* cascode gate enables, VBC or VSS
* Each enable is a transmission gate from VBC and a pull-down, so the unit gates stay on VBN.
* The PMOS is low-threshold because its VSG is only VBC. A standard device left the readout
* branch still settling 20 ns after enable at ss and -40 C.
xmgap CGA CAPN VBC VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 3 cascode gates within 2 ns
xmgat CGA CAPP VBC VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, speeds up the first half of the rise
xmgan CGA CAPN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, the gates only have to reach VSS before the next enable
xmgbp CGB W4N VBC VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ one cascode gate
xmgbt CGB W4P VBC VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
xmgbn CGB W4N VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
xmgrp RG RDENN VBC VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 10 cascode gates within 2 ns
xmgrt RG RDENP VBC VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
xmgrn RG RDENN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum

* enable logic
xcapn CAPEN CAPN VDD VSS tr_inv
xcapp CAPN CAPP VDD VSS tr_inv
xw4n CAPEN W4 W4N VDD VSS tr_nand2
xw4p W4N W4P VDD VSS tr_inv
xrdenn RDEN RDENN VDD VSS tr_inv
xrdenp RDENN RDENP VDD VSS tr_inv

* enable charge compensation
* A unit source hands about 4 fC to VBN when its drain leaves triode, far more than its
* overlap capacitance suggests. Uncompensated, the readout enable moved VBN by 6 mV for
* tens of ns. MOS capacitors on VBN, pulled low by the cascode gate itself, take the same
* charge at the same moment and return it on disable (within about 3% over the corners).
* A cascode gate draws about 6 fC from VBC on enable and dumps it to VSS on disable.
* MOS capacitors on VBC hand the same charge over on enable and take it back on disable,
* so each draw moves to the disable edge, after the capture or readout it would upset.
xmkap KA CAPP VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, 25 ns to settle
xmkan KA CGA VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ fast enough to follow the unit drains
xmkbp KB W4P VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
xmkbn KB CGB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, one unit
xmkrp KR RDENP VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
xmkrn KR RG VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ follows the 10 unit drains within 1 ns
xmnda KA VBN KA VSS sky130_fd_pr__nfet_01v8 w=1.16 l=4 ad=0.336 as=0.336 pd=2.9 ps=2.9 $ 3 units, 4.6 um2
xmndb KB VBN KB VSS sky130_fd_pr__nfet_01v8 w=0.42 l=3.7 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ 1 unit, 1.55 um2
xmndr KR VBN KR VSS sky130_fd_pr__nfet_01v8 w=3.67 l=4 ad=1.064 as=1.064 pd=7.92 ps=7.92 $ 10 units, set for no VBN step at tt
xmcda CAPP VBC CAPP VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 3 cascode gates
xmcdb W4P VBC W4P VSS sky130_fd_pr__nfet_01v8 w=1.33 l=1 ad=0.386 as=0.386 pd=3.24 ps=3.24 $ 1 cascode gate
xmcdr RDENP VBC RDENP VSS sky130_fd_pr__nfet_01v8 w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ 10 cascode gates

* capture steering logic
* Cross-coupled NANDs keep CP or CD high, so the drain node never floats. The selected plate's
* gate follows CP through its pass gate.
xgn IN CAPEN GN VDD VSS tr_nand2
xgp GN GP VDD VSS tr_inv
xcp GN CD CP VDD VSS tr_nand2x2
xcd GP CP CD VDD VSS tr_nand2

* comparator first stage, starved by VCTL
xmk1p O1 SENSE VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.55 l=0.5 ad=0.16 as=0.16 pd=1.68 ps=1.68 $ fixed
xmk1n O1 SENSE KS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ fixed
xmk1s KS VCTL VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ fixed

* second stage
* Every fF on O1 slows the first stage, whose output lags the plate by 1 to 2 ns of
* Miller-loaded slewing. The low-threshold NMOS puts the switching point near 0.42 VDD,
* so O1 is caught early on its way up.
xk2p O2 O1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, light load on O1
xk2n O2 O1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, light load on O1

* trip latch, set by O2 low and cleared while RD or RDEN is low
xtrip O2 LY TRIP VDD VSS tr_nand2
xly TRIP RD RDEN LY VDD VSS tr_nand3

* readout steering logic
xran RD RDEN RAN VDD VSS tr_nand2
xsr TRIP RAN SR VDD VSS tr_nor2
xsrn SR SRN VDD VSS tr_inv
xrp SRN RDU RP VDD VSS tr_nand2
xrd SR RP RDU VDD VSS tr_nand2

* output onto the tap line, its own NOR so the line's load stays off the steering path
xout TRIP RAN OUT VDD VSS tr_nor2d

* bias decoupling
xmdn1 VSS VBN VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=6 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 0.5 pF in inversion
xmdn2 VSS VBN VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=6 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 0.5 pF in inversion
xmdc1 VSS VBC VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=6 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 0.5 pF in inversion
xmdc2 VSS VBC VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=6 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 0.5 pF in inversion

.ends hesfir_tr

* local gates, minimum size where 25 ns of settling or a few fF of load allow it
.subckt tr_inv A Y VDD VSS
xmp Y A VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ twice the NMOS for even edges
xmn Y A VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
.ends tr_inv

.subckt tr_nand2 A B Y VDD VSS
xmpa Y A VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ as the inverter
xmpb Y B VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ as the inverter
xmna Y A NA VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86 $ stack of two
xmnb NA B VSS VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86 $ stack of two
.ends tr_nand2

* CP drives every plate's pass gate and the pool bus
.subckt tr_nand2x2 A B Y VDD VSS
xmpa Y A VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94 $ twice tr_nand2 for the pool's pass gates and bus
xmpb Y B VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94 $ twice tr_nand2
xmna Y A NA VSS sky130_fd_pr__nfet_01v8 w=1.28 l=0.15 ad=0.371 as=0.371 pd=3.14 ps=3.14 $ twice tr_nand2
xmnb NA B VSS VSS sky130_fd_pr__nfet_01v8 w=1.28 l=0.15 ad=0.371 as=0.371 pd=3.14 ps=3.14 $ twice tr_nand2
.ends tr_nand2x2

.subckt tr_nand3 A B C Y VDD VSS
xmpa Y A VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ as the inverter
xmpb Y B VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ as the inverter
xmpc Y C VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ as the inverter
xmna Y A NA VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ stack of three
xmnb NA B NB VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ stack of three
xmnc NB C VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ stack of three
.ends tr_nand3

.subckt tr_nor2 A B Y VDD VSS
xmpa PA A VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1 $ stack of two
xmpb Y B PA VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1 $ stack of two
xmna Y A VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
xmnb Y B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
.ends tr_nor2

* output driver for the tap line
.subckt tr_nor2d A B Y VDD VSS
xmpa PA A VDD VDD sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.731 as=0.731 pd=5.62 ps=5.62 $ rise within 0.3 ns into 25 fF
xmpb Y B PA VDD sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.731 as=0.731 pd=5.62 ps=5.62 $ rise within 0.3 ns into 25 fF
xmna Y A VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ fall within 0.1 ns into 25 fF
xmnb Y B VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ fall within 0.1 ns into 25 fF
.ends tr_nor2d
