sense margin timing: nominal calibration point of column 15 and the load of a dormant row
.include $ROOT/benches/margin_column.inc
.include $ROOT/spice/lamwell_delay_line.sp

* The loads of the other rows start at 1 fF and are set from the dormant row below. rd_start is
* rewritten for each trial, since a reset would read the models again.
.param sae_start = 4n
.param g_bl14 = 1f
.param g_blb14 = 1f
.param g_bl15 = 1f
.param g_blb15 = 1f
.param g_rbl = 1f
.param g_rblb = 1f
.param k_bl15_rbl = 1f
.param k_blb14_blb15 = 1f
.param k_bl15_blb15 = 1f

* delay line at code 0, or 15 for its step, started through 500 ohm
* rd_start rises sae_start after the rise of wlen in both read cycles, and once in the offset window.
.param code_level = 0
vstart start_src 0 pwl(0 0 {probe_at} 0 {probe_at + 0.1n} {vdd} {probe_at + probe_width} {vdd}
+ {probe_at + probe_width + 0.1n} 0
+ {first + well_wait + sae_start} 0 {first + well_wait + sae_start + 0.1n} {vdd}
+ {first + read_end} {vdd} {first + read_end + 0.1n} 0
+ {third + well_wait + sae_start} 0 {third + well_wait + sae_start + 0.1n} {vdd}
+ {third + read_end} {vdd} {third + read_end + 0.1n} 0)
rstart start_src rd_start 500
vcode code 0 {code_level}
xline rd_start code code code code sae vdd 0 lamwell_delay_line

* a dormant copy of the drawn row whose six bitlines are stepped 0.2 V down from vdd in turn
xdorm 0 0 vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd
+ vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd probe_bl14 probe_blb14 probe_bl15 probe_blb15
+ probe_rbl probe_rblb dormant_nw dormant_pw vdd 0 vpb vnb vnb lamwell_row
xdormant_tubp dormant_pw dormant_nw lamwell_tub_pw area=143 perim=112
xdormant_tubs 0 dormant_nw lamwell_tub_ps area=370 perim=143
vprobe_bl14 probe_bl14 0 pwl(0 {vdd} 1n {vdd} 2n {vdd - 0.2})
vprobe_blb14 probe_blb14 0 pwl(0 {vdd} 4n {vdd} 5n {vdd - 0.2})
vprobe_bl15 probe_bl15 0 pwl(0 {vdd} 7n {vdd} 8n {vdd - 0.2})
vprobe_blb15 probe_blb15 0 pwl(0 {vdd} 10n {vdd} 11n {vdd - 0.2})
vprobe_rbl probe_rbl 0 pwl(0 {vdd} 13n {vdd} 14n {vdd - 0.2})
vprobe_rblb probe_rblb 0 pwl(0 {vdd} 16n {vdd} 17n {vdd - 0.2})
.ic v(xdorm.xc0_q)=0 v(xdorm.xc0_qb)={vdd} v(xdorm.xc1_q)={vdd} v(xdorm.xc1_qb)=0
+ v(xdorm.xc2_q)=0 v(xdorm.xc2_qb)={vdd} v(xdorm.xc3_q)={vdd} v(xdorm.xc3_qb)=0
+ v(xdorm.xc4_q)=0 v(xdorm.xc4_qb)={vdd} v(xdorm.xc5_q)={vdd} v(xdorm.xc5_qb)=0
+ v(xdorm.xc6_q)=0 v(xdorm.xc6_qb)={vdd} v(xdorm.xc7_q)={vdd} v(xdorm.xc7_qb)=0
+ v(xdorm.xc8_q)=0 v(xdorm.xc8_qb)={vdd} v(xdorm.xc9_q)={vdd} v(xdorm.xc9_qb)=0
+ v(xdorm.xc10_q)=0 v(xdorm.xc10_qb)={vdd} v(xdorm.xc11_q)={vdd} v(xdorm.xc11_qb)=0
+ v(xdorm.xc12_q)=0 v(xdorm.xc12_qb)={vdd} v(xdorm.xc13_q)={vdd} v(xdorm.xc13_qb)=0
+ v(xdorm.xc14_q)=0 v(xdorm.xc14_qb)={vdd} v(xdorm.xc15_q)={vdd} v(xdorm.xc15_qb)=0

