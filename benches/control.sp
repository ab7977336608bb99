lamwell control block, latch timing and access phases

.include $ROOT/spice/lamwell_control.sp

vdd vdd 0 {vdd}
vpb vpb 0 {vpb}
vnb vnb 0 {vnb}

* clock through 200 ohm, 50 ns period
vclk clk_src 0 pwl(0 0 24.95n 0 25.05n {vdd} 49.95n {vdd} 50.05n 0 74.95n 0 75.05n {vdd} 99.95n {vdd} 100.05n 0 124.95n 0 125.05n {vdd} 149.95n {vdd} 150.05n 0 174.95n 0 175.05n {vdd} 199.95n {vdd} 200.05n 0 224.95n 0 225.05n {vdd} 249.95n {vdd} 250.05n 0 274.95n 0 275.05n {vdd} 299.95n {vdd} 300.05n 0 324.95n 0 325.05n {vdd} 349.95n {vdd} 350.05n 0 374.95n 0 375.05n {vdd} 399.95n {vdd} 400.05n 0 424.95n 0 425.05n {vdd} 449.95n {vdd} 450.05n 0)
rclk clk_src clk 200

* inputs through 500 ohm
* d bits step 0.1 ns apart from 0.8 ns before to 0.7 ns after edges 0 and 1, and 0.2 ns apart
* from 1 to 4 ns before edges 2 and 3. a0 to a3, we and cal_active change 0 to 0.5 ns after
* edges 2 and 3.
* Other changes come 1 ns after an edge.
va0 a0_src 0 pwl(0 {vdd} 25.95n {vdd} 26.05n 0 124.95n 0 125.05n {vdd} 174.95n {vdd} 175.05n 0 225.95n 0 226.05n {vdd} 275.95n {vdd} 276.05n 0 325.95n 0 326.05n {vdd})
ra0 a0_src a0 500
va1 a1_src 0 pwl(0 0 125.05n 0 125.15n {vdd} 175.05n {vdd} 175.15n 0 275.95n 0 276.05n {vdd} 325.95n {vdd} 326.05n 0)
ra1 a1_src a1 500
va2 a2_src 0 pwl(0 {vdd} 25.95n {vdd} 26.05n 0 125.15n 0 125.25n {vdd} 175.15n {vdd} 175.25n 0 225.95n 0 226.05n {vdd} 325.95n {vdd} 326.05n 0)
ra2 a2_src a2 500
va3 a3_src 0 pwl(0 0 125.25n 0 125.35n {vdd} 175.25n {vdd} 175.35n 0 325.95n 0 326.05n {vdd})
ra3 a3_src a3 500
vwe we_src 0 pwl(0 {vdd} 25.95n {vdd} 26.05n 0 125.35n 0 125.45n {vdd} 175.35n {vdd} 175.45n 0 225.95n 0 226.05n {vdd} 275.95n {vdd} 276.05n 0 325.95n 0 326.05n {vdd} 375.95n {vdd} 376.05n 0)
rwe we_src we 500
vcal_active cal_active_src 0 pwl(0 0 125.45n 0 125.55n {vdd} 175.45n {vdd} 175.55n 0)
rcal_active cal_active_src cal_active 500
vd0 d0_src 0 pwl(0 0 24.15n 0 24.25n {vdd} 74.15n {vdd} 74.25n 0 123.95n 0 124.05n {vdd} 173.95n {vdd} 174.05n 0)
rd0 d0_src d0 500
vd1 d1_src 0 pwl(0 0 24.25n 0 24.35n {vdd} 74.25n {vdd} 74.35n 0 123.75n 0 123.85n {vdd} 173.75n {vdd} 173.85n 0)
rd1 d1_src d1 500
vd2 d2_src 0 pwl(0 0 24.35n 0 24.45n {vdd} 74.35n {vdd} 74.45n 0 123.55n 0 123.65n {vdd} 173.55n {vdd} 173.65n 0)
rd2 d2_src d2 500
vd3 d3_src 0 pwl(0 0 24.45n 0 24.55n {vdd} 74.45n {vdd} 74.55n 0 123.35n 0 123.45n {vdd} 173.35n {vdd} 173.45n 0)
rd3 d3_src d3 500
vd4 d4_src 0 pwl(0 0 24.55n 0 24.65n {vdd} 74.55n {vdd} 74.65n 0 123.15n 0 123.25n {vdd} 173.15n {vdd} 173.25n 0)
rd4 d4_src d4 500
vd5 d5_src 0 pwl(0 0 24.65n 0 24.75n {vdd} 74.65n {vdd} 74.75n 0 122.95n 0 123.05n {vdd} 172.95n {vdd} 173.05n 0)
rd5 d5_src d5 500
vd6 d6_src 0 pwl(0 0 24.75n 0 24.85n {vdd} 74.75n {vdd} 74.85n 0 122.75n 0 122.85n {vdd} 172.75n {vdd} 172.85n 0)
rd6 d6_src d6 500
vd7 d7_src 0 pwl(0 0 24.85n 0 24.95n {vdd} 74.85n {vdd} 74.95n 0 122.55n 0 122.65n {vdd} 172.55n {vdd} 172.65n 0)
rd7 d7_src d7 500
vd8 d8_src 0 pwl(0 0 24.95n 0 25.05n {vdd} 74.95n {vdd} 75.05n 0 122.35n 0 122.45n {vdd} 172.35n {vdd} 172.45n 0)
rd8 d8_src d8 500
vd9 d9_src 0 pwl(0 0 25.05n 0 25.15n {vdd} 75.05n {vdd} 75.15n 0 122.15n 0 122.25n {vdd} 172.15n {vdd} 172.25n 0)
rd9 d9_src d9 500
vd10 d10_src 0 pwl(0 0 25.15n 0 25.25n {vdd} 75.15n {vdd} 75.25n 0 121.95n 0 122.05n {vdd} 171.95n {vdd} 172.05n 0)
rd10 d10_src d10 500
vd11 d11_src 0 pwl(0 0 25.25n 0 25.35n {vdd} 75.25n {vdd} 75.35n 0 121.75n 0 121.85n {vdd} 171.75n {vdd} 171.85n 0)
rd11 d11_src d11 500
vd12 d12_src 0 pwl(0 0 25.35n 0 25.45n {vdd} 75.35n {vdd} 75.45n 0 121.55n 0 121.65n {vdd} 171.55n {vdd} 171.65n 0)
rd12 d12_src d12 500
vd13 d13_src 0 pwl(0 0 25.45n 0 25.55n {vdd} 75.45n {vdd} 75.55n 0 121.35n 0 121.45n {vdd} 171.35n {vdd} 171.45n 0)
rd13 d13_src d13 500
vd14 d14_src 0 pwl(0 0 25.55n 0 25.65n {vdd} 75.55n {vdd} 75.65n 0 121.15n 0 121.25n {vdd} 171.15n {vdd} 171.25n 0)
rd14 d14_src d14 500
vd15 d15_src 0 pwl(0 0 25.65n 0 25.75n {vdd} 75.65n {vdd} 75.75n 0 120.95n 0 121.05n {vdd} 170.95n {vdd} 171.05n 0)
rd15 d15_src d15 500

