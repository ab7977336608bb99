function: calibration, checkerboard and inverse over 16 words at 20 MHz
.include $ROOT/tests/cases/function.inc
.include $ROOT/benches/lamwell_inputs.inc
.include $ROOT/benches/lamwell_solver.inc
.include $ROOT/benches/lamwell_macro_tb.inc
asource [v_start v_we v_a0 v_a1 v_a2 v_a3 v_d0 v_d1 v_d2 v_d3 v_d4 v_d5 v_d6 v_d7 v_d8 v_d9 v_d10 v_d11 v_d12 v_d13 v_d14 v_d15] lamwell_vectors
.model lamwell_vectors d_source(input_file="$ROOT/tests/cases/function.vec")

.control
save v(vdd) v(clk) v(rep_q) v(ready) v(cal_fail) v(code0) v(code1) v(code2) v(code3)
+ v(xmacro.wlen) v(xmacro.xper.sae) v(xmacro.bl0) v(xmacro.blb0) v(xmacro.bl15) v(xmacro.blb15)
+ v(xmacro.nw0) v(xmacro.pw0) v(xmacro.nw1) v(xmacro.pw1) v(xmacro.nw2) v(xmacro.pw2) v(xmacro.nw3) v(xmacro.pw3)
+ v(xmacro.nw4) v(xmacro.pw4) v(xmacro.nw5) v(xmacro.pw5) v(xmacro.nw6) v(xmacro.pw6) v(xmacro.nw7) v(xmacro.pw7)
+ v(xmacro.nw8) v(xmacro.pw8) v(xmacro.nw9) v(xmacro.pw9) v(xmacro.nw10) v(xmacro.pw10) v(xmacro.nw11) v(xmacro.pw11)
+ v(xmacro.nw12) v(xmacro.pw12) v(xmacro.nw13) v(xmacro.pw13) v(xmacro.nw14) v(xmacro.pw14) v(xmacro.nw15) v(xmacro.pw15)
+ v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7)
+ v(dout8) v(dout9) v(dout10) v(dout11) v(dout12) v(dout13) v(dout14) v(dout15)
+ v(xmacro.xper.act) v(xmacro.xper.pre_n) v(xmacro.sel1)
let tstop = clock_start + (last_access_edge + 1.5)*period
tran 1n $&tstop 0 5n
let tend = time[length(time) - 1]
if tend lt tstop - 1n
  echo "function: the transient stopped at $&tend s, before $&tstop s; no figure"
  quit 1
end
let half = v(vdd)[length(v(vdd)) - 1]/2
let high_phase = period/2
let split_near = v(xmacro.blb0) - v(xmacro.bl0)
let split_far = v(xmacro.blb15) - v(xmacro.bl15)
let split_near_size = abs(split_near)
let split_far_size = abs(split_far)

* every measured value starts at a failing level, so a failed meas cannot pass a check

* ready, flags and kept code
let ready_at = -1
meas tran ready_at when v(ready)=$&half rise=1
let ready_edge = -1
let cal_cycles = 999
if ready_at gt clock_start
  let ready_edge = floor((ready_at - clock_start)/period)
  let cal_cycles = ready_edge - start_edge
end
.include $ROOT/benches/lamwell_ready_guard.inc
let late = tend - 2n
let fail_level = -99
meas tran fail_level find v(cal_fail) at=$&late
let cal_fail = 1
if fail_level gt -1
  let cal_fail = fail_level gt half
end
let code = 0
let bit = 0
while bit lt 4
  let level = -99
  meas tran level find v(code{$&bit}) at=$&late
  if level lt -1
    let code = -99
  end
  let code = code + (level gt half)*2^bit
  let bit = bit + 1
end

let sae_node = v(xmacro.xper.sae)
.include $ROOT/benches/lamwell_replica_held.inc

