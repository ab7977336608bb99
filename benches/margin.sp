sense margin: data split at sae less the data amplifier's offset, column 15, one mismatch sample
.include $ROOT/benches/margin_column.inc

* sae from a source through 100 ohm, with the edge of the delay line's output stage.
* sae_at, sae_ramp and the loads of the other rows (g_, k_) come from the margin_timing bench at the
* same corner, which puts sae where calibration puts it without mismatch: the first delay at which
* the replica passes, plus one step of the delay line. sae therefore keeps the nominal calibration's timing in every
* sample, not that of the sample's own replica.
vsae sae_src 0 pwl(0 0 {probe_at - sae_ramp/2} 0 {probe_at + sae_ramp/2} {vdd}
+ {probe_at + probe_width} {vdd} {probe_at + probe_width + 0.1n} 0
+ {first + well_wait + sae_at - sae_ramp/2} 0 {first + well_wait + sae_at + sae_ramp/2} {vdd}
+ {first + read_end} {vdd} {first + read_end + 0.1n} 0
+ {third + well_wait + sae_at - sae_ramp/2} 0 {third + well_wait + sae_at + sae_ramp/2} {vdd}
+ {third + read_end} {vdd} {third + read_end + 0.1n} 0)
rsae sae_src sae 100

.csparam first_at = {first}
.csparam third_at = {third}
.csparam wait_at = {well_wait}
.csparam end_at = {read_end}
.csparam trial_end = {probe_at + probe_width}
.csparam supply_level = {vdd}
.csparam one_rise = {first + well_wait + sae_at - sae_ramp/2}
.csparam one_high = {first + well_wait + sae_at + sae_ramp/2}
.csparam one_end = {first + read_end}
.csparam zero_rise = {third + well_wait + sae_at - sae_ramp/2}
.csparam zero_high = {third + well_wait + sae_at + sae_ramp/2}
.csparam zero_end = {third + read_end}

.control
save v(vdd) v(sae) v(wlen) v(xrow.wl) v(bl15) v(blb15) v(xcol15.s) v(xcol15.sb) v(dout15)

* Vectors that outlive a transient sit in the const plot, since each tran opens a plot of its own.
setplot const
let failures = 0
let supply = supply_level
let half = supply/2
let low = -0.15
let high = 0.15
let trial = 0
let differential = 0
let reads_one = 0
let force_bl = 0
let force_blb = 0
let check_at = trial_end - 0.3n
let offset = 0

* offset: bl15 less blb15 at which the amplifier turns from reading 0 to reading 1, by bisection
* over -150 to 150 mV, with the lower side of the pair forced down through 2 kohm before sae
alter rforce_bl = 2k
alter rforce_blb = 2k
while trial lt 11
  let differential = (low + high)/2
  if trial eq 0
    let differential = low
  end
  if trial eq 1
    let differential = high
  end
  let force_bl = supply - max(0, -differential)
  let force_blb = supply - max(0, differential)
  alter vforce_bl = $&force_bl
  alter vforce_blb = $&force_blb
  tran 20p $&trial_end
  let sense_nodes = v(xcol15.s) - v(xcol15.sb)
  let sense = -99
  meas tran sense find sense_nodes at=$&check_at
  if sense lt -5
    let failures = failures + 1
  end
  let reads_one = sense gt 0
  if (trial eq 0) and reads_one
    echo "margin: the amplifier reads 1 at -150 mV"
    let failures = failures + 1
  end
  if (trial eq 1) and (reads_one eq 0)
    echo "margin: the amplifier reads 0 at 150 mV"
    let failures = failures + 1
  end
  if trial gt 1
    if reads_one
      let high = differential
    else
      let low = differential
    end
  end
  let trial = trial + 1

  * a latch still within 10 mV of balance at the check sits at its offset, which ends the search
  if (trial gt 2) and (abs(sense) lt 0.01)
    let low = differential
    let high = differential
    let trial = 11
  end
end
let offset = (low + high)/2

* reads with the forcing released, and without the offset window's sae, which would leave the
* latch of floating bitlines unresolved and the pair a few mV apart at ss_cold
alter rforce_bl = 1e12
alter rforce_blb = 1e12
alter vforce_bl = $&supply
alter vforce_blb = $&supply
let one_fall = one_end + 0.1n
let zero_fall = zero_end + 0.1n
alter @vsae[pwl] = [ 0 0 $&one_rise 0 $&one_high $&supply $&one_end $&supply $&one_fall 0 $&zero_rise 0 $&zero_high $&supply $&zero_end $&supply $&zero_fall 0 ]
let read_stop = third_at + 30n
tran 0.1n $&read_stop
let sae_one = -1
let sae_zero = -1
let wlen_at = -1
meas tran wlen_at when v(wlen)=$&half rise=1 td=$&first_at
meas tran sae_one when v(sae)=$&half rise=1 td=$&first_at
meas tran sae_zero when v(sae)=$&half rise=1 td=$&third_at
if (sae_one le wlen_at) or (sae_zero le third_at)
  let failures = failures + 1
end
let pair = v(bl15) - v(blb15)
let split_one = -99
let split_zero = -99
meas tran split_one find pair at=$&sae_one
meas tran split_zero find pair at=$&sae_zero
let split_zero = -split_zero
if (split_one lt -5) or (split_zero gt 5)
  let failures = failures + 1
end

* dout just before each read ends, 1 then 0
let read_errors = 0
let level = -99
let sample_at = first_at + end_at - 0.5n
meas tran level find v(dout15) at=$&sample_at
if (level lt -1) or (level lt half)
  let read_errors = read_errors + 1
end
let level = -99
let sample_at = third_at + end_at - 0.5n
meas tran level find v(dout15) at=$&sample_at
if (level lt -1) or (level gt half)
  let read_errors = read_errors + 1
end

* the offset counts against a read in the direction of its own split
let offset_mv = 1000*offset
let split_one_mv = 1000*split_one
let split_zero_mv = 1000*split_zero
let margin_one_mv = split_one_mv - offset_mv
let margin_zero_mv = split_zero_mv + offset_mv
let margin_mv = min(margin_one_mv, margin_zero_mv)
let wlen_to_sae_ns = 1e9*(sae_one - first_at - wait_at)
if failures eq 0
  print offset_mv split_one_mv split_zero_mv margin_one_mv margin_zero_mv margin_mv
  print read_errors wlen_to_sae_ns
else
  echo "margin: $&failures measures failed, no figure"
end
.endc
.end
