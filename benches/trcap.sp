trcap: hesfir_tr with a pool of 4 plates on the real bias cells, capture charge, gain and trip delay

.param vdd=1.8
.param iref=10u
.param edge=0.2n
.option klu

vdd vdd 0 {vdd}
* The cell has its own supply, so the readout current shows as the step in i(vddtr) at RDEN.
vddtr vddtr 0 {vdd}

* reference current and bias
iref vdd iref {iref}
rref vdd iref 10Meg
xbias vdd 0 iref vbn vbc hesfir_bias
xcmpbias vdd 0 vbn vbc vctl vctl hesfir_cmpbias

* branch timing, 200 ns period from 100 ns
* CAPEN from 25 ns before phase 1 to the phase 2 edge, RDEN from the phase 1 edge to the phase 3
* edge, RD through phase 2.
vcap cap_drive 0 pulse(0 {vdd} {75n-edge/2} {edge} {edge} {75n-edge} 200n)
rcap cap_drive capen 500
vrden rden_drive 0 pulse(0 {vdd} {100n-edge/2} {edge} {edge} {100n-edge} 200n)
rrden rden_drive rden 500
vrd rd_drive 0 pulse(0 {vdd} {150n-edge/2} {edge} {edge} {50n-edge} 200n)
rrd rd_drive rd 500

