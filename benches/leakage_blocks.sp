leakage_blocks: dormant macro with a supply of its own for each block
* Gear, because with trapezoidal integration the block currents rang for hundreds of ns after the
* power-up step and never settled within the window.
.option gmin=1e-15 method=gear
.include $ROOT/build/cal/lamwell_cal_cells.sp
.include $ROOT/spice/lamwell.sp

* The macro is repeated below with every periphery block on its own supply, so it must follow
* lamwell and lamwell_periphery. The drawn row has one vdd pin, so the rows share one supply.
.subckt leakage_macro clk a0 a1 a2 a3 we d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 start
+ code0 code1 code2 code3 cal_active rep_q dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8
+ dout9 dout10 dout11 dout12 dout13 dout14 dout15 vdd_control vdd_decoder vdd_delay vdd_column0
+ vdd_column1 vdd_column2 vdd_column3 vdd_column4 vdd_column5 vdd_column6 vdd_column7 vdd_column8
+ vdd_column9 vdd_column10 vdd_column11 vdd_column12 vdd_column13 vdd_column14 vdd_column15
+ vdd_replica vdd_rows vss vpb vnb
xctl clk a0 a1 a2 a3 we d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 cal_active sae al0 al1
+ al2 al3 dl0 dl1 dl2 dl3 dl4 dl5 dl6 dl7 dl8 dl9 dl10 dl11 dl12 dl13 dl14 dl15 act wlen wen pre_n
+ rd_start vdd_control vss vpb vnb lamwell_control
xdec al0 al1 al2 al3 act sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13
+ sel14 sel15 vdd_decoder vss vpb lamwell_decoder
xdly rd_start code0 code1 code2 code3 sae vdd_delay vss lamwell_delay_line
xcol0 bl0 blb0 pre_n wen dl0 sae dout0 vdd_column0 vss lamwell_column
xcol1 bl1 blb1 pre_n wen dl1 sae dout1 vdd_column1 vss lamwell_column
xcol2 bl2 blb2 pre_n wen dl2 sae dout2 vdd_column2 vss lamwell_column
xcol3 bl3 blb3 pre_n wen dl3 sae dout3 vdd_column3 vss lamwell_column
xcol4 bl4 blb4 pre_n wen dl4 sae dout4 vdd_column4 vss lamwell_column
xcol5 bl5 blb5 pre_n wen dl5 sae dout5 vdd_column5 vss lamwell_column
xcol6 bl6 blb6 pre_n wen dl6 sae dout6 vdd_column6 vss lamwell_column
xcol7 bl7 blb7 pre_n wen dl7 sae dout7 vdd_column7 vss lamwell_column
xcol8 bl8 blb8 pre_n wen dl8 sae dout8 vdd_column8 vss lamwell_column
xcol9 bl9 blb9 pre_n wen dl9 sae dout9 vdd_column9 vss lamwell_column
xcol10 bl10 blb10 pre_n wen dl10 sae dout10 vdd_column10 vss lamwell_column
xcol11 bl11 blb11 pre_n wen dl11 sae dout11 vdd_column11 vss lamwell_column
xcol12 bl12 blb12 pre_n wen dl12 sae dout12 vdd_column12 vss lamwell_column
xcol13 bl13 blb13 pre_n wen dl13 sae dout13 vdd_column13 vss lamwell_column
xcol14 bl14 blb14 pre_n wen dl14 sae dout14 vdd_column14 vss lamwell_column
xcol15 bl15 blb15 pre_n wen dl15 sae dout15 vdd_column15 vss lamwell_column
xrcol rbl rblb pre_n sae start act wlen rep_q vdd_replica vss lamwell_replica_column
cbl0 bl0 vss 25f
cblb0 blb0 vss 25f
cbl1 bl1 vss 25f
cblb1 blb1 vss 25f
cbl2 bl2 vss 25f
cblb2 blb2 vss 25f
cbl3 bl3 vss 25f
cblb3 blb3 vss 25f
cbl4 bl4 vss 25f
cblb4 blb4 vss 25f
cbl5 bl5 vss 25f
cblb5 blb5 vss 25f
cbl6 bl6 vss 25f
cblb6 blb6 vss 25f
cbl7 bl7 vss 25f
cblb7 blb7 vss 25f
cbl8 bl8 vss 25f
cblb8 blb8 vss 25f
cbl9 bl9 vss 25f
cblb9 blb9 vss 25f
cbl10 bl10 vss 25f
cblb10 blb10 vss 25f
cbl11 bl11 vss 25f
cblb11 blb11 vss 25f
cbl12 bl12 vss 25f
cblb12 blb12 vss 25f
cbl13 bl13 vss 25f
cblb13 blb13 vss 25f
cbl14 bl14 vss 25f
cblb14 blb14 vss 25f
cbl15 bl15 vss 25f
cblb15 blb15 vss 25f
crbl rbl vss 25f
crblb rblb vss 25f
csel0 sel0 vss 3f
csel1 sel1 vss 3f
csel2 sel2 vss 3f
csel3 sel3 vss 3f
csel4 sel4 vss 3f
csel5 sel5 vss 3f
csel6 sel6 vss 3f
csel7 sel7 vss 3f
csel8 sel8 vss 3f
csel9 sel9 vss 3f
csel10 sel10 vss 3f
csel11 sel11 vss 3f
csel12 sel12 vss 3f
csel13 sel13 vss 3f
csel14 sel14 vss 3f
csel15 sel15 vss 3f
cdl0 dl0 vss 5f
cdl1 dl1 vss 5f
cdl2 dl2 vss 5f
cdl3 dl3 vss 5f
cdl4 dl4 vss 5f
cdl5 dl5 vss 5f
cdl6 dl6 vss 5f
cdl7 dl7 vss 5f
cdl8 dl8 vss 5f
cdl9 dl9 vss 5f
cdl10 dl10 vss 5f
cdl11 dl11 vss 5f
cdl12 dl12 vss 5f
cdl13 dl13 vss 5f
cdl14 dl14 vss 5f
cdl15 dl15 vss 5f
cwen wen vss 10f
csae sae vss 10f
cpre pre_n vss 10f
cwlen wlen vss 10f
cact act vss 10f
* p-well hold gate for power-up, on the rows' supply
xwellhold vdd_rows vss vpb vnb hold lamwell_well_hold
xrow0 sel0 wlen bl0 blb0 bl1 blb1 bl2 blb2 bl3 blb3 bl4 blb4 bl5 blb5 bl6 blb6 bl7 blb7 bl8 blb8 bl9
+ blb9 bl10 blb10 bl11 blb11 bl12 blb12 bl13 blb13 bl14 blb14 bl15 blb15 rbl rblb nw0 pw0 vdd_rows
+ vss vpb vnb hold lamwell_row
xrow1 sel1 wlen bl0 blb0 bl1 blb1 bl2 blb2 bl3 blb3 bl4 blb4 bl5 blb5 bl6 blb6 bl7 blb7 bl8 blb8 bl9
+ blb9 bl10 blb10 bl11 blb11 bl12 blb12 bl13 blb13 bl14 blb14 bl15 blb15 rbl rblb nw1 pw1 vdd_rows
+ vss vpb vnb hold lamwell_row
xrow2 sel2 wlen bl0 blb0 bl1 blb1 bl2 blb2 bl3 blb3 bl4 blb4 bl5 blb5 bl6 blb6 bl7 blb7 bl8 blb8 bl9
+ blb9 bl10 blb10 bl11 blb11 bl12 blb12 bl13 blb13 bl14 blb14 bl15 blb15 rbl rblb nw2 pw2 vdd_rows
+ vss vpb vnb hold lamwell_row
xrow3 sel3 wlen bl0 blb0 bl1 blb1 bl2 blb2 bl3 blb3 bl4 blb4 bl5 blb5 bl6 blb6 bl7 blb7 bl8 blb8 bl9
+ blb9 bl10 blb10 bl11 blb11 bl12 blb12 bl13 blb13 bl14 blb14 bl15 blb15 rbl rblb nw3 pw3 vdd_rows
+ vss vpb vnb hold lamwell_row
xrow4 sel4 wlen bl0 blb0 bl1 blb1 bl2 blb2 bl3 blb3 bl4 blb4 bl5 blb5 bl6 blb6 bl7 blb7 bl8 blb8 bl9
+ blb9 bl10 blb10 bl11 blb11 bl12 blb12 bl13 blb13 bl14 blb14 bl15 blb15 rbl rblb nw4 pw4 vdd_rows
+ vss vpb vnb hold lamwell_row
xrow5 sel5 wlen bl0 blb0 bl1 blb1 bl2 blb2 bl3 blb3 bl4 blb4 bl5 blb5 bl6 blb6 bl7 blb7 bl8 blb8 bl9
+ blb9 bl10 blb10 bl11 blb11 bl12 blb12 bl13 blb13 bl14 blb14 bl15 blb15 rbl rblb nw5 pw5 vdd_rows
+ vss vpb vnb hold lamwell_row
xrow6 sel6 wlen bl0 blb0 bl1 blb1 bl2 blb2 bl3 blb3 bl4 blb4 bl5 blb5 bl6 blb6 bl7 blb7 bl8 blb8 bl9
+ blb9 bl10 blb10 bl11 blb11 bl12 blb12 bl13 blb13 bl14 blb14 bl15 blb15 rbl rblb nw6 pw6 vdd_rows
+ vss vpb vnb hold lamwell_row
xrow7 sel7 wlen bl0 blb0 bl1 blb1 bl2 blb2 bl3 blb3 bl4 blb4 bl5 blb5 bl6 blb6 bl7 blb7 bl8 blb8 bl9
+ blb9 bl10 blb10 bl11 blb11 bl12 blb12 bl13 blb13 bl14 blb14 bl15 blb15 rbl rblb nw7 pw7 vdd_rows
+ vss vpb vnb hold lamwell_row
xrow8 sel8 wlen bl0 blb0 bl1 blb1 bl2 blb2 bl3 blb3 bl4 blb4 bl5 blb5 bl6 blb6 bl7 blb7 bl8 blb8 bl9
+ blb9 bl10 blb10 bl11 blb11 bl12 blb12 bl13 blb13 bl14 blb14 bl15 blb15 rbl rblb nw8 pw8 vdd_rows
+ vss vpb vnb hold lamwell_row
xrow9 sel9 wlen bl0 blb0 bl1 blb1 bl2 blb2 bl3 blb3 bl4 blb4 bl5 blb5 bl6 blb6 bl7 blb7 bl8 blb8 bl9
+ blb9 bl10 blb10 bl11 blb11 bl12 blb12 bl13 blb13 bl14 blb14 bl15 blb15 rbl rblb nw9 pw9 vdd_rows
+ vss vpb vnb hold lamwell_row
xrow10 sel10 wlen bl0 blb0 bl1 blb1 bl2 blb2 bl3 blb3 bl4 blb4 bl5 blb5 bl6 blb6 bl7 blb7 bl8 blb8
+ bl9 blb9 bl10 blb10 bl11 blb11 bl12 blb12 bl13 blb13 bl14 blb14 bl15 blb15 rbl rblb nw10 pw10
+ vdd_rows vss vpb vnb hold lamwell_row
xrow11 sel11 wlen bl0 blb0 bl1 blb1 bl2 blb2 bl3 blb3 bl4 blb4 bl5 blb5 bl6 blb6 bl7 blb7 bl8 blb8
+ bl9 blb9 bl10 blb10 bl11 blb11 bl12 blb12 bl13 blb13 bl14 blb14 bl15 blb15 rbl rblb nw11 pw11
+ vdd_rows vss vpb vnb hold lamwell_row
xrow12 sel12 wlen bl0 blb0 bl1 blb1 bl2 blb2 bl3 blb3 bl4 blb4 bl5 blb5 bl6 blb6 bl7 blb7 bl8 blb8
+ bl9 blb9 bl10 blb10 bl11 blb11 bl12 blb12 bl13 blb13 bl14 blb14 bl15 blb15 rbl rblb nw12 pw12
+ vdd_rows vss vpb vnb hold lamwell_row
xrow13 sel13 wlen bl0 blb0 bl1 blb1 bl2 blb2 bl3 blb3 bl4 blb4 bl5 blb5 bl6 blb6 bl7 blb7 bl8 blb8
+ bl9 blb9 bl10 blb10 bl11 blb11 bl12 blb12 bl13 blb13 bl14 blb14 bl15 blb15 rbl rblb nw13 pw13
+ vdd_rows vss vpb vnb hold lamwell_row
xrow14 sel14 wlen bl0 blb0 bl1 blb1 bl2 blb2 bl3 blb3 bl4 blb4 bl5 blb5 bl6 blb6 bl7 blb7 bl8 blb8
+ bl9 blb9 bl10 blb10 bl11 blb11 bl12 blb12 bl13 blb13 bl14 blb14 bl15 blb15 rbl rblb nw14 pw14
+ vdd_rows vss vpb vnb hold lamwell_row
xrow15 sel15 wlen bl0 blb0 bl1 blb1 bl2 blb2 bl3 blb3 bl4 blb4 bl5 blb5 bl6 blb6 bl7 blb7 bl8 blb8
+ bl9 blb9 bl10 blb10 bl11 blb11 bl12 blb12 bl13 blb13 bl14 blb14 bl15 blb15 rbl rblb nw15 pw15
+ vdd_rows vss vpb vnb hold lamwell_row
xtubp0 pw0 nw0 lamwell_tub_pw area=143 perim=112
xtubs0 vss nw0 lamwell_tub_ps area=370 perim=143
xtubp1 pw1 nw1 lamwell_tub_pw area=143 perim=112
xtubs1 vss nw1 lamwell_tub_ps area=370 perim=143
xtubp2 pw2 nw2 lamwell_tub_pw area=143 perim=112
xtubs2 vss nw2 lamwell_tub_ps area=370 perim=143
xtubp3 pw3 nw3 lamwell_tub_pw area=143 perim=112
xtubs3 vss nw3 lamwell_tub_ps area=370 perim=143
xtubp4 pw4 nw4 lamwell_tub_pw area=143 perim=112
xtubs4 vss nw4 lamwell_tub_ps area=370 perim=143
xtubp5 pw5 nw5 lamwell_tub_pw area=143 perim=112
xtubs5 vss nw5 lamwell_tub_ps area=370 perim=143
xtubp6 pw6 nw6 lamwell_tub_pw area=143 perim=112
xtubs6 vss nw6 lamwell_tub_ps area=370 perim=143
xtubp7 pw7 nw7 lamwell_tub_pw area=143 perim=112
xtubs7 vss nw7 lamwell_tub_ps area=370 perim=143
xtubp8 pw8 nw8 lamwell_tub_pw area=143 perim=112
xtubs8 vss nw8 lamwell_tub_ps area=370 perim=143
xtubp9 pw9 nw9 lamwell_tub_pw area=143 perim=112
xtubs9 vss nw9 lamwell_tub_ps area=370 perim=143
xtubp10 pw10 nw10 lamwell_tub_pw area=143 perim=112
xtubs10 vss nw10 lamwell_tub_ps area=370 perim=143
xtubp11 pw11 nw11 lamwell_tub_pw area=143 perim=112
xtubs11 vss nw11 lamwell_tub_ps area=370 perim=143
xtubp12 pw12 nw12 lamwell_tub_pw area=143 perim=112
xtubs12 vss nw12 lamwell_tub_ps area=370 perim=143
xtubp13 pw13 nw13 lamwell_tub_pw area=143 perim=112
xtubs13 vss nw13 lamwell_tub_ps area=370 perim=143
xtubp14 pw14 nw14 lamwell_tub_pw area=143 perim=112
xtubs14 vss nw14 lamwell_tub_ps area=370 perim=143
xtubp15 pw15 nw15 lamwell_tub_pw area=143 perim=112
xtubs15 vss nw15 lamwell_tub_ps area=370 perim=143
.ends leakage_macro

