leakage: dormant macro and calibration logic, clock stopped low
* Gear, because with trapezoidal integration the supply currents rang for hundreds of ns after the
* power-up step and never settled within the window.
.option gmin=1e-15 method=gear
.include $ROOT/build/cal/lamwell_cal_cells.sp
.include $ROOT/spice/lamwell.sp

* A second copy of the macro, with every block on a supply of its own, gives the block figures.
* It repeats lamwell, lamwell_periphery and lamwell_row, so its sum is checked against the macro.
.subckt leakage_row sel wlen
+ bl0 blb0 bl1 blb1 bl2 blb2 bl3 blb3 bl4 blb4 bl5 blb5 bl6 blb6 bl7 blb7
+ bl8 blb8 bl9 blb9 bl10 blb10 bl11 blb11 bl12 blb12 bl13 blb13 bl14 blb14 bl15 blb15
+ rbl rblb nw pw vdd_driver vdd_cell vss vpb vnb
xnwell sel nw vdd_driver vss vpb lamwell_nwell_driver
xpwell sel pw vdd_driver vss vnb lamwell_pwell_driver
xwl sel wlen wl nw vdd_driver vss lamwell_wl_driver

xc0 bl0 blb0 wl nw pw vdd_cell vss lamwell_cell
xc1 bl1 blb1 wl nw pw vdd_cell vss lamwell_cell
xc2 bl2 blb2 wl nw pw vdd_cell vss lamwell_cell
xc3 bl3 blb3 wl nw pw vdd_cell vss lamwell_cell
xc4 bl4 blb4 wl nw pw vdd_cell vss lamwell_cell
xc5 bl5 blb5 wl nw pw vdd_cell vss lamwell_cell
xc6 bl6 blb6 wl nw pw vdd_cell vss lamwell_cell
xc7 bl7 blb7 wl nw pw vdd_cell vss lamwell_cell
xc8 bl8 blb8 wl nw pw vdd_cell vss lamwell_cell
xc9 bl9 blb9 wl nw pw vdd_cell vss lamwell_cell
xc10 bl10 blb10 wl nw pw vdd_cell vss lamwell_cell
xc11 bl11 blb11 wl nw pw vdd_cell vss lamwell_cell
xc12 bl12 blb12 wl nw pw vdd_cell vss lamwell_cell
xc13 bl13 blb13 wl nw pw vdd_cell vss lamwell_cell
xc14 bl14 blb14 wl nw pw vdd_cell vss lamwell_cell
xc15 bl15 blb15 wl nw pw vdd_cell vss lamwell_cell
xrep rbl rblb wl nw pw vdd_cell vss lamwell_replica_cell
cwl wl vss 10f
.ends leakage_row

.subckt leakage_macro clk a0 a1 a2 a3 we d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 start
+ code0 code1 code2 code3 cal_active rep_q dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8
+ dout9 dout10 dout11 dout12 dout13 dout14 dout15 vdd_control vdd_decoder vdd_delay vdd_column0
+ vdd_column1 vdd_column2 vdd_column3 vdd_column4 vdd_column5 vdd_column6 vdd_column7 vdd_column8
+ vdd_column9 vdd_column10 vdd_column11 vdd_column12 vdd_column13 vdd_column14 vdd_column15
+ vdd_replica vdd_driver vdd_cell vss vpb vnb
xctl clk a0 a1 a2 a3 we d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 cal_active sae al0 al1
+ al2 al3 dl0 dl1 dl2 dl3 dl4 dl5 dl6 dl7 dl8 dl9 dl10 dl11 dl12 dl13 dl14 dl15 act wlen wen pre_n
+ rd_start vdd_control vss vpb vnb lamwell_control
xdec al0 al1 al2 al3 act sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13
+ sel14 sel15 vdd_decoder vss lamwell_decoder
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
xrow0 sel0 wlen bl0 blb0 bl1 blb1 bl2 blb2 bl3 blb3 bl4 blb4 bl5 blb5 bl6 blb6 bl7 blb7 bl8 blb8 bl9
+ blb9 bl10 blb10 bl11 blb11 bl12 blb12 bl13 blb13 bl14 blb14 bl15 blb15 rbl rblb nw0 pw0 vdd_driver
+ vdd_cell vss vpb vnb leakage_row
xrow1 sel1 wlen bl0 blb0 bl1 blb1 bl2 blb2 bl3 blb3 bl4 blb4 bl5 blb5 bl6 blb6 bl7 blb7 bl8 blb8 bl9
+ blb9 bl10 blb10 bl11 blb11 bl12 blb12 bl13 blb13 bl14 blb14 bl15 blb15 rbl rblb nw1 pw1 vdd_driver
+ vdd_cell vss vpb vnb leakage_row
xrow2 sel2 wlen bl0 blb0 bl1 blb1 bl2 blb2 bl3 blb3 bl4 blb4 bl5 blb5 bl6 blb6 bl7 blb7 bl8 blb8 bl9
+ blb9 bl10 blb10 bl11 blb11 bl12 blb12 bl13 blb13 bl14 blb14 bl15 blb15 rbl rblb nw2 pw2 vdd_driver
+ vdd_cell vss vpb vnb leakage_row
xrow3 sel3 wlen bl0 blb0 bl1 blb1 bl2 blb2 bl3 blb3 bl4 blb4 bl5 blb5 bl6 blb6 bl7 blb7 bl8 blb8 bl9
+ blb9 bl10 blb10 bl11 blb11 bl12 blb12 bl13 blb13 bl14 blb14 bl15 blb15 rbl rblb nw3 pw3 vdd_driver
+ vdd_cell vss vpb vnb leakage_row
xrow4 sel4 wlen bl0 blb0 bl1 blb1 bl2 blb2 bl3 blb3 bl4 blb4 bl5 blb5 bl6 blb6 bl7 blb7 bl8 blb8 bl9
+ blb9 bl10 blb10 bl11 blb11 bl12 blb12 bl13 blb13 bl14 blb14 bl15 blb15 rbl rblb nw4 pw4 vdd_driver
+ vdd_cell vss vpb vnb leakage_row
xrow5 sel5 wlen bl0 blb0 bl1 blb1 bl2 blb2 bl3 blb3 bl4 blb4 bl5 blb5 bl6 blb6 bl7 blb7 bl8 blb8 bl9
+ blb9 bl10 blb10 bl11 blb11 bl12 blb12 bl13 blb13 bl14 blb14 bl15 blb15 rbl rblb nw5 pw5 vdd_driver
+ vdd_cell vss vpb vnb leakage_row
xrow6 sel6 wlen bl0 blb0 bl1 blb1 bl2 blb2 bl3 blb3 bl4 blb4 bl5 blb5 bl6 blb6 bl7 blb7 bl8 blb8 bl9
+ blb9 bl10 blb10 bl11 blb11 bl12 blb12 bl13 blb13 bl14 blb14 bl15 blb15 rbl rblb nw6 pw6 vdd_driver
+ vdd_cell vss vpb vnb leakage_row
xrow7 sel7 wlen bl0 blb0 bl1 blb1 bl2 blb2 bl3 blb3 bl4 blb4 bl5 blb5 bl6 blb6 bl7 blb7 bl8 blb8 bl9
+ blb9 bl10 blb10 bl11 blb11 bl12 blb12 bl13 blb13 bl14 blb14 bl15 blb15 rbl rblb nw7 pw7 vdd_driver
+ vdd_cell vss vpb vnb leakage_row
xrow8 sel8 wlen bl0 blb0 bl1 blb1 bl2 blb2 bl3 blb3 bl4 blb4 bl5 blb5 bl6 blb6 bl7 blb7 bl8 blb8 bl9
+ blb9 bl10 blb10 bl11 blb11 bl12 blb12 bl13 blb13 bl14 blb14 bl15 blb15 rbl rblb nw8 pw8 vdd_driver
+ vdd_cell vss vpb vnb leakage_row
xrow9 sel9 wlen bl0 blb0 bl1 blb1 bl2 blb2 bl3 blb3 bl4 blb4 bl5 blb5 bl6 blb6 bl7 blb7 bl8 blb8 bl9
+ blb9 bl10 blb10 bl11 blb11 bl12 blb12 bl13 blb13 bl14 blb14 bl15 blb15 rbl rblb nw9 pw9 vdd_driver
+ vdd_cell vss vpb vnb leakage_row
xrow10 sel10 wlen bl0 blb0 bl1 blb1 bl2 blb2 bl3 blb3 bl4 blb4 bl5 blb5 bl6 blb6 bl7 blb7 bl8 blb8
+ bl9 blb9 bl10 blb10 bl11 blb11 bl12 blb12 bl13 blb13 bl14 blb14 bl15 blb15 rbl rblb nw10 pw10
+ vdd_driver vdd_cell vss vpb vnb leakage_row
xrow11 sel11 wlen bl0 blb0 bl1 blb1 bl2 blb2 bl3 blb3 bl4 blb4 bl5 blb5 bl6 blb6 bl7 blb7 bl8 blb8
+ bl9 blb9 bl10 blb10 bl11 blb11 bl12 blb12 bl13 blb13 bl14 blb14 bl15 blb15 rbl rblb nw11 pw11
+ vdd_driver vdd_cell vss vpb vnb leakage_row
xrow12 sel12 wlen bl0 blb0 bl1 blb1 bl2 blb2 bl3 blb3 bl4 blb4 bl5 blb5 bl6 blb6 bl7 blb7 bl8 blb8
+ bl9 blb9 bl10 blb10 bl11 blb11 bl12 blb12 bl13 blb13 bl14 blb14 bl15 blb15 rbl rblb nw12 pw12
+ vdd_driver vdd_cell vss vpb vnb leakage_row
xrow13 sel13 wlen bl0 blb0 bl1 blb1 bl2 blb2 bl3 blb3 bl4 blb4 bl5 blb5 bl6 blb6 bl7 blb7 bl8 blb8
+ bl9 blb9 bl10 blb10 bl11 blb11 bl12 blb12 bl13 blb13 bl14 blb14 bl15 blb15 rbl rblb nw13 pw13
+ vdd_driver vdd_cell vss vpb vnb leakage_row
xrow14 sel14 wlen bl0 blb0 bl1 blb1 bl2 blb2 bl3 blb3 bl4 blb4 bl5 blb5 bl6 blb6 bl7 blb7 bl8 blb8
+ bl9 blb9 bl10 blb10 bl11 blb11 bl12 blb12 bl13 blb13 bl14 blb14 bl15 blb15 rbl rblb nw14 pw14
+ vdd_driver vdd_cell vss vpb vnb leakage_row
xrow15 sel15 wlen bl0 blb0 bl1 blb1 bl2 blb2 bl3 blb3 bl4 blb4 bl5 blb5 bl6 blb6 bl7 blb7 bl8 blb8
+ bl9 blb9 bl10 blb10 bl11 blb11 bl12 blb12 bl13 blb13 bl14 blb14 bl15 blb15 rbl rblb nw15 pw15
+ vdd_driver vdd_cell vss vpb vnb leakage_row
xtubp0 pw0 nw0 lamwell_tub_pw area=150 perim=100
xtubs0 vss nw0 lamwell_tub_ps area=500 perim=130
xtubp1 pw1 nw1 lamwell_tub_pw area=150 perim=100
xtubs1 vss nw1 lamwell_tub_ps area=500 perim=130
xtubp2 pw2 nw2 lamwell_tub_pw area=150 perim=100
xtubs2 vss nw2 lamwell_tub_ps area=500 perim=130
xtubp3 pw3 nw3 lamwell_tub_pw area=150 perim=100
xtubs3 vss nw3 lamwell_tub_ps area=500 perim=130
xtubp4 pw4 nw4 lamwell_tub_pw area=150 perim=100
xtubs4 vss nw4 lamwell_tub_ps area=500 perim=130
xtubp5 pw5 nw5 lamwell_tub_pw area=150 perim=100
xtubs5 vss nw5 lamwell_tub_ps area=500 perim=130
xtubp6 pw6 nw6 lamwell_tub_pw area=150 perim=100
xtubs6 vss nw6 lamwell_tub_ps area=500 perim=130
xtubp7 pw7 nw7 lamwell_tub_pw area=150 perim=100
xtubs7 vss nw7 lamwell_tub_ps area=500 perim=130
xtubp8 pw8 nw8 lamwell_tub_pw area=150 perim=100
xtubs8 vss nw8 lamwell_tub_ps area=500 perim=130
xtubp9 pw9 nw9 lamwell_tub_pw area=150 perim=100
xtubs9 vss nw9 lamwell_tub_ps area=500 perim=130
xtubp10 pw10 nw10 lamwell_tub_pw area=150 perim=100
xtubs10 vss nw10 lamwell_tub_ps area=500 perim=130
xtubp11 pw11 nw11 lamwell_tub_pw area=150 perim=100
xtubs11 vss nw11 lamwell_tub_ps area=500 perim=130
xtubp12 pw12 nw12 lamwell_tub_pw area=150 perim=100
xtubs12 vss nw12 lamwell_tub_ps area=500 perim=130
xtubp13 pw13 nw13 lamwell_tub_pw area=150 perim=100
xtubs13 vss nw13 lamwell_tub_ps area=500 perim=130
xtubp14 pw14 nw14 lamwell_tub_pw area=150 perim=100
xtubs14 vss nw14 lamwell_tub_ps area=500 perim=130
xtubp15 pw15 nw15 lamwell_tub_pw area=150 perim=100
xtubs15 vss nw15 lamwell_tub_ps area=500 perim=130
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
.ends leakage_macro

