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

* branch timing, 200 ns period from 200 ns
* CAPEN from 25 ns before phase 1 to the phase 2 edge, RDEN from the phase 1 edge to the phase 3
* edge, RD through phase 2.
vcap cap_drive 0 pulse(0 {vdd} {175n-edge/2} {edge} {edge} {75n-edge} 200n)
rcap cap_drive capen 500
vrden rden_drive 0 pulse(0 {vdd} {200n-edge/2} {edge} {edge} {100n-edge} 200n)
rrden rden_drive rden 500
vrd rd_drive 0 pulse(0 {vdd} {250n-edge/2} {edge} {edge} {50n-edge} 200n)
rrd rd_drive rd 500

* plate timing, a pool of 4 read one period after capture
* Plate i captures in periods i and i + 4 and is read in the next period: RSEL as RDEN, SNS from
* the phase 1 edge to the phase 4 edge, PRE_N low in phase 3. Until 150 ns every plate
* precharges on the sense line, and plate 3 stands for the one read in period 0.
* plate 0
vcsel0 csel0_drive 0 pwl(0 0 174.9n 0 175.1n {vdd} 249.9n {vdd} 250.1n 0 974.9n 0 975.1n {vdd} 1049.9n {vdd} 1050.1n 0 1774.9n 0 1775.1n {vdd} 1849.9n {vdd} 1850.1n 0)
rcsel0 csel0_drive csel0 500
vrsel0 rsel0_drive 0 pwl(0 0 399.9n 0 400.1n {vdd} 499.9n {vdd} 500.1n 0 1199.9n 0 1200.1n {vdd} 1299.9n {vdd} 1300.1n 0)
rrsel0 rsel0_drive rsel0 500
vsns0 sns0_drive 0 pwl(0 {vdd} 149.9n {vdd} 150.1n 0 399.9n 0 400.1n {vdd} 549.9n {vdd} 550.1n 0 1199.9n 0 1200.1n {vdd} 1349.9n {vdd} 1350.1n 0)
rsns0 sns0_drive sns0 500
vpre0 pre0_n_drive 0 pwl(0 0 149.9n 0 150.1n {vdd} 499.9n {vdd} 500.1n 0 549.9n 0 550.1n {vdd} 1299.9n {vdd} 1300.1n 0 1349.9n 0 1350.1n {vdd})
rpre0 pre0_n_drive pre0_n 500
* plate 1
vcsel1 csel1_drive 0 pwl(0 0 374.9n 0 375.1n {vdd} 449.9n {vdd} 450.1n 0 1174.9n 0 1175.1n {vdd} 1249.9n {vdd} 1250.1n 0)
rcsel1 csel1_drive csel1 500
vrsel1 rsel1_drive 0 pwl(0 0 599.9n 0 600.1n {vdd} 699.9n {vdd} 700.1n 0 1399.9n 0 1400.1n {vdd} 1499.9n {vdd} 1500.1n 0)
rrsel1 rsel1_drive rsel1 500
vsns1 sns1_drive 0 pwl(0 {vdd} 149.9n {vdd} 150.1n 0 599.9n 0 600.1n {vdd} 749.9n {vdd} 750.1n 0 1399.9n 0 1400.1n {vdd} 1549.9n {vdd} 1550.1n 0)
rsns1 sns1_drive sns1 500
vpre1 pre1_n_drive 0 pwl(0 0 149.9n 0 150.1n {vdd} 699.9n {vdd} 700.1n 0 749.9n 0 750.1n {vdd} 1499.9n {vdd} 1500.1n 0 1549.9n 0 1550.1n {vdd})
rpre1 pre1_n_drive pre1_n 500
* plate 2
vcsel2 csel2_drive 0 pwl(0 0 574.9n 0 575.1n {vdd} 649.9n {vdd} 650.1n 0 1374.9n 0 1375.1n {vdd} 1449.9n {vdd} 1450.1n 0)
rcsel2 csel2_drive csel2 500
vrsel2 rsel2_drive 0 pwl(0 0 799.9n 0 800.1n {vdd} 899.9n {vdd} 900.1n 0 1599.9n 0 1600.1n {vdd} 1699.9n {vdd} 1700.1n 0)
rrsel2 rsel2_drive rsel2 500
vsns2 sns2_drive 0 pwl(0 {vdd} 149.9n {vdd} 150.1n 0 799.9n 0 800.1n {vdd} 949.9n {vdd} 950.1n 0 1599.9n 0 1600.1n {vdd} 1749.9n {vdd} 1750.1n 0)
rsns2 sns2_drive sns2 500
vpre2 pre2_n_drive 0 pwl(0 0 149.9n 0 150.1n {vdd} 899.9n {vdd} 900.1n 0 949.9n 0 950.1n {vdd} 1699.9n {vdd} 1700.1n 0 1749.9n 0 1750.1n {vdd})
rpre2 pre2_n_drive pre2_n 500
* plate 3
vcsel3 csel3_drive 0 pwl(0 0 774.9n 0 775.1n {vdd} 849.9n {vdd} 850.1n 0 1574.9n 0 1575.1n {vdd} 1649.9n {vdd} 1650.1n 0)
rcsel3 csel3_drive csel3 500
vrsel3 rsel3_drive 0 pwl(0 0 199.9n 0 200.1n {vdd} 299.9n {vdd} 300.1n 0 999.9n 0 1000.1n {vdd} 1099.9n {vdd} 1100.1n 0 1799.9n 0 1800.1n {vdd} 1899.9n {vdd} 1900.1n 0)
rrsel3 rsel3_drive rsel3 500
vsns3 sns3_drive 0 pwl(0 {vdd} 149.9n {vdd} 150.1n 0 199.9n 0 200.1n {vdd} 349.9n {vdd} 350.1n 0 999.9n 0 1000.1n {vdd} 1149.9n {vdd} 1150.1n 0 1799.9n 0 1800.1n {vdd} 1949.9n {vdd} 1950.1n 0)
rsns3 sns3_drive sns3 500
vpre3 pre3_n_drive 0 pwl(0 0 149.9n 0 150.1n {vdd} 299.9n {vdd} 300.1n 0 349.9n 0 350.1n {vdd} 1099.9n {vdd} 1100.1n 0 1149.9n 0 1150.1n {vdd} 1899.9n {vdd} 1900.1n 0 1949.9n 0 1950.1n {vdd})
rpre3 pre3_n_drive pre3_n 500