* well bias first, then the supplies
vnb vnb 0 pwl(0 0 10n {vnb})
vpb vpb 0 pwl(0 0 10n 0 30n {vpb})
vcontrol vdd_control 0 pwl(0 0 30n 0 50n {vdd})
vdecoder vdd_decoder 0 pwl(0 0 30n 0 50n {vdd})
vdelay vdd_delay 0 pwl(0 0 30n 0 50n {vdd})
vreplica vdd_replica 0 pwl(0 0 30n 0 50n {vdd})
vrows vdd_rows 0 pwl(0 0 30n 0 50n {vdd})
vcolumn0 vdd_column0 0 pwl(0 0 30n 0 50n {vdd})
vcolumn1 vdd_column1 0 pwl(0 0 30n 0 50n {vdd})
vcolumn2 vdd_column2 0 pwl(0 0 30n 0 50n {vdd})
vcolumn3 vdd_column3 0 pwl(0 0 30n 0 50n {vdd})
vcolumn4 vdd_column4 0 pwl(0 0 30n 0 50n {vdd})
vcolumn5 vdd_column5 0 pwl(0 0 30n 0 50n {vdd})
vcolumn6 vdd_column6 0 pwl(0 0 30n 0 50n {vdd})
vcolumn7 vdd_column7 0 pwl(0 0 30n 0 50n {vdd})
vcolumn8 vdd_column8 0 pwl(0 0 30n 0 50n {vdd})
vcolumn9 vdd_column9 0 pwl(0 0 30n 0 50n {vdd})
vcolumn10 vdd_column10 0 pwl(0 0 30n 0 50n {vdd})
vcolumn11 vdd_column11 0 pwl(0 0 30n 0 50n {vdd})
vcolumn12 vdd_column12 0 pwl(0 0 30n 0 50n {vdd})
vcolumn13 vdd_column13 0 pwl(0 0 30n 0 50n {vdd})
vcolumn14 vdd_column14 0 pwl(0 0 30n 0 50n {vdd})
vcolumn15 vdd_column15 0 pwl(0 0 30n 0 50n {vdd})

