# Datasheet test: a few of the filter's rows, at three corners
kind = "models"
kit = "sky130"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[[corner]]
name = "ss"
process = "ss"
vdd = 1.62
temp = -40

[[corner]]
name = "ff"
process = "ff"
vdd = 1.98
temp = 85

[[spec]]
name = "tap0_gain"
figure = "gain.b0"
min = 0.2016
max = 0.2184
about = "tap 0 gain"

[[spec]]
name = "tap1_gain"
figure = "gain.b1"
min = 0.2688
max = 0.2912
about = "tap 1 gain"

[[spec]]
name = "tap2_gain"
figure = "gain.b2"
min = 0.2688
max = 0.2912
about = "tap 2 gain"

[[spec]]
name = "tap3_gain"
figure = "gain.b3"
min = 0.2016
max = 0.2184
about = "tap 3 gain"

[[spec]]
name = "tap0_mismatch"
figure = "mm.b0_err_pct"
max = 6
unit = "%"
samples = 20
statistic = "3sigma"
about = "3-sigma error of tap 0 gain"

[[spec]]
name = "noise"
figure = "noise.out_ps"
max = 80
unit = "ps"
about = "output noise"

[[spec]]
name = "noise_stretch"
figure = "noise.out_ps"
max = 40
unit = "ps"
stretch = true
about = "output noise"

[[spec]]
name = "model_notch"
figure = "model.notch_db"
min = 30
unit = "dB"
about = "model notch"

[[spec]]
name = "sndr"
figure = "model.sndr_db"
min = 40
unit = "dB"
stretch = true
about = "model SNDR"
