hesfir trip-point loop, phase margin
* The loop is opened between VCTL and the replica's own starving gate VCTLR by a
* series source. VCTLR is a single gate, so the injection sees a far higher impedance
* forward than back into VCTL.

vdd vdd 0 {vdd}
iref 0 iref 10u
rref iref 0 10Meg

xbias vdd 0 iref vbn vbc hesfir_bias
xcmpbias vdd 0 vbn vbc vctl vctlr hesfir_cmpbias
vprobe vctlr vctl dc 0 ac 1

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

.control
save vctl vctlr
ac dec 50 100 1e9
let loop = -v(vctl)/v(vctlr)
let loopmag = abs(loop)
let loopph = 180/pi*cph(loop)
meas ac ugf_hz when loopmag=1 fall=1
meas ac phase_ugf find loopph when loopmag=1 fall=1
let pm_deg = phase_ugf + 180

* a loop gain that starts negative is positive feedback
if real(loop[0]) lt 0
  let pm_deg = -180
end
echo pm_deg = $&pm_deg
.endc
.end
