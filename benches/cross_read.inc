.include $ROOT/tests/cases/cross.inc
.include $ROOT/benches/lamwell_inputs.inc
.include $ROOT/benches/lamwell_solver.inc
.include $ROOT/spice/lamwell_periphery.sp
.include $ROOT/spice/lamwell_row.sp
.include $ROOT/spice/lamwell_well_hold.sp
asource [v_start v_we v_a0 v_a1 v_a2 v_a3 v_d0 v_d1 v_d2 v_d3 v_d4 v_d5 v_d6 v_d7 v_d8 v_d9 v_d10 v_d11 v_d12 v_d13 v_d14 v_d15] lamwell_vectors
.model lamwell_vectors d_source(input_file="$ROOT/tests/cases/cross.vec")

* calibration logic with a forced code
* With forced = 1 the code pins take force0 to force3 and cal_active stays low, so a transient
* at other conditions reads with the code that an earlier transient kept. The logic itself
* still runs, but none of its outputs but ready and cal_fail reach the slice.
.subckt cross_cal clk start rep_q code0 code1 code2 code3 cal_active ready cal_fail vdd vss
ain [clk start rep_q] [dclk dstart drep_q] cal_adc
.model cal_adc adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=20p fall_delay=20p
acal [dclk dstart drep_q] [dcode3 dcode2 dcode1 dcode0 dcal_active dready dcal_fail] cal_fsm
.model cal_fsm d_cosim simulation="ivlng" sim_args=["./lamwell_cal.vvp"] delay=300p

vforced forced_level vss {forced*vdd}
vforce0 force0_level vss {force0*vdd}
vforce1 force1_level vss {force1*vdd}
vforce2 force2_level vss {force2*vdd}
vforce3 force3_level vss {force3*vdd}
aforce [forced_level force0_level force1_level force2_level force3_level] [dforced dforce0 dforce1 dforce2 dforce3] cal_adc

anot dforced dfree cal_not
akeep0 [dcode0 dfree] dkeep0 cal_and
akeep1 [dcode1 dfree] dkeep1 cal_and
akeep2 [dcode2 dfree] dkeep2 cal_and
akeep3 [dcode3 dfree] dkeep3 cal_and
aput0 [dforce0 dforced] dput0 cal_and
aput1 [dforce1 dforced] dput1 cal_and
aput2 [dforce2 dforced] dput2 cal_and
aput3 [dforce3 dforced] dput3 cal_and
amux0 [dkeep0 dput0] dmux0 cal_or
amux1 [dkeep1 dput1] dmux1 cal_or
amux2 [dkeep2 dput2] dmux2 cal_or
amux3 [dkeep3 dput3] dmux3 cal_or
aactive [dcal_active dfree] dmux_active cal_and
.model cal_not d_inverter rise_delay=10p fall_delay=10p
.model cal_and d_and rise_delay=10p fall_delay=10p
.model cal_or d_or rise_delay=10p fall_delay=10p

aout [dmux0 dmux1 dmux2 dmux3 dmux_active dready dcal_fail]
+ [acode0 acode1 acode2 acode3 acal_active aready acal_fail] cal_dac
.model cal_dac dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=100p t_fall=100p

xb0 acode0 code0 vdd vss lamwell_cal_buffer
xb1 acode1 code1 vdd vss lamwell_cal_buffer
xb2 acode2 code2 vdd vss lamwell_cal_buffer
xb3 acode3 code3 vdd vss lamwell_cal_buffer
xb4 acal_active cal_active vdd vss lamwell_cal_buffer
xb5 aready ready vdd vss lamwell_cal_buffer
xb6 acal_fail cal_fail vdd vss lamwell_cal_buffer
.ends cross_cal

.subckt lamwell_cal_buffer in out vdd vss
xn1 mid in vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp1 mid in vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xn2 out mid vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp2 out mid vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends lamwell_cal_buffer


xcal clk start rep_q code0 code1 code2 code3 cal_active ready cal_fail vdd 0 cross_cal
xper vdd 0 vpb vnb clk a0 a1 a2 a3 we d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 start code0 code1 code2 code3 cal_active rep_q dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 dout10 dout11 dout12 dout13 dout14 dout15 sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15 wlen bl0 blb0 bl1 blb1 bl2 blb2 bl3 blb3 bl4 blb4 bl5 blb5 bl6 blb6 bl7 blb7 bl8 blb8 bl9 blb9 bl10 blb10 bl11 blb11 bl12 blb12 bl13 blb13 bl14 blb14 bl15 blb15 rbl rblb lamwell_periphery

* p-well hold gate for power-up
xwellhold vdd 0 vpb vnb hold lamwell_well_hold

* rows 0, 1 in their tubs
xrow0 sel0 wlen bl0 blb0 bl1 blb1 bl2 blb2 bl3 blb3 bl4 blb4 bl5 blb5 bl6 blb6 bl7 blb7 bl8 blb8 bl9 blb9 bl10 blb10 bl11 blb11 bl12 blb12 bl13 blb13 bl14 blb14 bl15 blb15 rbl rblb nw0 pw0 vdd 0 vpb vnb hold lamwell_row
xtubp0 pw0 nw0 lamwell_tub_pw area=143 perim=112
xtubs0 0 nw0 lamwell_tub_ps area=370 perim=143
xrow1 sel1 wlen bl0 blb0 bl1 blb1 bl2 blb2 bl3 blb3 bl4 blb4 bl5 blb5 bl6 blb6 bl7 blb7 bl8 blb8 bl9 blb9 bl10 blb10 bl11 blb11 bl12 blb12 bl13 blb13 bl14 blb14 bl15 blb15 rbl rblb nw1 pw1 vdd 0 vpb vnb hold lamwell_row
xtubp1 pw1 nw1 lamwell_tub_pw area=143 perim=112
xtubs1 0 nw1 lamwell_tub_ps area=370 perim=143

* the 14 rows left out: access-device junctions of dormant cells on every bitline, about 0.25 fF each
cobl0 bl0 0 3.5f
coblb0 blb0 0 3.5f
cobl1 bl1 0 3.5f
coblb1 blb1 0 3.5f
cobl2 bl2 0 3.5f
coblb2 blb2 0 3.5f
cobl3 bl3 0 3.5f
coblb3 blb3 0 3.5f
cobl4 bl4 0 3.5f
coblb4 blb4 0 3.5f
cobl5 bl5 0 3.5f
coblb5 blb5 0 3.5f
cobl6 bl6 0 3.5f
coblb6 blb6 0 3.5f
cobl7 bl7 0 3.5f
coblb7 blb7 0 3.5f
cobl8 bl8 0 3.5f
coblb8 blb8 0 3.5f
cobl9 bl9 0 3.5f
coblb9 blb9 0 3.5f
cobl10 bl10 0 3.5f
coblb10 blb10 0 3.5f
cobl11 bl11 0 3.5f
coblb11 blb11 0 3.5f
cobl12 bl12 0 3.5f
coblb12 blb12 0 3.5f
cobl13 bl13 0 3.5f
coblb13 blb13 0 3.5f
cobl14 bl14 0 3.5f
coblb14 blb14 0 3.5f
cobl15 bl15 0 3.5f
coblb15 blb15 0 3.5f
corbl rbl 0 3.5f
corblb rblb 0 3.5f
* and their word-line drivers' gates and wlen wire, about 17 fF a row in the extracted row
cowlen wlen 0 240f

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
