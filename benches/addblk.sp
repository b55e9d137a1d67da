addblk: hesfir_add alone on the real bias cells, OUT width against the tap widths

.param vdd=1.8
.param iref=10u
.param edge=0.2n
.param tapw=31n
.option klu

vdd vdd 0 {vdd}

* reference current and bias
iref 0 iref {iref}
rref iref 0 10Meg
xbias vdd 0 iref vbn vbc hesfir_bias
xcmpbias vdd 0 vbn vbc vctl vctl hesfir_cmpbias

* adder controls, 200 ns period
vpre pre_drive 0 pulse(0 {vdd} 50n {edge} {edge} {150n-edge} 200n)
rpre pre_drive pre_n 500
vinen inen_drive 0 pulse(0 {vdd} 0n {edge} {edge} {100n-edge} 200n)
rinen inen_drive inen 500
vrden rden_drive 0 pulse(0 {vdd} 50n {edge} {edge} {125n-edge} 200n)
rrden rden_drive rden 500
vrd rd_drive 0 pulse(0 {vdd} 100n {edge} {edge} {100n-edge} 200n)
rrd rd_drive rd 500

* tap pulses from 51 ns, tapw wide at zero input
* Periods 0 and 1 have all four at tapw, periods 2 to 5 shorten tap 0 to 3 in turn
* by 12 ns, and period 6 shortens all four. make crossings sets tapw to the tap register's
* zero-input width at each crossing, so the plate margin and y0 are those of the filter there.
vt0 t0_drive 0 pwl(
+ 0 0 51n 0 {51n+edge} {vdd} {51n+tapw} {vdd} {51n+tapw+edge} 0
+ 251n 0 {251n+edge} {vdd} {251n+tapw} {vdd} {251n+tapw+edge} 0
+ 451n 0 {451n+edge} {vdd} {451n+tapw-12n} {vdd} {451n+tapw-12n+edge} 0
+ 651n 0 {651n+edge} {vdd} {651n+tapw} {vdd} {651n+tapw+edge} 0
+ 851n 0 {851n+edge} {vdd} {851n+tapw} {vdd} {851n+tapw+edge} 0
+ 1051n 0 {1051n+edge} {vdd} {1051n+tapw} {vdd} {1051n+tapw+edge} 0
+ 1251n 0 {1251n+edge} {vdd} {1251n+tapw-12n} {vdd} {1251n+tapw-12n+edge} 0)
rt0 t0_drive t0 500
vt1 t1_drive 0 pwl(
+ 0 0 51n 0 {51n+edge} {vdd} {51n+tapw} {vdd} {51n+tapw+edge} 0
+ 251n 0 {251n+edge} {vdd} {251n+tapw} {vdd} {251n+tapw+edge} 0
+ 451n 0 {451n+edge} {vdd} {451n+tapw} {vdd} {451n+tapw+edge} 0
+ 651n 0 {651n+edge} {vdd} {651n+tapw-12n} {vdd} {651n+tapw-12n+edge} 0
+ 851n 0 {851n+edge} {vdd} {851n+tapw} {vdd} {851n+tapw+edge} 0
+ 1051n 0 {1051n+edge} {vdd} {1051n+tapw} {vdd} {1051n+tapw+edge} 0
+ 1251n 0 {1251n+edge} {vdd} {1251n+tapw-12n} {vdd} {1251n+tapw-12n+edge} 0)
rt1 t1_drive t1 500
vt2 t2_drive 0 pwl(
+ 0 0 51n 0 {51n+edge} {vdd} {51n+tapw} {vdd} {51n+tapw+edge} 0
+ 251n 0 {251n+edge} {vdd} {251n+tapw} {vdd} {251n+tapw+edge} 0
+ 451n 0 {451n+edge} {vdd} {451n+tapw} {vdd} {451n+tapw+edge} 0
+ 651n 0 {651n+edge} {vdd} {651n+tapw} {vdd} {651n+tapw+edge} 0
+ 851n 0 {851n+edge} {vdd} {851n+tapw-12n} {vdd} {851n+tapw-12n+edge} 0
+ 1051n 0 {1051n+edge} {vdd} {1051n+tapw} {vdd} {1051n+tapw+edge} 0
+ 1251n 0 {1251n+edge} {vdd} {1251n+tapw-12n} {vdd} {1251n+tapw-12n+edge} 0)
rt2 t2_drive t2 500
vt3 t3_drive 0 pwl(
+ 0 0 51n 0 {51n+edge} {vdd} {51n+tapw} {vdd} {51n+tapw+edge} 0
+ 251n 0 {251n+edge} {vdd} {251n+tapw} {vdd} {251n+tapw+edge} 0
+ 451n 0 {451n+edge} {vdd} {451n+tapw} {vdd} {451n+tapw+edge} 0
+ 651n 0 {651n+edge} {vdd} {651n+tapw} {vdd} {651n+tapw+edge} 0
+ 851n 0 {851n+edge} {vdd} {851n+tapw} {vdd} {851n+tapw+edge} 0
+ 1051n 0 {1051n+edge} {vdd} {1051n+tapw-12n} {vdd} {1051n+tapw-12n+edge} 0
+ 1251n 0 {1251n+edge} {vdd} {1251n+tapw-12n} {vdd} {1251n+tapw-12n+edge} 0)
rt3 t3_drive t3 500

xdut vdd 0 vbn vbc vctl t0 t1 t2 t3 inen rden rd pre_n out hesfir_add
cout out 0 100f

.save v(out) v(xdut.plate)
.tran 0.1n 1400n 0 0.1n

* OUT width in each period
.meas tran y1 trig v(out) val='vdd/2' td=200n rise=1 targ v(out) val='vdd/2' td=200n fall=1
.meas tran y2 trig v(out) val='vdd/2' td=400n rise=1 targ v(out) val='vdd/2' td=400n fall=1
.meas tran y3 trig v(out) val='vdd/2' td=600n rise=1 targ v(out) val='vdd/2' td=600n fall=1
.meas tran y4 trig v(out) val='vdd/2' td=800n rise=1 targ v(out) val='vdd/2' td=800n fall=1
.meas tran y5 trig v(out) val='vdd/2' td=1000n rise=1 targ v(out) val='vdd/2' td=1000n fall=1
.meas tran y6 trig v(out) val='vdd/2' td=1200n rise=1 targ v(out) val='vdd/2' td=1200n fall=1
.meas tran y0_ns param='1e9*y1'
.meas tran tap_ns param='1e9*tapw'
.meas tran g0 param='(y2-y1)/12n'
.meas tran g1 param='(y3-y1)/12n'
.meas tran g2 param='(y4-y1)/12n'
.meas tran g3 param='(y5-y1)/12n'
.meas tran gsum param='(y6-y1)/12n'

* trip delay against the plate ramp extrapolated to VDD/2
* The plate stops at the trip, so it may never cross VDD/2 itself.
.meas tran ramp_a find v(xdut.plate) at=302n
.meas tran ramp_b find v(xdut.plate) at=308n
.meas tran out_fall when v(out)='vdd/2' td=300n fall=1
.meas tran d_a_ns param='1e9*(out_fall-302n-6n*(ramp_a-vdd/2)/(ramp_a-ramp_b))'

* plate margin before the readout at the largest input
.meas tran plate_min min v(xdut.plate) from=250n to=300n
.meas tran vmin_mv param='1000*(plate_min-vdd/2)'

.end