.csparam first_at = {first}
.csparam third_at = {third}
.csparam wait_at = {well_wait}
.csparam end_at = {read_end}
.csparam supply_level = {vdd}

.control
save v(vdd) v(sae) v(rd_start) v(wlen) v(xrow.wl) v(nw) v(pw) v(bl15) v(blb15) v(rbl) v(rblb)
+ v(rep_q) v(dout15) v(dout14) i(vprobe_bl14) i(vprobe_blb14) i(vprobe_bl15) i(vprobe_blb15)
+ i(vprobe_rbl) i(vprobe_rblb)

* Vectors that outlive a transient sit in the const plot, since each tran opens a plot of its own.
setplot const
let failures = 0
let supply = supply_level
let half = supply/2
let code0_delay = -1
let code15_delay = -1
let step = 0
let low = -8n
let high = 4n
let trial = 0
let start = 0
let passed = 0
let sae_start = 0
let check_at = first_at + end_at - 0.5n
let stop = first_at + 28n
let first_end = first_at + end_at
let first_end_fall = first_end + 0.1n
let third_end = third_at + end_at
let third_end_fall = third_end + 0.1n
let first_start = 0
let first_rise = 0
let third_start = 0
let third_rise = 0

* load of one dormant row: each net's charge in its own window is its whole load, and the charge
* that a held neighbour gives up then is their coupling
tran 5p 19n
let window = 0
foreach net bl14 blb14 bl15 blb15 rbl rblb
  let from = 0.5n + 3n*window
  let to = from + 3n
  let charge = -1
  meas tran charge integ i(vprobe_$net) from=$&from to=$&to
  let whole_{$net} = charge/0.2
  if charge le 0
    let failures = failures + 1
  end
  foreach other bl14 blb14 bl15 blb15 rbl rblb
    let charge = 1
    meas tran charge integ i(vprobe_$other) from=$&from to=$&to
    let couple_{$net}_{$other} = -charge/0.2
  end
  let window = window + 1
end
let k_bl15_rbl = (couple_bl15_rbl + couple_rbl_bl15)/2
let k_blb14_blb15 = (couple_blb14_blb15 + couple_blb15_blb14)/2
let k_bl15_blb15 = (couple_bl15_blb15 + couple_blb15_bl15)/2
if (k_bl15_rbl lt 0) or (k_blb14_blb15 lt 0) or (k_bl15_blb15 lt 0)
  let failures = failures + 1
end
let g_bl14 = whole_bl14
let g_blb14 = whole_blb14 - k_blb14_blb15
let g_bl15 = whole_bl15 - k_bl15_rbl - k_bl15_blb15
let g_blb15 = whole_blb15 - k_blb14_blb15 - k_bl15_blb15
let g_rbl = whole_rbl - k_bl15_rbl
let g_rblb = whole_rblb
foreach net g_bl14 g_blb14 g_bl15 g_blb15 g_rbl g_rblb k_bl15_rbl k_blb14_blb15 k_bl15_blb15
  let row_{$net}_ff = 1e15*{$net}
  print row_{$net}_ff
end
foreach net bl14 blb14 bl15 blb15 rbl rblb
  let load = 15*g_{$net}
  if load le 0
    let failures = failures + 1
  end
  alter crows_$net = $&load
end
foreach pair bl15_rbl blb14_blb15 bl15_blb15
  let load = 15*k_{$pair}
  alter ccouple_$pair = $&load
end
* delay line step: code 15 against code 0 over one 50 ns read start
alter @vstart[pwl] = [ 0 0 5n 0 5.1n $&supply 55n $&supply 55.1n 0 ]
tran 0.1n 60n
let delay = -1
meas tran delay trig v(rd_start) val=$&half rise=1 targ v(sae) val=$&half rise=1
let code0_delay = delay
alter vcode = $&supply
tran 0.1n 60n
let delay = -1
meas tran delay trig v(rd_start) val=$&half rise=1 targ v(sae) val=$&half rise=1
let code15_delay = delay
alter vcode = 0
if (code0_delay le 0) or (code15_delay le code0_delay)
  let failures = failures + 1
end
let step = (code15_delay - code0_delay)/15