* plate timing, each plate read one period after its capture
* A capturing plate has CSEL from 25 ns before phase 1 to the phase 2 edge. In the next period it
* is read with RSEL as RDEN, SNS from the phase 1 edge to the phase 4 edge and PRE_N low in phase 3.
* Until 50 ns every plate precharges on the sense line, and plate 0 stands for the plate read in
* period 0.
*
* period  capture                 read
*   0     plate 1, 0              plate 0
*   1     plate 0, 40 ns          plate 1
*   2     plate 2, 20 ns          plate 0: w40
*   3     plate 0, 0              plate 2: w20
*   4     plate 3, 0              plate 0: w0, trip delay
*   5     plate 0, 0.5 ns         plate 3
*   6     plate 1, 0              plate 0: w0p5
*   7     plate 0, 1 ns           plate 1
*   8     plate 2, 0              plate 0: w1
*   9     plate 0, 2 ns           plate 2
*  10     plate 3, 0              plate 0: w2
*  11     plate 1, 0, W4 high     plate 3
*  12     plate 2, 40 ns, W4      plate 1: w4_0
*  13     plate 3, 0, W4          plate 2: w4_40, bias step
*
* plate 0
vcsel0 csel0_drive 0 pwl(0 0 274.9n 0 275.1n {vdd} 349.9n {vdd} 350.1n 0 674.9n 0 675.1n {vdd} 749.9n {vdd} 750.1n 0 1074.9n 0 1075.1n {vdd} 1149.9n {vdd} 1150.1n 0 1474.9n 0 1475.1n {vdd} 1549.9n {vdd} 1550.1n 0 1874.9n 0 1875.1n {vdd} 1949.9n {vdd} 1950.1n 0)
rcsel0 csel0_drive csel0 500
vrsel0 rsel0_drive 0 pwl(0 0 99.9n 0 100.1n {vdd} 199.9n {vdd} 200.1n 0 499.9n 0 500.1n {vdd} 599.9n {vdd} 600.1n 0 899.9n 0 900.1n {vdd} 999.9n {vdd} 1000.1n 0 1299.9n 0 1300.1n {vdd} 1399.9n {vdd} 1400.1n 0 1699.9n 0 1700.1n {vdd} 1799.9n {vdd} 1800.1n 0 2099.9n 0 2100.1n {vdd} 2199.9n {vdd} 2200.1n 0)
rrsel0 rsel0_drive rsel0 500
vsns0 sns0_drive 0 pwl(0 {vdd} 49.9n {vdd} 50.1n 0 99.9n 0 100.1n {vdd} 249.9n {vdd} 250.1n 0 499.9n 0 500.1n {vdd} 649.9n {vdd} 650.1n 0 899.9n 0 900.1n {vdd} 1049.9n {vdd} 1050.1n 0 1299.9n 0 1300.1n {vdd} 1449.9n {vdd} 1450.1n 0 1699.9n 0 1700.1n {vdd} 1849.9n {vdd} 1850.1n 0 2099.9n 0 2100.1n {vdd} 2249.9n {vdd} 2250.1n 0)
rsns0 sns0_drive sns0 500
vpre0 pre0_n_drive 0 pwl(0 0 49.9n 0 50.1n {vdd} 199.9n {vdd} 200.1n 0 249.9n 0 250.1n {vdd} 599.9n {vdd} 600.1n 0 649.9n 0 650.1n {vdd} 999.9n {vdd} 1000.1n 0 1049.9n 0 1050.1n {vdd} 1399.9n {vdd} 1400.1n 0 1449.9n 0 1450.1n {vdd} 1799.9n {vdd} 1800.1n 0 1849.9n 0 1850.1n {vdd} 2199.9n {vdd} 2200.1n 0 2249.9n 0 2250.1n {vdd})
rpre0 pre0_n_drive pre0_n 500
* plate 1
vcsel1 csel1_drive 0 pwl(0 0 74.9n 0 75.1n {vdd} 149.9n {vdd} 150.1n 0 1274.9n 0 1275.1n {vdd} 1349.9n {vdd} 1350.1n 0 2274.9n 0 2275.1n {vdd} 2349.9n {vdd} 2350.1n 0)
rcsel1 csel1_drive csel1 500
vrsel1 rsel1_drive 0 pwl(0 0 299.9n 0 300.1n {vdd} 399.9n {vdd} 400.1n 0 1499.9n 0 1500.1n {vdd} 1599.9n {vdd} 1600.1n 0 2499.9n 0 2500.1n {vdd} 2599.9n {vdd} 2600.1n 0)
rrsel1 rsel1_drive rsel1 500
vsns1 sns1_drive 0 pwl(0 {vdd} 49.9n {vdd} 50.1n 0 299.9n 0 300.1n {vdd} 449.9n {vdd} 450.1n 0 1499.9n 0 1500.1n {vdd} 1649.9n {vdd} 1650.1n 0 2499.9n 0 2500.1n {vdd} 2649.9n {vdd} 2650.1n 0)
rsns1 sns1_drive sns1 500
vpre1 pre1_n_drive 0 pwl(0 0 49.9n 0 50.1n {vdd} 399.9n {vdd} 400.1n 0 449.9n 0 450.1n {vdd} 1599.9n {vdd} 1600.1n 0 1649.9n 0 1650.1n {vdd} 2599.9n {vdd} 2600.1n 0 2649.9n 0 2650.1n {vdd})
rpre1 pre1_n_drive pre1_n 500
* plate 2
vcsel2 csel2_drive 0 pwl(0 0 474.9n 0 475.1n {vdd} 549.9n {vdd} 550.1n 0 1674.9n 0 1675.1n {vdd} 1749.9n {vdd} 1750.1n 0 2474.9n 0 2475.1n {vdd} 2549.9n {vdd} 2550.1n 0)
rcsel2 csel2_drive csel2 500
vrsel2 rsel2_drive 0 pwl(0 0 699.9n 0 700.1n {vdd} 799.9n {vdd} 800.1n 0 1899.9n 0 1900.1n {vdd} 1999.9n {vdd} 2000.1n 0 2699.9n 0 2700.1n {vdd} 2799.9n {vdd} 2800.1n 0)
rrsel2 rsel2_drive rsel2 500
vsns2 sns2_drive 0 pwl(0 {vdd} 49.9n {vdd} 50.1n 0 699.9n 0 700.1n {vdd} 849.9n {vdd} 850.1n 0 1899.9n 0 1900.1n {vdd} 2049.9n {vdd} 2050.1n 0 2699.9n 0 2700.1n {vdd})
rsns2 sns2_drive sns2 500
vpre2 pre2_n_drive 0 pwl(0 0 49.9n 0 50.1n {vdd} 799.9n {vdd} 800.1n 0 849.9n 0 850.1n {vdd} 1999.9n {vdd} 2000.1n 0 2049.9n 0 2050.1n {vdd})
rpre2 pre2_n_drive pre2_n 500
* plate 3
vcsel3 csel3_drive 0 pwl(0 0 874.9n 0 875.1n {vdd} 949.9n {vdd} 950.1n 0 2074.9n 0 2075.1n {vdd} 2149.9n {vdd} 2150.1n 0 2674.9n 0 2675.1n {vdd} 2749.9n {vdd} 2750.1n 0)
rcsel3 csel3_drive csel3 500
vrsel3 rsel3_drive 0 pwl(0 0 1099.9n 0 1100.1n {vdd} 1199.9n {vdd} 1200.1n 0 2299.9n 0 2300.1n {vdd} 2399.9n {vdd} 2400.1n 0)
rrsel3 rsel3_drive rsel3 500
vsns3 sns3_drive 0 pwl(0 {vdd} 49.9n {vdd} 50.1n 0 1099.9n 0 1100.1n {vdd} 1249.9n {vdd} 1250.1n 0 2299.9n 0 2300.1n {vdd} 2449.9n {vdd} 2450.1n 0)
rsns3 sns3_drive sns3 500
vpre3 pre3_n_drive 0 pwl(0 0 49.9n 0 50.1n {vdd} 1199.9n {vdd} 1200.1n 0 1249.9n 0 1250.1n {vdd} 2399.9n {vdd} 2400.1n 0 2449.9n 0 2450.1n {vdd})
rpre3 pre3_n_drive pre3_n 500