xdut clk a0 a1 a2 a3 we d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 cal_active sae al0 al1 al2 al3 dl0 dl1 dl2 dl3 dl4 dl5 dl6 dl7 dl8 dl9 dl10 dl11 dl12 dl13 dl14 dl15 act wlen wen pre_n rd_start vdd 0 vpb vnb lamwell_control

* decoder inputs
cal0 al0 0 10f
cal1 al1 0 10f
cal2 al2 0 10f
cal3 al3 0 10f
* wire and a column's write-driver input
cdl0 dl0 0 10f
cdl1 dl1 0 10f
cdl2 dl2 0 10f
cdl3 dl3 0 10f
cdl4 dl4 0 10f
cdl5 dl5 0 10f
cdl6 dl6 0 10f
cdl7 dl7 0 10f
cdl8 dl8 0 10f
cdl9 dl9 0 10f
cdl10 dl10 0 10f
cdl11 dl11 0 10f
cdl12 dl12 0 10f
cdl13 dl13 0 10f
cdl14 dl14 0 10f
cdl15 dl15 0 10f
* 17 columns of precharge gates and write enables, 16 word-line nands and the row nand3s
cpre pre_n 0 60f
cwen wen 0 70f
cwlen wlen 0 100f
cact act 0 40f
crd rd_start 0 4f

* sae stand-in, shorter than the delay line at code 0, so the loop gives the narrowest sae
xsae0 rd_start sae0 vdd 0 lamwell_inv wn=0.42 wp=1.26
xsae1 sae0 sae1 vdd 0 lamwell_inv wn=1.0 wp=3.0
xsae2 sae1 sae2 vdd 0 lamwell_inv wn=2.0 wp=6.0
xsae3 sae2 sae vdd 0 lamwell_inv wn=4.0 wp=12.0
csae sae 0 170f

