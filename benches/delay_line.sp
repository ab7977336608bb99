lamwell delay line, code steps on the rising edge and the falling delay

vdd vdd 0 {vdd}

* act from a 500 ohm source with 100 ps edges, then each line's own NAND2 and minimum inverter, a
* smaller read-start driver than the control block's 1.5/4.0 inverter
vsrc src 0 pwl(0 0 1n 0 1.1n {vdd} 61n {vdd} 61.1n 0)
rsrc src act 500

* one line per code, each driving its own sae net
* sae load: 16 data columns at 6.7 fF and the replica at 9.4 fF of gate charge (116 fF at tt),
* plus 45 um of wire along 17 columns, rounded up
.param csae = 170f
xnd0 act vdd rdn0 vdd 0 lamwell_nand2
xiv0 rdn0 in0 vdd 0 lamwell_inv
xline0 in0 0 0 0 0 sae0 vdd 0 lamwell_delay_line
csae0 sae0 0 {csae}
xnd1 act vdd rdn1 vdd 0 lamwell_nand2
xiv1 rdn1 in1 vdd 0 lamwell_inv
xline1 in1 vdd 0 0 0 sae1 vdd 0 lamwell_delay_line
csae1 sae1 0 {csae}
xnd2 act vdd rdn2 vdd 0 lamwell_nand2
xiv2 rdn2 in2 vdd 0 lamwell_inv
xline2 in2 0 vdd 0 0 sae2 vdd 0 lamwell_delay_line
csae2 sae2 0 {csae}
xnd3 act vdd rdn3 vdd 0 lamwell_nand2
xiv3 rdn3 in3 vdd 0 lamwell_inv
xline3 in3 vdd vdd 0 0 sae3 vdd 0 lamwell_delay_line
csae3 sae3 0 {csae}
xnd4 act vdd rdn4 vdd 0 lamwell_nand2
xiv4 rdn4 in4 vdd 0 lamwell_inv
xline4 in4 0 0 vdd 0 sae4 vdd 0 lamwell_delay_line
csae4 sae4 0 {csae}
xnd5 act vdd rdn5 vdd 0 lamwell_nand2
xiv5 rdn5 in5 vdd 0 lamwell_inv
xline5 in5 vdd 0 vdd 0 sae5 vdd 0 lamwell_delay_line
csae5 sae5 0 {csae}
xnd6 act vdd rdn6 vdd 0 lamwell_nand2
xiv6 rdn6 in6 vdd 0 lamwell_inv
xline6 in6 0 vdd vdd 0 sae6 vdd 0 lamwell_delay_line
csae6 sae6 0 {csae}
xnd7 act vdd rdn7 vdd 0 lamwell_nand2
xiv7 rdn7 in7 vdd 0 lamwell_inv
xline7 in7 vdd vdd vdd 0 sae7 vdd 0 lamwell_delay_line
csae7 sae7 0 {csae}
xnd8 act vdd rdn8 vdd 0 lamwell_nand2
xiv8 rdn8 in8 vdd 0 lamwell_inv
xline8 in8 0 0 0 vdd sae8 vdd 0 lamwell_delay_line
csae8 sae8 0 {csae}
xnd9 act vdd rdn9 vdd 0 lamwell_nand2
xiv9 rdn9 in9 vdd 0 lamwell_inv
xline9 in9 vdd 0 0 vdd sae9 vdd 0 lamwell_delay_line
csae9 sae9 0 {csae}
xnd10 act vdd rdn10 vdd 0 lamwell_nand2
xiv10 rdn10 in10 vdd 0 lamwell_inv
xline10 in10 0 vdd 0 vdd sae10 vdd 0 lamwell_delay_line
csae10 sae10 0 {csae}
xnd11 act vdd rdn11 vdd 0 lamwell_nand2
xiv11 rdn11 in11 vdd 0 lamwell_inv
xline11 in11 vdd vdd 0 vdd sae11 vdd 0 lamwell_delay_line
csae11 sae11 0 {csae}
xnd12 act vdd rdn12 vdd 0 lamwell_nand2
xiv12 rdn12 in12 vdd 0 lamwell_inv
xline12 in12 0 0 vdd vdd sae12 vdd 0 lamwell_delay_line
csae12 sae12 0 {csae}
xnd13 act vdd rdn13 vdd 0 lamwell_nand2
xiv13 rdn13 in13 vdd 0 lamwell_inv
xline13 in13 vdd 0 vdd vdd sae13 vdd 0 lamwell_delay_line
csae13 sae13 0 {csae}
xnd14 act vdd rdn14 vdd 0 lamwell_nand2
xiv14 rdn14 in14 vdd 0 lamwell_inv
xline14 in14 0 vdd vdd vdd sae14 vdd 0 lamwell_delay_line
csae14 sae14 0 {csae}
xnd15 act vdd rdn15 vdd 0 lamwell_nand2
xiv15 rdn15 in15 vdd 0 lamwell_inv
xline15 in15 vdd vdd vdd vdd sae15 vdd 0 lamwell_delay_line
csae15 sae15 0 {csae}

.csparam halfvdd = {vdd/2}

.control
save v(act) v(sae0) v(sae1) v(sae2) v(sae3) v(sae4) v(sae5) v(sae6) v(sae7) v(sae8) v(sae9) v(sae10) v(sae11) v(sae12) v(sae13) v(sae14) v(sae15)
tran 10p 121n 0 100p
let half = halfvdd
let failures = 0
let rise = vector(16)
let fall = vector(16)
let k = 0
while k < 16
  let delay = -1
  meas tran delay trig v(act) val=$&half rise=1 targ v(sae$&k) val=$&half rise=1
  if delay < 0
    let failures = failures + 1
  end
  let rise[k] = delay
  let delay = -1
  meas tran delay trig v(act) val=$&half fall=1 targ v(sae$&k) val=$&half fall=1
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
