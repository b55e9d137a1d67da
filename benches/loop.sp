hesfir trip-point loop, phase margin
* The loop is opened between VCTL and the replica's own starving gate VCTLR by a
* series source. VCTLR is a single gate, so the injection sees a far higher impedance
* forward than back into VCTL.

.param iref=10u

vdd vdd 0 {vdd}
iref 0 iref {iref}
rref iref 0 10Meg

xbias vdd 0 iref vbn vbc hesfir_bias
xcmpbias vdd 0 vbn vbc vctl vctlr hesfir_cmpbias
vprobe vctlr vctl dc 0 ac 1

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
