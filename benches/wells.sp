wells: one drawn row, sel to both wells and dormant leakage
.include $ROOT/spice/lamwell_row.sp
.include $ROOT/spice/lamwell_well_hold.sp
.include $ROOT/spice/lamwell_tub.sp
.include $ROOT/spice/lamwell_inv.sp

* supplies in the datasheet's order, faster than its vpb slew because this bench does not judge the ramp
vnb vnb 0 pwl(0 0 10n {vnb})
vpb vpb 0 pwl(0 0 10n 0 30n {vpb})
vdd vdd 0 pwl(0 0 30n 0 50n {vdd})

* sel as the decoder drives it, from a supply of its own so its pull-up leaks outside the row
vdrive vdrive 0 pwl(0 0 30n 0 50n {vdd})
vseln seln_src 0 pwl(0 0 30n 0 50n {vdd} 100n {vdd} 100.1n 0 125n 0 125.1n {vdd} 150n {vdd} 150.1n 0 175n 0 175.1n {vdd})
rseln seln_src seln 500
xsel seln sel vdrive 0 lamwell_inv wn=3.0 wp=28 pl=0.17

* word line held off, bitlines precharged through the column's precharge resistance
rwlen wlen 0 1k
rbl0 bl0 vdd 2k
rblb0 blb0 vdd 2k
rbl1 bl1 vdd 2k
rblb1 blb1 vdd 2k
rbl2 bl2 vdd 2k
rblb2 blb2 vdd 2k
rbl3 bl3 vdd 2k
rblb3 blb3 vdd 2k
rbl4 bl4 vdd 2k
rblb4 blb4 vdd 2k
rbl5 bl5 vdd 2k
rblb5 blb5 vdd 2k
rbl6 bl6 vdd 2k
rblb6 blb6 vdd 2k
rbl7 bl7 vdd 2k
rblb7 blb7 vdd 2k
rbl8 bl8 vdd 2k
rblb8 blb8 vdd 2k
rbl9 bl9 vdd 2k
rblb9 blb9 vdd 2k
rbl10 bl10 vdd 2k
rblb10 blb10 vdd 2k
rbl11 bl11 vdd 2k
rblb11 blb11 vdd 2k
rbl12 bl12 vdd 2k
rblb12 blb12 vdd 2k
rbl13 bl13 vdd 2k
rblb13 blb13 vdd 2k
rbl14 bl14 vdd 2k
rblb14 blb14 vdd 2k
rbl15 bl15 vdd 2k
rblb15 blb15 vdd 2k
rrbl rbl vdd 2k
rrblb rblb vdd 2k

* p-well hold gate for power-up
xwellhold vdd 0 vpb vnb hold lamwell_well_hold

xrow sel wlen bl0 blb0 bl1 blb1 bl2 blb2 bl3 blb3 bl4 blb4 bl5 blb5 bl6 blb6 bl7 blb7 bl8 blb8 bl9 blb9 bl10 blb10 bl11 blb11 bl12 blb12 bl13 blb13 bl14 blb14 bl15 blb15 rbl rblb nw pw vdd 0 vpb vnb hold lamwell_row
xtubp pw nw lamwell_tub_pw area=143 perim=112
xtubs 0 nw lamwell_tub_ps area=370 perim=143

.options method=gear gmin=1e-15

.control
tran 10p 400n 0 50p uic
let vddv = v(vdd)[length(v(vdd)) - 1]
let vnbv = v(vnb)[length(v(vnb)) - 1]
let half = vddv / 2
let pw_near = -0.05
let nw_near = vddv + 0.05
let sel_at = -1
let pw_at = -1
let nw_at = -1
meas tran sel_at when v(sel) = half rise=1 td=140n
meas tran pw_at when v(pw) = pw_near rise=1 td=140n
meas tran nw_at when v(nw) = nw_near fall=1 td=140n
meas tran pw_late max v(pw) from=165n to=175n
meas tran pw_early min v(pw) from=165n to=175n
meas tran nw_late min v(nw) from=165n to=175n
let vdd_a = 0
let vpb_a = 0
let vnb_a = 0
meas tran vdd_a avg i(vdd) from=300n to=400n
meas tran vpb_a avg i(vpb) from=300n to=400n
meas tran vnb_a avg i(vnb) from=300n to=400n
if (sel_at gt 140n) and (pw_at gt sel_at) and (nw_at gt sel_at) and (pw_early gt pw_near) and (nw_late lt nw_near)
  let pw_ns = 1e9 * (pw_at - sel_at)
  let nw_ns = 1e9 * (nw_at - sel_at)
  echo "pw_ns = $&pw_ns"
  echo "nw_ns = $&nw_ns"
else
  echo "wells: a well did not settle within 50 mV, no settle figure"
end
let row_na = 1e9 * (abs(vdd_a) + abs(vpb_a) + abs(vnb_a))
echo "row_na = $&row_na"
let vdd_na = 1e9 * abs(vdd_a)
let vpb_na = 1e9 * abs(vpb_a)
let vnb_na = 1e9 * abs(vnb_a)
echo "leakage by rail, nA: vdd $&vdd_na vpb $&vpb_na vnb $&vnb_na"
let top = 0
let bottom = 0
let shifter_hi = 0
let shifter_lo = 0
foreach node xpwell_outa xpwell_outb xpwell_mida xpwell_fasta gatevss gatevnb xpwell_loadb
  let top = 1e3
  let bottom = -1e3
  meas tran top max v(xrow.$node) from=60n to=300n
  meas tran bottom min v(xrow.$node) from=60n to=300n
  let over = top - vddv
  let under = vnbv - bottom
  echo "$node: $&top $&bottom"
  if over gt shifter_hi
    let shifter_hi = over
  end
  if under gt shifter_lo
    let shifter_lo = under
  end
end
let over_mv = 1000 * shifter_hi
let under_mv = 1000 * shifter_lo
echo "shifter_over_vdd_mv = $&over_mv"
echo "shifter_under_vnb_mv = $&under_mv"
.endc
.end
