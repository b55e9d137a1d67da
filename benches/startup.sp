hesfir trip-point loop, start-up from a supply ramp

.param iref=10u

vdd vdd 0 pwl(0 0 1u {vdd})
iref 0 iref pwl(0 0 1u {iref})
rref iref 0 10Meg

xbias vdd 0 iref vbn vbc hesfir_bias
xcmpbias vdd 0 vbn vbc vctl vctl hesfir_cmpbias

* every tap and the adder on the bias lines, idle and precharged on their sense lines
xtr0 vdd 0 vbn vbc vctl off off off off 0 off off on off out0 dc0 dr0 s0 cp0 rp0 hesfir_tr
xtr1 vdd 0 vbn vbc vctl off off off off vdd off off on off out1 dc1 dr1 s1 cp1 rp1 hesfir_tr
xtr2 vdd 0 vbn vbc vctl off off off off vdd off off on off out2 dc2 dr2 s2 cp2 rp2 hesfir_tr
xtr3 vdd 0 vbn vbc vctl off off off off 0 off off on off out3 dc3 dr3 s3 cp3 rp3 hesfir_tr
xadd vdd 0 vbn vbc vctl off off off off off off off off outa hesfir_add

* controls held low, sense switches on, tap lines and the output load
vlow low 0 0
rlow low off 500
vhigh high 0 {vdd}
rhigh high on 500
cout0 out0 0 40f
cout1 out1 0 40f
cout2 out2 0 40f
cout3 out3 0 40f
couta outa 0 100f

* wire
cwvbn vbn 0 150f
cwvbc vbc 0 150f
cwvctl vctl 0 100f

.option klu
.control
save vdd vbn vctl xcmpbias.o1
tran 10n 41u 0 20n

* last time the replica output is more than 10 mV off VDD/2
let miss = abs(v(xcmpbias.o1) - v(vdd)/2) gt 0.01
let last_miss = vecmax(time*miss)
let settle_us = (last_miss - 1u)*1e6
if settle_us lt 0
  let settle_us = 0
end

* still off at the end of the window: never settled
let final = length(time) - 1
if miss[final] gt 0
  let settle_us = 1000
end
echo settle_us = $&settle_us

meas tran vbn_v find v(vbn) at=41u
meas tran vctl_v find v(vctl) at=41u
.endc
.end
