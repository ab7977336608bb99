lamwell delay line, code steps on the rising edge and the falling delay

vdd vdd 0 {vdd}

* act from a 500 ohm source with 100 ps edges, then the line's own NAND2 and minimum inverter, a
* smaller read-start driver than the control block's 1.5/4.0 inverter
vsrc src 0 pwl(0 0 1n 0 1.1n {vdd} 61n {vdd} 61.1n 0)
rsrc src act 500

* One line, its code set from sources and stepped through 0 to 15, one transient each: sixteen
* copies of the line in one transient held 3.6 GB of expanded model cards a run, and five such
* runs at once were killed for memory beside the other sign-off jobs.
* sae load: 16 data columns at 6.7 fF and the replica at 9.4 fF of gate charge (116 fF at tt),
* plus 45 um of wire along 17 columns, rounded up
.param csae = 170f
vc0 c0 0 0
vc1 c1 0 0
vc2 c2 0 0
vc3 c3 0 0
xnd act vdd rdn vdd 0 lamwell_nand2
xiv rdn in vdd 0 lamwell_inv
xline in c0 c1 c2 c3 sae vdd 0 lamwell_delay_line
csae sae 0 {csae}

.csparam halfvdd = {vdd/2}

.control
save v(act) v(sae)
let half = halfvdd
let failures = 0
let rise = vector(16)
let fall = vector(16)
let k = 0
while k < 16
  let b0 = halfvdd*2*(k - 2*floor(k/2))
  let b1 = halfvdd*2*(floor(k/2) - 2*floor(k/4))
  let b2 = halfvdd*2*(floor(k/4) - 2*floor(k/8))
  let b3 = halfvdd*2*floor(k/8)
  alter vc0 dc = $&b0
  alter vc1 dc = $&b1
  alter vc2 dc = $&b2
  alter vc3 dc = $&b3
  tran 10p 121n 0 100p
  let delay = -1
  meas tran delay trig v(act) val=$&half rise=1 targ v(sae) val=$&half rise=1
  if delay < 0
    let failures = failures + 1
  end
  let rise[k] = delay
  let delay = -1
  meas tran delay trig v(act) val=$&half fall=1 targ v(sae) val=$&half fall=1
  if delay < 0
    let failures = failures + 1
  end
  let fall[k] = delay
  let k = k + 1
end

* steps over their mean, rising edge
let steps = rise[1,15] - rise[0,14]
let step_ns = 1e9 * mean(steps)
let step_min_ratio = vecmin(steps) / mean(steps)
let step_max_ratio = vecmax(steps) / mean(steps)
let delay_code0_ns = 1e9 * rise[0]
let delay_code15_ns = 1e9 * rise[15]

* sae falls with in whatever the code, so the falling edge has no steps, only its slowest delay
let fall_max_ns = 1e9 * vecmax(fall)
let fall_min_ns = 1e9 * vecmin(fall)

* a failed measure prints no figure, so the rows fail
if failures = 0
  print step_min_ratio step_max_ratio delay_code0_ns delay_code15_ns step_ns
  print fall_min_ns fall_max_ns
else
  echo delay line measures failed: $&failures
end
.endc
.end
