trcap: hesfir_tr alone on the real bias cells, capture charge, gain and trip delay

.param vdd=1.8
.param edge=0.2n
.option klu

vdd vdd 0 {vdd}
* The cell has its own supply, so the readout current shows as the step in i(vddtr) at RDEN.
vddtr vddtr 0 {vdd}

* reference current and bias
iref vdd iref 10u
rref vdd iref 10Meg
xbias vdd 0 iref vbn vbc hesfir_bias
xcmpbias vdd 0 vbn vbc vctl vctl hesfir_cmpbias

* tap 0 timing, 200 ns period from 200 ns
* CAP from 25 ns before phase 1 to 25 ns into phase 2, RDEN from 25 ns into phase 1 to 25 ns
* into phase 3, RD through phase 2, PRE_N low through phase 3 and at reset.
vcap cap_drive 0 pulse(0 {vdd} {175n-edge/2} {edge} {edge} {100n-edge} 200n)
rcap cap_drive cap 500
vrden rden_drive 0 pulse(0 {vdd} {225n-edge/2} {edge} {edge} {100n-edge} 200n)
rrden rden_drive rden 500
vrd rd_drive 0 pulse(0 {vdd} {250n-edge/2} {edge} {edge} {50n-edge} 200n)
rrd rd_drive rd 500
vpre pre_drive 0 pulse(0 {vdd} {150n-edge/2} {edge} {edge} {150n-edge} 200n)
rpre pre_drive pre_n 500

* input pulses 5 ns into phase 1, widths at half swing
* Period 0 settles the bias. Periods 1 to 6 take 0, 0.5, 1, 2, 20 and 40 ns with W4 low,
* periods 7 and 8 take 0 and 40 ns with W4 high.
vin in_drive 0 pwl(
+ 0 0
+ {605n-edge/2} 0 {605n+edge/2} {vdd} {605.5n-edge/2} {vdd} {605.5n+edge/2} 0
+ {805n-edge/2} 0 {805n+edge/2} {vdd} {806n-edge/2} {vdd} {806n+edge/2} 0
+ {1005n-edge/2} 0 {1005n+edge/2} {vdd} {1007n-edge/2} {vdd} {1007n+edge/2} 0
+ {1205n-edge/2} 0 {1205n+edge/2} {vdd} {1225n-edge/2} {vdd} {1225n+edge/2} 0
+ {1405n-edge/2} 0 {1405n+edge/2} {vdd} {1445n-edge/2} {vdd} {1445n+edge/2} 0
+ {1805n-edge/2} 0 {1805n+edge/2} {vdd} {1845n-edge/2} {vdd} {1845n+edge/2} 0)
rin in_drive in 500
vw4 w4_drive 0 pwl(0 0 {1525n-edge/2} 0 {1525n+edge/2} {vdd})
rw4 w4_drive w4 500

* cell, loaded by one tap OR input and its wire
xdut vddtr 0 vbn vbc vctl in cap rden rd pre_n w4 out hesfir_tr
xor out 0 0 0 0 0 vdd vdd orx sky130_fd_sc_hd__or4_1
cwire out 0 20f

.save v(out) v(xdut.pl) v(vbn) v(vbc) i(vddtr)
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
.meas tran idump_cap avg i(vddtr) from=412n to=424n
.meas tran idump_both avg i(vddtr) from=438n to=449n

* trip delay against the plate ramp extrapolated to VDD/2
* The plate stops soon after the trip, so the crossing is taken from the straight ramp.
.meas tran ramp_a find v(xdut.pl) at=460n
.meas tran ramp_b find v(xdut.pl) at=475n
.meas tran out_fall when v(out)='vdd/2' td=460n fall=1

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

.end