.csparam vddv = {vdd}

.control
save v(clk) v(act) v(wlen) v(wen) v(rd_start) v(sae) v(pre_n) v(xdut.rnw) v(xdut.rpw) v(xdut.wel_raw) v(xdut.call) v(al0) v(al1) v(al2) v(al3) v(dl0) v(dl1) v(dl2) v(dl3) v(dl4) v(dl5) v(dl6) v(dl7) v(dl8) v(dl9) v(dl10) v(dl11) v(dl12) v(dl13) v(dl14) v(dl15)
tran 10p 475n 0 50p
let half = vddv / 2
let hi = 0.9 * vddv
let lo = 0.1 * vddv
let edges = 25e-9 + 50e-9 * vector(9)
compose isread values 0 1 1 1 1 0 1 0 1
let failures = 0
let latch_failures = 0

* latch capture 15 ns after the edge, against the d bits' offsets
* hold_bad is the latest change that was not held off, setup_bad the earliest that was not taken
let offs = -0.8e-9 + 0.1e-9 * vector(16)
let early = -1e-9 - 0.2e-9 * vector(16)
let tested = vector(64)
let hold_bad = -1
let setup_bad = 1
let edge = 0
while edge < 4
  let t = edges[edge] + 15e-9
  let rising = 1
  if edge = 1
    let rising = 0
  end
  if edge = 3
    let rising = 0
  end
  let j = 0
  while j < 16
    let off = offs[j]
    if edge gt 1
      let off = early[j]
    end
    let tested[16 * edge + j] = off
    let level = -10
    meas tran level find v(dl$&j) at=$&t
    if level lt -1
      let latch_failures = latch_failures + 1
    end
    let taken = level
    if rising = 0
      let taken = vddv - level
    end
    if taken lt hi
      if off lt setup_bad
        let setup_bad = off
      end
    end
    if taken gt lo
      if off gt hold_bad
        let hold_bad = off
      end
    end
    let j = j + 1
  end
  let edge = edge + 1
end

* a0 to a3, we and cal_active change 0 to 0.5 ns after edges 2 and 3
let off = 0
foreach node al0 al1 al2 al3 xdut.wel_raw xdut.call
  let t = edges[2] + 15e-9
  let level = -10
  meas tran level find v($node) at=$&t
  if level lt -1
    let latch_failures = latch_failures + 1
  end
  if level gt lo
    if off gt hold_bad
      let hold_bad = off
    end
  end
  let t = edges[3] + 15e-9
  let level = -10
  meas tran level find v($node) at=$&t
  if level lt -1
    let latch_failures = latch_failures + 1
  end
  if level lt hi
    if off gt hold_bad
      let hold_bad = off
    end
  end
  let off = off + 0.1e-9
end

* the sweeps must bracket both times
if hold_bad gt 0.65e-9
  echo hold not resolved
  let latch_failures = latch_failures + 1
end
if setup_bad lt -3.95e-9
  echo setup not resolved
  let latch_failures = latch_failures + 1
end
let hold_ns = 0.1 * floor(1e10 * hold_bad + 0.5) + 0.1
* setup is the latest tested offset before setup_bad
let taken_off = -1
let j = 0
while j < 64
  let off = tested[j]
  if off lt setup_bad
    if off gt taken_off
      let taken_off = off
    end
  end
  let j = j + 1
end
let setup_ns = -0.1 * floor(1e10 * taken_off + 0.5)

