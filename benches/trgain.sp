trgain: hesfir_tr with a pool of 4 plates on the real bias cells, readout width against input width with four capture units

.param vdd=1.8
.param edge=0.2n
.option klu reltol=1e-4

vdd vdd 0 {vdd}
* The cell has its own supply, so the readout current shows as the step in i(vddtr) at RDEN.
vddtr vddtr 0 {vdd}

* reference current and bias
iref vdd iref 10u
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
* Periods 2 to 6 capture 0, 10, 20, 30 and 40 ns on plates 1, 2, 3, 0 and 1, each read out in the
* next period. Period 1 lets the bias settle.
vin in_drive 0 pwl(
+ 0 0
+ {605n-edge/2} 0 {605n+edge/2} {vdd} {615n-edge/2} {vdd} {615n+edge/2} 0
+ {805n-edge/2} 0 {805n+edge/2} {vdd} {825n-edge/2} {vdd} {825n+edge/2} 0
+ {1005n-edge/2} 0 {1005n+edge/2} {vdd} {1035n-edge/2} {vdd} {1035n+edge/2} 0
+ {1205n-edge/2} 0 {1205n+edge/2} {vdd} {1245n-edge/2} {vdd} {1245n+edge/2} 0)
rin in_drive in 500
vw4 w4_drive 0 {vdd}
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

.save v(out)
.tran 0.05n 1500n 0 0.5n

* OUT width in each readout
.meas tran w0s trig v(out) val='vdd/2' td=640n rise=1 targ v(out) val='vdd/2' td=640n fall=1
.meas tran w10s trig v(out) val='vdd/2' td=840n rise=1 targ v(out) val='vdd/2' td=840n fall=1
.meas tran w20s trig v(out) val='vdd/2' td=1040n rise=1 targ v(out) val='vdd/2' td=1040n fall=1
.meas tran w30s trig v(out) val='vdd/2' td=1240n rise=1 targ v(out) val='vdd/2' td=1240n fall=1
.meas tran w40s trig v(out) val='vdd/2' td=1440n rise=1 targ v(out) val='vdd/2' td=1440n fall=1

* least-squares slope over inputs of 0 to 40 ns in 10 ns steps
* The inputs sit at -20, -10, 0, 10 and 20 ns from their mean, whose squares sum to 1000 ns^2.
.meas tran w0_ns param='1e9*w0s'
.meas tran w10_ns param='1e9*w10s'
.meas tran w20_ns param='1e9*w20s'
.meas tran w30_ns param='1e9*w30s'
.meas tran w40_ns param='1e9*w40s'
.meas tran slope param='(20*w40_ns+10*w30_ns-10*w10_ns-20*w0_ns)/1000'
.meas tran a4 param='abs(slope)'
.meas tran fit_mean_ns param='(w0_ns+w10_ns+w20_ns+w30_ns+w40_ns)/5'
.meas tran fit_max_ps param='1000*max(max(max(abs(w0_ns-fit_mean_ns+20*slope),abs(w10_ns-fit_mean_ns+10*slope)),max(abs(w20_ns-fit_mean_ns),abs(w30_ns-fit_mean_ns-10*slope))),abs(w40_ns-fit_mean_ns-20*slope))'

.end
