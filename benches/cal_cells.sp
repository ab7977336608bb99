cal_cells: the synthesised calibration logic as kit-cell transistors at 20 MHz, replica passing from code 6

.param pass_from=6
.include $ROOT/build/cal/lamwell_cal_cells.sp

vdd vdd 0 {vdd}

* clock and start through a real source impedance
vclk clk_src 0 pulse(0 {vdd} 0 200p 200p 24.8n 50n)
rclk clk_src clk 100
vstart start_src 0 pwl(0 0 51n 0 51.2n {vdd} 101n {vdd} 101.2n 0)
rstart start_src start 100
cclk clk 0 20f
cstart start 0 5f

* test stimulus in place of the replica column: pass from code 6 on
brep rep_src 0 v = {vdd} * u(u(v(code0) - {vdd/2}) + 2*u(v(code1) - {vdd/2}) + 4*u(v(code2) - {vdd/2}) + 8*u(v(code3) - {vdd/2}) - {pass_from} + 0.5)
rrep rep_src rep_q 1k
crep rep_q 0 10f

xcal clk start rep_q code0 code1 code2 code3 cal_active ready cal_fail vdd 0 lamwell_cal_cells
cl0 code0 0 20f
cl1 code1 0 20f
cl2 code2 0 20f
cl3 code3 0 20f
cl4 cal_active 0 20f
cl5 ready 0 20f
cl6 cal_fail 0 20f

.control
save v(clk) v(start) v(ready) v(cal_fail) v(code0) v(code1) v(code2) v(code3) v(vdd)
tran 0.1n 1.3u
let half = v(vdd)[0] / 2
meas tran t_start when v(start)=$&half rise=1
meas tran t_ready when v(ready)=$&half rise=1
meas tran v_fail find v(cal_fail) at=1.29u
let cal_cycles = floor((t_ready - t_start) / 50n + 0.5)
let cal_fail = v_fail gt half

* code 4 ns after each edge (when wlen starts the delay line at tt) against its settled value
let code_late_edges = 0
let edge = 3
while edge lt 16
  let early = (edge*50 + 4)*1e-9
  let late = (edge*50 + 45)*1e-9
  let bit = 0
  while bit lt 4
    meas tran code_early find v(code{$&bit}) at=$&early
    meas tran code_late find v(code{$&bit}) at=$&late
    if (code_early gt half) ne (code_late gt half)
      let code_late_edges = code_late_edges + 1
    end
    let bit = bit + 1
  end
  let edge = edge + 1
end

meas tran c0 find v(code0) at=1.29u
meas tran c1 find v(code1) at=1.29u
meas tran c2 find v(code2) at=1.29u
meas tran c3 find v(code3) at=1.29u
let code = (c0 gt half) + 2*(c1 gt half) + 4*(c2 gt half) + 8*(c3 gt half)
let code_error = abs(code - 7)
echo "cal_cycles = $&cal_cycles"
echo "cal_fail = $&cal_fail"
echo "code = $&code"
echo "code_error = $&code_error"
echo "code_late_edges = $&code_late_edges"
.endc
.end
