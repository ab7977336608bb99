cal_cells: the synthesised calibration logic as kit-cell transistors at 20 MHz, replica passing from code 6

.param pass_from=6
.csparam expected_code={pass_from + 1}
.include $ROOT/build/cal/lamwell_cal_cells.sp

vdd vdd 0 {vdd}

* clock and start through a real source impedance
vclk clk_src 0 pulse(0 {vdd} 0 200p 200p 24.8n 50n)
rclk clk_src clk 100
vstart start_src 0 pwl(0 0 51n 0 51.2n {vdd} 101n {vdd} 101.2n 0)
rstart start_src start 100
cclk clk 0 20f
cstart start 0 5f

* replica stand-in
* A trial passes from code pass_from on. Its result is taken 12 ns after each rising edge, a late
* sae, and held to the next one, as the replica latch does. It reads as fail while start is high.
bpass pass 0 v = {vdd} * u(u(v(code0) - {vdd/2}) + 2*u(v(code1) - {vdd/2}) + 4*u(v(code2) - {vdd/2}) + 8*u(v(code3) - {vdd/2}) - {pass_from} + 0.5) * u({vdd/2} - v(start))
vsae sae 0 pulse(0 1 12.1n 100p 100p 1n 50n)
ssae pass held sae 0 sae_switch
.model sae_switch sw vt=0.5 ron=100 roff=1e12
chold held 0 100f
rhold held 0 1g
brep rep_src 0 v = {vdd} * u(v(held) - {vdd/2})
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
save v(vdd) v(clk) v(start) v(code0) v(code1) v(code2) v(code3) v(cal_active) v(ready) v(cal_fail)
tran 0.1n 1.3u
let half = v(vdd)[0] / 2
let period = 50n

* start to ready
let t_start = -1
let t_ready = -1
meas tran t_start when v(start)=$&half rise=1
meas tran t_ready when v(ready)=$&half rise=1
let cal_cycles = 99
if (t_start gt 0) and (t_ready gt t_start)
  let cal_cycles = (t_ready - t_start) / period
end

* The delay line uses the code from 5 ns before each rising edge to the falling edge, where the
* code may change again. A bit that crosses half in that window is late.
let code_late_edges = 0
let active_late_edges = 0
let cycle = 1
while cycle lt 26
  let from = cycle*period - 4.9n
  let to = cycle*period + 25.1n
  let bit = 0
  while bit lt 5
    let high = 99
    let low = -99
    if bit lt 4
      meas tran high max v(code{$&bit}) from=$&from to=$&to
      meas tran low min v(code{$&bit}) from=$&from to=$&to
    else
      meas tran high max v(cal_active) from=$&from to=$&to
      meas tran low min v(cal_active) from=$&from to=$&to
    end
    if (high gt half) and (low lt half)
      if bit lt 4
        let code_late_edges = code_late_edges + 1
      else
        let active_late_edges = active_late_edges + 1
      end
    end
    let bit = bit + 1
  end
  let cycle = cycle + 1
end

* latest code change after a falling edge
let code_settle_ns = 0
let cycle = 0
while cycle lt 25
  let fall = cycle*period + 25.1n
  let bit = 0
  while bit lt 4
    let crossing = -1
    meas tran crossing when v(code{$&bit})=$&half cross=1 td=$&fall
    if (crossing gt fall) and (crossing lt fall + period)
      let code_settle_ns = max(code_settle_ns, 1e9*(crossing - fall))
    end
    let bit = bit + 1
  end
  let cycle = cycle + 1
end

* kept code, the first passing code plus one, and flags
let v_fail = -99
meas tran v_fail find v(cal_fail) at=1.29u
let cal_fail = (v_fail gt half) + 99*(v_fail lt -1)
let code = 0
let bit = 0
while bit lt 4
  let level = -99
  meas tran level find v(code{$&bit}) at=1.29u
  let code = code + (level gt half)*2^bit + 99*(level lt -1)
  let bit = bit + 1
end
let code_error = abs(code - expected_code)
echo "cal_cycles = $&cal_cycles"
echo "cal_fail = $&cal_fail"
echo "code = $&code"
echo "code_error = $&code_error"
echo "code_late_edges = $&code_late_edges"
echo "active_late_edges = $&active_late_edges"
echo "code_settle_ns = $&code_settle_ns"
.endc
.end
