leakage: dormant macro and calibration logic, clock stopped low
.option gmin=1e-15
.include $ROOT/build/cal/lamwell_cal_cells.sp
.include $ROOT/spice/lamwell.sp

* well bias first, then vdd
vnb vnb 0 pwl(0 0 10n {vnb})
vpb vpb 0 pwl(0 0 10n 0 30n {vpb})
vdd vdd 0 pwl(0 0 30n 0 50n {vdd})

* the calibration logic as kit-cell transistors on a supply of its own
vddcal vddcal 0 pwl(0 0 30n 0 50n {vdd})
xcal clk start rep_q code0 code1 code2 code3 cal_active ready cal_fail vddcal 0 lamwell_cal_cells
cready ready 0 20f
cfail cal_fail 0 20f

* pins through the usual source impedances, start high through the ramp
vclk clk_src 0 0
rclk clk_src clk 200
vstart start_src 0 pwl(0 0 30n 0 50n {vdd} 70n {vdd} 70.1n 0)
rstart start_src start 500
vlow pin_low 0 0
rwe pin_low we 500
ra0 pin_low a0 500
ra1 pin_low a1 500
ra2 pin_low a2 500
ra3 pin_low a3 500
rd0 pin_low d0 500
rd1 pin_low d1 500
rd2 pin_low d2 500
rd3 pin_low d3 500
rd4 pin_low d4 500
rd5 pin_low d5 500
rd6 pin_low d6 500
rd7 pin_low d7 500
rd8 pin_low d8 500
rd9 pin_low d9 500
rd10 pin_low d10 500
rd11 pin_low d11 500
rd12 pin_low d12 500
rd13 pin_low d13 500
rd14 pin_low d14 500
rd15 pin_low d15 500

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