* well bias first, then vdd
vpb vpb 0 pwl(0 0 20n {vpb})
vnb vnb 0 pwl(0 0 20n {vnb})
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

* block copy, on the same pins and calibration code, with wells and supplies of its own
vblockpb vpb_blocks 0 pwl(0 0 20n {vpb})
vblocknb vnb_blocks 0 pwl(0 0 20n {vnb})
vcontrol vdd_control 0 pwl(0 0 30n 0 50n {vdd})
vdecoder vdd_decoder 0 pwl(0 0 30n 0 50n {vdd})
vdelay vdd_delay 0 pwl(0 0 30n 0 50n {vdd})
vreplica vdd_replica 0 pwl(0 0 30n 0 50n {vdd})
vdriver vdd_driver 0 pwl(0 0 30n 0 50n {vdd})
vcell vdd_cell 0 pwl(0 0 30n 0 50n {vdd})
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
xblocks clk a0 a1 a2 a3 we d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 start code0 code1 code2 code3 cal_active rep_q_blocks
+ doutb0 doutb1 doutb2 doutb3 doutb4 doutb5 doutb6 doutb7 doutb8 doutb9 doutb10 doutb11 doutb12 doutb13 doutb14 doutb15
+ vdd_control vdd_decoder vdd_delay vdd_column0 vdd_column1 vdd_column2 vdd_column3 vdd_column4 vdd_column5 vdd_column6 vdd_column7
+ vdd_column8 vdd_column9 vdd_column10 vdd_column11 vdd_column12 vdd_column13 vdd_column14 vdd_column15 vdd_replica vdd_driver vdd_cell 0 vpb_blocks vnb_blocks leakage_macro
crepb rep_q_blocks 0 5f
cdoutb0 doutb0 0 20f
cdoutb1 doutb1 0 20f
cdoutb2 doutb2 0 20f
cdoutb3 doutb3 0 20f
cdoutb4 doutb4 0 20f
cdoutb5 doutb5 0 20f
cdoutb6 doutb6 0 20f
cdoutb7 doutb7 0 20f
cdoutb8 doutb8 0 20f
cdoutb9 doutb9 0 20f
cdoutb10 doutb10 0 20f
cdoutb11 doutb11 0 20f
cdoutb12 doutb12 0 20f
cdoutb13 doutb13 0 20f
cdoutb14 doutb14 0 20f
cdoutb15 doutb15 0 20f

