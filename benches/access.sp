access: clock to valid data on word 15, both data values
.param clock_edges=31
.include $ROOT/benches/lamwell_inputs.inc
.include $ROOT/benches/lamwell_macro_tb.inc
asource [v_start v_we v_a0 v_a1 v_a2 v_a3 v_d0 v_d1 v_d2 v_d3 v_d4 v_d5 v_d6 v_d7 v_d8 v_d9 v_d10 v_d11 v_d12 v_d13 v_d14 v_d15] lamwell_vectors
.model lamwell_vectors d_source(input_file="$ROOT/tests/cases/access.vec")

.control
save v(vdd) v(clk) v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7) v(dout8) v(dout9) v(dout10) v(dout11) v(dout12) v(dout13) v(dout14) v(dout15) 
tran 1n 1.6u 0 5n
let half = v(vdd)[length(v(vdd))-1]/2

* word 15 read at edge 25 (dout falls from word 0's ones) and at edge 29 (dout rises)
let access = 0
let bit = 0
while bit lt 16
  meas tran clk_fall_read when v(clk)=$&half rise=26
  meas tran dout_fall when v(dout{$&bit})=$&half fall=1 td=1.3u
  meas tran clk_rise_read when v(clk)=$&half rise=30
  meas tran dout_rise when v(dout{$&bit})=$&half rise=1 td=1.5u
  let falling = dout_fall - clk_fall_read
  let rising = dout_rise - clk_rise_read
  if falling gt access
    let access = falling
  end
  if rising gt access
    let access = rising
  end
  let bit = bit + 1
end
let access_ns = access*1e9
echo "access_ns = $&access_ns"
.endc
.end
