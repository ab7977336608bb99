leakage: dormant macro with data written and the clock stopped low
.option gmin=1e-15
.param clock_edges=17
.include $ROOT/benches/lamwell_inputs.inc
.include $ROOT/build/cal/lamwell_cal_cells.sp
.include $ROOT/spice/lamwell.sp
asource [v_start v_we v_a0 v_a1 v_a2 v_a3 v_d0 v_d1 v_d2 v_d3 v_d4 v_d5 v_d6 v_d7 v_d8 v_d9 v_d10 v_d11 v_d12 v_d13 v_d14 v_d15] lamwell_vectors
.model lamwell_vectors d_source(input_file="$ROOT/tests/cases/leakage.vec")

* the calibration logic as the kit's standard-cell transistors on a supply of its own
vddcal vddcal 0 pwl(0 0 30n 0 50n {vdd})
xcal clk start rep_q code0 code1 code2 code3 cal_active ready cal_fail vddcal 0 lamwell_cal_cells
xmacro clk a0 a1 a2 a3 we d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 start code0 code1 code2 code3 cal_active rep_q dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 dout10 dout11 dout12 dout13 dout14 dout15 vdd 0 vpb vnb lamwell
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

.control
save v(vdd) i(vdd) i(vddcal) i(vpb) i(vnb)
* 16 writes with start held high, start released at 901 ns, clock stopped after edge 16
tran 2n 2.5u
meas tran macro_a avg i(vdd) from=1.5u to=2.5u
meas tran logic_a avg i(vddcal) from=1.5u to=2.5u
meas tran vpb_a avg i(vpb) from=1.5u to=2.5u
meas tran vnb_a avg i(vnb) from=1.5u to=2.5u
let dormant_ua = 1e6*(abs(macro_a) + abs(logic_a) + abs(vpb_a) + abs(vnb_a))
let vdd_ua = 1e6*abs(macro_a)
let logic_ua = 1e6*abs(logic_a)
let vpb_ua = 1e6*abs(vpb_a)
let vnb_ua = 1e6*abs(vnb_a)
echo "dormant_ua = $&dormant_ua"
echo "vdd_ua = $&vdd_ua"
echo "logic_ua = $&logic_ua"
echo "vpb_ua = $&vpb_ua"
echo "vnb_ua = $&vnb_ua"
.endc
.end