* access phases, edge by edge
let clk_to_act = 0
let act_to_wlen = 0
let rd_width = 1
let sae_width = 1
let read_end = 1
let write_end = 1
let precharge_margin = 1
let well_error = 0
let wrong_access = 0
let k = 0
while k < 9
  let t0 = edges[k] - 1e-9
  let t1 = edges[k] + 25e-9
  let kind = isread[k]

  let d = -1
  meas tran d trig v(clk) val=$&half rise=1 td=$&t0 targ v(act) val=$&half rise=1 td=$&t0
  if d lt 0
    let failures = failures + 1
  end
  if d gt 10e-9
    let failures = failures + 1
  end
  if d gt clk_to_act
    let clk_to_act = d
  end
  let d = -1
  meas tran d trig v(act) val=$&half rise=1 td=$&t0 targ v(wlen) val=$&half rise=1 td=$&t0
  if d lt 0
    let failures = failures + 1
  end
  if d gt 20e-9
    let failures = failures + 1
  end
  if d gt act_to_wlen
    let act_to_wlen = d
  end

  * replica wells at the rise of wlen
  let tw = -1
  meas tran tw when v(wlen)=$&half rise=1 td=$&t0
  if tw lt t0
    let failures = failures + 1
    let tw = t1
  end
  let nw = -10
  meas tran nw find v(xdut.rnw) at=$&tw
  let pw = -10
  meas tran pw find v(xdut.rpw) at=$&tw
  let e = abs(nw - vddv)
  if e gt well_error
    let well_error = e
  end
  let e = abs(pw)
  if e gt well_error
    let well_error = e
  end

  let tclk = -1
  meas tran tclk when v(clk)=$&half fall=1 td=$&t0
  if tclk lt t0
    let failures = failures + 1
  end
  if kind = 1
    let tr = -1
    meas tran tr when v(rd_start)=$&half rise=1 td=$&t0
    let tf = -1
    meas tran tf when v(rd_start)=$&half fall=1 td=$&t0
    if tr lt t0
      let failures = failures + 1
    end
    if tf lt tr
      let failures = failures + 1
    end
    * the latches open at the fall of clk, so an access still on then is reported, and
    * read_end_ns and write_end_ns carry the figure
    if tf gt tclk
      echo read at edge $&k still on when clk falls
    end
    let w = tf - tr
    if w lt rd_width
      let rd_width = w
    end
    let sr = -1
    meas tran sr when v(sae)=$&hi rise=1 td=$&t0
    let sf = -1
    meas tran sf when v(sae)=$&hi fall=1 td=$&t0
    if sr lt t0
      let failures = failures + 1
    end
    if sf lt sr
      let failures = failures + 1
    end
    let w = sf - sr
    if w lt sae_width
      let sae_width = w
    end
    let m = tclk - sf
    if m lt read_end
      let read_end = m
    end
    let peak = 10
    meas tran peak max v(wen) from=$&t0 to=$&t1
    if peak gt lo
      let wrong_access = wrong_access + 1
    end
  else
    let tf = -1
    meas tran tf when v(wlen)=$&half fall=1 td=$&t0
    if tf lt t0
      let failures = failures + 1
    end
    let m = tclk - tf
    if m lt 0
      echo write at edge $&k still on when clk falls
    end
    if m lt write_end
      let write_end = m
    end
    let peak = 10
    meas tran peak max v(rd_start) from=$&t0 to=$&t1
    if peak gt lo
      let wrong_access = wrong_access + 1
    end
    let peak = -1
    meas tran peak max v(wen) from=$&t0 to=$&t1
    if peak lt hi
      let wrong_access = wrong_access + 1
    end
  end

  * the access has ended once act, wlen and sae are below 10%, and only then may pre_n fall
  let tend = -1
  meas tran tend when v(act)=$&lo fall=1 td=$&t0
  let tlast = tend
  let tend = -1
  meas tran tend when v(wlen)=$&lo fall=1 td=$&t0
  if tend gt tlast
    let tlast = tend
  end
  if kind = 1
    let tend = -1
    meas tran tend when v(sae)=$&lo fall=1 td=$&t0
    if tend gt tlast
      let tlast = tend
    end
  end
  let tpre = -1
  meas tran tpre when v(pre_n)=$&half fall=1 td=$&t0
  if tlast lt t0
    let failures = failures + 1
  end
  if tpre lt t0
    let failures = failures + 1
  end
  let m = tpre - tlast
  if m lt 0
    echo access at edge $&k not ended before pre_n falls
    let failures = failures + 1
  end
  if m lt precharge_margin
    let precharge_margin = m
  end
  let k = k + 1
end

let clk_to_act_ns = 1e9 * clk_to_act
let act_to_wlen_ns = 1e9 * act_to_wlen
let rd_start_width_ns = 1e9 * rd_width
let sae_width_ns = 1e9 * sae_width
let read_end_ns = 1e9 * read_end
let write_end_ns = 1e9 * write_end
let replica_well_mv = 1e3 * well_error
let precharge_margin_ns = 1e9 * precharge_margin

if wrong_access gt 0
  echo wrong access kind: $&wrong_access
  let failures = failures + 1
end

* a failed measure prints no figure, so the rows fail
if latch_failures = 0
  print hold_ns setup_ns
else
  echo latch measures failed: $&latch_failures
end
if failures = 0
  print clk_to_act_ns act_to_wlen_ns rd_start_width_ns write_end_ns
  print sae_width_ns read_end_ns replica_well_mv precharge_margin_ns
else
  echo access measures failed: $&failures
end
.endc
.end