vddcal vddcal 0 pwl(0 0 30n 0 50n {vdd})
xcal clk start rep_q code0 code1 code2 code3 cal_active ready cal_fail vddcal 0 lamwell_cal_cells
cready ready 0 20f
cfail cal_fail 0 20f

* pins as in the leakage bench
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

xmacro clk a0 a1 a2 a3 we d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 start code0 code1
+ code2 code3 cal_active rep_q dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 dout10
+ dout11 dout12 dout13 dout14 dout15 vdd_control vdd_decoder vdd_delay vdd_column0 vdd_column1
+ vdd_column2 vdd_column3 vdd_column4 vdd_column5 vdd_column6 vdd_column7 vdd_column8 vdd_column9
+ vdd_column10 vdd_column11 vdd_column12 vdd_column13 vdd_column14 vdd_column15 vdd_replica vdd_rows
+ 0 vpb vnb leakage_macro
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

* checkerboard data, as in the leakage bench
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
.ic v(xmacro.xcol0.doutk)={vdd} v(xmacro.xcol1.doutk)=0 v(xmacro.xcol2.doutk)={vdd} v(xmacro.xcol3.doutk)=0 v(xmacro.xcol4.doutk)={vdd} v(xmacro.xcol5.doutk)=0 v(xmacro.xcol6.doutk)={vdd} v(xmacro.xcol7.doutk)=0
.ic v(xmacro.xcol8.doutk)={vdd} v(xmacro.xcol9.doutk)=0 v(xmacro.xcol10.doutk)={vdd} v(xmacro.xcol11.doutk)=0 v(xmacro.xcol12.doutk)={vdd} v(xmacro.xcol13.doutk)=0 v(xmacro.xcol14.doutk)={vdd} v(xmacro.xcol15.doutk)=0

