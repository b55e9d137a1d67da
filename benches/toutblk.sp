toutblk: hesfir_tout alone, each tap selected in turn, TOUT into 2 pF

.param vdd=1.8
.param edge=0.2n
.option klu

vdd vdd 0 {vdd}

* tap lines, 10 ns then 40 ns in every 100 ns
* Tap k runs 3k ns late, so a leak from an unselected tap shows.
vt0 t0_drive 0 pwl(0 0 10n 0 {10n+edge} {vdd} 20n {vdd} {20n+edge} 0 35n 0 {35n+edge} {vdd} 75n {vdd} {75n+edge} 0 100n 0) r=0
rt0 t0_drive t0 500
vt1 t1_drive 0 pwl(0 0 13n 0 {13n+edge} {vdd} 23n {vdd} {23n+edge} 0 38n 0 {38n+edge} {vdd} 78n {vdd} {78n+edge} 0 100n 0) r=0
rt1 t1_drive t1 500
vt2 t2_drive 0 pwl(0 0 16n 0 {16n+edge} {vdd} 26n {vdd} {26n+edge} 0 41n 0 {41n+edge} {vdd} 81n {vdd} {81n+edge} 0 100n 0) r=0
rt2 t2_drive t2 500
vt3 t3_drive 0 pwl(0 0 19n 0 {19n+edge} {vdd} 29n {vdd} {29n+edge} 0 44n 0 {44n+edge} {vdd} 84n {vdd} {84n+edge} 0 100n 0) r=0
rt3 t3_drive t3 500

* one select at a time, then none from 400 ns
vs0 s0_drive 0 pulse(0 {vdd} 2n {edge} {edge} 95.8n 1u)
rs0 s0_drive s0 500
vs1 s1_drive 0 pulse(0 {vdd} 102n {edge} {edge} 95.8n 1u)
rs1 s1_drive s1 500
vs2 s2_drive 0 pulse(0 {vdd} 202n {edge} {edge} 95.8n 1u)
rs2 s2_drive s2 500
vs3 s3_drive 0 pulse(0 {vdd} 302n {edge} {edge} 95.8n 1u)
rs3 s3_drive s3 500

xdut vdd 0 t0 t1 t2 t3 s0 s1 s2 s3 tout hesfir_tout
cload tout 0 2p

.tran 20p 500n

