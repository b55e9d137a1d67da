noise: pulse-width noise of a tap register and the adder at 40 ns input, from .noise

.param vdd=1.8
.param iref=10u

vdd vdd 0 {vdd}

* reference current and bias
iref vdd iref {iref}
rref vdd iref 10Meg
xbias vdd 0 iref vbn vbc hesfir_bias
xcmpbias vdd 0 vbn vbc vctl vctl hesfir_cmpbias

* VCTL shunt
* Raised to 1 F for the second pair of comparator runs, it shorts the replica loop's noise
* on VCTL and leaves the operating point alone, so those runs give each comparator's own noise.
cquiet vctl 0 1e-18

* static control levels
vhigh high_drive 0 {vdd}
rhigh high_drive high 500
vlow low_drive 0 0
rlow low_drive low 500

* tap cells
* xtrr reads out, xtrc captures with three units, xtrw with four, each on its first plate. Ports
* after VCTL are IN CAPEN RDEN RD W4 CSEL RSEL SNS PRE_N OUT, then the pool buses.
xtrr vdd 0 vbn vbc vctl low low high high low high high high high trr_out trr_dc trr_dr trr_s trr_cp trr_rp hesfir_tr
xtrc vdd 0 vbn vbc vctl high high low low low high high high high trc_out trc_dc trc_dr trc_s trc_cp trc_rp hesfir_tr
xtrw vdd 0 vbn vbc vctl high high low low high high high high high trw_out trw_dc trw_dr trw_s trw_cp trw_rp hesfir_tr
ctrr trr_out 0 40f
ctrc trc_out 0 40f
ctrw trw_out 0 40f

* adders
* xadr reads out, xadi steers input branch 0 onto the plate. Ports after VCTL are
* T0 T1 T2 T3 INEN RDEN RD PRE_N OUT.
xadr vdd 0 vbn vbc vctl low low low low low high high high adr_out hesfir_add
xadi vdd 0 vbn vbc vctl high low low low high low low high adi_out hesfir_add
cadr adr_out 0 100f
cadi adi_out 0 100f

* plates held, branch noise read as current
* A held plate takes the whole noise current of its branch, which is the current that charges
* the plate during a ramp, because the branch's output resistance is far above the plate's
* reactance over the band that matters. Each CCVS turns that current into volts at 1 V/A, so
* its output noise density in V/sqrt(Hz) is S_I^0.5 in A/sqrt(Hz).
* The readout plates sit 50 mV above VDD/2 to keep the comparator untripped and the branch
* steered onto the plate.
vtrr xtrr.pl 0 dc {vdd/2+0.05} ac 1
vtrc xtrc.pl 0 dc {vdd/2} ac 1
vtrw xtrw.pl 0 dc {vdd/2} ac 1
vadr xadr.plate 0 dc {vdd/2+0.05} ac 1
vadi xadi.plate 0 dc {vdd/2} ac 1
htrr trr_i 0 vtrr 1
htrc trc_i 0 vtrc 1
htrw trw_i 0 vtrw 1
hadr adr_i 0 vadr 1
hadi adi_i 0 vadi 1

* trip latches pinned untripped
* The latch is bistable with the plate held, and the operating point often needs gmin stepping,
* which drops nodesets. 100 ohm to VSS leaves only the untripped state, in which the latch
* output sits at VSS already and the resistor carries no current.
rtrr_trip xtrr.trip 0 100
radr_trip xadr.q 0 100

.control
set num_threads=1

* charge noise of a branch on for time t
* A current of one-sided density S_I(f) integrated for t leaves a charge of variance
* integral S_I(f) (sin(pi f t)/(pi f))^2 df, and S_I t/2 for white noise (Parseval over
* both sides of a window of length t). Above 4.25/t the sine squared takes its mean of 1/2,
* because the log grid cannot follow its ripple.
define weight(f, t) (f lt 4.25/t)*(sin(pi*f*t)/(pi*f))^2 + (f ge 4.25/t)*0.5/(pi*f)^2
* integral on the 20-a-decade grid, trapezoids in log f
define logint(y, f) 2.302585093/20*(mean(y*f)*length(f) - (y[0]*f[0] + y[length(f)-1]*f[length(f)-1])/2)

* compared plates held at their own trip
* Mismatch moves a comparator's trip by several mV, and held at VDD/2 its first stage can sit on
* a flat part of its transfer, which overstates the input-referred noise many times. So each
* compared plate is held where its first stage sits at VDD/2, as the replica holds its own, found
* by halving a 200 mV interval twelve times.
op
setplot const
let halfv = op1.v(vdd)/2
let lo_tr = halfv - 0.1
let hi_tr = halfv + 0.1
let lo_add = halfv - 0.1
let hi_add = halfv + 0.1
repeat 12
  let mid_tr = (lo_tr + hi_tr)/2
  let mid_add = (lo_add + hi_add)/2
  alter vtrc dc = $&mid_tr
  alter vadi dc = $&mid_add
  op
  let o1tr = v(xtrc.o1)
  let o1add = v(xadi.o1)
  set trial = $curplot
  setplot const
  let up_tr = {$trial}.o1tr gt halfv
  let up_add = {$trial}.o1add gt halfv
  let lo_tr = lo_tr + up_tr*(mid_tr - lo_tr)
  let hi_tr = hi_tr + (1 - up_tr)*(mid_tr - hi_tr)
  let lo_add = lo_add + up_add*(mid_add - lo_add)
  let hi_add = hi_add + (1 - up_add)*(mid_add - hi_add)
  destroy $trial
