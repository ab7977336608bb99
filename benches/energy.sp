energy: supply energy per read at 20 MHz, less leakage
* code 7 is the code that calibration keeps at tt in the present design
.param code=7
.include $ROOT/spice/lamwell.sp

vdd vdd 0 {vdd}
vpb vpb 0 {vpb}
vnb vnb 0 {vnb}

* clock from 50 ns, nine rising edges, then stopped low
vclk clk_src 0 pulse(0 {vdd} 50n 100p 100p 24.9n 50n 9)
rclk clk_src clk 200

* a0 changes 1 ns after each edge, so the access at edge k reads word k mod 2
va0 a0_src 0 pulse(0 {vdd} 51n 100p 100p 49.9n 100n 5)
ra0 a0_src a0 500

* fixed delay code, calibration idle
vcode0 code0_src 0 {vdd * (code - 2 * floor(code / 2))}
vcode1 code1_src 0 {vdd * (floor(code / 2) - 2 * floor(code / 4))}
vcode2 code2_src 0 {vdd * (floor(code / 4) - 2 * floor(code / 8))}
vcode3 code3_src 0 {vdd * (floor(code / 8) - 2 * floor(code / 16))}
rcode0 code0_src code0 500
rcode1 code1_src code1 500
rcode2 code2_src code2 500
rcode3 code3_src code3 500
vlow pin_low 0 0
rcal pin_low cal_active 500
rstart pin_low start 500
rwe pin_low we 500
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
crep rep_q 0 10f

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

