hesfir controller alone, 10 periods
vdd vdd 0 {vdd}

* clock, frame and reset through 500 ohm with 0.2 ns edges
vclk clk_s 0 PULSE(0 {vdd} 0 0.2n 0.2n 24.8n 50n)
rclk clk_s clk 500
vframe frame_s 0 PULSE(0 {vdd} 200n 0.2n 0.2n 49.8n 200n)
rframe frame_s frame 500
vrstn rstn_s 0 PWL(0 0 112n 0 112.2n {vdd})
rrstn rstn_s rstn 500
vlow low 0 0

xctrl vdd 0 clk frame rstn low low low low
+ capen csel2_0 csel2_1 csel4_0 csel4_1 csel4_2 csel4_3
+ rden rsel2_0 rsel2_1 rsel4_0 rsel4_1 rsel4_2 rsel4_3 sns2_0 sns2_1 sns4_0 sns4_1 sns4_2 sns4_3
+ pre1 pre2_0 pre2_1 pre4_0 pre4_1 pre4_2 pre4_3
+ rd apre arden ard ts0 ts1 ts2 ts3 inen hesfir_ctrl

* loads: the taps' control gates plus wire
crd rd 0 30f
ccap capen 0 60f
cpre3 pre4_1 0 20f
card ard 0 30f

.option klu
.save v(clk) v(rd) v(capen) v(pre4_1) v(ard)
.tran 1n 2200n 0 5n

* rd rises with the phase 2 edge of period 9 (2050 ns), capen with the falling edge before phase 1
.meas tran rd_delay_ns TRIG v(clk) VAL='vdd/2' RISE=1 TD=2040n TARG v(rd) VAL='vdd/2' RISE=1 TD=2040n
.meas tran cap_delay_ns TRIG v(clk) VAL='vdd/2' FALL=1 TD=1960n TARG v(capen) VAL='vdd/2' RISE=1 TD=1960n
.end