* tap 0
.meas tran rise0_10 trig v(t0) val='vdd/2' td=0n rise=1 targ v(tout) val='vdd/2' td=0n rise=1
.meas tran fall0_10 trig v(t0) val='vdd/2' td=0n fall=1 targ v(tout) val='vdd/2' td=0n fall=1
.meas tran win0_10 trig v(t0) val='vdd/2' td=0n rise=1 targ v(t0) val='vdd/2' td=0n fall=1
.meas tran wout0_10 trig v(tout) val='vdd/2' td=0n rise=1 targ v(tout) val='vdd/2' td=0n fall=1
.meas tran rise0_40 trig v(t0) val='vdd/2' td=0n rise=2 targ v(tout) val='vdd/2' td=0n rise=2
.meas tran fall0_40 trig v(t0) val='vdd/2' td=0n fall=2 targ v(tout) val='vdd/2' td=0n fall=2
.meas tran win0_40 trig v(t0) val='vdd/2' td=0n rise=2 targ v(t0) val='vdd/2' td=0n fall=2
.meas tran wout0_40 trig v(tout) val='vdd/2' td=0n rise=2 targ v(tout) val='vdd/2' td=0n fall=2
* tap 1
.meas tran rise1_10 trig v(t1) val='vdd/2' td=100n rise=1 targ v(tout) val='vdd/2' td=100n rise=1
.meas tran fall1_10 trig v(t1) val='vdd/2' td=100n fall=1 targ v(tout) val='vdd/2' td=100n fall=1
.meas tran win1_10 trig v(t1) val='vdd/2' td=100n rise=1 targ v(t1) val='vdd/2' td=100n fall=1
.meas tran wout1_10 trig v(tout) val='vdd/2' td=100n rise=1 targ v(tout) val='vdd/2' td=100n fall=1
.meas tran rise1_40 trig v(t1) val='vdd/2' td=100n rise=2 targ v(tout) val='vdd/2' td=100n rise=2
.meas tran fall1_40 trig v(t1) val='vdd/2' td=100n fall=2 targ v(tout) val='vdd/2' td=100n fall=2
.meas tran win1_40 trig v(t1) val='vdd/2' td=100n rise=2 targ v(t1) val='vdd/2' td=100n fall=2
.meas tran wout1_40 trig v(tout) val='vdd/2' td=100n rise=2 targ v(tout) val='vdd/2' td=100n fall=2
* tap 2
.meas tran rise2_10 trig v(t2) val='vdd/2' td=200n rise=1 targ v(tout) val='vdd/2' td=200n rise=1
.meas tran fall2_10 trig v(t2) val='vdd/2' td=200n fall=1 targ v(tout) val='vdd/2' td=200n fall=1
.meas tran win2_10 trig v(t2) val='vdd/2' td=200n rise=1 targ v(t2) val='vdd/2' td=200n fall=1
.meas tran wout2_10 trig v(tout) val='vdd/2' td=200n rise=1 targ v(tout) val='vdd/2' td=200n fall=1
.meas tran rise2_40 trig v(t2) val='vdd/2' td=200n rise=2 targ v(tout) val='vdd/2' td=200n rise=2
.meas tran fall2_40 trig v(t2) val='vdd/2' td=200n fall=2 targ v(tout) val='vdd/2' td=200n fall=2
.meas tran win2_40 trig v(t2) val='vdd/2' td=200n rise=2 targ v(t2) val='vdd/2' td=200n fall=2
.meas tran wout2_40 trig v(tout) val='vdd/2' td=200n rise=2 targ v(tout) val='vdd/2' td=200n fall=2
* tap 3
.meas tran rise3_10 trig v(t3) val='vdd/2' td=300n rise=1 targ v(tout) val='vdd/2' td=300n rise=1
.meas tran fall3_10 trig v(t3) val='vdd/2' td=300n fall=1 targ v(tout) val='vdd/2' td=300n fall=1
.meas tran win3_10 trig v(t3) val='vdd/2' td=300n rise=1 targ v(t3) val='vdd/2' td=300n fall=1
.meas tran wout3_10 trig v(tout) val='vdd/2' td=300n rise=1 targ v(tout) val='vdd/2' td=300n fall=1
.meas tran rise3_40 trig v(t3) val='vdd/2' td=300n rise=2 targ v(tout) val='vdd/2' td=300n rise=2
.meas tran fall3_40 trig v(t3) val='vdd/2' td=300n fall=2 targ v(tout) val='vdd/2' td=300n fall=2
.meas tran win3_40 trig v(t3) val='vdd/2' td=300n rise=2 targ v(t3) val='vdd/2' td=300n fall=2
.meas tran wout3_40 trig v(tout) val='vdd/2' td=300n rise=2 targ v(tout) val='vdd/2' td=300n fall=2

.meas tran err_ns param='1e9*max(max(max(abs(wout0_10-win0_10),abs(wout0_40-win0_40)),max(abs(wout1_10-win1_10),abs(wout1_40-win1_40))),max(max(abs(wout2_10-win2_10),abs(wout2_40-win2_40)),max(abs(wout3_10-win3_10),abs(wout3_40-win3_40))))'
.meas tran skew_ns param='1e9*max(max(max(abs(rise0_10-fall0_10),abs(rise0_40-fall0_40)),max(abs(rise1_10-fall1_10),abs(rise1_40-fall1_40))),max(max(abs(rise2_10-fall2_10),abs(rise2_40-fall2_40)),max(abs(rise3_10-fall3_10),abs(rise3_40-fall3_40))))'
.meas tran idd_idle avg i(vdd) from=490n to=500n
.meas tran idle_ua param='-1e6*idd_idle'

.end