.control
save v(vdd_control) i(vcontrol) i(vdecoder) i(vdelay) i(vreplica) i(vrows)
save i(vddcal) i(vpb) i(vnb)
let column = 0
while column lt 16
  save i(vcolumn{$&column}) v(dout{$&column})
  let column = column + 1
end
let row = 0
while row lt 16
  let column = 0
  while column lt 16
    save v(xmacro.xrow{$&row}.xc{$&column}_q) v(xmacro.xrow{$&row}.xc{$&column}_qb)
    let column = column + 1
  end
  let row = row + 1
end
tran 1n 600n 0 10n uic

* preset to failing values, since a failed meas keeps its old one
let control_a = 1
let decoder_a = 1
let delay_a = 1
let replica_a = 1
let rows_a = 1
let logic_a = 1
let vpb_a = 1
let vnb_a = 1
let early_a = 1
let late_a = 1
meas tran control_a avg i(vcontrol) from=400n to=600n
meas tran decoder_a avg i(vdecoder) from=400n to=600n
meas tran delay_a avg i(vdelay) from=400n to=600n
meas tran replica_a avg i(vreplica) from=400n to=600n
meas tran rows_a avg i(vrows) from=400n to=600n
meas tran logic_a avg i(vddcal) from=400n to=600n
meas tran vpb_a avg i(vpb) from=400n to=600n
meas tran vnb_a avg i(vnb) from=400n to=600n
let measured = 0
if (control_a lt 1) and (decoder_a lt 1) and (delay_a lt 1) and (replica_a lt 1) and (rows_a lt 1) and (logic_a lt 1) and (vpb_a lt 1) and (vnb_a lt 1)
  let measured = 1