* checkerboard data, bit c of word w is (w + c) mod 2
* The cells start 0.2 V apart with vdd at 0 V and resolve to this data as vdd ramps.
.ic v(xmacro.xrow0.xc0.q)=0 v(xmacro.xrow0.xc0.qb)=0.2 v(xmacro.xrow0.xc1.q)=0.2 v(xmacro.xrow0.xc1.qb)=0 v(xmacro.xrow0.xc2.q)=0 v(xmacro.xrow0.xc2.qb)=0.2 v(xmacro.xrow0.xc3.q)=0.2 v(xmacro.xrow0.xc3.qb)=0 v(xmacro.xrow0.xc4.q)=0 v(xmacro.xrow0.xc4.qb)=0.2 v(xmacro.xrow0.xc5.q)=0.2 v(xmacro.xrow0.xc5.qb)=0 v(xmacro.xrow0.xc6.q)=0 v(xmacro.xrow0.xc6.qb)=0.2 v(xmacro.xrow0.xc7.q)=0.2 v(xmacro.xrow0.xc7.qb)=0 v(xmacro.xrow0.xc8.q)=0 v(xmacro.xrow0.xc8.qb)=0.2 v(xmacro.xrow0.xc9.q)=0.2 v(xmacro.xrow0.xc9.qb)=0 v(xmacro.xrow0.xc10.q)=0 v(xmacro.xrow0.xc10.qb)=0.2 v(xmacro.xrow0.xc11.q)=0.2 v(xmacro.xrow0.xc11.qb)=0 v(xmacro.xrow0.xc12.q)=0 v(xmacro.xrow0.xc12.qb)=0.2 v(xmacro.xrow0.xc13.q)=0.2 v(xmacro.xrow0.xc13.qb)=0 v(xmacro.xrow0.xc14.q)=0 v(xmacro.xrow0.xc14.qb)=0.2 v(xmacro.xrow0.xc15.q)=0.2 v(xmacro.xrow0.xc15.qb)=0
.ic v(xmacro.xrow1.xc0.q)=0.2 v(xmacro.xrow1.xc0.qb)=0 v(xmacro.xrow1.xc1.q)=0 v(xmacro.xrow1.xc1.qb)=0.2 v(xmacro.xrow1.xc2.q)=0.2 v(xmacro.xrow1.xc2.qb)=0 v(xmacro.xrow1.xc3.q)=0 v(xmacro.xrow1.xc3.qb)=0.2 v(xmacro.xrow1.xc4.q)=0.2 v(xmacro.xrow1.xc4.qb)=0 v(xmacro.xrow1.xc5.q)=0 v(xmacro.xrow1.xc5.qb)=0.2 v(xmacro.xrow1.xc6.q)=0.2 v(xmacro.xrow1.xc6.qb)=0 v(xmacro.xrow1.xc7.q)=0 v(xmacro.xrow1.xc7.qb)=0.2 v(xmacro.xrow1.xc8.q)=0.2 v(xmacro.xrow1.xc8.qb)=0 v(xmacro.xrow1.xc9.q)=0 v(xmacro.xrow1.xc9.qb)=0.2 v(xmacro.xrow1.xc10.q)=0.2 v(xmacro.xrow1.xc10.qb)=0 v(xmacro.xrow1.xc11.q)=0 v(xmacro.xrow1.xc11.qb)=0.2 v(xmacro.xrow1.xc12.q)=0.2 v(xmacro.xrow1.xc12.qb)=0 v(xmacro.xrow1.xc13.q)=0 v(xmacro.xrow1.xc13.qb)=0.2 v(xmacro.xrow1.xc14.q)=0.2 v(xmacro.xrow1.xc14.qb)=0 v(xmacro.xrow1.xc15.q)=0 v(xmacro.xrow1.xc15.qb)=0.2
.ic v(xmacro.xrow2.xc0.q)=0 v(xmacro.xrow2.xc0.qb)=0.2 v(xmacro.xrow2.xc1.q)=0.2 v(xmacro.xrow2.xc1.qb)=0 v(xmacro.xrow2.xc2.q)=0 v(xmacro.xrow2.xc2.qb)=0.2 v(xmacro.xrow2.xc3.q)=0.2 v(xmacro.xrow2.xc3.qb)=0 v(xmacro.xrow2.xc4.q)=0 v(xmacro.xrow2.xc4.qb)=0.2 v(xmacro.xrow2.xc5.q)=0.2 v(xmacro.xrow2.xc5.qb)=0 v(xmacro.xrow2.xc6.q)=0 v(xmacro.xrow2.xc6.qb)=0.2 v(xmacro.xrow2.xc7.q)=0.2 v(xmacro.xrow2.xc7.qb)=0 v(xmacro.xrow2.xc8.q)=0 v(xmacro.xrow2.xc8.qb)=0.2 v(xmacro.xrow2.xc9.q)=0.2 v(xmacro.xrow2.xc9.qb)=0 v(xmacro.xrow2.xc10.q)=0 v(xmacro.xrow2.xc10.qb)=0.2 v(xmacro.xrow2.xc11.q)=0.2 v(xmacro.xrow2.xc11.qb)=0 v(xmacro.xrow2.xc12.q)=0 v(xmacro.xrow2.xc12.qb)=0.2 v(xmacro.xrow2.xc13.q)=0.2 v(xmacro.xrow2.xc13.qb)=0 v(xmacro.xrow2.xc14.q)=0 v(xmacro.xrow2.xc14.qb)=0.2 v(xmacro.xrow2.xc15.q)=0.2 v(xmacro.xrow2.xc15.qb)=0
.ic v(xmacro.xrow3.xc0.q)=0.2 v(xmacro.xrow3.xc0.qb)=0 v(xmacro.xrow3.xc1.q)=0 v(xmacro.xrow3.xc1.qb)=0.2 v(xmacro.xrow3.xc2.q)=0.2 v(xmacro.xrow3.xc2.qb)=0 v(xmacro.xrow3.xc3.q)=0 v(xmacro.xrow3.xc3.qb)=0.2 v(xmacro.xrow3.xc4.q)=0.2 v(xmacro.xrow3.xc4.qb)=0 v(xmacro.xrow3.xc5.q)=0 v(xmacro.xrow3.xc5.qb)=0.2 v(xmacro.xrow3.xc6.q)=0.2 v(xmacro.xrow3.xc6.qb)=0 v(xmacro.xrow3.xc7.q)=0 v(xmacro.xrow3.xc7.qb)=0.2 v(xmacro.xrow3.xc8.q)=0.2 v(xmacro.xrow3.xc8.qb)=0 v(xmacro.xrow3.xc9.q)=0 v(xmacro.xrow3.xc9.qb)=0.2 v(xmacro.xrow3.xc10.q)=0.2 v(xmacro.xrow3.xc10.qb)=0 v(xmacro.xrow3.xc11.q)=0 v(xmacro.xrow3.xc11.qb)=0.2 v(xmacro.xrow3.xc12.q)=0.2 v(xmacro.xrow3.xc12.qb)=0 v(xmacro.xrow3.xc13.q)=0 v(xmacro.xrow3.xc13.qb)=0.2 v(xmacro.xrow3.xc14.q)=0.2 v(xmacro.xrow3.xc14.qb)=0 v(xmacro.xrow3.xc15.q)=0 v(xmacro.xrow3.xc15.qb)=0.2
.ic v(xmacro.xrow4.xc0.q)=0 v(xmacro.xrow4.xc0.qb)=0.2 v(xmacro.xrow4.xc1.q)=0.2 v(xmacro.xrow4.xc1.qb)=0 v(xmacro.xrow4.xc2.q)=0 v(xmacro.xrow4.xc2.qb)=0.2 v(xmacro.xrow4.xc3.q)=0.2 v(xmacro.xrow4.xc3.qb)=0 v(xmacro.xrow4.xc4.q)=0 v(xmacro.xrow4.xc4.qb)=0.2 v(xmacro.xrow4.xc5.q)=0.2 v(xmacro.xrow4.xc5.qb)=0 v(xmacro.xrow4.xc6.q)=0 v(xmacro.xrow4.xc6.qb)=0.2 v(xmacro.xrow4.xc7.q)=0.2 v(xmacro.xrow4.xc7.qb)=0 v(xmacro.xrow4.xc8.q)=0 v(xmacro.xrow4.xc8.qb)=0.2 v(xmacro.xrow4.xc9.q)=0.2 v(xmacro.xrow4.xc9.qb)=0 v(xmacro.xrow4.xc10.q)=0 v(xmacro.xrow4.xc10.qb)=0.2 v(xmacro.xrow4.xc11.q)=0.2 v(xmacro.xrow4.xc11.qb)=0 v(xmacro.xrow4.xc12.q)=0 v(xmacro.xrow4.xc12.qb)=0.2 v(xmacro.xrow4.xc13.q)=0.2 v(xmacro.xrow4.xc13.qb)=0 v(xmacro.xrow4.xc14.q)=0 v(xmacro.xrow4.xc14.qb)=0.2 v(xmacro.xrow4.xc15.q)=0.2 v(xmacro.xrow4.xc15.qb)=0
.ic v(xmacro.xrow5.xc0.q)=0.2 v(xmacro.xrow5.xc0.qb)=0 v(xmacro.xrow5.xc1.q)=0 v(xmacro.xrow5.xc1.qb)=0.2 v(xmacro.xrow5.xc2.q)=0.2 v(xmacro.xrow5.xc2.qb)=0 v(xmacro.xrow5.xc3.q)=0 v(xmacro.xrow5.xc3.qb)=0.2 v(xmacro.xrow5.xc4.q)=0.2 v(xmacro.xrow5.xc4.qb)=0 v(xmacro.xrow5.xc5.q)=0 v(xmacro.xrow5.xc5.qb)=0.2 v(xmacro.xrow5.xc6.q)=0.2 v(xmacro.xrow5.xc6.qb)=0 v(xmacro.xrow5.xc7.q)=0 v(xmacro.xrow5.xc7.qb)=0.2 v(xmacro.xrow5.xc8.q)=0.2 v(xmacro.xrow5.xc8.qb)=0 v(xmacro.xrow5.xc9.q)=0 v(xmacro.xrow5.xc9.qb)=0.2 v(xmacro.xrow5.xc10.q)=0.2 v(xmacro.xrow5.xc10.qb)=0 v(xmacro.xrow5.xc11.q)=0 v(xmacro.xrow5.xc11.qb)=0.2 v(xmacro.xrow5.xc12.q)=0.2 v(xmacro.xrow5.xc12.qb)=0 v(xmacro.xrow5.xc13.q)=0 v(xmacro.xrow5.xc13.qb)=0.2 v(xmacro.xrow5.xc14.q)=0.2 v(xmacro.xrow5.xc14.qb)=0 v(xmacro.xrow5.xc15.q)=0 v(xmacro.xrow5.xc15.qb)=0.2
.ic v(xmacro.xrow6.xc0.q)=0 v(xmacro.xrow6.xc0.qb)=0.2 v(xmacro.xrow6.xc1.q)=0.2 v(xmacro.xrow6.xc1.qb)=0 v(xmacro.xrow6.xc2.q)=0 v(xmacro.xrow6.xc2.qb)=0.2 v(xmacro.xrow6.xc3.q)=0.2 v(xmacro.xrow6.xc3.qb)=0 v(xmacro.xrow6.xc4.q)=0 v(xmacro.xrow6.xc4.qb)=0.2 v(xmacro.xrow6.xc5.q)=0.2 v(xmacro.xrow6.xc5.qb)=0 v(xmacro.xrow6.xc6.q)=0 v(xmacro.xrow6.xc6.qb)=0.2 v(xmacro.xrow6.xc7.q)=0.2 v(xmacro.xrow6.xc7.qb)=0 v(xmacro.xrow6.xc8.q)=0 v(xmacro.xrow6.xc8.qb)=0.2 v(xmacro.xrow6.xc9.q)=0.2 v(xmacro.xrow6.xc9.qb)=0 v(xmacro.xrow6.xc10.q)=0 v(xmacro.xrow6.xc10.qb)=0.2 v(xmacro.xrow6.xc11.q)=0.2 v(xmacro.xrow6.xc11.qb)=0 v(xmacro.xrow6.xc12.q)=0 v(xmacro.xrow6.xc12.qb)=0.2 v(xmacro.xrow6.xc13.q)=0.2 v(xmacro.xrow6.xc13.qb)=0 v(xmacro.xrow6.xc14.q)=0 v(xmacro.xrow6.xc14.qb)=0.2 v(xmacro.xrow6.xc15.q)=0.2 v(xmacro.xrow6.xc15.qb)=0
.ic v(xmacro.xrow7.xc0.q)=0.2 v(xmacro.xrow7.xc0.qb)=0 v(xmacro.xrow7.xc1.q)=0 v(xmacro.xrow7.xc1.qb)=0.2 v(xmacro.xrow7.xc2.q)=0.2 v(xmacro.xrow7.xc2.qb)=0 v(xmacro.xrow7.xc3.q)=0 v(xmacro.xrow7.xc3.qb)=0.2 v(xmacro.xrow7.xc4.q)=0.2 v(xmacro.xrow7.xc4.qb)=0 v(xmacro.xrow7.xc5.q)=0 v(xmacro.xrow7.xc5.qb)=0.2 v(xmacro.xrow7.xc6.q)=0.2 v(xmacro.xrow7.xc6.qb)=0 v(xmacro.xrow7.xc7.q)=0 v(xmacro.xrow7.xc7.qb)=0.2 v(xmacro.xrow7.xc8.q)=0.2 v(xmacro.xrow7.xc8.qb)=0 v(xmacro.xrow7.xc9.q)=0 v(xmacro.xrow7.xc9.qb)=0.2 v(xmacro.xrow7.xc10.q)=0.2 v(xmacro.xrow7.xc10.qb)=0 v(xmacro.xrow7.xc11.q)=0 v(xmacro.xrow7.xc11.qb)=0.2 v(xmacro.xrow7.xc12.q)=0.2 v(xmacro.xrow7.xc12.qb)=0 v(xmacro.xrow7.xc13.q)=0 v(xmacro.xrow7.xc13.qb)=0.2 v(xmacro.xrow7.xc14.q)=0.2 v(xmacro.xrow7.xc14.qb)=0 v(xmacro.xrow7.xc15.q)=0 v(xmacro.xrow7.xc15.qb)=0.2
.ic v(xmacro.xrow8.xc0.q)=0 v(xmacro.xrow8.xc0.qb)=0.2 v(xmacro.xrow8.xc1.q)=0.2 v(xmacro.xrow8.xc1.qb)=0 v(xmacro.xrow8.xc2.q)=0 v(xmacro.xrow8.xc2.qb)=0.2 v(xmacro.xrow8.xc3.q)=0.2 v(xmacro.xrow8.xc3.qb)=0 v(xmacro.xrow8.xc4.q)=0 v(xmacro.xrow8.xc4.qb)=0.2 v(xmacro.xrow8.xc5.q)=0.2 v(xmacro.xrow8.xc5.qb)=0 v(xmacro.xrow8.xc6.q)=0 v(xmacro.xrow8.xc6.qb)=0.2 v(xmacro.xrow8.xc7.q)=0.2 v(xmacro.xrow8.xc7.qb)=0 v(xmacro.xrow8.xc8.q)=0 v(xmacro.xrow8.xc8.qb)=0.2 v(xmacro.xrow8.xc9.q)=0.2 v(xmacro.xrow8.xc9.qb)=0 v(xmacro.xrow8.xc10.q)=0 v(xmacro.xrow8.xc10.qb)=0.2 v(xmacro.xrow8.xc11.q)=0.2 v(xmacro.xrow8.xc11.qb)=0 v(xmacro.xrow8.xc12.q)=0 v(xmacro.xrow8.xc12.qb)=0.2 v(xmacro.xrow8.xc13.q)=0.2 v(xmacro.xrow8.xc13.qb)=0 v(xmacro.xrow8.xc14.q)=0 v(xmacro.xrow8.xc14.qb)=0.2 v(xmacro.xrow8.xc15.q)=0.2 v(xmacro.xrow8.xc15.qb)=0
.ic v(xmacro.xrow9.xc0.q)=0.2 v(xmacro.xrow9.xc0.qb)=0 v(xmacro.xrow9.xc1.q)=0 v(xmacro.xrow9.xc1.qb)=0.2 v(xmacro.xrow9.xc2.q)=0.2 v(xmacro.xrow9.xc2.qb)=0 v(xmacro.xrow9.xc3.q)=0 v(xmacro.xrow9.xc3.qb)=0.2 v(xmacro.xrow9.xc4.q)=0.2 v(xmacro.xrow9.xc4.qb)=0 v(xmacro.xrow9.xc5.q)=0 v(xmacro.xrow9.xc5.qb)=0.2 v(xmacro.xrow9.xc6.q)=0.2 v(xmacro.xrow9.xc6.qb)=0 v(xmacro.xrow9.xc7.q)=0 v(xmacro.xrow9.xc7.qb)=0.2 v(xmacro.xrow9.xc8.q)=0.2 v(xmacro.xrow9.xc8.qb)=0 v(xmacro.xrow9.xc9.q)=0 v(xmacro.xrow9.xc9.qb)=0.2 v(xmacro.xrow9.xc10.q)=0.2 v(xmacro.xrow9.xc10.qb)=0 v(xmacro.xrow9.xc11.q)=0 v(xmacro.xrow9.xc11.qb)=0.2 v(xmacro.xrow9.xc12.q)=0.2 v(xmacro.xrow9.xc12.qb)=0 v(xmacro.xrow9.xc13.q)=0 v(xmacro.xrow9.xc13.qb)=0.2 v(xmacro.xrow9.xc14.q)=0.2 v(xmacro.xrow9.xc14.qb)=0 v(xmacro.xrow9.xc15.q)=0 v(xmacro.xrow9.xc15.qb)=0.2
.ic v(xmacro.xrow10.xc0.q)=0 v(xmacro.xrow10.xc0.qb)=0.2 v(xmacro.xrow10.xc1.q)=0.2 v(xmacro.xrow10.xc1.qb)=0 v(xmacro.xrow10.xc2.q)=0 v(xmacro.xrow10.xc2.qb)=0.2 v(xmacro.xrow10.xc3.q)=0.2 v(xmacro.xrow10.xc3.qb)=0 v(xmacro.xrow10.xc4.q)=0 v(xmacro.xrow10.xc4.qb)=0.2 v(xmacro.xrow10.xc5.q)=0.2 v(xmacro.xrow10.xc5.qb)=0 v(xmacro.xrow10.xc6.q)=0 v(xmacro.xrow10.xc6.qb)=0.2 v(xmacro.xrow10.xc7.q)=0.2 v(xmacro.xrow10.xc7.qb)=0 v(xmacro.xrow10.xc8.q)=0 v(xmacro.xrow10.xc8.qb)=0.2 v(xmacro.xrow10.xc9.q)=0.2 v(xmacro.xrow10.xc9.qb)=0 v(xmacro.xrow10.xc10.q)=0 v(xmacro.xrow10.xc10.qb)=0.2 v(xmacro.xrow10.xc11.q)=0.2 v(xmacro.xrow10.xc11.qb)=0 v(xmacro.xrow10.xc12.q)=0 v(xmacro.xrow10.xc12.qb)=0.2 v(xmacro.xrow10.xc13.q)=0.2 v(xmacro.xrow10.xc13.qb)=0 v(xmacro.xrow10.xc14.q)=0 v(xmacro.xrow10.xc14.qb)=0.2 v(xmacro.xrow10.xc15.q)=0.2 v(xmacro.xrow10.xc15.qb)=0
.ic v(xmacro.xrow11.xc0.q)=0.2 v(xmacro.xrow11.xc0.qb)=0 v(xmacro.xrow11.xc1.q)=0 v(xmacro.xrow11.xc1.qb)=0.2 v(xmacro.xrow11.xc2.q)=0.2 v(xmacro.xrow11.xc2.qb)=0 v(xmacro.xrow11.xc3.q)=0 v(xmacro.xrow11.xc3.qb)=0.2 v(xmacro.xrow11.xc4.q)=0.2 v(xmacro.xrow11.xc4.qb)=0 v(xmacro.xrow11.xc5.q)=0 v(xmacro.xrow11.xc5.qb)=0.2 v(xmacro.xrow11.xc6.q)=0.2 v(xmacro.xrow11.xc6.qb)=0 v(xmacro.xrow11.xc7.q)=0 v(xmacro.xrow11.xc7.qb)=0.2 v(xmacro.xrow11.xc8.q)=0.2 v(xmacro.xrow11.xc8.qb)=0 v(xmacro.xrow11.xc9.q)=0 v(xmacro.xrow11.xc9.qb)=0.2 v(xmacro.xrow11.xc10.q)=0.2 v(xmacro.xrow11.xc10.qb)=0 v(xmacro.xrow11.xc11.q)=0 v(xmacro.xrow11.xc11.qb)=0.2 v(xmacro.xrow11.xc12.q)=0.2 v(xmacro.xrow11.xc12.qb)=0 v(xmacro.xrow11.xc13.q)=0 v(xmacro.xrow11.xc13.qb)=0.2 v(xmacro.xrow11.xc14.q)=0.2 v(xmacro.xrow11.xc14.qb)=0 v(xmacro.xrow11.xc15.q)=0 v(xmacro.xrow11.xc15.qb)=0.2
.ic v(xmacro.xrow12.xc0.q)=0 v(xmacro.xrow12.xc0.qb)=0.2 v(xmacro.xrow12.xc1.q)=0.2 v(xmacro.xrow12.xc1.qb)=0 v(xmacro.xrow12.xc2.q)=0 v(xmacro.xrow12.xc2.qb)=0.2 v(xmacro.xrow12.xc3.q)=0.2 v(xmacro.xrow12.xc3.qb)=0 v(xmacro.xrow12.xc4.q)=0 v(xmacro.xrow12.xc4.qb)=0.2 v(xmacro.xrow12.xc5.q)=0.2 v(xmacro.xrow12.xc5.qb)=0 v(xmacro.xrow12.xc6.q)=0 v(xmacro.xrow12.xc6.qb)=0.2 v(xmacro.xrow12.xc7.q)=0.2 v(xmacro.xrow12.xc7.qb)=0 v(xmacro.xrow12.xc8.q)=0 v(xmacro.xrow12.xc8.qb)=0.2 v(xmacro.xrow12.xc9.q)=0.2 v(xmacro.xrow12.xc9.qb)=0 v(xmacro.xrow12.xc10.q)=0 v(xmacro.xrow12.xc10.qb)=0.2 v(xmacro.xrow12.xc11.q)=0.2 v(xmacro.xrow12.xc11.qb)=0 v(xmacro.xrow12.xc12.q)=0 v(xmacro.xrow12.xc12.qb)=0.2 v(xmacro.xrow12.xc13.q)=0.2 v(xmacro.xrow12.xc13.qb)=0 v(xmacro.xrow12.xc14.q)=0 v(xmacro.xrow12.xc14.qb)=0.2 v(xmacro.xrow12.xc15.q)=0.2 v(xmacro.xrow12.xc15.qb)=0
.ic v(xmacro.xrow13.xc0.q)=0.2 v(xmacro.xrow13.xc0.qb)=0 v(xmacro.xrow13.xc1.q)=0 v(xmacro.xrow13.xc1.qb)=0.2 v(xmacro.xrow13.xc2.q)=0.2 v(xmacro.xrow13.xc2.qb)=0 v(xmacro.xrow13.xc3.q)=0 v(xmacro.xrow13.xc3.qb)=0.2 v(xmacro.xrow13.xc4.q)=0.2 v(xmacro.xrow13.xc4.qb)=0 v(xmacro.xrow13.xc5.q)=0 v(xmacro.xrow13.xc5.qb)=0.2 v(xmacro.xrow13.xc6.q)=0.2 v(xmacro.xrow13.xc6.qb)=0 v(xmacro.xrow13.xc7.q)=0 v(xmacro.xrow13.xc7.qb)=0.2 v(xmacro.xrow13.xc8.q)=0.2 v(xmacro.xrow13.xc8.qb)=0 v(xmacro.xrow13.xc9.q)=0 v(xmacro.xrow13.xc9.qb)=0.2 v(xmacro.xrow13.xc10.q)=0.2 v(xmacro.xrow13.xc10.qb)=0 v(xmacro.xrow13.xc11.q)=0 v(xmacro.xrow13.xc11.qb)=0.2 v(xmacro.xrow13.xc12.q)=0.2 v(xmacro.xrow13.xc12.qb)=0 v(xmacro.xrow13.xc13.q)=0 v(xmacro.xrow13.xc13.qb)=0.2 v(xmacro.xrow13.xc14.q)=0.2 v(xmacro.xrow13.xc14.qb)=0 v(xmacro.xrow13.xc15.q)=0 v(xmacro.xrow13.xc15.qb)=0.2
.ic v(xmacro.xrow14.xc0.q)=0 v(xmacro.xrow14.xc0.qb)=0.2 v(xmacro.xrow14.xc1.q)=0.2 v(xmacro.xrow14.xc1.qb)=0 v(xmacro.xrow14.xc2.q)=0 v(xmacro.xrow14.xc2.qb)=0.2 v(xmacro.xrow14.xc3.q)=0.2 v(xmacro.xrow14.xc3.qb)=0 v(xmacro.xrow14.xc4.q)=0 v(xmacro.xrow14.xc4.qb)=0.2 v(xmacro.xrow14.xc5.q)=0.2 v(xmacro.xrow14.xc5.qb)=0 v(xmacro.xrow14.xc6.q)=0 v(xmacro.xrow14.xc6.qb)=0.2 v(xmacro.xrow14.xc7.q)=0.2 v(xmacro.xrow14.xc7.qb)=0 v(xmacro.xrow14.xc8.q)=0 v(xmacro.xrow14.xc8.qb)=0.2 v(xmacro.xrow14.xc9.q)=0.2 v(xmacro.xrow14.xc9.qb)=0 v(xmacro.xrow14.xc10.q)=0 v(xmacro.xrow14.xc10.qb)=0.2 v(xmacro.xrow14.xc11.q)=0.2 v(xmacro.xrow14.xc11.qb)=0 v(xmacro.xrow14.xc12.q)=0 v(xmacro.xrow14.xc12.qb)=0.2 v(xmacro.xrow14.xc13.q)=0.2 v(xmacro.xrow14.xc13.qb)=0 v(xmacro.xrow14.xc14.q)=0 v(xmacro.xrow14.xc14.qb)=0.2 v(xmacro.xrow14.xc15.q)=0.2 v(xmacro.xrow14.xc15.qb)=0
.ic v(xmacro.xrow15.xc0.q)=0.2 v(xmacro.xrow15.xc0.qb)=0 v(xmacro.xrow15.xc1.q)=0 v(xmacro.xrow15.xc1.qb)=0.2 v(xmacro.xrow15.xc2.q)=0.2 v(xmacro.xrow15.xc2.qb)=0 v(xmacro.xrow15.xc3.q)=0 v(xmacro.xrow15.xc3.qb)=0.2 v(xmacro.xrow15.xc4.q)=0.2 v(xmacro.xrow15.xc4.qb)=0 v(xmacro.xrow15.xc5.q)=0 v(xmacro.xrow15.xc5.qb)=0.2 v(xmacro.xrow15.xc6.q)=0.2 v(xmacro.xrow15.xc6.qb)=0 v(xmacro.xrow15.xc7.q)=0 v(xmacro.xrow15.xc7.qb)=0.2 v(xmacro.xrow15.xc8.q)=0.2 v(xmacro.xrow15.xc8.qb)=0 v(xmacro.xrow15.xc9.q)=0 v(xmacro.xrow15.xc9.qb)=0.2 v(xmacro.xrow15.xc10.q)=0.2 v(xmacro.xrow15.xc10.qb)=0 v(xmacro.xrow15.xc11.q)=0 v(xmacro.xrow15.xc11.qb)=0.2 v(xmacro.xrow15.xc12.q)=0.2 v(xmacro.xrow15.xc12.qb)=0 v(xmacro.xrow15.xc13.q)=0 v(xmacro.xrow15.xc13.qb)=0.2 v(xmacro.xrow15.xc14.q)=0.2 v(xmacro.xrow15.xc14.qb)=0 v(xmacro.xrow15.xc15.q)=0 v(xmacro.xrow15.xc15.qb)=0.2
.ic v(xblocks.xrow0.xc0.q)=0 v(xblocks.xrow0.xc0.qb)=0.2 v(xblocks.xrow0.xc1.q)=0.2 v(xblocks.xrow0.xc1.qb)=0 v(xblocks.xrow0.xc2.q)=0 v(xblocks.xrow0.xc2.qb)=0.2 v(xblocks.xrow0.xc3.q)=0.2 v(xblocks.xrow0.xc3.qb)=0 v(xblocks.xrow0.xc4.q)=0 v(xblocks.xrow0.xc4.qb)=0.2 v(xblocks.xrow0.xc5.q)=0.2 v(xblocks.xrow0.xc5.qb)=0 v(xblocks.xrow0.xc6.q)=0 v(xblocks.xrow0.xc6.qb)=0.2 v(xblocks.xrow0.xc7.q)=0.2 v(xblocks.xrow0.xc7.qb)=0 v(xblocks.xrow0.xc8.q)=0 v(xblocks.xrow0.xc8.qb)=0.2 v(xblocks.xrow0.xc9.q)=0.2 v(xblocks.xrow0.xc9.qb)=0 v(xblocks.xrow0.xc10.q)=0 v(xblocks.xrow0.xc10.qb)=0.2 v(xblocks.xrow0.xc11.q)=0.2 v(xblocks.xrow0.xc11.qb)=0 v(xblocks.xrow0.xc12.q)=0 v(xblocks.xrow0.xc12.qb)=0.2 v(xblocks.xrow0.xc13.q)=0.2 v(xblocks.xrow0.xc13.qb)=0 v(xblocks.xrow0.xc14.q)=0 v(xblocks.xrow0.xc14.qb)=0.2 v(xblocks.xrow0.xc15.q)=0.2 v(xblocks.xrow0.xc15.qb)=0
.ic v(xblocks.xrow1.xc0.q)=0.2 v(xblocks.xrow1.xc0.qb)=0 v(xblocks.xrow1.xc1.q)=0 v(xblocks.xrow1.xc1.qb)=0.2 v(xblocks.xrow1.xc2.q)=0.2 v(xblocks.xrow1.xc2.qb)=0 v(xblocks.xrow1.xc3.q)=0 v(xblocks.xrow1.xc3.qb)=0.2 v(xblocks.xrow1.xc4.q)=0.2 v(xblocks.xrow1.xc4.qb)=0 v(xblocks.xrow1.xc5.q)=0 v(xblocks.xrow1.xc5.qb)=0.2 v(xblocks.xrow1.xc6.q)=0.2 v(xblocks.xrow1.xc6.qb)=0 v(xblocks.xrow1.xc7.q)=0 v(xblocks.xrow1.xc7.qb)=0.2 v(xblocks.xrow1.xc8.q)=0.2 v(xblocks.xrow1.xc8.qb)=0 v(xblocks.xrow1.xc9.q)=0 v(xblocks.xrow1.xc9.qb)=0.2 v(xblocks.xrow1.xc10.q)=0.2 v(xblocks.xrow1.xc10.qb)=0 v(xblocks.xrow1.xc11.q)=0 v(xblocks.xrow1.xc11.qb)=0.2 v(xblocks.xrow1.xc12.q)=0.2 v(xblocks.xrow1.xc12.qb)=0 v(xblocks.xrow1.xc13.q)=0 v(xblocks.xrow1.xc13.qb)=0.2 v(xblocks.xrow1.xc14.q)=0.2 v(xblocks.xrow1.xc14.qb)=0 v(xblocks.xrow1.xc15.q)=0 v(xblocks.xrow1.xc15.qb)=0.2
.ic v(xblocks.xrow2.xc0.q)=0 v(xblocks.xrow2.xc0.qb)=0.2 v(xblocks.xrow2.xc1.q)=0.2 v(xblocks.xrow2.xc1.qb)=0 v(xblocks.xrow2.xc2.q)=0 v(xblocks.xrow2.xc2.qb)=0.2 v(xblocks.xrow2.xc3.q)=0.2 v(xblocks.xrow2.xc3.qb)=0 v(xblocks.xrow2.xc4.q)=0 v(xblocks.xrow2.xc4.qb)=0.2 v(xblocks.xrow2.xc5.q)=0.2 v(xblocks.xrow2.xc5.qb)=0 v(xblocks.xrow2.xc6.q)=0 v(xblocks.xrow2.xc6.qb)=0.2 v(xblocks.xrow2.xc7.q)=0.2 v(xblocks.xrow2.xc7.qb)=0 v(xblocks.xrow2.xc8.q)=0 v(xblocks.xrow2.xc8.qb)=0.2 v(xblocks.xrow2.xc9.q)=0.2 v(xblocks.xrow2.xc9.qb)=0 v(xblocks.xrow2.xc10.q)=0 v(xblocks.xrow2.xc10.qb)=0.2 v(xblocks.xrow2.xc11.q)=0.2 v(xblocks.xrow2.xc11.qb)=0 v(xblocks.xrow2.xc12.q)=0 v(xblocks.xrow2.xc12.qb)=0.2 v(xblocks.xrow2.xc13.q)=0.2 v(xblocks.xrow2.xc13.qb)=0 v(xblocks.xrow2.xc14.q)=0 v(xblocks.xrow2.xc14.qb)=0.2 v(xblocks.xrow2.xc15.q)=0.2 v(xblocks.xrow2.xc15.qb)=0
.ic v(xblocks.xrow3.xc0.q)=0.2 v(xblocks.xrow3.xc0.qb)=0 v(xblocks.xrow3.xc1.q)=0 v(xblocks.xrow3.xc1.qb)=0.2 v(xblocks.xrow3.xc2.q)=0.2 v(xblocks.xrow3.xc2.qb)=0 v(xblocks.xrow3.xc3.q)=0 v(xblocks.xrow3.xc3.qb)=0.2 v(xblocks.xrow3.xc4.q)=0.2 v(xblocks.xrow3.xc4.qb)=0 v(xblocks.xrow3.xc5.q)=0 v(xblocks.xrow3.xc5.qb)=0.2 v(xblocks.xrow3.xc6.q)=0.2 v(xblocks.xrow3.xc6.qb)=0 v(xblocks.xrow3.xc7.q)=0 v(xblocks.xrow3.xc7.qb)=0.2 v(xblocks.xrow3.xc8.q)=0.2 v(xblocks.xrow3.xc8.qb)=0 v(xblocks.xrow3.xc9.q)=0 v(xblocks.xrow3.xc9.qb)=0.2 v(xblocks.xrow3.xc10.q)=0.2 v(xblocks.xrow3.xc10.qb)=0 v(xblocks.xrow3.xc11.q)=0 v(xblocks.xrow3.xc11.qb)=0.2 v(xblocks.xrow3.xc12.q)=0.2 v(xblocks.xrow3.xc12.qb)=0 v(xblocks.xrow3.xc13.q)=0 v(xblocks.xrow3.xc13.qb)=0.2 v(xblocks.xrow3.xc14.q)=0.2 v(xblocks.xrow3.xc14.qb)=0 v(xblocks.xrow3.xc15.q)=0 v(xblocks.xrow3.xc15.qb)=0.2
.ic v(xblocks.xrow4.xc0.q)=0 v(xblocks.xrow4.xc0.qb)=0.2 v(xblocks.xrow4.xc1.q)=0.2 v(xblocks.xrow4.xc1.qb)=0 v(xblocks.xrow4.xc2.q)=0 v(xblocks.xrow4.xc2.qb)=0.2 v(xblocks.xrow4.xc3.q)=0.2 v(xblocks.xrow4.xc3.qb)=0 v(xblocks.xrow4.xc4.q)=0 v(xblocks.xrow4.xc4.qb)=0.2 v(xblocks.xrow4.xc5.q)=0.2 v(xblocks.xrow4.xc5.qb)=0 v(xblocks.xrow4.xc6.q)=0 v(xblocks.xrow4.xc6.qb)=0.2 v(xblocks.xrow4.xc7.q)=0.2 v(xblocks.xrow4.xc7.qb)=0 v(xblocks.xrow4.xc8.q)=0 v(xblocks.xrow4.xc8.qb)=0.2 v(xblocks.xrow4.xc9.q)=0.2 v(xblocks.xrow4.xc9.qb)=0 v(xblocks.xrow4.xc10.q)=0 v(xblocks.xrow4.xc10.qb)=0.2 v(xblocks.xrow4.xc11.q)=0.2 v(xblocks.xrow4.xc11.qb)=0 v(xblocks.xrow4.xc12.q)=0 v(xblocks.xrow4.xc12.qb)=0.2 v(xblocks.xrow4.xc13.q)=0.2 v(xblocks.xrow4.xc13.qb)=0 v(xblocks.xrow4.xc14.q)=0 v(xblocks.xrow4.xc14.qb)=0.2 v(xblocks.xrow4.xc15.q)=0.2 v(xblocks.xrow4.xc15.qb)=0
.ic v(xblocks.xrow5.xc0.q)=0.2 v(xblocks.xrow5.xc0.qb)=0 v(xblocks.xrow5.xc1.q)=0 v(xblocks.xrow5.xc1.qb)=0.2 v(xblocks.xrow5.xc2.q)=0.2 v(xblocks.xrow5.xc2.qb)=0 v(xblocks.xrow5.xc3.q)=0 v(xblocks.xrow5.xc3.qb)=0.2 v(xblocks.xrow5.xc4.q)=0.2 v(xblocks.xrow5.xc4.qb)=0 v(xblocks.xrow5.xc5.q)=0 v(xblocks.xrow5.xc5.qb)=0.2 v(xblocks.xrow5.xc6.q)=0.2 v(xblocks.xrow5.xc6.qb)=0 v(xblocks.xrow5.xc7.q)=0 v(xblocks.xrow5.xc7.qb)=0.2 v(xblocks.xrow5.xc8.q)=0.2 v(xblocks.xrow5.xc8.qb)=0 v(xblocks.xrow5.xc9.q)=0 v(xblocks.xrow5.xc9.qb)=0.2 v(xblocks.xrow5.xc10.q)=0.2 v(xblocks.xrow5.xc10.qb)=0 v(xblocks.xrow5.xc11.q)=0 v(xblocks.xrow5.xc11.qb)=0.2 v(xblocks.xrow5.xc12.q)=0.2 v(xblocks.xrow5.xc12.qb)=0 v(xblocks.xrow5.xc13.q)=0 v(xblocks.xrow5.xc13.qb)=0.2 v(xblocks.xrow5.xc14.q)=0.2 v(xblocks.xrow5.xc14.qb)=0 v(xblocks.xrow5.xc15.q)=0 v(xblocks.xrow5.xc15.qb)=0.2
.ic v(xblocks.xrow6.xc0.q)=0 v(xblocks.xrow6.xc0.qb)=0.2 v(xblocks.xrow6.xc1.q)=0.2 v(xblocks.xrow6.xc1.qb)=0 v(xblocks.xrow6.xc2.q)=0 v(xblocks.xrow6.xc2.qb)=0.2 v(xblocks.xrow6.xc3.q)=0.2 v(xblocks.xrow6.xc3.qb)=0 v(xblocks.xrow6.xc4.q)=0 v(xblocks.xrow6.xc4.qb)=0.2 v(xblocks.xrow6.xc5.q)=0.2 v(xblocks.xrow6.xc5.qb)=0 v(xblocks.xrow6.xc6.q)=0 v(xblocks.xrow6.xc6.qb)=0.2 v(xblocks.xrow6.xc7.q)=0.2 v(xblocks.xrow6.xc7.qb)=0 v(xblocks.xrow6.xc8.q)=0 v(xblocks.xrow6.xc8.qb)=0.2 v(xblocks.xrow6.xc9.q)=0.2 v(xblocks.xrow6.xc9.qb)=0 v(xblocks.xrow6.xc10.q)=0 v(xblocks.xrow6.xc10.qb)=0.2 v(xblocks.xrow6.xc11.q)=0.2 v(xblocks.xrow6.xc11.qb)=0 v(xblocks.xrow6.xc12.q)=0 v(xblocks.xrow6.xc12.qb)=0.2 v(xblocks.xrow6.xc13.q)=0.2 v(xblocks.xrow6.xc13.qb)=0 v(xblocks.xrow6.xc14.q)=0 v(xblocks.xrow6.xc14.qb)=0.2 v(xblocks.xrow6.xc15.q)=0.2 v(xblocks.xrow6.xc15.qb)=0
.ic v(xblocks.xrow7.xc0.q)=0.2 v(xblocks.xrow7.xc0.qb)=0 v(xblocks.xrow7.xc1.q)=0 v(xblocks.xrow7.xc1.qb)=0.2 v(xblocks.xrow7.xc2.q)=0.2 v(xblocks.xrow7.xc2.qb)=0 v(xblocks.xrow7.xc3.q)=0 v(xblocks.xrow7.xc3.qb)=0.2 v(xblocks.xrow7.xc4.q)=0.2 v(xblocks.xrow7.xc4.qb)=0 v(xblocks.xrow7.xc5.q)=0 v(xblocks.xrow7.xc5.qb)=0.2 v(xblocks.xrow7.xc6.q)=0.2 v(xblocks.xrow7.xc6.qb)=0 v(xblocks.xrow7.xc7.q)=0 v(xblocks.xrow7.xc7.qb)=0.2 v(xblocks.xrow7.xc8.q)=0.2 v(xblocks.xrow7.xc8.qb)=0 v(xblocks.xrow7.xc9.q)=0 v(xblocks.xrow7.xc9.qb)=0.2 v(xblocks.xrow7.xc10.q)=0.2 v(xblocks.xrow7.xc10.qb)=0 v(xblocks.xrow7.xc11.q)=0 v(xblocks.xrow7.xc11.qb)=0.2 v(xblocks.xrow7.xc12.q)=0.2 v(xblocks.xrow7.xc12.qb)=0 v(xblocks.xrow7.xc13.q)=0 v(xblocks.xrow7.xc13.qb)=0.2 v(xblocks.xrow7.xc14.q)=0.2 v(xblocks.xrow7.xc14.qb)=0 v(xblocks.xrow7.xc15.q)=0 v(xblocks.xrow7.xc15.qb)=0.2
.ic v(xblocks.xrow8.xc0.q)=0 v(xblocks.xrow8.xc0.qb)=0.2 v(xblocks.xrow8.xc1.q)=0.2 v(xblocks.xrow8.xc1.qb)=0 v(xblocks.xrow8.xc2.q)=0 v(xblocks.xrow8.xc2.qb)=0.2 v(xblocks.xrow8.xc3.q)=0.2 v(xblocks.xrow8.xc3.qb)=0 v(xblocks.xrow8.xc4.q)=0 v(xblocks.xrow8.xc4.qb)=0.2 v(xblocks.xrow8.xc5.q)=0.2 v(xblocks.xrow8.xc5.qb)=0 v(xblocks.xrow8.xc6.q)=0 v(xblocks.xrow8.xc6.qb)=0.2 v(xblocks.xrow8.xc7.q)=0.2 v(xblocks.xrow8.xc7.qb)=0 v(xblocks.xrow8.xc8.q)=0 v(xblocks.xrow8.xc8.qb)=0.2 v(xblocks.xrow8.xc9.q)=0.2 v(xblocks.xrow8.xc9.qb)=0 v(xblocks.xrow8.xc10.q)=0 v(xblocks.xrow8.xc10.qb)=0.2 v(xblocks.xrow8.xc11.q)=0.2 v(xblocks.xrow8.xc11.qb)=0 v(xblocks.xrow8.xc12.q)=0 v(xblocks.xrow8.xc12.qb)=0.2 v(xblocks.xrow8.xc13.q)=0.2 v(xblocks.xrow8.xc13.qb)=0 v(xblocks.xrow8.xc14.q)=0 v(xblocks.xrow8.xc14.qb)=0.2 v(xblocks.xrow8.xc15.q)=0.2 v(xblocks.xrow8.xc15.qb)=0
.ic v(xblocks.xrow9.xc0.q)=0.2 v(xblocks.xrow9.xc0.qb)=0 v(xblocks.xrow9.xc1.q)=0 v(xblocks.xrow9.xc1.qb)=0.2 v(xblocks.xrow9.xc2.q)=0.2 v(xblocks.xrow9.xc2.qb)=0 v(xblocks.xrow9.xc3.q)=0 v(xblocks.xrow9.xc3.qb)=0.2 v(xblocks.xrow9.xc4.q)=0.2 v(xblocks.xrow9.xc4.qb)=0 v(xblocks.xrow9.xc5.q)=0 v(xblocks.xrow9.xc5.qb)=0.2 v(xblocks.xrow9.xc6.q)=0.2 v(xblocks.xrow9.xc6.qb)=0 v(xblocks.xrow9.xc7.q)=0 v(xblocks.xrow9.xc7.qb)=0.2 v(xblocks.xrow9.xc8.q)=0.2 v(xblocks.xrow9.xc8.qb)=0 v(xblocks.xrow9.xc9.q)=0 v(xblocks.xrow9.xc9.qb)=0.2 v(xblocks.xrow9.xc10.q)=0.2 v(xblocks.xrow9.xc10.qb)=0 v(xblocks.xrow9.xc11.q)=0 v(xblocks.xrow9.xc11.qb)=0.2 v(xblocks.xrow9.xc12.q)=0.2 v(xblocks.xrow9.xc12.qb)=0 v(xblocks.xrow9.xc13.q)=0 v(xblocks.xrow9.xc13.qb)=0.2 v(xblocks.xrow9.xc14.q)=0.2 v(xblocks.xrow9.xc14.qb)=0 v(xblocks.xrow9.xc15.q)=0 v(xblocks.xrow9.xc15.qb)=0.2
.ic v(xblocks.xrow10.xc0.q)=0 v(xblocks.xrow10.xc0.qb)=0.2 v(xblocks.xrow10.xc1.q)=0.2 v(xblocks.xrow10.xc1.qb)=0 v(xblocks.xrow10.xc2.q)=0 v(xblocks.xrow10.xc2.qb)=0.2 v(xblocks.xrow10.xc3.q)=0.2 v(xblocks.xrow10.xc3.qb)=0 v(xblocks.xrow10.xc4.q)=0 v(xblocks.xrow10.xc4.qb)=0.2 v(xblocks.xrow10.xc5.q)=0.2 v(xblocks.xrow10.xc5.qb)=0 v(xblocks.xrow10.xc6.q)=0 v(xblocks.xrow10.xc6.qb)=0.2 v(xblocks.xrow10.xc7.q)=0.2 v(xblocks.xrow10.xc7.qb)=0 v(xblocks.xrow10.xc8.q)=0 v(xblocks.xrow10.xc8.qb)=0.2 v(xblocks.xrow10.xc9.q)=0.2 v(xblocks.xrow10.xc9.qb)=0 v(xblocks.xrow10.xc10.q)=0 v(xblocks.xrow10.xc10.qb)=0.2 v(xblocks.xrow10.xc11.q)=0.2 v(xblocks.xrow10.xc11.qb)=0 v(xblocks.xrow10.xc12.q)=0 v(xblocks.xrow10.xc12.qb)=0.2 v(xblocks.xrow10.xc13.q)=0.2 v(xblocks.xrow10.xc13.qb)=0 v(xblocks.xrow10.xc14.q)=0 v(xblocks.xrow10.xc14.qb)=0.2 v(xblocks.xrow10.xc15.q)=0.2 v(xblocks.xrow10.xc15.qb)=0
.ic v(xblocks.xrow11.xc0.q)=0.2 v(xblocks.xrow11.xc0.qb)=0 v(xblocks.xrow11.xc1.q)=0 v(xblocks.xrow11.xc1.qb)=0.2 v(xblocks.xrow11.xc2.q)=0.2 v(xblocks.xrow11.xc2.qb)=0 v(xblocks.xrow11.xc3.q)=0 v(xblocks.xrow11.xc3.qb)=0.2 v(xblocks.xrow11.xc4.q)=0.2 v(xblocks.xrow11.xc4.qb)=0 v(xblocks.xrow11.xc5.q)=0 v(xblocks.xrow11.xc5.qb)=0.2 v(xblocks.xrow11.xc6.q)=0.2 v(xblocks.xrow11.xc6.qb)=0 v(xblocks.xrow11.xc7.q)=0 v(xblocks.xrow11.xc7.qb)=0.2 v(xblocks.xrow11.xc8.q)=0.2 v(xblocks.xrow11.xc8.qb)=0 v(xblocks.xrow11.xc9.q)=0 v(xblocks.xrow11.xc9.qb)=0.2 v(xblocks.xrow11.xc10.q)=0.2 v(xblocks.xrow11.xc10.qb)=0 v(xblocks.xrow11.xc11.q)=0 v(xblocks.xrow11.xc11.qb)=0.2 v(xblocks.xrow11.xc12.q)=0.2 v(xblocks.xrow11.xc12.qb)=0 v(xblocks.xrow11.xc13.q)=0 v(xblocks.xrow11.xc13.qb)=0.2 v(xblocks.xrow11.xc14.q)=0.2 v(xblocks.xrow11.xc14.qb)=0 v(xblocks.xrow11.xc15.q)=0 v(xblocks.xrow11.xc15.qb)=0.2
.ic v(xblocks.xrow12.xc0.q)=0 v(xblocks.xrow12.xc0.qb)=0.2 v(xblocks.xrow12.xc1.q)=0.2 v(xblocks.xrow12.xc1.qb)=0 v(xblocks.xrow12.xc2.q)=0 v(xblocks.xrow12.xc2.qb)=0.2 v(xblocks.xrow12.xc3.q)=0.2 v(xblocks.xrow12.xc3.qb)=0 v(xblocks.xrow12.xc4.q)=0 v(xblocks.xrow12.xc4.qb)=0.2 v(xblocks.xrow12.xc5.q)=0.2 v(xblocks.xrow12.xc5.qb)=0 v(xblocks.xrow12.xc6.q)=0 v(xblocks.xrow12.xc6.qb)=0.2 v(xblocks.xrow12.xc7.q)=0.2 v(xblocks.xrow12.xc7.qb)=0 v(xblocks.xrow12.xc8.q)=0 v(xblocks.xrow12.xc8.qb)=0.2 v(xblocks.xrow12.xc9.q)=0.2 v(xblocks.xrow12.xc9.qb)=0 v(xblocks.xrow12.xc10.q)=0 v(xblocks.xrow12.xc10.qb)=0.2 v(xblocks.xrow12.xc11.q)=0.2 v(xblocks.xrow12.xc11.qb)=0 v(xblocks.xrow12.xc12.q)=0 v(xblocks.xrow12.xc12.qb)=0.2 v(xblocks.xrow12.xc13.q)=0.2 v(xblocks.xrow12.xc13.qb)=0 v(xblocks.xrow12.xc14.q)=0 v(xblocks.xrow12.xc14.qb)=0.2 v(xblocks.xrow12.xc15.q)=0.2 v(xblocks.xrow12.xc15.qb)=0
.ic v(xblocks.xrow13.xc0.q)=0.2 v(xblocks.xrow13.xc0.qb)=0 v(xblocks.xrow13.xc1.q)=0 v(xblocks.xrow13.xc1.qb)=0.2 v(xblocks.xrow13.xc2.q)=0.2 v(xblocks.xrow13.xc2.qb)=0 v(xblocks.xrow13.xc3.q)=0 v(xblocks.xrow13.xc3.qb)=0.2 v(xblocks.xrow13.xc4.q)=0.2 v(xblocks.xrow13.xc4.qb)=0 v(xblocks.xrow13.xc5.q)=0 v(xblocks.xrow13.xc5.qb)=0.2 v(xblocks.xrow13.xc6.q)=0.2 v(xblocks.xrow13.xc6.qb)=0 v(xblocks.xrow13.xc7.q)=0 v(xblocks.xrow13.xc7.qb)=0.2 v(xblocks.xrow13.xc8.q)=0.2 v(xblocks.xrow13.xc8.qb)=0 v(xblocks.xrow13.xc9.q)=0 v(xblocks.xrow13.xc9.qb)=0.2 v(xblocks.xrow13.xc10.q)=0.2 v(xblocks.xrow13.xc10.qb)=0 v(xblocks.xrow13.xc11.q)=0 v(xblocks.xrow13.xc11.qb)=0.2 v(xblocks.xrow13.xc12.q)=0.2 v(xblocks.xrow13.xc12.qb)=0 v(xblocks.xrow13.xc13.q)=0 v(xblocks.xrow13.xc13.qb)=0.2 v(xblocks.xrow13.xc14.q)=0.2 v(xblocks.xrow13.xc14.qb)=0 v(xblocks.xrow13.xc15.q)=0 v(xblocks.xrow13.xc15.qb)=0.2
.ic v(xblocks.xrow14.xc0.q)=0 v(xblocks.xrow14.xc0.qb)=0.2 v(xblocks.xrow14.xc1.q)=0.2 v(xblocks.xrow14.xc1.qb)=0 v(xblocks.xrow14.xc2.q)=0 v(xblocks.xrow14.xc2.qb)=0.2 v(xblocks.xrow14.xc3.q)=0.2 v(xblocks.xrow14.xc3.qb)=0 v(xblocks.xrow14.xc4.q)=0 v(xblocks.xrow14.xc4.qb)=0.2 v(xblocks.xrow14.xc5.q)=0.2 v(xblocks.xrow14.xc5.qb)=0 v(xblocks.xrow14.xc6.q)=0 v(xblocks.xrow14.xc6.qb)=0.2 v(xblocks.xrow14.xc7.q)=0.2 v(xblocks.xrow14.xc7.qb)=0 v(xblocks.xrow14.xc8.q)=0 v(xblocks.xrow14.xc8.qb)=0.2 v(xblocks.xrow14.xc9.q)=0.2 v(xblocks.xrow14.xc9.qb)=0 v(xblocks.xrow14.xc10.q)=0 v(xblocks.xrow14.xc10.qb)=0.2 v(xblocks.xrow14.xc11.q)=0.2 v(xblocks.xrow14.xc11.qb)=0 v(xblocks.xrow14.xc12.q)=0 v(xblocks.xrow14.xc12.qb)=0.2 v(xblocks.xrow14.xc13.q)=0.2 v(xblocks.xrow14.xc13.qb)=0 v(xblocks.xrow14.xc14.q)=0 v(xblocks.xrow14.xc14.qb)=0.2 v(xblocks.xrow14.xc15.q)=0.2 v(xblocks.xrow14.xc15.qb)=0
.ic v(xblocks.xrow15.xc0.q)=0.2 v(xblocks.xrow15.xc0.qb)=0 v(xblocks.xrow15.xc1.q)=0 v(xblocks.xrow15.xc1.qb)=0.2 v(xblocks.xrow15.xc2.q)=0.2 v(xblocks.xrow15.xc2.qb)=0 v(xblocks.xrow15.xc3.q)=0 v(xblocks.xrow15.xc3.qb)=0.2 v(xblocks.xrow15.xc4.q)=0.2 v(xblocks.xrow15.xc4.qb)=0 v(xblocks.xrow15.xc5.q)=0 v(xblocks.xrow15.xc5.qb)=0.2 v(xblocks.xrow15.xc6.q)=0.2 v(xblocks.xrow15.xc6.qb)=0 v(xblocks.xrow15.xc7.q)=0 v(xblocks.xrow15.xc7.qb)=0.2 v(xblocks.xrow15.xc8.q)=0.2 v(xblocks.xrow15.xc8.qb)=0 v(xblocks.xrow15.xc9.q)=0 v(xblocks.xrow15.xc9.qb)=0.2 v(xblocks.xrow15.xc10.q)=0.2 v(xblocks.xrow15.xc10.qb)=0 v(xblocks.xrow15.xc11.q)=0 v(xblocks.xrow15.xc11.qb)=0.2 v(xblocks.xrow15.xc12.q)=0.2 v(xblocks.xrow15.xc12.qb)=0 v(xblocks.xrow15.xc13.q)=0 v(xblocks.xrow15.xc13.qb)=0.2 v(xblocks.xrow15.xc14.q)=0.2 v(xblocks.xrow15.xc14.qb)=0 v(xblocks.xrow15.xc15.q)=0 v(xblocks.xrow15.xc15.qb)=0.2