* checkerboard data, bit c of word w is (w + c) mod 2
* The cells start 0.2 V apart with vdd at 0 V and resolve to this data as vdd ramps.
.ic v(xmacro.xrow0.xc0_q)=0 v(xmacro.xrow0.xc0_qb)=0.2 v(xmacro.xrow0.xc1_q)=0.2 v(xmacro.xrow0.xc1_qb)=0 v(xmacro.xrow0.xc2_q)=0 v(xmacro.xrow0.xc2_qb)=0.2 v(xmacro.xrow0.xc3_q)=0.2 v(xmacro.xrow0.xc3_qb)=0 v(xmacro.xrow0.xc4_q)=0 v(xmacro.xrow0.xc4_qb)=0.2 v(xmacro.xrow0.xc5_q)=0.2 v(xmacro.xrow0.xc5_qb)=0 v(xmacro.xrow0.xc6_q)=0 v(xmacro.xrow0.xc6_qb)=0.2 v(xmacro.xrow0.xc7_q)=0.2 v(xmacro.xrow0.xc7_qb)=0 v(xmacro.xrow0.xc8_q)=0 v(xmacro.xrow0.xc8_qb)=0.2 v(xmacro.xrow0.xc9_q)=0.2 v(xmacro.xrow0.xc9_qb)=0 v(xmacro.xrow0.xc10_q)=0 v(xmacro.xrow0.xc10_qb)=0.2 v(xmacro.xrow0.xc11_q)=0.2 v(xmacro.xrow0.xc11_qb)=0 v(xmacro.xrow0.xc12_q)=0 v(xmacro.xrow0.xc12_qb)=0.2 v(xmacro.xrow0.xc13_q)=0.2 v(xmacro.xrow0.xc13_qb)=0 v(xmacro.xrow0.xc14_q)=0 v(xmacro.xrow0.xc14_qb)=0.2 v(xmacro.xrow0.xc15_q)=0.2 v(xmacro.xrow0.xc15_qb)=0
.ic v(xmacro.xrow1.xc0_q)=0.2 v(xmacro.xrow1.xc0_qb)=0 v(xmacro.xrow1.xc1_q)=0 v(xmacro.xrow1.xc1_qb)=0.2 v(xmacro.xrow1.xc2_q)=0.2 v(xmacro.xrow1.xc2_qb)=0 v(xmacro.xrow1.xc3_q)=0 v(xmacro.xrow1.xc3_qb)=0.2 v(xmacro.xrow1.xc4_q)=0.2 v(xmacro.xrow1.xc4_qb)=0 v(xmacro.xrow1.xc5_q)=0 v(xmacro.xrow1.xc5_qb)=0.2 v(xmacro.xrow1.xc6_q)=0.2 v(xmacro.xrow1.xc6_qb)=0 v(xmacro.xrow1.xc7_q)=0 v(xmacro.xrow1.xc7_qb)=0.2 v(xmacro.xrow1.xc8_q)=0.2 v(xmacro.xrow1.xc8_qb)=0 v(xmacro.xrow1.xc9_q)=0 v(xmacro.xrow1.xc9_qb)=0.2 v(xmacro.xrow1.xc10_q)=0.2 v(xmacro.xrow1.xc10_qb)=0 v(xmacro.xrow1.xc11_q)=0 v(xmacro.xrow1.xc11_qb)=0.2 v(xmacro.xrow1.xc12_q)=0.2 v(xmacro.xrow1.xc12_qb)=0 v(xmacro.xrow1.xc13_q)=0 v(xmacro.xrow1.xc13_qb)=0.2 v(xmacro.xrow1.xc14_q)=0.2 v(xmacro.xrow1.xc14_qb)=0 v(xmacro.xrow1.xc15_q)=0 v(xmacro.xrow1.xc15_qb)=0.2
.ic v(xmacro.xrow2.xc0_q)=0 v(xmacro.xrow2.xc0_qb)=0.2 v(xmacro.xrow2.xc1_q)=0.2 v(xmacro.xrow2.xc1_qb)=0 v(xmacro.xrow2.xc2_q)=0 v(xmacro.xrow2.xc2_qb)=0.2 v(xmacro.xrow2.xc3_q)=0.2 v(xmacro.xrow2.xc3_qb)=0 v(xmacro.xrow2.xc4_q)=0 v(xmacro.xrow2.xc4_qb)=0.2 v(xmacro.xrow2.xc5_q)=0.2 v(xmacro.xrow2.xc5_qb)=0 v(xmacro.xrow2.xc6_q)=0 v(xmacro.xrow2.xc6_qb)=0.2 v(xmacro.xrow2.xc7_q)=0.2 v(xmacro.xrow2.xc7_qb)=0 v(xmacro.xrow2.xc8_q)=0 v(xmacro.xrow2.xc8_qb)=0.2 v(xmacro.xrow2.xc9_q)=0.2 v(xmacro.xrow2.xc9_qb)=0 v(xmacro.xrow2.xc10_q)=0 v(xmacro.xrow2.xc10_qb)=0.2 v(xmacro.xrow2.xc11_q)=0.2 v(xmacro.xrow2.xc11_qb)=0 v(xmacro.xrow2.xc12_q)=0 v(xmacro.xrow2.xc12_qb)=0.2 v(xmacro.xrow2.xc13_q)=0.2 v(xmacro.xrow2.xc13_qb)=0 v(xmacro.xrow2.xc14_q)=0 v(xmacro.xrow2.xc14_qb)=0.2 v(xmacro.xrow2.xc15_q)=0.2 v(xmacro.xrow2.xc15_qb)=0
.ic v(xmacro.xrow3.xc0_q)=0.2 v(xmacro.xrow3.xc0_qb)=0 v(xmacro.xrow3.xc1_q)=0 v(xmacro.xrow3.xc1_qb)=0.2 v(xmacro.xrow3.xc2_q)=0.2 v(xmacro.xrow3.xc2_qb)=0 v(xmacro.xrow3.xc3_q)=0 v(xmacro.xrow3.xc3_qb)=0.2 v(xmacro.xrow3.xc4_q)=0.2 v(xmacro.xrow3.xc4_qb)=0 v(xmacro.xrow3.xc5_q)=0 v(xmacro.xrow3.xc5_qb)=0.2 v(xmacro.xrow3.xc6_q)=0.2 v(xmacro.xrow3.xc6_qb)=0 v(xmacro.xrow3.xc7_q)=0 v(xmacro.xrow3.xc7_qb)=0.2 v(xmacro.xrow3.xc8_q)=0.2 v(xmacro.xrow3.xc8_qb)=0 v(xmacro.xrow3.xc9_q)=0 v(xmacro.xrow3.xc9_qb)=0.2 v(xmacro.xrow3.xc10_q)=0.2 v(xmacro.xrow3.xc10_qb)=0 v(xmacro.xrow3.xc11_q)=0 v(xmacro.xrow3.xc11_qb)=0.2 v(xmacro.xrow3.xc12_q)=0.2 v(xmacro.xrow3.xc12_qb)=0 v(xmacro.xrow3.xc13_q)=0 v(xmacro.xrow3.xc13_qb)=0.2 v(xmacro.xrow3.xc14_q)=0.2 v(xmacro.xrow3.xc14_qb)=0 v(xmacro.xrow3.xc15_q)=0 v(xmacro.xrow3.xc15_qb)=0.2
.ic v(xmacro.xrow4.xc0_q)=0 v(xmacro.xrow4.xc0_qb)=0.2 v(xmacro.xrow4.xc1_q)=0.2 v(xmacro.xrow4.xc1_qb)=0 v(xmacro.xrow4.xc2_q)=0 v(xmacro.xrow4.xc2_qb)=0.2 v(xmacro.xrow4.xc3_q)=0.2 v(xmacro.xrow4.xc3_qb)=0 v(xmacro.xrow4.xc4_q)=0 v(xmacro.xrow4.xc4_qb)=0.2 v(xmacro.xrow4.xc5_q)=0.2 v(xmacro.xrow4.xc5_qb)=0 v(xmacro.xrow4.xc6_q)=0 v(xmacro.xrow4.xc6_qb)=0.2 v(xmacro.xrow4.xc7_q)=0.2 v(xmacro.xrow4.xc7_qb)=0 v(xmacro.xrow4.xc8_q)=0 v(xmacro.xrow4.xc8_qb)=0.2 v(xmacro.xrow4.xc9_q)=0.2 v(xmacro.xrow4.xc9_qb)=0 v(xmacro.xrow4.xc10_q)=0 v(xmacro.xrow4.xc10_qb)=0.2 v(xmacro.xrow4.xc11_q)=0.2 v(xmacro.xrow4.xc11_qb)=0 v(xmacro.xrow4.xc12_q)=0 v(xmacro.xrow4.xc12_qb)=0.2 v(xmacro.xrow4.xc13_q)=0.2 v(xmacro.xrow4.xc13_qb)=0 v(xmacro.xrow4.xc14_q)=0 v(xmacro.xrow4.xc14_qb)=0.2 v(xmacro.xrow4.xc15_q)=0.2 v(xmacro.xrow4.xc15_qb)=0
.ic v(xmacro.xrow5.xc0_q)=0.2 v(xmacro.xrow5.xc0_qb)=0 v(xmacro.xrow5.xc1_q)=0 v(xmacro.xrow5.xc1_qb)=0.2 v(xmacro.xrow5.xc2_q)=0.2 v(xmacro.xrow5.xc2_qb)=0 v(xmacro.xrow5.xc3_q)=0 v(xmacro.xrow5.xc3_qb)=0.2 v(xmacro.xrow5.xc4_q)=0.2 v(xmacro.xrow5.xc4_qb)=0 v(xmacro.xrow5.xc5_q)=0 v(xmacro.xrow5.xc5_qb)=0.2 v(xmacro.xrow5.xc6_q)=0.2 v(xmacro.xrow5.xc6_qb)=0 v(xmacro.xrow5.xc7_q)=0 v(xmacro.xrow5.xc7_qb)=0.2 v(xmacro.xrow5.xc8_q)=0.2 v(xmacro.xrow5.xc8_qb)=0 v(xmacro.xrow5.xc9_q)=0 v(xmacro.xrow5.xc9_qb)=0.2 v(xmacro.xrow5.xc10_q)=0.2 v(xmacro.xrow5.xc10_qb)=0 v(xmacro.xrow5.xc11_q)=0 v(xmacro.xrow5.xc11_qb)=0.2 v(xmacro.xrow5.xc12_q)=0.2 v(xmacro.xrow5.xc12_qb)=0 v(xmacro.xrow5.xc13_q)=0 v(xmacro.xrow5.xc13_qb)=0.2 v(xmacro.xrow5.xc14_q)=0.2 v(xmacro.xrow5.xc14_qb)=0 v(xmacro.xrow5.xc15_q)=0 v(xmacro.xrow5.xc15_qb)=0.2
.ic v(xmacro.xrow6.xc0_q)=0 v(xmacro.xrow6.xc0_qb)=0.2 v(xmacro.xrow6.xc1_q)=0.2 v(xmacro.xrow6.xc1_qb)=0 v(xmacro.xrow6.xc2_q)=0 v(xmacro.xrow6.xc2_qb)=0.2 v(xmacro.xrow6.xc3_q)=0.2 v(xmacro.xrow6.xc3_qb)=0 v(xmacro.xrow6.xc4_q)=0 v(xmacro.xrow6.xc4_qb)=0.2 v(xmacro.xrow6.xc5_q)=0.2 v(xmacro.xrow6.xc5_qb)=0 v(xmacro.xrow6.xc6_q)=0 v(xmacro.xrow6.xc6_qb)=0.2 v(xmacro.xrow6.xc7_q)=0.2 v(xmacro.xrow6.xc7_qb)=0 v(xmacro.xrow6.xc8_q)=0 v(xmacro.xrow6.xc8_qb)=0.2 v(xmacro.xrow6.xc9_q)=0.2 v(xmacro.xrow6.xc9_qb)=0 v(xmacro.xrow6.xc10_q)=0 v(xmacro.xrow6.xc10_qb)=0.2 v(xmacro.xrow6.xc11_q)=0.2 v(xmacro.xrow6.xc11_qb)=0 v(xmacro.xrow6.xc12_q)=0 v(xmacro.xrow6.xc12_qb)=0.2 v(xmacro.xrow6.xc13_q)=0.2 v(xmacro.xrow6.xc13_qb)=0 v(xmacro.xrow6.xc14_q)=0 v(xmacro.xrow6.xc14_qb)=0.2 v(xmacro.xrow6.xc15_q)=0.2 v(xmacro.xrow6.xc15_qb)=0
.ic v(xmacro.xrow7.xc0_q)=0.2 v(xmacro.xrow7.xc0_qb)=0 v(xmacro.xrow7.xc1_q)=0 v(xmacro.xrow7.xc1_qb)=0.2 v(xmacro.xrow7.xc2_q)=0.2 v(xmacro.xrow7.xc2_qb)=0 v(xmacro.xrow7.xc3_q)=0 v(xmacro.xrow7.xc3_qb)=0.2 v(xmacro.xrow7.xc4_q)=0.2 v(xmacro.xrow7.xc4_qb)=0 v(xmacro.xrow7.xc5_q)=0 v(xmacro.xrow7.xc5_qb)=0.2 v(xmacro.xrow7.xc6_q)=0.2 v(xmacro.xrow7.xc6_qb)=0 v(xmacro.xrow7.xc7_q)=0 v(xmacro.xrow7.xc7_qb)=0.2 v(xmacro.xrow7.xc8_q)=0.2 v(xmacro.xrow7.xc8_qb)=0 v(xmacro.xrow7.xc9_q)=0 v(xmacro.xrow7.xc9_qb)=0.2 v(xmacro.xrow7.xc10_q)=0.2 v(xmacro.xrow7.xc10_qb)=0 v(xmacro.xrow7.xc11_q)=0 v(xmacro.xrow7.xc11_qb)=0.2 v(xmacro.xrow7.xc12_q)=0.2 v(xmacro.xrow7.xc12_qb)=0 v(xmacro.xrow7.xc13_q)=0 v(xmacro.xrow7.xc13_qb)=0.2 v(xmacro.xrow7.xc14_q)=0.2 v(xmacro.xrow7.xc14_qb)=0 v(xmacro.xrow7.xc15_q)=0 v(xmacro.xrow7.xc15_qb)=0.2
.ic v(xmacro.xrow8.xc0_q)=0 v(xmacro.xrow8.xc0_qb)=0.2 v(xmacro.xrow8.xc1_q)=0.2 v(xmacro.xrow8.xc1_qb)=0 v(xmacro.xrow8.xc2_q)=0 v(xmacro.xrow8.xc2_qb)=0.2 v(xmacro.xrow8.xc3_q)=0.2 v(xmacro.xrow8.xc3_qb)=0 v(xmacro.xrow8.xc4_q)=0 v(xmacro.xrow8.xc4_qb)=0.2 v(xmacro.xrow8.xc5_q)=0.2 v(xmacro.xrow8.xc5_qb)=0 v(xmacro.xrow8.xc6_q)=0 v(xmacro.xrow8.xc6_qb)=0.2 v(xmacro.xrow8.xc7_q)=0.2 v(xmacro.xrow8.xc7_qb)=0 v(xmacro.xrow8.xc8_q)=0 v(xmacro.xrow8.xc8_qb)=0.2 v(xmacro.xrow8.xc9_q)=0.2 v(xmacro.xrow8.xc9_qb)=0 v(xmacro.xrow8.xc10_q)=0 v(xmacro.xrow8.xc10_qb)=0.2 v(xmacro.xrow8.xc11_q)=0.2 v(xmacro.xrow8.xc11_qb)=0 v(xmacro.xrow8.xc12_q)=0 v(xmacro.xrow8.xc12_qb)=0.2 v(xmacro.xrow8.xc13_q)=0.2 v(xmacro.xrow8.xc13_qb)=0 v(xmacro.xrow8.xc14_q)=0 v(xmacro.xrow8.xc14_qb)=0.2 v(xmacro.xrow8.xc15_q)=0.2 v(xmacro.xrow8.xc15_qb)=0
.ic v(xmacro.xrow9.xc0_q)=0.2 v(xmacro.xrow9.xc0_qb)=0 v(xmacro.xrow9.xc1_q)=0 v(xmacro.xrow9.xc1_qb)=0.2 v(xmacro.xrow9.xc2_q)=0.2 v(xmacro.xrow9.xc2_qb)=0 v(xmacro.xrow9.xc3_q)=0 v(xmacro.xrow9.xc3_qb)=0.2 v(xmacro.xrow9.xc4_q)=0.2 v(xmacro.xrow9.xc4_qb)=0 v(xmacro.xrow9.xc5_q)=0 v(xmacro.xrow9.xc5_qb)=0.2 v(xmacro.xrow9.xc6_q)=0.2 v(xmacro.xrow9.xc6_qb)=0 v(xmacro.xrow9.xc7_q)=0 v(xmacro.xrow9.xc7_qb)=0.2 v(xmacro.xrow9.xc8_q)=0.2 v(xmacro.xrow9.xc8_qb)=0 v(xmacro.xrow9.xc9_q)=0 v(xmacro.xrow9.xc9_qb)=0.2 v(xmacro.xrow9.xc10_q)=0.2 v(xmacro.xrow9.xc10_qb)=0 v(xmacro.xrow9.xc11_q)=0 v(xmacro.xrow9.xc11_qb)=0.2 v(xmacro.xrow9.xc12_q)=0.2 v(xmacro.xrow9.xc12_qb)=0 v(xmacro.xrow9.xc13_q)=0 v(xmacro.xrow9.xc13_qb)=0.2 v(xmacro.xrow9.xc14_q)=0.2 v(xmacro.xrow9.xc14_qb)=0 v(xmacro.xrow9.xc15_q)=0 v(xmacro.xrow9.xc15_qb)=0.2
.ic v(xmacro.xrow10.xc0_q)=0 v(xmacro.xrow10.xc0_qb)=0.2 v(xmacro.xrow10.xc1_q)=0.2 v(xmacro.xrow10.xc1_qb)=0 v(xmacro.xrow10.xc2_q)=0 v(xmacro.xrow10.xc2_qb)=0.2 v(xmacro.xrow10.xc3_q)=0.2 v(xmacro.xrow10.xc3_qb)=0 v(xmacro.xrow10.xc4_q)=0 v(xmacro.xrow10.xc4_qb)=0.2 v(xmacro.xrow10.xc5_q)=0.2 v(xmacro.xrow10.xc5_qb)=0 v(xmacro.xrow10.xc6_q)=0 v(xmacro.xrow10.xc6_qb)=0.2 v(xmacro.xrow10.xc7_q)=0.2 v(xmacro.xrow10.xc7_qb)=0 v(xmacro.xrow10.xc8_q)=0 v(xmacro.xrow10.xc8_qb)=0.2 v(xmacro.xrow10.xc9_q)=0.2 v(xmacro.xrow10.xc9_qb)=0 v(xmacro.xrow10.xc10_q)=0 v(xmacro.xrow10.xc10_qb)=0.2 v(xmacro.xrow10.xc11_q)=0.2 v(xmacro.xrow10.xc11_qb)=0 v(xmacro.xrow10.xc12_q)=0 v(xmacro.xrow10.xc12_qb)=0.2 v(xmacro.xrow10.xc13_q)=0.2 v(xmacro.xrow10.xc13_qb)=0 v(xmacro.xrow10.xc14_q)=0 v(xmacro.xrow10.xc14_qb)=0.2 v(xmacro.xrow10.xc15_q)=0.2 v(xmacro.xrow10.xc15_qb)=0
.ic v(xmacro.xrow11.xc0_q)=0.2 v(xmacro.xrow11.xc0_qb)=0 v(xmacro.xrow11.xc1_q)=0 v(xmacro.xrow11.xc1_qb)=0.2 v(xmacro.xrow11.xc2_q)=0.2 v(xmacro.xrow11.xc2_qb)=0 v(xmacro.xrow11.xc3_q)=0 v(xmacro.xrow11.xc3_qb)=0.2 v(xmacro.xrow11.xc4_q)=0.2 v(xmacro.xrow11.xc4_qb)=0 v(xmacro.xrow11.xc5_q)=0 v(xmacro.xrow11.xc5_qb)=0.2 v(xmacro.xrow11.xc6_q)=0.2 v(xmacro.xrow11.xc6_qb)=0 v(xmacro.xrow11.xc7_q)=0 v(xmacro.xrow11.xc7_qb)=0.2 v(xmacro.xrow11.xc8_q)=0.2 v(xmacro.xrow11.xc8_qb)=0 v(xmacro.xrow11.xc9_q)=0 v(xmacro.xrow11.xc9_qb)=0.2 v(xmacro.xrow11.xc10_q)=0.2 v(xmacro.xrow11.xc10_qb)=0 v(xmacro.xrow11.xc11_q)=0 v(xmacro.xrow11.xc11_qb)=0.2 v(xmacro.xrow11.xc12_q)=0.2 v(xmacro.xrow11.xc12_qb)=0 v(xmacro.xrow11.xc13_q)=0 v(xmacro.xrow11.xc13_qb)=0.2 v(xmacro.xrow11.xc14_q)=0.2 v(xmacro.xrow11.xc14_qb)=0 v(xmacro.xrow11.xc15_q)=0 v(xmacro.xrow11.xc15_qb)=0.2
.ic v(xmacro.xrow12.xc0_q)=0 v(xmacro.xrow12.xc0_qb)=0.2 v(xmacro.xrow12.xc1_q)=0.2 v(xmacro.xrow12.xc1_qb)=0 v(xmacro.xrow12.xc2_q)=0 v(xmacro.xrow12.xc2_qb)=0.2 v(xmacro.xrow12.xc3_q)=0.2 v(xmacro.xrow12.xc3_qb)=0 v(xmacro.xrow12.xc4_q)=0 v(xmacro.xrow12.xc4_qb)=0.2 v(xmacro.xrow12.xc5_q)=0.2 v(xmacro.xrow12.xc5_qb)=0 v(xmacro.xrow12.xc6_q)=0 v(xmacro.xrow12.xc6_qb)=0.2 v(xmacro.xrow12.xc7_q)=0.2 v(xmacro.xrow12.xc7_qb)=0 v(xmacro.xrow12.xc8_q)=0 v(xmacro.xrow12.xc8_qb)=0.2 v(xmacro.xrow12.xc9_q)=0.2 v(xmacro.xrow12.xc9_qb)=0 v(xmacro.xrow12.xc10_q)=0 v(xmacro.xrow12.xc10_qb)=0.2 v(xmacro.xrow12.xc11_q)=0.2 v(xmacro.xrow12.xc11_qb)=0 v(xmacro.xrow12.xc12_q)=0 v(xmacro.xrow12.xc12_qb)=0.2 v(xmacro.xrow12.xc13_q)=0.2 v(xmacro.xrow12.xc13_qb)=0 v(xmacro.xrow12.xc14_q)=0 v(xmacro.xrow12.xc14_qb)=0.2 v(xmacro.xrow12.xc15_q)=0.2 v(xmacro.xrow12.xc15_qb)=0
.ic v(xmacro.xrow13.xc0_q)=0.2 v(xmacro.xrow13.xc0_qb)=0 v(xmacro.xrow13.xc1_q)=0 v(xmacro.xrow13.xc1_qb)=0.2 v(xmacro.xrow13.xc2_q)=0.2 v(xmacro.xrow13.xc2_qb)=0 v(xmacro.xrow13.xc3_q)=0 v(xmacro.xrow13.xc3_qb)=0.2 v(xmacro.xrow13.xc4_q)=0.2 v(xmacro.xrow13.xc4_qb)=0 v(xmacro.xrow13.xc5_q)=0 v(xmacro.xrow13.xc5_qb)=0.2 v(xmacro.xrow13.xc6_q)=0.2 v(xmacro.xrow13.xc6_qb)=0 v(xmacro.xrow13.xc7_q)=0 v(xmacro.xrow13.xc7_qb)=0.2 v(xmacro.xrow13.xc8_q)=0.2 v(xmacro.xrow13.xc8_qb)=0 v(xmacro.xrow13.xc9_q)=0 v(xmacro.xrow13.xc9_qb)=0.2 v(xmacro.xrow13.xc10_q)=0.2 v(xmacro.xrow13.xc10_qb)=0 v(xmacro.xrow13.xc11_q)=0 v(xmacro.xrow13.xc11_qb)=0.2 v(xmacro.xrow13.xc12_q)=0.2 v(xmacro.xrow13.xc12_qb)=0 v(xmacro.xrow13.xc13_q)=0 v(xmacro.xrow13.xc13_qb)=0.2 v(xmacro.xrow13.xc14_q)=0.2 v(xmacro.xrow13.xc14_qb)=0 v(xmacro.xrow13.xc15_q)=0 v(xmacro.xrow13.xc15_qb)=0.2
.ic v(xmacro.xrow14.xc0_q)=0 v(xmacro.xrow14.xc0_qb)=0.2 v(xmacro.xrow14.xc1_q)=0.2 v(xmacro.xrow14.xc1_qb)=0 v(xmacro.xrow14.xc2_q)=0 v(xmacro.xrow14.xc2_qb)=0.2 v(xmacro.xrow14.xc3_q)=0.2 v(xmacro.xrow14.xc3_qb)=0 v(xmacro.xrow14.xc4_q)=0 v(xmacro.xrow14.xc4_qb)=0.2 v(xmacro.xrow14.xc5_q)=0.2 v(xmacro.xrow14.xc5_qb)=0 v(xmacro.xrow14.xc6_q)=0 v(xmacro.xrow14.xc6_qb)=0.2 v(xmacro.xrow14.xc7_q)=0.2 v(xmacro.xrow14.xc7_qb)=0 v(xmacro.xrow14.xc8_q)=0 v(xmacro.xrow14.xc8_qb)=0.2 v(xmacro.xrow14.xc9_q)=0.2 v(xmacro.xrow14.xc9_qb)=0 v(xmacro.xrow14.xc10_q)=0 v(xmacro.xrow14.xc10_qb)=0.2 v(xmacro.xrow14.xc11_q)=0.2 v(xmacro.xrow14.xc11_qb)=0 v(xmacro.xrow14.xc12_q)=0 v(xmacro.xrow14.xc12_qb)=0.2 v(xmacro.xrow14.xc13_q)=0.2 v(xmacro.xrow14.xc13_qb)=0 v(xmacro.xrow14.xc14_q)=0 v(xmacro.xrow14.xc14_qb)=0.2 v(xmacro.xrow14.xc15_q)=0.2 v(xmacro.xrow14.xc15_qb)=0
.ic v(xmacro.xrow15.xc0_q)=0.2 v(xmacro.xrow15.xc0_qb)=0 v(xmacro.xrow15.xc1_q)=0 v(xmacro.xrow15.xc1_qb)=0.2 v(xmacro.xrow15.xc2_q)=0.2 v(xmacro.xrow15.xc2_qb)=0 v(xmacro.xrow15.xc3_q)=0 v(xmacro.xrow15.xc3_qb)=0.2 v(xmacro.xrow15.xc4_q)=0.2 v(xmacro.xrow15.xc4_qb)=0 v(xmacro.xrow15.xc5_q)=0 v(xmacro.xrow15.xc5_qb)=0.2 v(xmacro.xrow15.xc6_q)=0.2 v(xmacro.xrow15.xc6_qb)=0 v(xmacro.xrow15.xc7_q)=0 v(xmacro.xrow15.xc7_qb)=0.2 v(xmacro.xrow15.xc8_q)=0.2 v(xmacro.xrow15.xc8_qb)=0 v(xmacro.xrow15.xc9_q)=0 v(xmacro.xrow15.xc9_qb)=0.2 v(xmacro.xrow15.xc10_q)=0.2 v(xmacro.xrow15.xc10_qb)=0 v(xmacro.xrow15.xc11_q)=0 v(xmacro.xrow15.xc11_qb)=0.2 v(xmacro.xrow15.xc12_q)=0.2 v(xmacro.xrow15.xc12_qb)=0 v(xmacro.xrow15.xc13_q)=0 v(xmacro.xrow15.xc13_qb)=0.2 v(xmacro.xrow15.xc14_q)=0.2 v(xmacro.xrow15.xc14_qb)=0 v(xmacro.xrow15.xc15_q)=0 v(xmacro.xrow15.xc15_qb)=0.2