* reads: dout 20 ns after each edge, the data split and sae at the fall of the 0.9 VDD mark
let bit_errors = 0
let reads_checked = 0
let well_error = 0
let split_min = 10
let split_max = 0
let sae_width = 100n
let split_to_sae = -99n
let upper = 1.8*half
let inverse = 0
while inverse lt 2
  let first = checker_read_edge
  if inverse eq 1
    let first = inverse_read_edge
  end
  let word = 0
  while word lt 16
    let edge_at = clock_start + (first + word)*period
    let sample_at = edge_at + 20n
    let bit = 0
    let read_ok = 1
    while bit lt 16
      let parity = bit + word + inverse
      let expect = parity - 2*floor(parity/2)
      let level = -99
      meas tran level find v(dout{$&bit}) at=$&sample_at
      if (level lt -1) or ((level gt half) ne expect)
        let bit_errors = bit_errors + 1
        let read_ok = 0
      end
      let bit = bit + 1
    end
    let reads_checked = reads_checked + read_ok

    * selected row's wells at the rise of wlen
    let wlen_at = -1
    meas tran wlen_at when v(xmacro.wlen)=$&half rise=1 td=$&edge_at
    let nw_at = -99
    let pw_at = -99
    let vdd_at = -99
    if (wlen_at gt edge_at) and (wlen_at lt edge_at + high_phase)
      meas tran nw_at find v(xmacro.nw{$&word}) at=$&wlen_at
      meas tran pw_at find v(xmacro.pw{$&word}) at=$&wlen_at
      meas tran vdd_at find v(vdd) at=$&wlen_at
    end
    if (nw_at lt -1) or (pw_at lt -1) or (vdd_at lt -1)
      let well_error = 9.99
    else
      if abs(nw_at - vdd_at) gt well_error
        let well_error = abs(nw_at - vdd_at)
      end
      if abs(pw_at) gt well_error
        let well_error = abs(pw_at)
      end
    end

    * data split at the rise of sae, nearest and farthest column
    let sae_at = -1
    meas tran sae_at when v(xmacro.xper.sae)=$&half rise=1 td=$&edge_at
    let near = -99
    let far = -99
    if (sae_at gt edge_at) and (sae_at lt edge_at + high_phase)
      meas tran near find split_near at=$&sae_at
      meas tran far find split_far at=$&sae_at
    end
    if (near lt -1) or (far lt -1)
      let split_min = 0
    else
      let split_min = min(split_min, min(abs(near), abs(far)))
      let split_max = max(split_max, max(abs(near), abs(far)))
    end

    * 100 mV of split in the slower of the two columns, to sae
    let near_100 = -1
    let far_100 = -1
    meas tran near_100 when split_near_size=0.1 rise=1 td=$&edge_at
    meas tran far_100 when split_far_size=0.1 rise=1 td=$&edge_at
    let split_100 = max(near_100, far_100)
    if (near_100 gt edge_at) and (far_100 gt edge_at) and (split_100 lt edge_at + high_phase) and (sae_at gt edge_at) and (sae_at lt edge_at + high_phase)
      let split_to_sae = max(split_to_sae, sae_at - split_100)
    else
      let split_to_sae = 99n
    end

    * sae above 0.9 VDD
    let sae_up = -1
    let sae_down = -1
    meas tran sae_up when v(xmacro.xper.sae)=$&upper rise=1 td=$&edge_at
    if (sae_up gt edge_at) and (sae_up lt edge_at + high_phase)
      meas tran sae_down when v(xmacro.xper.sae)=$&upper fall=1 td=$&sae_up
    end
    if sae_down gt sae_up
      let sae_width = min(sae_width, sae_down - sae_up)
    else
      let sae_width = 0
    end
    let word = word + 1
  end
  let inverse = inverse + 1
end
let well_error_mv = 1000*well_error
let sae_split_mv = 1000*split_min
let sae_split_max_mv = 1000*split_max
let sae_width_ns = 1e9*sae_width
let split_to_sae_ns = 1e9*split_to_sae

* end of every access of the pattern (act, wlen and, on a read, sae below half) to the fall of pre_n
let end_margin = 99n
let edge = first_access_edge
while edge le last_access_edge
  let edge_at = clock_start + edge*period
  let next_at = edge_at + period
  let act_fall = -1
  let wlen_fall = -1
  let pre_fall = -1
  meas tran act_fall when v(xmacro.xper.act)=$&half fall=1 td=$&edge_at
  meas tran wlen_fall when v(xmacro.wlen)=$&half fall=1 td=$&edge_at
  meas tran pre_fall when v(xmacro.xper.pre_n)=$&half fall=1 td=$&edge_at
  let access_end = max(act_fall, wlen_fall)
  let sae_rise = -1
  meas tran sae_rise when v(xmacro.xper.sae)=$&half rise=1 td=$&edge_at
  if (sae_rise gt edge_at) and (sae_rise lt next_at)
    let sae_fall = -1
    meas tran sae_fall when v(xmacro.xper.sae)=$&half fall=1 td=$&sae_rise
    if sae_fall gt sae_rise
      let access_end = max(access_end, sae_fall)
    else
      let access_end = next_at
    end
  end
  if (act_fall gt edge_at) and (wlen_fall gt edge_at) and (pre_fall gt edge_at) and (pre_fall lt next_at)
    let end_margin = min(end_margin, pre_fall - access_end)
  else
    let end_margin = -99n
  end
  let edge = edge + 1
end
let end_margin_ns = 1e9*end_margin