* output latches hold word 0 of the checkerboard, so both dout states leak
.ic v(xmacro.xper.xcol0.q)=0 v(xmacro.xper.xcol0.qb)=0.2 v(xmacro.xper.xcol1.q)=0.2 v(xmacro.xper.xcol1.qb)=0 v(xmacro.xper.xcol2.q)=0 v(xmacro.xper.xcol2.qb)=0.2 v(xmacro.xper.xcol3.q)=0.2 v(xmacro.xper.xcol3.qb)=0 v(xmacro.xper.xcol4.q)=0 v(xmacro.xper.xcol4.qb)=0.2 v(xmacro.xper.xcol5.q)=0.2 v(xmacro.xper.xcol5.qb)=0 v(xmacro.xper.xcol6.q)=0 v(xmacro.xper.xcol6.qb)=0.2 v(xmacro.xper.xcol7.q)=0.2 v(xmacro.xper.xcol7.qb)=0
.ic v(xmacro.xper.xcol8.q)=0 v(xmacro.xper.xcol8.qb)=0.2 v(xmacro.xper.xcol9.q)=0.2 v(xmacro.xper.xcol9.qb)=0 v(xmacro.xper.xcol10.q)=0 v(xmacro.xper.xcol10.qb)=0.2 v(xmacro.xper.xcol11.q)=0.2 v(xmacro.xper.xcol11.qb)=0 v(xmacro.xper.xcol12.q)=0 v(xmacro.xper.xcol12.qb)=0.2 v(xmacro.xper.xcol13.q)=0.2 v(xmacro.xper.xcol13.qb)=0 v(xmacro.xper.xcol14.q)=0 v(xmacro.xper.xcol14.qb)=0.2 v(xmacro.xper.xcol15.q)=0.2 v(xmacro.xper.xcol15.qb)=0
.ic v(xblocks.xcol0.q)=0 v(xblocks.xcol0.qb)=0.2 v(xblocks.xcol1.q)=0.2 v(xblocks.xcol1.qb)=0 v(xblocks.xcol2.q)=0 v(xblocks.xcol2.qb)=0.2 v(xblocks.xcol3.q)=0.2 v(xblocks.xcol3.qb)=0 v(xblocks.xcol4.q)=0 v(xblocks.xcol4.qb)=0.2 v(xblocks.xcol5.q)=0.2 v(xblocks.xcol5.qb)=0 v(xblocks.xcol6.q)=0 v(xblocks.xcol6.qb)=0.2 v(xblocks.xcol7.q)=0.2 v(xblocks.xcol7.qb)=0
.ic v(xblocks.xcol8.q)=0 v(xblocks.xcol8.qb)=0.2 v(xblocks.xcol9.q)=0.2 v(xblocks.xcol9.qb)=0 v(xblocks.xcol10.q)=0 v(xblocks.xcol10.qb)=0.2 v(xblocks.xcol11.q)=0.2 v(xblocks.xcol11.qb)=0 v(xblocks.xcol12.q)=0 v(xblocks.xcol12.qb)=0.2 v(xblocks.xcol13.q)=0.2 v(xblocks.xcol13.qb)=0 v(xblocks.xcol14.q)=0 v(xblocks.xcol14.qb)=0.2 v(xblocks.xcol15.q)=0.2 v(xblocks.xcol15.qb)=0