* checkerboard data, so words 0 (0xaaaa) and 1 (0x5555) differ in every bit
.ic v(xmacro.xrow0.xc0_q)=0 v(xmacro.xrow0.xc0_qb)={vdd} v(xmacro.xrow0.xc1_q)={vdd} v(xmacro.xrow0.xc1_qb)=0 v(xmacro.xrow0.xc2_q)=0 v(xmacro.xrow0.xc2_qb)={vdd} v(xmacro.xrow0.xc3_q)={vdd} v(xmacro.xrow0.xc3_qb)=0 v(xmacro.xrow0.xc4_q)=0 v(xmacro.xrow0.xc4_qb)={vdd} v(xmacro.xrow0.xc5_q)={vdd} v(xmacro.xrow0.xc5_qb)=0 v(xmacro.xrow0.xc6_q)=0 v(xmacro.xrow0.xc6_qb)={vdd} v(xmacro.xrow0.xc7_q)={vdd} v(xmacro.xrow0.xc7_qb)=0 v(xmacro.xrow0.xc8_q)=0 v(xmacro.xrow0.xc8_qb)={vdd} v(xmacro.xrow0.xc9_q)={vdd} v(xmacro.xrow0.xc9_qb)=0 v(xmacro.xrow0.xc10_q)=0 v(xmacro.xrow0.xc10_qb)={vdd} v(xmacro.xrow0.xc11_q)={vdd} v(xmacro.xrow0.xc11_qb)=0 v(xmacro.xrow0.xc12_q)=0 v(xmacro.xrow0.xc12_qb)={vdd} v(xmacro.xrow0.xc13_q)={vdd} v(xmacro.xrow0.xc13_qb)=0 v(xmacro.xrow0.xc14_q)=0 v(xmacro.xrow0.xc14_qb)={vdd} v(xmacro.xrow0.xc15_q)={vdd} v(xmacro.xrow0.xc15_qb)=0
.ic v(xmacro.xrow1.xc0_q)={vdd} v(xmacro.xrow1.xc0_qb)=0 v(xmacro.xrow1.xc1_q)=0 v(xmacro.xrow1.xc1_qb)={vdd} v(xmacro.xrow1.xc2_q)={vdd} v(xmacro.xrow1.xc2_qb)=0 v(xmacro.xrow1.xc3_q)=0 v(xmacro.xrow1.xc3_qb)={vdd} v(xmacro.xrow1.xc4_q)={vdd} v(xmacro.xrow1.xc4_qb)=0 v(xmacro.xrow1.xc5_q)=0 v(xmacro.xrow1.xc5_qb)={vdd} v(xmacro.xrow1.xc6_q)={vdd} v(xmacro.xrow1.xc6_qb)=0 v(xmacro.xrow1.xc7_q)=0 v(xmacro.xrow1.xc7_qb)={vdd} v(xmacro.xrow1.xc8_q)={vdd} v(xmacro.xrow1.xc8_qb)=0 v(xmacro.xrow1.xc9_q)=0 v(xmacro.xrow1.xc9_qb)={vdd} v(xmacro.xrow1.xc10_q)={vdd} v(xmacro.xrow1.xc10_qb)=0 v(xmacro.xrow1.xc11_q)=0 v(xmacro.xrow1.xc11_qb)={vdd} v(xmacro.xrow1.xc12_q)={vdd} v(xmacro.xrow1.xc12_qb)=0 v(xmacro.xrow1.xc13_q)=0 v(xmacro.xrow1.xc13_qb)={vdd} v(xmacro.xrow1.xc14_q)={vdd} v(xmacro.xrow1.xc14_qb)=0 v(xmacro.xrow1.xc15_q)=0 v(xmacro.xrow1.xc15_qb)={vdd}
.ic v(xmacro.xrow2.xc0_q)=0 v(xmacro.xrow2.xc0_qb)={vdd} v(xmacro.xrow2.xc1_q)={vdd} v(xmacro.xrow2.xc1_qb)=0 v(xmacro.xrow2.xc2_q)=0 v(xmacro.xrow2.xc2_qb)={vdd} v(xmacro.xrow2.xc3_q)={vdd} v(xmacro.xrow2.xc3_qb)=0 v(xmacro.xrow2.xc4_q)=0 v(xmacro.xrow2.xc4_qb)={vdd} v(xmacro.xrow2.xc5_q)={vdd} v(xmacro.xrow2.xc5_qb)=0 v(xmacro.xrow2.xc6_q)=0 v(xmacro.xrow2.xc6_qb)={vdd} v(xmacro.xrow2.xc7_q)={vdd} v(xmacro.xrow2.xc7_qb)=0 v(xmacro.xrow2.xc8_q)=0 v(xmacro.xrow2.xc8_qb)={vdd} v(xmacro.xrow2.xc9_q)={vdd} v(xmacro.xrow2.xc9_qb)=0 v(xmacro.xrow2.xc10_q)=0 v(xmacro.xrow2.xc10_qb)={vdd} v(xmacro.xrow2.xc11_q)={vdd} v(xmacro.xrow2.xc11_qb)=0 v(xmacro.xrow2.xc12_q)=0 v(xmacro.xrow2.xc12_qb)={vdd} v(xmacro.xrow2.xc13_q)={vdd} v(xmacro.xrow2.xc13_qb)=0 v(xmacro.xrow2.xc14_q)=0 v(xmacro.xrow2.xc14_qb)={vdd} v(xmacro.xrow2.xc15_q)={vdd} v(xmacro.xrow2.xc15_qb)=0
.ic v(xmacro.xrow3.xc0_q)={vdd} v(xmacro.xrow3.xc0_qb)=0 v(xmacro.xrow3.xc1_q)=0 v(xmacro.xrow3.xc1_qb)={vdd} v(xmacro.xrow3.xc2_q)={vdd} v(xmacro.xrow3.xc2_qb)=0 v(xmacro.xrow3.xc3_q)=0 v(xmacro.xrow3.xc3_qb)={vdd} v(xmacro.xrow3.xc4_q)={vdd} v(xmacro.xrow3.xc4_qb)=0 v(xmacro.xrow3.xc5_q)=0 v(xmacro.xrow3.xc5_qb)={vdd} v(xmacro.xrow3.xc6_q)={vdd} v(xmacro.xrow3.xc6_qb)=0 v(xmacro.xrow3.xc7_q)=0 v(xmacro.xrow3.xc7_qb)={vdd} v(xmacro.xrow3.xc8_q)={vdd} v(xmacro.xrow3.xc8_qb)=0 v(xmacro.xrow3.xc9_q)=0 v(xmacro.xrow3.xc9_qb)={vdd} v(xmacro.xrow3.xc10_q)={vdd} v(xmacro.xrow3.xc10_qb)=0 v(xmacro.xrow3.xc11_q)=0 v(xmacro.xrow3.xc11_qb)={vdd} v(xmacro.xrow3.xc12_q)={vdd} v(xmacro.xrow3.xc12_qb)=0 v(xmacro.xrow3.xc13_q)=0 v(xmacro.xrow3.xc13_qb)={vdd} v(xmacro.xrow3.xc14_q)={vdd} v(xmacro.xrow3.xc14_qb)=0 v(xmacro.xrow3.xc15_q)=0 v(xmacro.xrow3.xc15_qb)={vdd}
.ic v(xmacro.xrow4.xc0_q)=0 v(xmacro.xrow4.xc0_qb)={vdd} v(xmacro.xrow4.xc1_q)={vdd} v(xmacro.xrow4.xc1_qb)=0 v(xmacro.xrow4.xc2_q)=0 v(xmacro.xrow4.xc2_qb)={vdd} v(xmacro.xrow4.xc3_q)={vdd} v(xmacro.xrow4.xc3_qb)=0 v(xmacro.xrow4.xc4_q)=0 v(xmacro.xrow4.xc4_qb)={vdd} v(xmacro.xrow4.xc5_q)={vdd} v(xmacro.xrow4.xc5_qb)=0 v(xmacro.xrow4.xc6_q)=0 v(xmacro.xrow4.xc6_qb)={vdd} v(xmacro.xrow4.xc7_q)={vdd} v(xmacro.xrow4.xc7_qb)=0 v(xmacro.xrow4.xc8_q)=0 v(xmacro.xrow4.xc8_qb)={vdd} v(xmacro.xrow4.xc9_q)={vdd} v(xmacro.xrow4.xc9_qb)=0 v(xmacro.xrow4.xc10_q)=0 v(xmacro.xrow4.xc10_qb)={vdd} v(xmacro.xrow4.xc11_q)={vdd} v(xmacro.xrow4.xc11_qb)=0 v(xmacro.xrow4.xc12_q)=0 v(xmacro.xrow4.xc12_qb)={vdd} v(xmacro.xrow4.xc13_q)={vdd} v(xmacro.xrow4.xc13_qb)=0 v(xmacro.xrow4.xc14_q)=0 v(xmacro.xrow4.xc14_qb)={vdd} v(xmacro.xrow4.xc15_q)={vdd} v(xmacro.xrow4.xc15_qb)=0
.ic v(xmacro.xrow5.xc0_q)={vdd} v(xmacro.xrow5.xc0_qb)=0 v(xmacro.xrow5.xc1_q)=0 v(xmacro.xrow5.xc1_qb)={vdd} v(xmacro.xrow5.xc2_q)={vdd} v(xmacro.xrow5.xc2_qb)=0 v(xmacro.xrow5.xc3_q)=0 v(xmacro.xrow5.xc3_qb)={vdd} v(xmacro.xrow5.xc4_q)={vdd} v(xmacro.xrow5.xc4_qb)=0 v(xmacro.xrow5.xc5_q)=0 v(xmacro.xrow5.xc5_qb)={vdd} v(xmacro.xrow5.xc6_q)={vdd} v(xmacro.xrow5.xc6_qb)=0 v(xmacro.xrow5.xc7_q)=0 v(xmacro.xrow5.xc7_qb)={vdd} v(xmacro.xrow5.xc8_q)={vdd} v(xmacro.xrow5.xc8_qb)=0 v(xmacro.xrow5.xc9_q)=0 v(xmacro.xrow5.xc9_qb)={vdd} v(xmacro.xrow5.xc10_q)={vdd} v(xmacro.xrow5.xc10_qb)=0 v(xmacro.xrow5.xc11_q)=0 v(xmacro.xrow5.xc11_qb)={vdd} v(xmacro.xrow5.xc12_q)={vdd} v(xmacro.xrow5.xc12_qb)=0 v(xmacro.xrow5.xc13_q)=0 v(xmacro.xrow5.xc13_qb)={vdd} v(xmacro.xrow5.xc14_q)={vdd} v(xmacro.xrow5.xc14_qb)=0 v(xmacro.xrow5.xc15_q)=0 v(xmacro.xrow5.xc15_qb)={vdd}
.ic v(xmacro.xrow6.xc0_q)=0 v(xmacro.xrow6.xc0_qb)={vdd} v(xmacro.xrow6.xc1_q)={vdd} v(xmacro.xrow6.xc1_qb)=0 v(xmacro.xrow6.xc2_q)=0 v(xmacro.xrow6.xc2_qb)={vdd} v(xmacro.xrow6.xc3_q)={vdd} v(xmacro.xrow6.xc3_qb)=0 v(xmacro.xrow6.xc4_q)=0 v(xmacro.xrow6.xc4_qb)={vdd} v(xmacro.xrow6.xc5_q)={vdd} v(xmacro.xrow6.xc5_qb)=0 v(xmacro.xrow6.xc6_q)=0 v(xmacro.xrow6.xc6_qb)={vdd} v(xmacro.xrow6.xc7_q)={vdd} v(xmacro.xrow6.xc7_qb)=0 v(xmacro.xrow6.xc8_q)=0 v(xmacro.xrow6.xc8_qb)={vdd} v(xmacro.xrow6.xc9_q)={vdd} v(xmacro.xrow6.xc9_qb)=0 v(xmacro.xrow6.xc10_q)=0 v(xmacro.xrow6.xc10_qb)={vdd} v(xmacro.xrow6.xc11_q)={vdd} v(xmacro.xrow6.xc11_qb)=0 v(xmacro.xrow6.xc12_q)=0 v(xmacro.xrow6.xc12_qb)={vdd} v(xmacro.xrow6.xc13_q)={vdd} v(xmacro.xrow6.xc13_qb)=0 v(xmacro.xrow6.xc14_q)=0 v(xmacro.xrow6.xc14_qb)={vdd} v(xmacro.xrow6.xc15_q)={vdd} v(xmacro.xrow6.xc15_qb)=0
.ic v(xmacro.xrow7.xc0_q)={vdd} v(xmacro.xrow7.xc0_qb)=0 v(xmacro.xrow7.xc1_q)=0 v(xmacro.xrow7.xc1_qb)={vdd} v(xmacro.xrow7.xc2_q)={vdd} v(xmacro.xrow7.xc2_qb)=0 v(xmacro.xrow7.xc3_q)=0 v(xmacro.xrow7.xc3_qb)={vdd} v(xmacro.xrow7.xc4_q)={vdd} v(xmacro.xrow7.xc4_qb)=0 v(xmacro.xrow7.xc5_q)=0 v(xmacro.xrow7.xc5_qb)={vdd} v(xmacro.xrow7.xc6_q)={vdd} v(xmacro.xrow7.xc6_qb)=0 v(xmacro.xrow7.xc7_q)=0 v(xmacro.xrow7.xc7_qb)={vdd} v(xmacro.xrow7.xc8_q)={vdd} v(xmacro.xrow7.xc8_qb)=0 v(xmacro.xrow7.xc9_q)=0 v(xmacro.xrow7.xc9_qb)={vdd} v(xmacro.xrow7.xc10_q)={vdd} v(xmacro.xrow7.xc10_qb)=0 v(xmacro.xrow7.xc11_q)=0 v(xmacro.xrow7.xc11_qb)={vdd} v(xmacro.xrow7.xc12_q)={vdd} v(xmacro.xrow7.xc12_qb)=0 v(xmacro.xrow7.xc13_q)=0 v(xmacro.xrow7.xc13_qb)={vdd} v(xmacro.xrow7.xc14_q)={vdd} v(xmacro.xrow7.xc14_qb)=0 v(xmacro.xrow7.xc15_q)=0 v(xmacro.xrow7.xc15_qb)={vdd}
.ic v(xmacro.xrow8.xc0_q)=0 v(xmacro.xrow8.xc0_qb)={vdd} v(xmacro.xrow8.xc1_q)={vdd} v(xmacro.xrow8.xc1_qb)=0 v(xmacro.xrow8.xc2_q)=0 v(xmacro.xrow8.xc2_qb)={vdd} v(xmacro.xrow8.xc3_q)={vdd} v(xmacro.xrow8.xc3_qb)=0 v(xmacro.xrow8.xc4_q)=0 v(xmacro.xrow8.xc4_qb)={vdd} v(xmacro.xrow8.xc5_q)={vdd} v(xmacro.xrow8.xc5_qb)=0 v(xmacro.xrow8.xc6_q)=0 v(xmacro.xrow8.xc6_qb)={vdd} v(xmacro.xrow8.xc7_q)={vdd} v(xmacro.xrow8.xc7_qb)=0 v(xmacro.xrow8.xc8_q)=0 v(xmacro.xrow8.xc8_qb)={vdd} v(xmacro.xrow8.xc9_q)={vdd} v(xmacro.xrow8.xc9_qb)=0 v(xmacro.xrow8.xc10_q)=0 v(xmacro.xrow8.xc10_qb)={vdd} v(xmacro.xrow8.xc11_q)={vdd} v(xmacro.xrow8.xc11_qb)=0 v(xmacro.xrow8.xc12_q)=0 v(xmacro.xrow8.xc12_qb)={vdd} v(xmacro.xrow8.xc13_q)={vdd} v(xmacro.xrow8.xc13_qb)=0 v(xmacro.xrow8.xc14_q)=0 v(xmacro.xrow8.xc14_qb)={vdd} v(xmacro.xrow8.xc15_q)={vdd} v(xmacro.xrow8.xc15_qb)=0
.ic v(xmacro.xrow9.xc0_q)={vdd} v(xmacro.xrow9.xc0_qb)=0 v(xmacro.xrow9.xc1_q)=0 v(xmacro.xrow9.xc1_qb)={vdd} v(xmacro.xrow9.xc2_q)={vdd} v(xmacro.xrow9.xc2_qb)=0 v(xmacro.xrow9.xc3_q)=0 v(xmacro.xrow9.xc3_qb)={vdd} v(xmacro.xrow9.xc4_q)={vdd} v(xmacro.xrow9.xc4_qb)=0 v(xmacro.xrow9.xc5_q)=0 v(xmacro.xrow9.xc5_qb)={vdd} v(xmacro.xrow9.xc6_q)={vdd} v(xmacro.xrow9.xc6_qb)=0 v(xmacro.xrow9.xc7_q)=0 v(xmacro.xrow9.xc7_qb)={vdd} v(xmacro.xrow9.xc8_q)={vdd} v(xmacro.xrow9.xc8_qb)=0 v(xmacro.xrow9.xc9_q)=0 v(xmacro.xrow9.xc9_qb)={vdd} v(xmacro.xrow9.xc10_q)={vdd} v(xmacro.xrow9.xc10_qb)=0 v(xmacro.xrow9.xc11_q)=0 v(xmacro.xrow9.xc11_qb)={vdd} v(xmacro.xrow9.xc12_q)={vdd} v(xmacro.xrow9.xc12_qb)=0 v(xmacro.xrow9.xc13_q)=0 v(xmacro.xrow9.xc13_qb)={vdd} v(xmacro.xrow9.xc14_q)={vdd} v(xmacro.xrow9.xc14_qb)=0 v(xmacro.xrow9.xc15_q)=0 v(xmacro.xrow9.xc15_qb)={vdd}
.ic v(xmacro.xrow10.xc0_q)=0 v(xmacro.xrow10.xc0_qb)={vdd} v(xmacro.xrow10.xc1_q)={vdd} v(xmacro.xrow10.xc1_qb)=0 v(xmacro.xrow10.xc2_q)=0 v(xmacro.xrow10.xc2_qb)={vdd} v(xmacro.xrow10.xc3_q)={vdd} v(xmacro.xrow10.xc3_qb)=0 v(xmacro.xrow10.xc4_q)=0 v(xmacro.xrow10.xc4_qb)={vdd} v(xmacro.xrow10.xc5_q)={vdd} v(xmacro.xrow10.xc5_qb)=0 v(xmacro.xrow10.xc6_q)=0 v(xmacro.xrow10.xc6_qb)={vdd} v(xmacro.xrow10.xc7_q)={vdd} v(xmacro.xrow10.xc7_qb)=0 v(xmacro.xrow10.xc8_q)=0 v(xmacro.xrow10.xc8_qb)={vdd} v(xmacro.xrow10.xc9_q)={vdd} v(xmacro.xrow10.xc9_qb)=0 v(xmacro.xrow10.xc10_q)=0 v(xmacro.xrow10.xc10_qb)={vdd} v(xmacro.xrow10.xc11_q)={vdd} v(xmacro.xrow10.xc11_qb)=0 v(xmacro.xrow10.xc12_q)=0 v(xmacro.xrow10.xc12_qb)={vdd} v(xmacro.xrow10.xc13_q)={vdd} v(xmacro.xrow10.xc13_qb)=0 v(xmacro.xrow10.xc14_q)=0 v(xmacro.xrow10.xc14_qb)={vdd} v(xmacro.xrow10.xc15_q)={vdd} v(xmacro.xrow10.xc15_qb)=0
.ic v(xmacro.xrow11.xc0_q)={vdd} v(xmacro.xrow11.xc0_qb)=0 v(xmacro.xrow11.xc1_q)=0 v(xmacro.xrow11.xc1_qb)={vdd} v(xmacro.xrow11.xc2_q)={vdd} v(xmacro.xrow11.xc2_qb)=0 v(xmacro.xrow11.xc3_q)=0 v(xmacro.xrow11.xc3_qb)={vdd} v(xmacro.xrow11.xc4_q)={vdd} v(xmacro.xrow11.xc4_qb)=0 v(xmacro.xrow11.xc5_q)=0 v(xmacro.xrow11.xc5_qb)={vdd} v(xmacro.xrow11.xc6_q)={vdd} v(xmacro.xrow11.xc6_qb)=0 v(xmacro.xrow11.xc7_q)=0 v(xmacro.xrow11.xc7_qb)={vdd} v(xmacro.xrow11.xc8_q)={vdd} v(xmacro.xrow11.xc8_qb)=0 v(xmacro.xrow11.xc9_q)=0 v(xmacro.xrow11.xc9_qb)={vdd} v(xmacro.xrow11.xc10_q)={vdd} v(xmacro.xrow11.xc10_qb)=0 v(xmacro.xrow11.xc11_q)=0 v(xmacro.xrow11.xc11_qb)={vdd} v(xmacro.xrow11.xc12_q)={vdd} v(xmacro.xrow11.xc12_qb)=0 v(xmacro.xrow11.xc13_q)=0 v(xmacro.xrow11.xc13_qb)={vdd} v(xmacro.xrow11.xc14_q)={vdd} v(xmacro.xrow11.xc14_qb)=0 v(xmacro.xrow11.xc15_q)=0 v(xmacro.xrow11.xc15_qb)={vdd}
.ic v(xmacro.xrow12.xc0_q)=0 v(xmacro.xrow12.xc0_qb)={vdd} v(xmacro.xrow12.xc1_q)={vdd} v(xmacro.xrow12.xc1_qb)=0 v(xmacro.xrow12.xc2_q)=0 v(xmacro.xrow12.xc2_qb)={vdd} v(xmacro.xrow12.xc3_q)={vdd} v(xmacro.xrow12.xc3_qb)=0 v(xmacro.xrow12.xc4_q)=0 v(xmacro.xrow12.xc4_qb)={vdd} v(xmacro.xrow12.xc5_q)={vdd} v(xmacro.xrow12.xc5_qb)=0 v(xmacro.xrow12.xc6_q)=0 v(xmacro.xrow12.xc6_qb)={vdd} v(xmacro.xrow12.xc7_q)={vdd} v(xmacro.xrow12.xc7_qb)=0 v(xmacro.xrow12.xc8_q)=0 v(xmacro.xrow12.xc8_qb)={vdd} v(xmacro.xrow12.xc9_q)={vdd} v(xmacro.xrow12.xc9_qb)=0 v(xmacro.xrow12.xc10_q)=0 v(xmacro.xrow12.xc10_qb)={vdd} v(xmacro.xrow12.xc11_q)={vdd} v(xmacro.xrow12.xc11_qb)=0 v(xmacro.xrow12.xc12_q)=0 v(xmacro.xrow12.xc12_qb)={vdd} v(xmacro.xrow12.xc13_q)={vdd} v(xmacro.xrow12.xc13_qb)=0 v(xmacro.xrow12.xc14_q)=0 v(xmacro.xrow12.xc14_qb)={vdd} v(xmacro.xrow12.xc15_q)={vdd} v(xmacro.xrow12.xc15_qb)=0
.ic v(xmacro.xrow13.xc0_q)={vdd} v(xmacro.xrow13.xc0_qb)=0 v(xmacro.xrow13.xc1_q)=0 v(xmacro.xrow13.xc1_qb)={vdd} v(xmacro.xrow13.xc2_q)={vdd} v(xmacro.xrow13.xc2_qb)=0 v(xmacro.xrow13.xc3_q)=0 v(xmacro.xrow13.xc3_qb)={vdd} v(xmacro.xrow13.xc4_q)={vdd} v(xmacro.xrow13.xc4_qb)=0 v(xmacro.xrow13.xc5_q)=0 v(xmacro.xrow13.xc5_qb)={vdd} v(xmacro.xrow13.xc6_q)={vdd} v(xmacro.xrow13.xc6_qb)=0 v(xmacro.xrow13.xc7_q)=0 v(xmacro.xrow13.xc7_qb)={vdd} v(xmacro.xrow13.xc8_q)={vdd} v(xmacro.xrow13.xc8_qb)=0 v(xmacro.xrow13.xc9_q)=0 v(xmacro.xrow13.xc9_qb)={vdd} v(xmacro.xrow13.xc10_q)={vdd} v(xmacro.xrow13.xc10_qb)=0 v(xmacro.xrow13.xc11_q)=0 v(xmacro.xrow13.xc11_qb)={vdd} v(xmacro.xrow13.xc12_q)={vdd} v(xmacro.xrow13.xc12_qb)=0 v(xmacro.xrow13.xc13_q)=0 v(xmacro.xrow13.xc13_qb)={vdd} v(xmacro.xrow13.xc14_q)={vdd} v(xmacro.xrow13.xc14_qb)=0 v(xmacro.xrow13.xc15_q)=0 v(xmacro.xrow13.xc15_qb)={vdd}
.ic v(xmacro.xrow14.xc0_q)=0 v(xmacro.xrow14.xc0_qb)={vdd} v(xmacro.xrow14.xc1_q)={vdd} v(xmacro.xrow14.xc1_qb)=0 v(xmacro.xrow14.xc2_q)=0 v(xmacro.xrow14.xc2_qb)={vdd} v(xmacro.xrow14.xc3_q)={vdd} v(xmacro.xrow14.xc3_qb)=0 v(xmacro.xrow14.xc4_q)=0 v(xmacro.xrow14.xc4_qb)={vdd} v(xmacro.xrow14.xc5_q)={vdd} v(xmacro.xrow14.xc5_qb)=0 v(xmacro.xrow14.xc6_q)=0 v(xmacro.xrow14.xc6_qb)={vdd} v(xmacro.xrow14.xc7_q)={vdd} v(xmacro.xrow14.xc7_qb)=0 v(xmacro.xrow14.xc8_q)=0 v(xmacro.xrow14.xc8_qb)={vdd} v(xmacro.xrow14.xc9_q)={vdd} v(xmacro.xrow14.xc9_qb)=0 v(xmacro.xrow14.xc10_q)=0 v(xmacro.xrow14.xc10_qb)={vdd} v(xmacro.xrow14.xc11_q)={vdd} v(xmacro.xrow14.xc11_qb)=0 v(xmacro.xrow14.xc12_q)=0 v(xmacro.xrow14.xc12_qb)={vdd} v(xmacro.xrow14.xc13_q)={vdd} v(xmacro.xrow14.xc13_qb)=0 v(xmacro.xrow14.xc14_q)=0 v(xmacro.xrow14.xc14_qb)={vdd} v(xmacro.xrow14.xc15_q)={vdd} v(xmacro.xrow14.xc15_qb)=0
.ic v(xmacro.xrow15.xc0_q)={vdd} v(xmacro.xrow15.xc0_qb)=0 v(xmacro.xrow15.xc1_q)=0 v(xmacro.xrow15.xc1_qb)={vdd} v(xmacro.xrow15.xc2_q)={vdd} v(xmacro.xrow15.xc2_qb)=0 v(xmacro.xrow15.xc3_q)=0 v(xmacro.xrow15.xc3_qb)={vdd} v(xmacro.xrow15.xc4_q)={vdd} v(xmacro.xrow15.xc4_qb)=0 v(xmacro.xrow15.xc5_q)=0 v(xmacro.xrow15.xc5_qb)={vdd} v(xmacro.xrow15.xc6_q)={vdd} v(xmacro.xrow15.xc6_qb)=0 v(xmacro.xrow15.xc7_q)=0 v(xmacro.xrow15.xc7_qb)={vdd} v(xmacro.xrow15.xc8_q)={vdd} v(xmacro.xrow15.xc8_qb)=0 v(xmacro.xrow15.xc9_q)=0 v(xmacro.xrow15.xc9_qb)={vdd} v(xmacro.xrow15.xc10_q)={vdd} v(xmacro.xrow15.xc10_qb)=0 v(xmacro.xrow15.xc11_q)=0 v(xmacro.xrow15.xc11_qb)={vdd} v(xmacro.xrow15.xc12_q)={vdd} v(xmacro.xrow15.xc12_qb)=0 v(xmacro.xrow15.xc13_q)=0 v(xmacro.xrow15.xc13_qb)={vdd} v(xmacro.xrow15.xc14_q)={vdd} v(xmacro.xrow15.xc14_qb)=0 v(xmacro.xrow15.xc15_q)=0 v(xmacro.xrow15.xc15_qb)={vdd}

