hesfir trip-point loop, start-up from a supply ramp

vdd vdd 0 pwl(0 0 1u {vdd})
iref 0 iref pwl(0 0 1u 10u)
rref iref 0 10Meg

xbias vdd 0 iref vbn vbc hesfir_bias
xcmpbias vdd 0 vbn vbc vctl vctl hesfir_cmpbias

* every register and the adder on the bias lines, idle and precharged
xtr0 vdd 0 vbn vbc vctl off off off off off 0 out0 hesfir_tr
xtr1 vdd 0 vbn vbc vctl off off off off off vdd out1 hesfir_tr
xtr2 vdd 0 vbn vbc vctl off off off off off vdd out2 hesfir_tr
xtr3 vdd 0 vbn vbc vctl off off off off off vdd out3 hesfir_tr
xtr4 vdd 0 vbn vbc vctl off off off off off vdd out4 hesfir_tr
xtr5 vdd 0 vbn vbc vctl off off off off off vdd out5 hesfir_tr
xtr6 vdd 0 vbn vbc vctl off off off off off vdd out6 hesfir_tr
xtr7 vdd 0 vbn vbc vctl off off off off off 0 out7 hesfir_tr
xtr8 vdd 0 vbn vbc vctl off off off off off 0 out8 hesfir_tr
xtr9 vdd 0 vbn vbc vctl off off off off off 0 out9 hesfir_tr
xtr10 vdd 0 vbn vbc vctl off off off off off 0 out10 hesfir_tr
xadd vdd 0 vbn vbc vctl off off off off off off off off outa hesfir_add

* controls held low, tap OR inputs and the output load
vlow low 0 0
rlow low off 500
cout0 out0 0 20f
cout1 out1 0 20f
cout2 out2 0 20f
cout3 out3 0 20f
cout4 out4 0 20f
cout5 out5 0 20f
cout6 out6 0 20f
cout7 out7 0 20f
cout8 out8 0 20f
cout9 out9 0 20f
cout10 out10 0 20f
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