.control
save v(vdd) i(vdd) i(vddcal) i(vpb) i(vnb)
save i(vcontrol) i(vdecoder) i(vdelay) i(vreplica) i(vdriver) i(vcell)
let column = 0
while column lt 16
  save i(vcolumn{$&column})
  let column = column + 1
end
let row = 0
while row lt 16
  let column = 0
  while column lt 16
    save v(xmacro.xrow{$&row}.xc{$&column}.q) v(xmacro.xrow{$&row}.xc{$&column}.qb)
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

* blocks of the copy, each preset to a failing value
let control_a = 1
let decoder_a = 1
let delay_a = 1
let replica_a = 1
let driver_a = 1
let cell_a = 1
meas tran control_a avg i(vcontrol) from=400n to=600n
meas tran decoder_a avg i(vdecoder) from=400n to=600n
meas tran delay_a avg i(vdelay) from=400n to=600n
meas tran replica_a avg i(vreplica) from=400n to=600n
meas tran driver_a avg i(vdriver) from=400n to=600n
meas tran cell_a avg i(vcell) from=400n to=600n
let blocks_measured = 0
if (control_a lt 1) and (decoder_a lt 1) and (delay_a lt 1) and (replica_a lt 1) and (driver_a lt 1) and (cell_a lt 1)
  let blocks_measured = 1