end
let trip_tr = (lo_tr + hi_tr)/2
let trip_add = (lo_add + hi_add)/2
alter vtrc dc = $&trip_tr
alter vadi dc = $&trip_add
let trip_tr_mv = (trip_tr - halfv)*1e3
let trip_add_mv = (trip_add - halfv)*1e3
print trip_tr_mv trip_add_mv

* branch currents and plate capacitances
op
set currents = $curplot
let o1tr_mv = (v(xtrc.o1) - v(vdd)/2)*1e3
let o1add_mv = (v(xadi.o1) - v(vdd)/2)*1e3
let itr_read = abs(i(vtrr))
let itr_cap3 = abs(i(vtrc))
let itr_cap4 = abs(i(vtrw))
let iadd_read = abs(i(vadr))
let iadd_in = abs(i(vadi))
let half = v(vdd)/2
ac lin 1 1meg 1meg
set capacitances = $curplot
let ctr = abs(imag(i(vtrr)))/(2*pi*1meg)
let cadd = abs(imag(i(vadr)))/(2*pi*1meg)
setplot const
let itr_read = {$currents}.itr_read
let itr_cap3 = {$currents}.itr_cap3
let itr_cap4 = {$currents}.itr_cap4
let iadd_read = {$currents}.iadd_read
let iadd_in = {$currents}.iadd_in
let half = {$currents}.half
let ctr = {$capacitances}.ctr
let cadd = {$capacitances}.cadd
let o1tr_mv = {$currents}.o1tr_mv
let o1add_mv = {$currents}.o1add_mv
print o1tr_mv o1add_mv

* ramp times at 40 ns input
* A tap's readout ramp runs from its capture level to VDD/2, and the adder's input branches
* run for the tap pulses (the ramp times, without the trip delay).
let ttr3 = (ctr*half - itr_cap3*40n)/itr_read
let ttr4 = (ctr*half - itr_cap4*40n)/itr_read
let tadd = (cadd*half - iadd_in*(2*ttr3 + 2*ttr4))/iadd_read
print itr_read itr_cap3 itr_cap4 iadd_read iadd_in ctr cadd
print ttr3 ttr4 tadd

* tap register branches
noise v(trr_i) vtrr dec 20 1 100g
setplot previous
let q2tr_read3 = logint(onoise_spectrum^2*weight(frequency, ttr3), frequency)
let q2tr_read4 = logint(onoise_spectrum^2*weight(frequency, ttr4), frequency)
print q2tr_read3 q2tr_read4
noise v(trc_i) vtrc dec 20 1 100g
setplot previous
let q2tr_cap3 = logint(onoise_spectrum^2*weight(frequency, 40n), frequency)
print q2tr_cap3
noise v(trw_i) vtrw dec 20 1 100g
setplot previous
let q2tr_cap4 = logint(onoise_spectrum^2*weight(frequency, 40n), frequency)
print q2tr_cap4

* adder branches
noise v(adr_i) vadr dec 20 1 100g
setplot previous
let q2add_read = logint(onoise_spectrum^2*weight(frequency, tadd), frequency)
print q2add_read
noise v(adi_i) vadi dec 20 1 100g
setplot previous
let q2add_in3 = logint(onoise_spectrum^2*weight(frequency, ttr3), frequency)
let q2add_in4 = logint(onoise_spectrum^2*weight(frequency, ttr4), frequency)
print q2add_in3 q2add_in4

* comparators, input-referred over the first stage's band
* Output noise is integrated from 1 Hz and divided by the gain squared at 1 Hz. There is no
* auto-zero, so flicker noise down to 1 Hz moves the trip in full. The first pair of runs
* includes the replica loop's noise on VCTL, the second has it shorted.
noise v(xtrc.o1) vtrc dec 20 1 100g
setplot previous
set tr_all = $curplot
noise v(xadi.o1) vadi dec 20 1 100g
setplot previous
set add_all = $curplot
alter cquiet = 1
noise v(xtrc.o1) vtrc dec 20 1 100g
setplot previous
let gain2 = (inoise_spectrum[0]/onoise_spectrum[0])^2
let v2tr_cmp = logint(onoise_spectrum^2, frequency)*gain2
let vctl2 = ({$tr_all}.onoise_spectrum^2 - onoise_spectrum^2)*gain2
let v2tr_vctl = logint(vctl2, frequency)
set tr_vctl = $curplot
print v2tr_cmp v2tr_vctl
noise v(xadi.o1) vadi dec 20 1 100g
setplot previous
let gain2 = (inoise_spectrum[0]/onoise_spectrum[0])^2
let v2add_cmp = logint(onoise_spectrum^2, frequency)*gain2
let vctl2 = ({$add_all}.onoise_spectrum^2 - onoise_spectrum^2)*gain2
let v2add_vctl = logint(vctl2, frequency)

* VCTL share at the adder's trip
* The tap comparators trip a ramp time after RD rises in phase 2, the adder's a ramp time
* after phase 3 starts. The covariance over that lag tells how much of the common trip shift
* cancels between the taps and the adder. Both shifts come from the one VCTL, so their cross
* spectrum is the geometric mean of their own, which mismatch makes unequal.
let lag = 50n + tadd - (ttr3 + ttr4)/2
let cross = sqrt(abs({$tr_vctl}.vctl2*vctl2))
let v2vctl_lag = logint(cross*cos(2*pi*frequency*lag)*(frequency lt 4.25/lag), frequency)
print v2add_cmp v2add_vctl v2vctl_lag
alter cquiet = 1e-18

* divider noise at the replica input, about 60 nV/sqrt(Hz) from 226 kohm
noise v(xcmpbias.mid) vtrc dec 10 1k 10k
setplot previous
let mid_nv = onoise_spectrum[0]*1e9
print mid_nv
.endc
