* hesfir_tout: one tap line onto the test pin, one-hot select, 2 pF driver
.subckt hesfir_tout VDD VSS T0 T1 T2 T3 S0 S1 S2 S3 TOUT

* select inverters
xs0p S0_N S0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum, static
xs0n S0_N S0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, static
xs1p S1_N S1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum, static
xs1n S1_N S1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, static
xs2p S2_N S2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum, static
xs2n S2_N S2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, static
xs3p S3_N S3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum, static
xs3n S3_N S3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, static

* transmission-gate mux
* Every tap sees the same path, unlike a NAND tree whose stack order skewed the taps by 0.1 ns.
xg0n T0 S0 MUX VSS sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ small, light load on the tap line
xg0p T0 S0_N MUX VDD sky130_fd_pr__pfet_01v8 w=1.2 l=0.18 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ twice the NMOS, so the pass is even both ways
xg1n T1 S1 MUX VSS sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ small, light load on the tap line
xg1p T1 S1_N MUX VDD sky130_fd_pr__pfet_01v8 w=1.2 l=0.18 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ twice the NMOS, so the pass is even both ways
xg2n T2 S2 MUX VSS sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ small, light load on the tap line
xg2p T2 S2_N MUX VDD sky130_fd_pr__pfet_01v8 w=1.2 l=0.18 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ twice the NMOS, so the pass is even both ways
xg3n T3 S3 MUX VSS sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ small, light load on the tap line
xg3p T3 S3_N MUX VDD sky130_fd_pr__pfet_01v8 w=1.2 l=0.18 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ twice the NMOS, so the pass is even both ways

* mux held low while no tap is selected
xnop1 IDLE S0 NO1 VDD sky130_fd_pr__pfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static, long for low leakage
xnop2 NO1 S1 NO2 VDD sky130_fd_pr__pfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static, long for low leakage
xnop3 NO2 S2 NO3 VDD sky130_fd_pr__pfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static, long for low leakage
xnop4 NO3 S3 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static, long for low leakage
xnon0 IDLE S0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, static
xnon1 IDLE S1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, static
xnon2 IDLE S2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, static
xnon3 IDLE S3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, static
xhold MUX IDLE VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, static

* tapered driver
* A tap line rises in about 0.5 ns at ss and falls in 0.2 ns, so a first stage switching at
* VDD/2 made TOUT 0.23 ns short there. A wide NMOS in the first stage catches the rise earlier.
* Equal fanout per stage makes the rise and fall paths shift alike over the corners.
* PMOS are 0.18 um long, because at 0.15 um the 170 um output device leaks 3 uA at ff.
xd1p D1 MUX VDD VDD sky130_fd_pr__pfet_01v8 w=1.2 l=0.18 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ fanout about 5 a stage
xd1n D1 MUX VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ low switching point, see above
xd2p D2 D1 VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=0.18 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ fanout about 5 a stage
xd2n D2 D1 VSS VSS sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ fanout about 5 a stage
xd3p D3 D2 VDD VDD sky130_fd_pr__pfet_01v8 w=30 l=0.18 ad=8.7 as=8.7 pd=60.58 ps=60.58 $ fanout about 5 a stage
xd3n D3 D2 VSS VSS sky130_fd_pr__nfet_01v8 w=12.5 l=0.15 ad=3.625 as=3.625 pd=25.58 ps=25.58 $ fanout about 5 a stage
xd4p TOUT D3 VDD VDD sky130_fd_pr__pfet_01v8 w=170 l=0.18 ad=49.3 as=49.3 pd=340.58 ps=340.58 $ set for equal rise and fall into 2 pF
xd4n TOUT D3 VSS VSS sky130_fd_pr__nfet_01v8 w=62 l=0.15 ad=17.98 as=17.98 pd=124.58 ps=124.58 $ fanout about 5 into 2 pF

.ends hesfir_tout
