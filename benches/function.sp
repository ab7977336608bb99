function: calibration, checkerboard and inverse over 16 words at 20 MHz
.param clock_edges=87
.include $ROOT/benches/lamwell_inputs.inc
.include $ROOT/benches/lamwell_macro_tb.inc
asource [v_start v_we v_a0 v_a1 v_a2 v_a3 v_d0 v_d1 v_d2 v_d3 v_d4 v_d5 v_d6 v_d7 v_d8 v_d9 v_d10 v_d11 v_d12 v_d13 v_d14 v_d15] lamwell_vectors
.model lamwell_vectors d_source(input_file="$ROOT/tests/cases/function.vec")

.control
save v(vdd) v(rep_q) v(xmacro.wlen) v(xmacro.nw0) v(xmacro.pw0) v(xmacro.nw1) v(xmacro.pw1) v(xmacro.nw2) v(xmacro.pw2) v(xmacro.nw3) v(xmacro.pw3) v(xmacro.nw4) v(xmacro.pw4) v(xmacro.nw5) v(xmacro.pw5) v(xmacro.nw6) v(xmacro.pw6) v(xmacro.nw7) v(xmacro.pw7) v(xmacro.nw8) v(xmacro.pw8) v(xmacro.nw9) v(xmacro.pw9) v(xmacro.nw10) v(xmacro.pw10) v(xmacro.nw11) v(xmacro.pw11) v(xmacro.nw12) v(xmacro.pw12) v(xmacro.nw13) v(xmacro.pw13) v(xmacro.nw14) v(xmacro.pw14) v(xmacro.nw15) v(xmacro.pw15) v(ready) v(cal_fail) v(code0) v(code1) v(code2) v(code3) v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7) v(dout8) v(dout9) v(dout10) v(dout11) v(dout12) v(dout13) v(dout14) v(dout15)
tran 1n 4.41u 0 5n
let half = v(vdd)[length(v(vdd))-1]/2

* selected row's wells at the rise of wlen, reads of words 0 to 15
let well_error = 0
let word = 0
while word lt 16
  let after = (100 + (38 + word)*50)*1e-9
  meas tran wlen_at when v(xmacro.wlen)=$&half rise=1 td=$&after
  meas tran nw_at find v(xmacro.nw{$&word}) at=$&wlen_at
  meas tran pw_at find v(xmacro.pw{$&word}) at=$&wlen_at
  meas tran vdd_at find v(vdd) at=$&wlen_at
  let nw_error = abs(nw_at - vdd_at)
  let pw_error = abs(pw_at)
  if nw_error gt well_error
    let well_error = nw_error
  end
  if pw_error gt well_error
    let well_error = pw_error
  end
  let word = word + 1
end
let well_error_mv = 1000*well_error

linearize

* replica result held from a trial's sae to the sampling edge that follows it
let repq_held_errors = 0
let edge = 4
while edge lt 22
  let latched = v(rep_q)[100 + (edge - 1)*50 + 20]
  let sampled = v(rep_q)[100 + edge*50 - 1]
  if (abs(latched - half) lt 0.6*half) or (abs(sampled - half) lt 0.6*half) or ((latched gt half) ne (sampled gt half))
    let repq_held_errors = repq_held_errors + 1
  end
  let edge = edge + 1
end

* cycles from the start request (just after edge 0) to ready
meas tran ready_at when v(ready)=$&half rise=1
let cal_cycles = floor((ready_at - 100e-9) / 50e-9)
let cal_fail = v(cal_fail)[4400] gt half
let code = (v(code0)[4400] gt half) + 2*(v(code1)[4400] gt half) + 4*(v(code2)[4400] gt half) + 8*(v(code3)[4400] gt half)

* reads at edges 38 to 53 (checkerboard) and 70 to 85 (inverse), sampled 20 ns after the edge
let bit_errors = 0
let reads_checked = 0
let inverse = 0
while inverse lt 2
  let word = 0
  while word lt 16
    let sample = 100 + (38 + 32*inverse + word)*50 + 20
    let bit = 0
    while bit lt 16
      let parity = bit + word + inverse
      let expect = parity - 2*floor(parity/2)
      let got = v(dout{$&bit})[sample] gt half
      if got ne expect
        let bit_errors = bit_errors + 1
      end
      let bit = bit + 1
    end
    let reads_checked = reads_checked + 1
    let word = word + 1
  end
  let inverse = inverse + 1
end
echo "bit_errors = $&bit_errors"
echo "reads_checked = $&reads_checked"
echo "cal_cycles = $&cal_cycles"
echo "cal_fail = $&cal_fail"
echo "code = $&code"
echo "repq_held_errors = $&repq_held_errors"
echo "well_error_mv = $&well_error_mv"
.endc
.end
