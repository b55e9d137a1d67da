* hesfir_plate: one pool plate of a tap, steered from the tap's shared branch drains
.subckt hesfir_plate VDD VSS DC DR SENSE CP RP CSEL RSEL SNS PRE_N
xdev VDD VSS DC DR SENSE CP RP CSEL RSEL SNS PRE_N PL CPL RPL plate_devices

* wire loads
* The pool plate is not drawn yet. Its plate node and steering gates carry the totals that
* signoff extract gives for the core's first plate, which layout/hesfir_tr.py draws with the
* same code.
cwpl PL VSS 35f
cwcp CPL VSS 9f
cwrp RPL VSS 11f
.ends hesfir_plate

* the plate's devices alone, also the core's first plate
.subckt plate_devices VDD VSS DC DR SENSE CP RP CSEL RSEL SNS PRE_N PL CPL RPL

* plate and precharge
xcplate PL VSS sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 $ 1 pF
xmpre PL PRE_N VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ settles the plate and its sense line within phase 3 at ss and -40 C

* steering onto the plate
* The dump sides stay in the tap cell, so DC and DR never see a plate that is not selected.
xmcp PL CPL DC VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small overdrive at 12 uA, little gate charge
xmrp PL RPL DR VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ keeps DR above 0.6 V at 30 uA and ss, cascodes stay saturated

* steering gates, passed from the tap while selected, else held at VSS
* The selects only change while CP and RP are low, so a select edge never moves a steering gate.
xcsn CPL CSEL CP VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, a 1 um gate lags CP by a few ps
xcsp CPL CSELN CP VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ passes the high level
xcsd CPL CSELN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
xrsn RPL RSEL RP VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ drives the 4 um gate within about 20 ps
xrsp RPL RSELN RP VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94 $ passes the high level
xrsd RPL RSELN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum

* sense switch onto the comparator input
* Near VDD/2 both devices are barely on, so the sense line lags the plate by the switch's
* resistance times the comparator's Miller-loaded input. At a quarter of this size that lag
* differed from plate to plate by up to 0.4 ns in mismatch samples.
xsnn SENSE SNS PL VSS sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 ad=0.974 as=0.974 pd=7.3 ps=7.3 $ wide, see above
xsnp SENSE SNSN PL VDD sky130_fd_pr__pfet_01v8 w=6.72 l=0.18 ad=1.949 as=1.949 pd=13.46 ps=13.46 $ 0.18 um cuts the leakage from the sense line at VDD into a held plate at ff

* select inverters
xcip CSELN CSEL VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ minimum, level only
xcin CSELN CSEL VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
xrip RSELN RSEL VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ minimum, level only
xrin RSELN RSEL VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
xsip SNSN SNS VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ minimum, level only
xsin SNSN SNS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
.ends plate_devices