end

* data columns one by one, with the state of their output
let half = v(vdd_control)[length(v(vdd_control)) - 1] / 2
let columns_a = 0
let column_max_a = 0
let supply_sum = i(vcontrol) + i(vdecoder) + i(vdelay) + i(vreplica) + i(vrows)
let column = 0
while column lt 16
  let column_a = 1
  meas tran column_a avg i(vcolumn{$&column}) from=400n to=600n
  if column_a ge 1
    let measured = 0
  end
  let columns_a = columns_a + column_a
  if column_a lt column_max_a
    let column_max_a = column_a
  end
  let dout_level = v(dout{$&column})[length(v(dout{$&column})) - 1]
  let dout_bit = dout_level gt half
  let column_na = -1e9 * column_a
  echo "column $&column: $&column_na nA with dout at $&dout_bit"
  let supply_sum = supply_sum + i(vcolumn{$&column})
  let column = column + 1
end
meas tran early_a avg supply_sum from=300n to=400n
meas tran late_a avg supply_sum from=400n to=600n

* every cell must hold a full-swing state through the window
let unheld = 0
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
    let column = column + 1
  end
  let row = row + 1
end
echo "cells_unheld = $&unheld"

if (measured eq 1) and (unheld eq 0) and (early_a lt 1) and (late_a lt 1)
  let control_na = -1e9 * control_a
  let decoder_na = -1e9 * decoder_a
  let delay_line_na = -1e9 * delay_a
  let columns_na = -1e9 * columns_a
  let column_max_na = -1e9 * column_max_a
  let replica_column_na = -1e9 * replica_a
  let rows_na = -1e9 * rows_a
  let vdd_na = -1e9 * late_a
  let logic_na = -1e9 * logic_a
  let vpb_na = -1e9 * vpb_a
  let vnb_na = 1e9 * vnb_a
  let dormant_ua = (vdd_na + logic_na + abs(vpb_na) + abs(vnb_na)) / 1000
  let settle_pct = 100 * (early_a - late_a) / late_a
  echo "control_na = $&control_na"
  echo "decoder_na = $&decoder_na"
  echo "delay_line_na = $&delay_line_na"
  echo "columns_na = $&columns_na"
  echo "column_max_na = $&column_max_na"
  echo "replica_column_na = $&replica_column_na"
  echo "rows_na = $&rows_na"
  echo "vdd_na = $&vdd_na"
  echo "logic_na = $&logic_na"
  echo "vpb_na = $&vpb_na"
  echo "vnb_na = $&vnb_na"
  echo "dormant_ua = $&dormant_ua"
  echo "vdd drift from the earlier window, percent: $&settle_pct"
else
  echo "leakage_blocks: a measure failed or a cell is not at full swing, no figure"
end
.endc
.end
