.include lamwell_control.sp
.include lamwell_decoder.sp
.include lamwell_column.sp
.include lamwell_replica_column.sp
.include lamwell_delay_line.sp

* supplies first: ngspice reads a node past the 99th of an instance line as a parameter
* expression when a .param has its name, and the last port vnb was left floating that way
.subckt lamwell_periphery vdd vss vpb vnb clk a0 a1 a2 a3 we d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 start code0 code1 code2 code3 cal_active rep_q dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 dout10 dout11 dout12 dout13 dout14 dout15 sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15 wlen bl0 blb0 bl1 blb1 bl2 blb2 bl3 blb3 bl4 blb4 bl5 blb5 bl6 blb6 bl7 blb7 bl8 blb8 bl9 blb9 bl10 blb10 bl11 blb11 bl12 blb12 bl13 blb13 bl14 blb14 bl15 blb15 rbl rblb
xctl clk a0 a1 a2 a3 we d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 cal_active sae al0 al1 al2 al3 dl0 dl1 dl2 dl3 dl4 dl5 dl6 dl7 dl8 dl9 dl10 dl11 dl12 dl13 dl14 dl15 act wlen wen pre_n rd_start vdd vss vpb vnb lamwell_control
xdec al0 al1 al2 al3 act sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15 vdd vss vpb lamwell_decoder
xdly rd_start code0 code1 code2 code3 sae vdd vss lamwell_delay_line

* columns
xcol0 bl0 blb0 pre_n wen dl0 sae dout0 vdd vss lamwell_column
xcol1 bl1 blb1 pre_n wen dl1 sae dout1 vdd vss lamwell_column
xcol2 bl2 blb2 pre_n wen dl2 sae dout2 vdd vss lamwell_column
xcol3 bl3 blb3 pre_n wen dl3 sae dout3 vdd vss lamwell_column
xcol4 bl4 blb4 pre_n wen dl4 sae dout4 vdd vss lamwell_column
xcol5 bl5 blb5 pre_n wen dl5 sae dout5 vdd vss lamwell_column
xcol6 bl6 blb6 pre_n wen dl6 sae dout6 vdd vss lamwell_column
xcol7 bl7 blb7 pre_n wen dl7 sae dout7 vdd vss lamwell_column
xcol8 bl8 blb8 pre_n wen dl8 sae dout8 vdd vss lamwell_column
xcol9 bl9 blb9 pre_n wen dl9 sae dout9 vdd vss lamwell_column
xcol10 bl10 blb10 pre_n wen dl10 sae dout10 vdd vss lamwell_column
xcol11 bl11 blb11 pre_n wen dl11 sae dout11 vdd vss lamwell_column
xcol12 bl12 blb12 pre_n wen dl12 sae dout12 vdd vss lamwell_column
xcol13 bl13 blb13 pre_n wen dl13 sae dout13 vdd vss lamwell_column
xcol14 bl14 blb14 pre_n wen dl14 sae dout14 vdd vss lamwell_column
xcol15 bl15 blb15 pre_n wen dl15 sae dout15 vdd vss lamwell_column
xrcol rbl rblb pre_n sae start act wlen rep_q vdd vss lamwell_replica_column

* estimated wire loads: bitlines over 16 rows of about 10 um (a tub and the deep n-well spacing each),
* metal 1 at about 0.15 fF/um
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

* row selects across the decoder, column controls across 17 columns, wlen across 16 rows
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
.ends lamwell_periphery
