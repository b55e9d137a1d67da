* trip-point loop: replica first stage held at VDD/2 by VCTL
.subckt hesfir_cmpbias VDD VSS VBN VBC VCTL VCTLR

* VDD/2 divider, about 2 uA
xrd0 VDD up1 VSS sky130_fd_pr__res_high_po_0p35 l=112 $ about 113 kohm
xrd1 up1 up2 VSS sky130_fd_pr__res_high_po_0p35 l=112 $ about 113 kohm
xrd2 up2 up3 VSS sky130_fd_pr__res_high_po_0p35 l=112 $ about 113 kohm
xrd3 up3 mid VSS sky130_fd_pr__res_high_po_0p35 l=112 $ about 113 kohm
xrd4 mid dn1 VSS sky130_fd_pr__res_high_po_0p35 l=112 $ about 113 kohm
xrd5 dn1 dn2 VSS sky130_fd_pr__res_high_po_0p35 l=112 $ about 113 kohm
xrd6 dn2 dn3 VSS sky130_fd_pr__res_high_po_0p35 l=112 $ about 113 kohm
xrd7 dn3 VSS VSS sky130_fd_pr__res_high_po_0p35 l=112 $ about 113 kohm
xmcn VSS mid VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=12 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ about 1 pF, filters the divider noise
xmcp VDD mid VDD VDD sky130_fd_pr__pfet_01v8 w=12 l=12 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ same as xmcn, so mid stays at VDD/2 for supply steps

* replica of the comparator first stage
xmp1 O1 mid VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.55 l=0.5 ad=0.16 as=0.16 pd=1.68 ps=1.68 $ fixed
xmn1 O1 mid NS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ fixed
xmns NS VCTLR VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ fixed

* error amplifier tail, one TR unit
xts tails VBN VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=4 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ one TR unit source, 3 uA
xtc tail VBC tails VSS sky130_fd_pr__nfet_01v8 w=1.5 l=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ TR unit cascode

* input pair and current steal
* The pair gets only 2 of 18 equal shares of the tail and the rest goes to VDD,
* so its transconductance is low and the compensation capacitor below sets a slow loop.
* The steal sits on mid, not O1, to keep the replica output lightly loaded.
xia ead O1 tail VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ lvt and long: headroom at 0.81 V common mode, low DIBL offset
xib VCTL mid tail VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches xia
xid0 VDD mid tail VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ equal share of the tail
xid1 VDD mid tail VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ equal share of the tail
xid2 VDD mid tail VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ equal share of the tail
xid3 VDD mid tail VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ equal share of the tail
xid4 VDD mid tail VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ equal share of the tail
xid5 VDD mid tail VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ equal share of the tail
xid6 VDD mid tail VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ equal share of the tail
xid7 VDD mid tail VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ equal share of the tail
xid8 VDD mid tail VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ equal share of the tail
xid9 VDD mid tail VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ equal share of the tail
xid10 VDD mid tail VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ equal share of the tail
xid11 VDD mid tail VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ equal share of the tail
xid12 VDD mid tail VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ equal share of the tail
xid13 VDD mid tail VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ equal share of the tail
xid14 VDD mid tail VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ equal share of the tail
xid15 VDD mid tail VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ equal share of the tail

* mirror load
xpa ead ead VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ short enough to keep the mirror pole near 20 MHz
xpb VCTL ead VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches xpa

* start-up pull-up
* While the replica is starved, O1 sits near VDD and this follower lifts VCTL
* far faster than the amplifier can slew. It turns off once O1 falls within
* a threshold of VCTL, well before the loop settles.
xsu VDD O1 VCTL VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum width, keeps the load on O1 small

* compensation
* VCTL carries the replica's flicker noise up to the loop bandwidth. Noise slower than the 100 ns
* between the taps' trips and the adder's trip largely cancels in the output, faster noise does not,
* so 46 pF and the diluted pair put the loop well below 1 MHz.
xcc0 VSS VCTL VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ about 2.9 pF
xcc1 VSS VCTL VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ about 2.9 pF
xcc2 VSS VCTL VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ about 2.9 pF
xcc3 VSS VCTL VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ about 2.9 pF
xcc4 VSS VCTL VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ about 2.9 pF
xcc5 VSS VCTL VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ about 2.9 pF
xcc6 VSS VCTL VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ about 2.9 pF
xcc7 VSS VCTL VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ about 2.9 pF
xcc8 VSS VCTL VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ about 2.9 pF
xcc9 VSS VCTL VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ about 2.9 pF
xcc10 VSS VCTL VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ about 2.9 pF
xcc11 VSS VCTL VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ about 2.9 pF
xcc12 VSS VCTL VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ about 2.9 pF
xcc13 VSS VCTL VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ about 2.9 pF
xcc14 VSS VCTL VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ about 2.9 pF
xcc15 VSS VCTL VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ about 2.9 pF

.ends hesfir_cmpbias