* output keepers hold word 0 of the checkerboard, so both dout states leak
.ic v(xmacro.xper.xcol0.doutk)={vdd} v(xmacro.xper.xcol1.doutk)=0 v(xmacro.xper.xcol2.doutk)={vdd} v(xmacro.xper.xcol3.doutk)=0 v(xmacro.xper.xcol4.doutk)={vdd} v(xmacro.xper.xcol5.doutk)=0 v(xmacro.xper.xcol6.doutk)={vdd} v(xmacro.xper.xcol7.doutk)=0
.ic v(xmacro.xper.xcol8.doutk)={vdd} v(xmacro.xper.xcol9.doutk)=0 v(xmacro.xper.xcol10.doutk)={vdd} v(xmacro.xper.xcol11.doutk)=0 v(xmacro.xper.xcol12.doutk)={vdd} v(xmacro.xper.xcol13.doutk)=0 v(xmacro.xper.xcol14.doutk)={vdd} v(xmacro.xper.xcol15.doutk)=0
.control
save v(vdd) i(vdd) i(vddcal) i(vpb) i(vnb)
save @d.xmacro.xtubp0.dtub[id]
save @d.xmacro.xtubs0.dtub[id]
let row = 0
while row lt 16
  let column = 0
  while column lt 16
    save v(xmacro.xrow{$&row}.xc{$&column}_q) v(xmacro.xrow{$&row}.xc{$&column}_qb)
    let column = column + 1
  end
  let row = row + 1