* earliest read start at which the replica passes, by bisection: 8 ns before wlen must fail, 4 ns
* after it must pass
* The trials leave out the offset window's read start, since at ss_cold sae from the delay line
* falls so late after it that it would still be high when the read cycle starts.
while trial lt 12
  let start = (low + high)/2
  if trial eq 0
    let start = low
  end
  if trial eq 1
    let start = high
  end
  let first_start = first_at + wait_at + start
  let first_rise = first_start + 0.1n
  alter @vstart[pwl] = [ 0 0 $&first_start 0 $&first_rise $&supply $&first_end $&supply $&first_end_fall 0 ]
  tran 0.1n $&stop
  let level = -99
  meas tran level find v(rep_q) at=$&check_at
  if level lt -1
    let failures = failures + 1
  end
  let passed = level gt half
  if (trial eq 0) and passed
    echo "margin_timing: the replica passes with rd_start 8 ns before wlen"
    let failures = failures + 1
  end
  if (trial eq 1) and (passed eq 0)
    echo "margin_timing: the replica fails with rd_start 4 ns after wlen"
    let failures = failures + 1
  end
  if trial gt 1
    if passed
      let high = start
    else
      let low = start
    end
  end
  let trial = trial + 1
end

* the first passing start and one step of guard, read at that point without mismatch
let sae_start = high + step
let first_start = first_at + wait_at + sae_start
let first_rise = first_start + 0.1n
let third_start = third_at + wait_at + sae_start
let third_rise = third_start + 0.1n
alter @vstart[pwl] = [ 0 0 $&first_start 0 $&first_rise $&supply $&first_end $&supply $&first_end_fall 0 $&third_start 0 $&third_rise $&supply $&third_end $&supply $&third_end_fall 0 ]
let read_stop = third_at + 30n
tran 0.1n $&read_stop
let wlen_at = -1
let wl_at = -1
let sae_at = -1
let sae_low = -1
let sae_high = -1
meas tran wlen_at when v(wlen)=$&half rise=1 td=$&first_at
meas tran wl_at when v(xrow.wl)=$&half rise=1 td=$&first_at
meas tran sae_at when v(sae)=$&half rise=1 td=$&first_at
let tenth = 0.1*supply
let ninety = 0.9*supply
meas tran sae_low when v(sae)=$&tenth rise=1 td=$&first_at
meas tran sae_high when v(sae)=$&ninety rise=1 td=$&first_at
let nw_at = -99
let pw_at = -99
meas tran nw_at find v(nw) at=$&wlen_at
meas tran pw_at find v(pw) at=$&wlen_at
if (wl_at le wlen_at) or (sae_at le wl_at) or (sae_high le sae_low) or (nw_at lt -1) or (pw_at lt -1)
  let failures = failures + 1
end
let well_error_mv = 1000*max(abs(nw_at - supply), abs(pw_at))
let pair = v(bl15) - v(blb15)
let split_one = -99
let split_zero = 99
let sae_zero = -1
meas tran sae_zero when v(sae)=$&half rise=1 td=$&third_at
meas tran split_one find pair at=$&sae_at
meas tran split_zero find pair at=$&sae_zero
if (split_one lt -5) or (split_zero gt 5) or (sae_zero le third_at)
  let failures = failures + 1
end
let split_zero = -split_zero
let read_errors = 0
let level = -99
meas tran level find v(dout15) at=$&check_at
if level lt half
  let read_errors = read_errors + 1
end
let late = third_at + end_at - 0.5n
let level = 99
meas tran level find v(dout15) at=$&late
if level gt half
  let read_errors = read_errors + 1
end

* sae as the margin bench drives it: its 50% point after the wlen source edge, and its 0 to 100%
* ramp from the 10 to 90% time
let code0_ns = 1e9*code0_delay
let step_ns = 1e9*step
let pass_start_ns = 1e9*high
let sae_start_ns = 1e9*sae_start
let sae_at_ns = 1e9*(sae_at - first_at - wait_at)
let sae_ramp_ns = 1e9*(sae_high - sae_low)/0.8
let wl_to_sae_ns = 1e9*(sae_at - wl_at)
let split_one_mv = 1000*split_one
let split_zero_mv = 1000*split_zero
if failures eq 0
  print code0_ns step_ns pass_start_ns sae_start_ns sae_at_ns sae_ramp_ns wl_to_sae_ns
  print well_error_mv split_one_mv split_zero_mv read_errors
else
  echo "margin_timing: $&failures measures failed, no figure"
end
.endc
.end