* input pulses 5 ns into phase 1, widths at half swing
* Periods 0 to 5 capture 0, 0.5, 1, 2, 20 and 40 ns with W4 low, periods 6 and 7 capture 0 and
* 40 ns with W4 high. Each is read out in the next period.
vin in_drive 0 pwl(
+ 0 0
+ {405n-edge/2} 0 {405n+edge/2} {vdd} {405.5n-edge/2} {vdd} {405.5n+edge/2} 0
+ {605n-edge/2} 0 {605n+edge/2} {vdd} {606n-edge/2} {vdd} {606n+edge/2} 0
+ {805n-edge/2} 0 {805n+edge/2} {vdd} {807n-edge/2} {vdd} {807n+edge/2} 0
+ {1005n-edge/2} 0 {1005n+edge/2} {vdd} {1025n-edge/2} {vdd} {1025n+edge/2} 0
+ {1205n-edge/2} 0 {1205n+edge/2} {vdd} {1245n-edge/2} {vdd} {1245n+edge/2} 0
+ {1605n-edge/2} 0 {1605n+edge/2} {vdd} {1645n-edge/2} {vdd} {1645n+edge/2} 0)
rin in_drive in 500
vw4 w4_drive 0 pwl(0 0 {1325n-edge/2} 0 {1325n+edge/2} {vdd})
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
.tran 0.05n 2000n

* OUT width in each period
.meas tran w0s trig v(out) val='vdd/2' td=440n rise=1 targ v(out) val='vdd/2' td=440n fall=1
.meas tran w0p5s trig v(out) val='vdd/2' td=640n rise=1 targ v(out) val='vdd/2' td=640n fall=1
.meas tran w1s trig v(out) val='vdd/2' td=840n rise=1 targ v(out) val='vdd/2' td=840n fall=1
.meas tran w2s trig v(out) val='vdd/2' td=1040n rise=1 targ v(out) val='vdd/2' td=1040n fall=1
.meas tran w20s trig v(out) val='vdd/2' td=1240n rise=1 targ v(out) val='vdd/2' td=1240n fall=1
.meas tran w40s trig v(out) val='vdd/2' td=1440n rise=1 targ v(out) val='vdd/2' td=1440n fall=1
.meas tran w4_0s trig v(out) val='vdd/2' td=1640n rise=1 targ v(out) val='vdd/2' td=1640n fall=1
.meas tran w4_40s trig v(out) val='vdd/2' td=1840n rise=1 targ v(out) val='vdd/2' td=1840n fall=1

* readout current, measured
* With no input pulse, i(vddtr) steps by the 10-unit current when the readout branch is
* enabled into its dump. The capture branch dumps on both sides of the step.
.meas tran idump_cap avg i(vddtr) from=387n to=399n
.meas tran idump_both avg i(vddtr) from=412n to=449n

* trip delay against the sense-line ramp extrapolated to VDD/2
* The ramp stops soon after the trip, so the crossing is taken from the straight part.
.meas tran ramp_a find v(sense) at=460n
.meas tran ramp_b find v(sense) at=475n
.meas tran out_fall when v(out)='vdd/2' td=460n fall=1

* the same against the plate read in period 1
* Near VDD/2 at ss, -40 C and 1.62 V the sense switch lets the sense line lag the plate by about
* 0.2 V, and the line catches up just before the trip, so the figure from the sense line can even
* come out negative there.
.meas tran plate_a find v(xdut.pl) at=460n
.meas tran plate_b find v(xdut.pl) at=475n

* bias at the start of capture and of readout, W4 high
.meas tran vbn_cap find v(vbn) at=1805n
.meas tran vbn_read find v(vbn) at=1850n
.meas tran vbc_cap find v(vbc) at=1805n
.meas tran vbc_read find v(vbc) at=1850n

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
.meas tran d_t_ns param='1e9*(out_fall-475n-15n*(ramp_b-vdd/2)/(ramp_a-ramp_b))'
.meas tran d_tp_ns param='1e9*(out_fall-475n-15n*(plate_b-vdd/2)/(plate_a-plate_b))'
.meas tran sense_lag_mv param='1e3*(ramp_b-plate_b)'

.end
