lamwell delay line, code steps on both edges

vdd vdd 0 {vdd}

* wlen from a 500 ohm source with 100 ps edges
vsrc src 0 pwl(0 0 1n 0 1.1n {vdd} 41n {vdd} 41.1n 0)
rsrc src in 500

* one line per code, each driving its own sae net
* sae load: 16 data columns at 6.7 fF and the replica at 9.4 fF of gate charge (116 fF at tt),
* plus 45 um of wire along 17 columns, rounded up
.param csae = 170f
xline0 in 0 0 0 0 sae0 vdd 0 lamwell_delay_line
csae0 sae0 0 {csae}
xline1 in vdd 0 0 0 sae1 vdd 0 lamwell_delay_line
csae1 sae1 0 {csae}
xline2 in 0 vdd 0 0 sae2 vdd 0 lamwell_delay_line
csae2 sae2 0 {csae}
xline3 in vdd vdd 0 0 sae3 vdd 0 lamwell_delay_line
csae3 sae3 0 {csae}
xline4 in 0 0 vdd 0 sae4 vdd 0 lamwell_delay_line
csae4 sae4 0 {csae}
xline5 in vdd 0 vdd 0 sae5 vdd 0 lamwell_delay_line
csae5 sae5 0 {csae}
xline6 in 0 vdd vdd 0 sae6 vdd 0 lamwell_delay_line
csae6 sae6 0 {csae}
xline7 in vdd vdd vdd 0 sae7 vdd 0 lamwell_delay_line
csae7 sae7 0 {csae}
xline8 in 0 0 0 vdd sae8 vdd 0 lamwell_delay_line
csae8 sae8 0 {csae}
xline9 in vdd 0 0 vdd sae9 vdd 0 lamwell_delay_line
csae9 sae9 0 {csae}
xline10 in 0 vdd 0 vdd sae10 vdd 0 lamwell_delay_line
csae10 sae10 0 {csae}
xline11 in vdd vdd 0 vdd sae11 vdd 0 lamwell_delay_line
csae11 sae11 0 {csae}
xline12 in 0 0 vdd vdd sae12 vdd 0 lamwell_delay_line
csae12 sae12 0 {csae}
xline13 in vdd 0 vdd vdd sae13 vdd 0 lamwell_delay_line
csae13 sae13 0 {csae}
xline14 in 0 vdd vdd vdd sae14 vdd 0 lamwell_delay_line
csae14 sae14 0 {csae}
xline15 in vdd vdd vdd vdd sae15 vdd 0 lamwell_delay_line
csae15 sae15 0 {csae}

.csparam halfvdd = {vdd/2}

.control
save v(in) v(sae0) v(sae1) v(sae2) v(sae3) v(sae4) v(sae5) v(sae6) v(sae7) v(sae8) v(sae9) v(sae10) v(sae11) v(sae12) v(sae13) v(sae14) v(sae15)
tran 10p 81n 0 100p
let half = halfvdd
let failures = 0
let rise = vector(16)
let fall = vector(16)
let k = 0
while k < 16
  let delay = -1
  meas tran delay trig v(in) val=$&half rise=1 targ v(sae$&k) val=$&half rise=1
  if delay < 0
    let failures = failures + 1
  end
  let rise[k] = delay
  let delay = -1
  meas tran delay trig v(in) val=$&half fall=1 targ v(sae$&k) val=$&half fall=1
  if delay < 0
    let failures = failures + 1
  end
  let fall[k] = delay
  let k = k + 1
end

* steps over their mean, rising then falling edge
let steps = rise[1,15] - rise[0,14]
let step_ns = 1e9 * mean(steps)
let step_min_ratio = vecmin(steps) / mean(steps)
let step_max_ratio = vecmax(steps) / mean(steps)
let delay_code0_ns = 1e9 * rise[0]
let delay_code15_ns = 1e9 * rise[15]
let steps = fall[1,15] - fall[0,14]
let step_ns_fall = 1e9 * mean(steps)
let step_min_ratio_fall = vecmin(steps) / mean(steps)
let step_max_ratio_fall = vecmax(steps) / mean(steps)
let delay_code0_ns_fall = 1e9 * fall[0]
let delay_code15_ns_fall = 1e9 * fall[15]

* a failed measure prints no figure, so the rows fail
if failures = 0
  print step_min_ratio step_max_ratio delay_code0_ns delay_code15_ns step_ns
  print step_min_ratio_fall step_max_ratio_fall delay_code0_ns_fall delay_code15_ns_fall step_ns_fall
else
  echo delay line measures failed: $&failures
end
.endc
.end