* access path of word 1's first read, whose data differs from word 0's in every bit
let edge_at = clock_start + (checker_read_edge + 1)*period
let nw_ready = 2*half + 0.05
let clk_at = -1
let act_at = -1
let sel_at = -1
let nw_at = -1
let pw_at = -1
let wlen_at = -1
let near_100 = -1
let far_100 = -1
let sae_at = -1
meas tran clk_at when v(clk)=$&half rise=1 td=$&edge_at
meas tran act_at when v(xmacro.xper.act)=$&half rise=1 td=$&edge_at
meas tran sel_at when v(xmacro.sel1)=$&half rise=1 td=$&edge_at
meas tran nw_at when v(xmacro.nw1)=$&nw_ready fall=1 td=$&edge_at
meas tran pw_at when v(xmacro.pw1)=-0.05 rise=1 td=$&edge_at
meas tran wlen_at when v(xmacro.wlen)=$&half rise=1 td=$&edge_at
meas tran near_100 when split_near_size=0.1 rise=1 td=$&edge_at
meas tran far_100 when split_far_size=0.1 rise=1 td=$&edge_at
meas tran sae_at when v(xmacro.xper.sae)=$&half rise=1 td=$&edge_at
let wells_at = max(nw_at, pw_at)
let split_at = max(near_100, far_100)
let dout_at = 0
let dout_ok = 1
let bit = 0
while bit lt 16
  let crossing = -1
  meas tran crossing when v(dout{$&bit})=$&half cross=1 td=$&edge_at
  if crossing lt edge_at
    let dout_ok = 0
  end
  let dout_at = max(dout_at, crossing)
  let bit = bit + 1
end

if ready_late
  let bit_errors = 512
  let reads_checked = 0
end
echo "bit_errors = $&bit_errors"
echo "reads_checked = $&reads_checked"
echo "cal_cycles = $&cal_cycles"
echo "cal_fail = $&cal_fail"
echo "code = $&code"
echo "repq_held_errors = $&repq_held_errors"
echo "well_error_mv = $&well_error_mv"
echo "sae_split_mv = $&sae_split_mv"
echo "sae_split_max_mv = $&sae_split_max_mv"
echo "sae_width_ns = $&sae_width_ns"
echo "split_to_sae_ns = $&split_to_sae_ns"
echo "end_margin_ns = $&end_margin_ns"
if (clk_at gt edge_at) and (act_at gt clk_at)
  let clk_to_act_ns = 1e9*(act_at - clk_at)
  echo "clk_to_act_ns = $&clk_to_act_ns"
end
if (act_at gt edge_at) and (sel_at gt act_at)
  let act_to_sel_ns = 1e9*(sel_at - act_at)
  echo "act_to_sel_ns = $&act_to_sel_ns"
end
if (sel_at gt edge_at) and (nw_at gt sel_at) and (pw_at gt sel_at)
  let sel_to_wells_ns = 1e9*(wells_at - sel_at)
  echo "sel_to_wells_ns = $&sel_to_wells_ns"
end
if (nw_at gt edge_at) and (pw_at gt edge_at) and (wlen_at gt edge_at)
  let wells_to_wlen_ns = 1e9*(wlen_at - wells_at)
  echo "wells_to_wlen_ns = $&wells_to_wlen_ns"
end
if (wlen_at gt edge_at) and (split_at gt wlen_at)
  let wlen_to_split_ns = 1e9*(split_at - wlen_at)
  echo "wlen_to_split_ns = $&wlen_to_split_ns"
end
if (near_100 gt edge_at) and (far_100 gt edge_at) and (sae_at gt edge_at)
  let split_to_sae_word1_ns = 1e9*(sae_at - split_at)
  echo "split_to_sae_word1_ns = $&split_to_sae_word1_ns"
end
if dout_ok and (clk_at gt edge_at) and (wlen_at gt clk_at) and (sae_at gt wlen_at) and (dout_at gt sae_at)
  let clk_to_wlen_ns = 1e9*(wlen_at - clk_at)
  let wlen_to_sae_ns = 1e9*(sae_at - wlen_at)
  let sae_to_dout_ns = 1e9*(dout_at - sae_at)
  let clk_to_dout_ns = 1e9*(dout_at - clk_at)
  echo "clk_to_wlen_ns = $&clk_to_wlen_ns"
  echo "wlen_to_sae_ns = $&wlen_to_sae_ns"
  echo "sae_to_dout_ns = $&sae_to_dout_ns"
  echo "clk_to_dout_ns = $&clk_to_dout_ns"
else
  echo "function: the access path of word 1 could not be timed"
end
.endc
.end
