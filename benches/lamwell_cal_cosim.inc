.subckt lamwell_cal_cosim clk start rep_q code0 code1 code2 code3 cal_active ready cal_fail vdd vss

* inputs to digital
ain [clk start rep_q] [dclk dstart drep_q] cal_adc
.model cal_adc adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=20p fall_delay=20p

* code is a vector port, so Icarus hands its bits over msb first
* The outputs change at the falling edge, half a cycle before a read uses them, so the kit
* flip-flops' 2 to 5 ns at tt stay out of the read path and 300 ps stands in for them.
acal [dclk dstart drep_q] [dcode3 dcode2 dcode1 dcode0 dcal_active dready dcal_fail] cal_fsm
.model cal_fsm d_cosim simulation="ivlng" sim_args=["$ROOT/build/cal/lamwell_cal.vvp"] delay=300p

aout [dcode0 dcode1 dcode2 dcode3 dcal_active dready dcal_fail]
+ [acode0 acode1 acode2 acode3 acal_active aready acal_fail] cal_dac
.model cal_dac dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=100p t_fall=100p

xb0 acode0 code0 vdd vss lamwell_cal_buffer
xb1 acode1 code1 vdd vss lamwell_cal_buffer
xb2 acode2 code2 vdd vss lamwell_cal_buffer
xb3 acode3 code3 vdd vss lamwell_cal_buffer
xb4 acal_active cal_active vdd vss lamwell_cal_buffer
xb5 aready ready vdd vss lamwell_cal_buffer
xb6 acal_fail cal_fail vdd vss lamwell_cal_buffer

.ends lamwell_cal_cosim

.subckt lamwell_cal_buffer in out vdd vss
* first stage: only the second stage's gates to drive
xn1 mid in vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp1 mid in vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* output stage: about a kit buf_2, for a few tens of fF of gates and wire
xn2 out mid vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp2 out mid vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends lamwell_cal_buffer