.control
save v(vdd) v(vpb) v(vnb) i(vdd) i(vpb) i(vnb) v(clk)
save v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7)
save v(dout8) v(dout9) v(dout10) v(dout11) v(dout12) v(dout13) v(dout14) v(dout15)
* Start from the initial conditions with the supplies already up, because the operating point of
* the whole macro falls into gmin stepping and does not finish.
tran 1n 800n 0 2n uic
let half = v(vdd)[0] / 2

* reads at edges 1 to 8 (100 to 450 ns), each bit must follow the word read
let read_errors = 0
let edge = 1
while edge lt 9
  let at = (50 + 50 * edge + 24) * 1e-9
  let bit = 0
  while bit lt 16
    let level = -1
    meas tran level find v(dout{$&bit}) at=$&at
    let expected = (edge + bit) % 2
    if (level lt -0.5) or ((level gt half) ne (expected eq 1))
      let read_errors = read_errors + 1
    end
    let bit = bit + 1
  end
  let edge = edge + 1
end
echo "read_errors = $&read_errors"

* power delivered by vdd, vpb and vnb
let power = -(v(vdd) * i(vdd) + v(vpb) * i(vpb) + v(vnb) * i(vnb))
let reads_j = -1
let idle_w = -1
meas tran reads_j integ power from=99.5n to=499.5n
meas tran idle_w avg power from=600n to=800n

if (read_errors eq 0) and (reads_j gt 0) and (idle_w gt 0)
  let read_pj = 1e12 * (reads_j - idle_w * 400e-9) / 8
  let idle_power_uw = 1e6 * idle_w
  echo "read_pj = $&read_pj"
  echo "idle_power_uw = $&idle_power_uw"
else
  echo "energy: a read failed or a measure failed, no figure"
end
.endc
.end
