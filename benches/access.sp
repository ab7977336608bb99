access: clock to valid data on word 15, both data values
.include $ROOT/tests/cases/access.inc
.include $ROOT/benches/lamwell_inputs.inc
.include $ROOT/benches/lamwell_solver.inc
.include $ROOT/benches/lamwell_macro_tb.inc
asource [v_start v_we v_a0 v_a1 v_a2 v_a3 v_d0 v_d1 v_d2 v_d3 v_d4 v_d5 v_d6 v_d7 v_d8 v_d9 v_d10 v_d11 v_d12 v_d13 v_d14 v_d15] lamwell_vectors
.model lamwell_vectors d_source(input_file="$ROOT/tests/cases/access.vec")

.control
save v(vdd) v(clk) v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7)
+ v(dout8) v(dout9) v(dout10) v(dout11) v(dout12) v(dout13) v(dout14) v(dout15)
let tstop = clock_start + (last_access_edge + 1.5)*period
tran 1n $&tstop 0 5n
let tend = time[length(time) - 1]
if tend lt tstop - 1n
  echo "access: the transient stopped at $&tend s, before $&tstop s; no figure"
  quit 1
end
let half = v(vdd)[length(v(vdd)) - 1]/2

* word 15 read after word 0 with the opposite data: every dout falls at read_low_edge and rises
* at read_high_edge, settled 24 ns after the edge; a missed crossing or level voids the figure
let access = 0
let failures = 0
let read = 0
while read lt 2
  let edge = read_low_edge
  let expect = 0
  if read eq 1
    let edge = read_high_edge
    let expect = 1
  end
  let edge_at = clock_start + edge*period
  let settle_at = edge_at + 24n
  let clk_at = -1
  meas tran clk_at when v(clk)=$&half rise=1 td=$&edge_at
  if (clk_at lt edge_at) or (clk_at gt edge_at + 1n)
    let failures = failures + 1
  end
  let bit = 0
  while bit lt 16
    let crossing = -1
    if expect eq 1
      meas tran crossing when v(dout{$&bit})=$&half rise=1 td=$&edge_at
    else
      meas tran crossing when v(dout{$&bit})=$&half fall=1 td=$&edge_at
    end
    let level = -99
    meas tran level find v(dout{$&bit}) at=$&settle_at
    if (crossing lt clk_at) or (crossing gt settle_at) or (level lt -1) or ((level gt half) ne expect)
      let failures = failures + 1
    else
      let access = max(access, crossing - clk_at)
    end
    let bit = bit + 1
  end
  let read = read + 1
end
if failures eq 0
  let access_ns = 1e9*access
  echo "access_ns = $&access_ns"
else
  echo "access: $&failures clock or data measures failed; no figure"
end
.endc
.end
