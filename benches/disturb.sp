disturb: rows 0 and 2 read back after 32 accesses of row 1 at 20 MHz
.include $ROOT/tests/cases/disturb.inc
.include $ROOT/benches/lamwell_inputs.inc
.include $ROOT/benches/lamwell_solver.inc
.include $ROOT/benches/lamwell_cal_cosim.inc
.include $ROOT/spice/lamwell_periphery.sp
.include $ROOT/spice/lamwell_row.sp
.include $ROOT/spice/lamwell_well_hold.sp
asource [v_start v_we v_a0 v_a1 v_a2 v_a3 v_d0 v_d1 v_d2 v_d3 v_d4 v_d5 v_d6 v_d7 v_d8 v_d9 v_d10 v_d11 v_d12 v_d13 v_d14 v_d15] lamwell_vectors
.model lamwell_vectors d_source(input_file="$ROOT/tests/cases/disturb.vec")

xcal clk start rep_q code0 code1 code2 code3 cal_active ready cal_fail vdd 0 lamwell_cal_cosim
xper vdd 0 vpb vnb clk a0 a1 a2 a3 we d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 start code0 code1 code2 code3 cal_active rep_q dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 dout10 dout11 dout12 dout13 dout14 dout15 sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15 wlen bl0 blb0 bl1 blb1 bl2 blb2 bl3 blb3 bl4 blb4 bl5 blb5 bl6 blb6 bl7 blb7 bl8 blb8 bl9 blb9 bl10 blb10 bl11 blb11 bl12 blb12 bl13 blb13 bl14 blb14 bl15 blb15 rbl rblb lamwell_periphery

* p-well hold gate for power-up
xwellhold vdd 0 vpb vnb hold lamwell_well_hold

* rows 0, 1, 2 in their tubs
xrow0 sel0 wlen bl0 blb0 bl1 blb1 bl2 blb2 bl3 blb3 bl4 blb4 bl5 blb5 bl6 blb6 bl7 blb7 bl8 blb8 bl9 blb9 bl10 blb10 bl11 blb11 bl12 blb12 bl13 blb13 bl14 blb14 bl15 blb15 rbl rblb nw0 pw0 vdd 0 vpb vnb hold lamwell_row
xtubp0 pw0 nw0 lamwell_tub_pw area=143 perim=112
xtubs0 0 nw0 lamwell_tub_ps area=370 perim=143
xrow1 sel1 wlen bl0 blb0 bl1 blb1 bl2 blb2 bl3 blb3 bl4 blb4 bl5 blb5 bl6 blb6 bl7 blb7 bl8 blb8 bl9 blb9 bl10 blb10 bl11 blb11 bl12 blb12 bl13 blb13 bl14 blb14 bl15 blb15 rbl rblb nw1 pw1 vdd 0 vpb vnb hold lamwell_row
xtubp1 pw1 nw1 lamwell_tub_pw area=143 perim=112
xtubs1 0 nw1 lamwell_tub_ps area=370 perim=143
xrow2 sel2 wlen bl0 blb0 bl1 blb1 bl2 blb2 bl3 blb3 bl4 blb4 bl5 blb5 bl6 blb6 bl7 blb7 bl8 blb8 bl9 blb9 bl10 blb10 bl11 blb11 bl12 blb12 bl13 blb13 bl14 blb14 bl15 blb15 rbl rblb nw2 pw2 vdd 0 vpb vnb hold lamwell_row
xtubp2 pw2 nw2 lamwell_tub_pw area=143 perim=112
xtubs2 0 nw2 lamwell_tub_ps area=370 perim=143

* the 13 rows left out: access-device junctions of dormant cells on every bitline, about 0.25 fF each
cobl0 bl0 0 3.25f
coblb0 blb0 0 3.25f
cobl1 bl1 0 3.25f
coblb1 blb1 0 3.25f
cobl2 bl2 0 3.25f
coblb2 blb2 0 3.25f
cobl3 bl3 0 3.25f
coblb3 blb3 0 3.25f
cobl4 bl4 0 3.25f
coblb4 blb4 0 3.25f
cobl5 bl5 0 3.25f
coblb5 blb5 0 3.25f
cobl6 bl6 0 3.25f
coblb6 blb6 0 3.25f
cobl7 bl7 0 3.25f
coblb7 blb7 0 3.25f
cobl8 bl8 0 3.25f
coblb8 blb8 0 3.25f
cobl9 bl9 0 3.25f
coblb9 blb9 0 3.25f
cobl10 bl10 0 3.25f
coblb10 blb10 0 3.25f
cobl11 bl11 0 3.25f
coblb11 blb11 0 3.25f
cobl12 bl12 0 3.25f
coblb12 blb12 0 3.25f
cobl13 bl13 0 3.25f
coblb13 blb13 0 3.25f
cobl14 bl14 0 3.25f
coblb14 blb14 0 3.25f
cobl15 bl15 0 3.25f
coblb15 blb15 0 3.25f
corbl rbl 0 3.25f
corblb rblb 0 3.25f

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
save v(vdd) v(ready) v(cal_fail) v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7) v(dout8) v(dout9) v(dout10) v(dout11) v(dout12) v(dout13) v(dout14) v(dout15)
let tstop = clock_start + (last_access_edge + 1.5)*period
tran 1n $&tstop 0 5n
let tend = time[length(time) - 1]
if tend lt tstop - 1n
  echo "disturb: the transient stopped at $&tend s, before $&tstop s; no figure"
  quit 1
end
let half = v(vdd)[length(v(vdd)) - 1]/2

* dout 20 ns after each read edge; a failed measure counts as an error
let disturb_errors = 0

* an uncalibrated slice has read nothing that counts: every bit counts wrong
let ready_at = -1
meas tran ready_at when v(ready)=$&half rise=1
.include $ROOT/benches/lamwell_ready_guard.inc
let check = 0
while check lt 2
  let edge = read_row0_edge
  let pattern = 43690
  if check eq 1
    let edge = read_row2_edge
    let pattern = 21845
  end
  let sample_at = clock_start + edge*period + 20n
  let bit = 0
  while bit lt 16
    let expect = floor(pattern/2^bit) - 2*floor(pattern/2^(bit+1))
    let level = -99
    meas tran level find v(dout{$&bit}) at=$&sample_at
    if (level lt -1) or ((level gt half) ne expect)
      let disturb_errors = disturb_errors + 1
    end
    let bit = bit + 1
  end
  let check = check + 1
end
if ready_late
  let disturb_errors = 32
end
echo "disturb_errors = $&disturb_errors"
.endc
.end