* input pulses 5 ns into phase 1, widths at half swing
* The bias settles over period 0, so plate 0 takes its 40 ns reference in period 1 and then 0, 0.5,
* 1 and 2 ns every other period, and the capture charge compares one plate at one bias. With W4
* high the fourth unit is disabled at the phase 2 edge, as that period's readout starts, which
* moves the read by about 60 ps. Plate 0 is therefore never read in a W4 period, and the W4
* captures come last, read with W4 high as in a tap of four units.
vin in_drive 0 pwl(
+ 0 0
+ {305n-edge/2} 0 {305n+edge/2} {vdd} {345n-edge/2} {vdd} {345n+edge/2} 0
+ {505n-edge/2} 0 {505n+edge/2} {vdd} {525n-edge/2} {vdd} {525n+edge/2} 0
+ {1105n-edge/2} 0 {1105n+edge/2} {vdd} {1105.5n-edge/2} {vdd} {1105.5n+edge/2} 0
+ {1505n-edge/2} 0 {1505n+edge/2} {vdd} {1506n-edge/2} {vdd} {1506n+edge/2} 0
+ {1905n-edge/2} 0 {1905n+edge/2} {vdd} {1907n-edge/2} {vdd} {1907n+edge/2} 0
+ {2505n-edge/2} 0 {2505n+edge/2} {vdd} {2545n-edge/2} {vdd} {2545n+edge/2} 0)
rin in_drive in 500
vw4 w4_drive 0 pwl(0 0 {2225n-edge/2} 0 {2225n+edge/2} {vdd})
rw4 w4_drive w4 500

* cell with three pool plates, buses loaded as in a tap of 4
xdut vddtr 0 vbn vbc vctl in capen rden rd w4 csel0 rsel0 sns0 pre0_n out dc dr sense cp rp hesfir_tr
xplate1 vddtr 0 dc dr sense cp rp csel1 rsel1 sns1 pre1_n hesfir_plate
xplate2 vddtr 0 dc dr sense cp rp csel2 rsel2 sns2 pre2_n hesfir_plate
xplate3 vddtr 0 dc dr sense cp rp csel3 rsel3 sns3 pre3_n hesfir_plate
cwdc dc 0 12f
cwdr dr 0 12f
cwsense sense 0 12f
cwcp cp 0 12f
cwrp rp 0 12f

* tap line: the idle adder's input gate, the TOUT mux and the wire
vlow low_drive 0 0
rlow low_drive low 500
xadd vdd 0 vbn vbc vctl out low low low low low low low addout hesfir_add
xtout vdd 0 out low low low low low low low tout hesfir_tout
cwire out 0 40f

.save v(out) v(sense) v(xdut.pl) v(vbn) v(vbc) i(vddtr)
.tran 0.05n 2800n

