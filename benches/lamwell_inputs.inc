* bench supplies in the datasheet's order (vnb, vpb, vdd), faster than its slew; start is high through the ramp
vnb vnb 0 pwl(0 0 10n {vnb})
vpb vpb 0 pwl(0 0 10n 0 30n {vpb})
vdd vdd 0 pwl(0 0 30n 0 50n {vdd})

* clock, first rising edge at 100 ns, 20 MHz, clock_edges pulses then stopped low
vclk clk_src 0 pulse(0 {vdd} 100n 100p 100p 24.9n 50n {clock_edges})
rclk clk_src clk 200

* digital stimulus to the pins, 100 ps edges through 500 ohm
abridge [v_start v_we v_a0 v_a1 v_a2 v_a3 v_d0 v_d1 v_d2 v_d3 v_d4 v_d5 v_d6 v_d7 v_d8 v_d9 v_d10 v_d11 v_d12 v_d13 v_d14 v_d15] [s_start s_we s_a0 s_a1 s_a2 s_a3 s_d0 s_d1 s_d2 s_d3 s_d4 s_d5 s_d6 s_d7 s_d8 s_d9 s_d10 s_d11 s_d12 s_d13 s_d14 s_d15] lamwell_pin_dac
.model lamwell_pin_dac dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=100p t_fall=100p)
rstart s_start start 500
rwe s_we we 500
ra0 s_a0 a0 500
ra1 s_a1 a1 500
ra2 s_a2 a2 500
ra3 s_a3 a3 500
rd0 s_d0 d0 500
rd1 s_d1 d1 500
rd2 s_d2 d2 500
rd3 s_d3 d3 500
rd4 s_d4 d4 500
rd5 s_d5 d5 500
rd6 s_d6 d6 500
rd7 s_d7 d7 500
rd8 s_d8 d8 500
rd9 s_d9 d9 500
rd10 s_d10 d10 500
rd11 s_d11 d11 500
rd12 s_d12 d12 500
rd13 s_d13 d13 500
rd14 s_d14 d14 500
rd15 s_d15 d15 500