end
let columns_a = 0
let column = 0
while column lt 16
  let column_a = 1
  meas tran column_a avg i(vcolumn{$&column}) from=400n to=600n
  if column_a ge 1
    let blocks_measured = 0
  end
  let columns_a = columns_a + column_a
  let column = column + 1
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
    let split = v(xmacro.xrow{$&row}.xc{$&column}.q) - v(xmacro.xrow{$&row}.xc{$&column}.qb)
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

  * the copy must draw what the macro draws, or it no longer follows the macro
  let blocks_a = control_a + decoder_a + delay_a + replica_a + driver_a + cell_a + columns_a
  let blocks_error_pct = 100 * (blocks_a - macro_a) / macro_a
  echo "blocks_error_pct = $&blocks_error_pct"
  if (blocks_measured eq 1) and (abs(blocks_error_pct) lt 2)
    let control_na = -1e9 * control_a
    let decoder_na = -1e9 * decoder_a
    let delay_line_na = -1e9 * delay_a
    let columns_na = -1e9 * columns_a
    let replica_column_na = -1e9 * replica_a
    let rows_na = -1e9 * (driver_a + cell_a)
    echo "control_na = $&control_na"
    echo "decoder_na = $&decoder_na"
    echo "delay_line_na = $&delay_line_na"
    echo "columns_na = $&columns_na"
    echo "replica_column_na = $&replica_column_na"
    echo "rows_na = $&rows_na"
  else
    echo "leakage: the block copy failed or differs from the macro by 2% or more, no block figure"
  end
else
  echo "leakage: a measure failed or a cell is not at full swing, no figure"
end
.endc
.end
