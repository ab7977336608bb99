.include $ROOT/benches/lamwell_cal_cosim.inc
.include $ROOT/spice/lamwell.sp

xcal clk start rep_q code0 code1 code2 code3 cal_active ready cal_fail vdd 0 lamwell_cal_cosim
xmacro clk a0 a1 a2 a3 we d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 start code0 code1 code2 code3 cal_active rep_q dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 dout10 dout11 dout12 dout13 dout14 dout15 vdd 0 vpb vnb lamwell

* output loads
cdout0 dout0 0 20f
cdout1 dout1 0 20f
cdout2 dout2 0 20f
cdout3 dout3 0 20f
cdout4 dout4 0 20f
cdout5 dout5 0 20f
cdout6 dout6 0 20f
cdout7 dout7 0 20f
cdout8 dout8 0 20f
cdout9 dout9 0 20f
cdout10 dout10 0 20f
cdout11 dout11 0 20f
cdout12 dout12 0 20f
cdout13 dout13 0 20f
cdout14 dout14 0 20f
cdout15 dout15 0 20f
cready ready 0 20f
cfail cal_fail 0 20f