end
* Start from every node at 0 V, as at a real power-up, because an operating point with all supplies
* at 0 V leaves the floating wells at a few hundred mV and the transient crawls in femtosecond steps.
tran 1n 600n 0 10n uic

* preset to failing values, since a failed meas keeps its old one
let macro_a = 1
let logic_a = 1
let vpb_a = 1
let vnb_a = 1
let macro_early = 1
let measured = 0
meas tran macro_a avg i(vdd) from=400n to=600n
meas tran logic_a avg i(vddcal) from=400n to=600n
meas tran vpb_a avg i(vpb) from=400n to=600n
meas tran vnb_a avg i(vnb) from=400n to=600n
meas tran macro_early avg i(vdd) from=300n to=400n
if (macro_a lt 1) and (logic_a lt 1) and (vpb_a lt 1) and (vnb_a lt 1) and (macro_early lt 1)
  let measured = 1
end

* every cell must hold a full-swing state through the window
* The p-wells float up while vdd is still 0 V and wipe out the initial offsets, so the cells may
* settle to other data than the checkerboard. Cell leakage is the same for either state.
let half = v(vdd)[length(v(vdd)) - 1] / 2
let unheld = 0
let checkerboard = 0
let row = 0
while row lt 16
  let column = 0
  while column lt 16
    let split_min = 0
    let split_max = 0
    let split = v(xmacro.xrow{$&row}.xc{$&column}_q) - v(xmacro.xrow{$&row}.xc{$&column}_qb)
    meas tran split_min min split from=300n to=600n
    meas tran split_max max split from=300n to=600n
    if (split_min lt half) and (split_max gt -half)
      let unheld = unheld + 1
    end
    if (split_min gt half) eq ((row + column) % 2 eq 1)
      let checkerboard = checkerboard + 1
    end
    let column = column + 1
  end
  let row = row + 1
end
echo "cells_unheld = $&unheld"
echo "cells with the checkerboard bit: $&checkerboard of 256"

if (measured eq 1) and (unheld eq 0)
  let vdd_ua = 1e6 * abs(macro_a)
  let logic_ua = 1e6 * abs(logic_a)
  let vpb_ua = 1e6 * abs(vpb_a)
  let vnb_ua = 1e6 * abs(vnb_a)
  let dormant_ua = vdd_ua + vpb_ua + vnb_ua + logic_ua
  let settle_pct = 100 * (macro_early - macro_a) / macro_a
  echo "dormant_ua = $&dormant_ua"
  echo "vdd_ua = $&vdd_ua"
  echo "vpb_ua = $&vpb_ua"
  echo "vnb_ua = $&vnb_ua"
  echo "logic_ua = $&logic_ua"
  echo "vdd drift from the earlier window, percent: $&settle_pct"
else
  echo "leakage: a measure failed or a cell is not at full swing, no figure"
end
.endc
.end
