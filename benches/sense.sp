sense: calibrated read slice of two rows over 17 columns
.include $ROOT/tests/cases/sense.inc
.include $ROOT/benches/lamwell_inputs.inc
.include $ROOT/benches/lamwell_solver.inc
.include $ROOT/benches/lamwell_cal_cosim.inc
.include $ROOT/spice/lamwell_periphery.sp
.include $ROOT/spice/lamwell_row.sp
.include $ROOT/spice/lamwell_well_hold.sp
asource [v_start v_we v_a0 v_a1 v_a2 v_a3 v_d0 v_d1 v_d2 v_d3 v_d4 v_d5 v_d6 v_d7 v_d8 v_d9 v_d10 v_d11 v_d12 v_d13 v_d14 v_d15] lamwell_vectors
.model lamwell_vectors d_source(input_file="$ROOT/tests/cases/sense.vec")

xcal clk start rep_q code0 code1 code2 code3 cal_active ready cal_fail vdd 0 lamwell_cal_cosim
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

.control
save v(vdd) v(clk) v(xper.sae) v(ready) v(cal_fail) v(code0) v(code1) v(code2) v(code3) v(rbl) v(rblb) v(wlen) v(xper.rd_start) v(rep_q) v(bl0) v(blb0) v(bl1) v(blb1) v(bl2) v(blb2) v(bl3) v(blb3) v(bl4) v(blb4) v(bl5) v(blb5) v(bl6) v(blb6) v(bl7) v(blb7) v(bl8) v(blb8) v(bl9) v(blb9) v(bl10) v(blb10) v(bl11) v(blb11) v(bl12) v(blb12) v(bl13) v(blb13) v(bl14) v(blb14) v(bl15) v(blb15) v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7) v(dout8) v(dout9) v(dout10) v(dout11) v(dout12) v(dout13) v(dout14) v(dout15)
let tstop = clock_start + (last_access_edge + 1.5)*period
tran 1n $&tstop 0 5n
let tend = time[length(time) - 1]
if tend lt tstop - 1n
  echo "sense: the transient stopped at $&tend s, before $&tstop s; no figure"
  quit 1
end
let half = v(vdd)[length(v(vdd)) - 1]/2

* dout 20 ns after each read edge; a failed measure counts as an error
let bit_errors = 0
let check = 0
while check lt 2
  let edge = read_ones_edge
  let pattern = 65535
  if check eq 1
    let edge = read_zeros_edge
    let pattern = 0
  end
  let sample_at = clock_start + edge*period + 20n
  let bit = 0
  while bit lt 16
    let expect = floor(pattern/2^bit) - 2*floor(pattern/2^(bit+1))
    let level = -99
    meas tran level find v(dout{$&bit}) at=$&sample_at
    if (level lt -1) or ((level gt half) ne expect)
      let bit_errors = bit_errors + 1
    end
    let bit = bit + 1
  end
  let check = check + 1
end

* a slice that did not calibrate has read nothing that counts, so all 32 bits are errors
let late = tend - 2n
let ready_level = -99
let fail_level = -99
meas tran ready_level find v(ready) at=$&late
meas tran fail_level find v(cal_fail) at=$&late
let calibrated = (ready_level gt half) and (fail_level gt -1) and (fail_level lt half)
if calibrated eq 0
  let bit_errors = 32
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

* replica result of every calibration trial
let high_phase = period/2
let ready_at = -1
meas tran ready_at when v(ready)=$&half rise=1
let ready_edge = -1
if ready_at gt clock_start
  let ready_edge = floor((ready_at - clock_start)/period)
end
.include $ROOT/benches/lamwell_ready_guard.inc
if ready_late
  let calibrated = 0
  let bit_errors = 32
end
let cal_fail = 1
if fail_level gt -1
  let cal_fail = fail_level gt half
end
let sae_node = v(xper.sae)
.include $ROOT/benches/lamwell_replica_held.inc

* timing of the read of zeros after the read of ones, for solver comparisons
let edge_at = clock_start + read_zeros_edge*period
let clk_at = -1
let sae_at = -1
let dout_at = -1
meas tran clk_at when v(clk)=$&half rise=1 td=$&edge_at
meas tran sae_at when v(xper.sae)=$&half rise=1 td=$&edge_at
meas tran dout_at when v(dout0)=$&half fall=1 td=$&edge_at
if (clk_at gt edge_at) and (sae_at gt clk_at) and (dout_at gt sae_at)
  let clk_to_sae_ns = 1e9*(sae_at - clk_at)
  let clk_to_dout_ns = 1e9*(dout_at - clk_at)
  echo "clk_to_sae_ns = $&clk_to_sae_ns"
  echo "clk_to_dout_ns = $&clk_to_dout_ns"
end
* data split at sae, and sae less the time at which the slowest of the 16 columns split by 100 mV
let split_min = 1
let lag_min = 1
let check = 0
while check lt 2
  let edge = read_ones_edge
  let pattern = 65535
  if check eq 1
    let edge = read_zeros_edge
    let pattern = 0
  end
  let edge_at = clock_start + edge*period
  let sae_rise = -1
  meas tran sae_rise when v(xper.sae)=$&half rise=1 td=$&edge_at
  if (sae_rise lt edge_at) or (sae_rise gt edge_at + period/2)
    let split_min = -1
    let lag_min = -1
  else
    let sign = 2*pattern/65535 - 1
    let bit = 0
    while bit lt 16
      let high_side = -99
      let low_side = -99
      meas tran high_side find v(bl{$&bit}) at=$&sae_rise
      meas tran low_side find v(blb{$&bit}) at=$&sae_rise
      let split = (high_side - low_side)*sign
      if split lt split_min
        let split_min = split
      end
      let at_100mv = -1
      let pair_split = (v(bl{$&bit}) - v(blb{$&bit}))*sign
      meas tran at_100mv when pair_split=0.1 rise=1 td=$&edge_at
      let lag = sae_rise - at_100mv
      if at_100mv lt edge_at
        let lag = -1
      end
      if lag lt lag_min
        let lag_min = lag
      end
      let bit = bit + 1
    end
  end
  let check = check + 1
end
let sae_split_mv = 1000*split_min
let split100_to_sae_ns = 1e9*lag_min
echo "sae_split_mv = $&sae_split_mv"
echo "split100_to_sae_ns = $&split100_to_sae_ns"
echo "bit_errors = $&bit_errors"
echo "calibrated = $&calibrated"
echo "repq_held_errors = $&repq_held_errors"
if fail_level gt -1
  echo "cal_fail = $&cal_fail"
end
echo "code = $&code"
.endc
.end
