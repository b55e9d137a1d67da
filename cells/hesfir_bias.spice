* cascode NMOS mirror for the unit sources (VBN) and cascodes (VBC)
.subckt hesfir_bias VDD VSS IREF VBN VBC

* reference source, 3 units plus a 3-high stack = 10/3 of a unit
* A 3-high stack carries about 8% less than a third of a unit. Using it only for the
* last third keeps the copy error near 1%.
xrs0 refs VBN VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=4 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ unit source
xrs1 refs VBN VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=4 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ unit source
xrs2 refs VBN VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=4 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ unit source
xrs3 ref1 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=4 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ unit source, stack bottom
xrs4 ref2 VBN ref1 VSS sky130_fd_pr__nfet_01v8 w=1.5 l=4 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ unit source, stack middle
xrs5 refs VBN ref2 VSS sky130_fd_pr__nfet_01v8 w=1.5 l=4 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ unit source, stack top

* reference cascode, same density as a unit cascode
xrc0 IREF VBC refs VSS sky130_fd_pr__nfet_01v8 w=1.5 l=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ unit cascode
xrc1 IREF VBC refs VSS sky130_fd_pr__nfet_01v8 w=1.5 l=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ unit cascode
xrc2 IREF VBC refs VSS sky130_fd_pr__nfet_01v8 w=1.5 l=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ unit cascode
xrc3 refc1 VBC refs VSS sky130_fd_pr__nfet_01v8 w=1.5 l=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ unit cascode, stack bottom
xrc4 refc2 VBC refc1 VSS sky130_fd_pr__nfet_01v8 w=1.5 l=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ unit cascode, stack middle
xrc5 IREF VBC refc2 VSS sky130_fd_pr__nfet_01v8 w=1.5 l=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ unit cascode, stack top

* IREF pin to VBN
xriso IREF VBN VSS sky130_fd_pr__res_high_po_0p35 l=2 $ about 3 kohm without DC current, its pole far above the mirror loop

* VBC branch current
* No cascode here: the branch must not need VBC, so the cell starts by itself.
xcs0 pmir VBN VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=4 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ unit source, 3 give 9 uA
xcs1 pmir VBN VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=4 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ unit source, 3 give 9 uA
xcs2 pmir VBN VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=4 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ unit source, 3 give 9 uA
xpd pmir pmir VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ low VSG for headroom at 1.62 V
xpo VBC pmir VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 1:1 with the diode

* wide-swing VBC from narrow diodes
* A narrow long diode at the unit cascode's current sits a near-constant step above
* the cascode's gate-source voltage, so the unit sources keep 0.25 to 0.3 V at the three corners.
xbd0 VBC VBC VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=3.4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 3 uA each, narrow for a flat step
xbd1 VBC VBC VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=3.4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 3 uA each, narrow for a flat step
xbd2 VBC VBC VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=3.4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 3 uA each, narrow for a flat step

* decoupling
xdn VSS VBN VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=12 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ about 1 pF
xdc VSS VBC VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=12 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ about 1 pF

.ends hesfir_bias
