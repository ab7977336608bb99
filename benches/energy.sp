energy: supply energy per read at 20 MHz, less leakage
.param clock_edges=33
.include $ROOT/benches/lamwell_inputs.inc
.include $ROOT/benches/lamwell_macro_tb.inc
asource [v_start v_we v_a0 v_a1 v_a2 v_a3 v_d0 v_d1 v_d2 v_d3 v_d4 v_d5 v_d6 v_d7 v_d8 v_d9 v_d10 v_d11 v_d12 v_d13 v_d14 v_d15] lamwell_vectors
.model lamwell_vectors d_source(input_file="$ROOT/tests/cases/energy.vec")

.control
save v(vdd) v(vpb) v(vnb) i(vdd) i(vpb) i(vnb)
tran 1n 2.1u 0 5n

* power delivered by vdd, vpb and vnb
let power = -(v(vdd)*i(vdd) + v(vpb)*i(vpb) + v(vnb)*i(vnb))
* eight reads at edges 24 to 31, alternating words 0 and 1 so every dout toggles
meas tran reads_j integ power from=1300n to=1700n
* clock stopped after edge 32: dormant power
meas tran idle_w avg power from=1900n to=2100n
let read_pj = 1e12*(reads_j - idle_w*400e-9)/8
let idle_uw = 1e6*idle_w
echo "read_pj = $&read_pj"
echo "idle_power_uw = $&idle_uw"
.endc
.end