* OUT width in each period
.meas tran w0s trig v(out) val='vdd/2' td=940n rise=1 targ v(out) val='vdd/2' td=940n fall=1
.meas tran w0p5s trig v(out) val='vdd/2' td=1340n rise=1 targ v(out) val='vdd/2' td=1340n fall=1
.meas tran w1s trig v(out) val='vdd/2' td=1740n rise=1 targ v(out) val='vdd/2' td=1740n fall=1
.meas tran w2s trig v(out) val='vdd/2' td=2140n rise=1 targ v(out) val='vdd/2' td=2140n fall=1
.meas tran w20s trig v(out) val='vdd/2' td=740n rise=1 targ v(out) val='vdd/2' td=740n fall=1
.meas tran w40s trig v(out) val='vdd/2' td=540n rise=1 targ v(out) val='vdd/2' td=540n fall=1
.meas tran w4_0s trig v(out) val='vdd/2' td=2540n rise=1 targ v(out) val='vdd/2' td=2540n fall=1
.meas tran w4_40s trig v(out) val='vdd/2' td=2740n rise=1 targ v(out) val='vdd/2' td=2740n fall=1

* readout current, measured
* With no input pulse, i(vddtr) steps by the 10-unit current when the readout branch is
* enabled into its dump. The capture branch dumps on both sides of the step.
.meas tran idump_cap avg i(vddtr) from=687n to=699n
.meas tran idump_both avg i(vddtr) from=712n to=749n

* trip delay against the sense-line ramp extrapolated to VDD/2
* The ramp stops soon after the trip, so the crossing is taken from the straight part.
.meas tran ramp_a find v(sense) at=960n
.meas tran ramp_b find v(sense) at=975n
.meas tran out_fall when v(out)='vdd/2' td=960n fall=1

* the same against the plate read in period 4
* Near VDD/2 at ss, -40 C and 1.62 V the sense switch lets the sense line lag the plate by about
* 0.2 V, and the line catches up just before the trip, so the figure from the sense line can even
* come out negative there.
.meas tran plate_a find v(xdut.pl) at=960n
.meas tran plate_b find v(xdut.pl) at=975n

* bias at the start of capture and of readout, W4 high
.meas tran vbn_cap find v(vbn) at=2705n
.meas tran vbn_read find v(vbn) at=2750n
.meas tran vbc_cap find v(vbc) at=2705n
.meas tran vbc_read find v(vbc) at=2750n

* figures
.meas tran w0_ns param='1e9*w0s'
.meas tran w0p5_ns param='1e9*w0p5s'
.meas tran w1_ns param='1e9*w1s'
.meas tran w2_ns param='1e9*w2s'
.meas tran w20_ns param='1e9*w20s'
.meas tran w40_ns param='1e9*w40s'
.meas tran w4_0_ns param='1e9*w4_0s'
.meas tran w4_40_ns param='1e9*w4_40s'
.meas tran a3 param='(w0s-w40s)/40n'
.meas tran a4 param='(w4_0s-w4_40s)/40n'
.meas tran t_t_ns param='1e9*w0s'
.meas tran i_read_ua param='1e6*(idump_cap-idump_both)'
.meas tran e0p5_ns param='1e9*(w0s-w0p5s)/a3-0.5'
.meas tran e1_ns param='1e9*(w0s-w1s)/a3-1'
.meas tran e2_ns param='1e9*(w0s-w2s)/a3-2'
.meas tran q0p5_fc param='1e15*(w0s-w0p5s-0.5n*a3)*(idump_cap-idump_both)'
.meas tran q1_fc param='1e15*(w0s-w1s-1n*a3)*(idump_cap-idump_both)'
.meas tran q2_fc param='1e15*(w0s-w2s-2n*a3)*(idump_cap-idump_both)'
.meas tran q_worst_fc param='max(max(abs(q0p5_fc),abs(q1_fc)),abs(q2_fc))'
.meas tran vbn_cap_mv param='1e3*vbn_cap'
.meas tran vbn_read_mv param='1e3*vbn_read'
.meas tran vbn_step_mv param='1e3*(vbn_read-vbn_cap)'
.meas tran vbn_diff_mv param='abs(vbn_step_mv)'
.meas tran vbc_cap_mv param='1e3*vbc_cap'
.meas tran vbc_read_mv param='1e3*vbc_read'
.meas tran vbc_step_mv param='1e3*(vbc_read-vbc_cap)'
.meas tran d_t_ns param='1e9*(out_fall-975n-15n*(ramp_b-vdd/2)/(ramp_a-ramp_b))'
.meas tran d_tp_ns param='1e9*(out_fall-975n-15n*(plate_b-vdd/2)/(plate_a-plate_b))'
.meas tran sense_lag_mv param='1e3*(ramp_b-plate_b)'

.end
