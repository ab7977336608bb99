bitline delay with switched and with dormant wells
vdd vdd 0 {vdd}
vpb vpb 0 {vpb}
vnb vnb 0 {vnb}

* precharge released at 1 ns, word line enabled at 2 ns, 100 ps edges through 100 ohm
vpre prei 0 pwl(0 0 1n 0 1.1n {vdd})
rpre prei pre_n 100
vwlen wleni 0 pwl(0 0 2n 0 2.1n {vdd})
rwlen wleni wlen 100

* Each column is one accessed cell (q = 0) and 15 dormant cells holding q = 1, which leak
* against the split. cbl is the bitline wire, about 160 um for 16 rows at the deep n-well
* pitch, at 0.15 fF/um. cwl is the rest of the row: 32 access gates and the word-line wire.
* column with the accessed row switched
xpresa bls pre_n vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpresb blbs pre_n vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
cbls bls 0 25f
cblbs blbs 0 25f
xwls vdd wlen wls vdd vdd 0 lamwell_wl_driver
cwls wls 0 36f
xcs0 bls blbs wls vdd 0 vdd 0 lamwell_cell
xcs1 bls blbs 0 vpb vnb vdd 0 lamwell_cell
xcs2 bls blbs 0 vpb vnb vdd 0 lamwell_cell
xcs3 bls blbs 0 vpb vnb vdd 0 lamwell_cell
xcs4 bls blbs 0 vpb vnb vdd 0 lamwell_cell
xcs5 bls blbs 0 vpb vnb vdd 0 lamwell_cell
xcs6 bls blbs 0 vpb vnb vdd 0 lamwell_cell
xcs7 bls blbs 0 vpb vnb vdd 0 lamwell_cell
xcs8 bls blbs 0 vpb vnb vdd 0 lamwell_cell
xcs9 bls blbs 0 vpb vnb vdd 0 lamwell_cell
xcs10 bls blbs 0 vpb vnb vdd 0 lamwell_cell
xcs11 bls blbs 0 vpb vnb vdd 0 lamwell_cell
xcs12 bls blbs 0 vpb vnb vdd 0 lamwell_cell
xcs13 bls blbs 0 vpb vnb vdd 0 lamwell_cell
xcs14 bls blbs 0 vpb vnb vdd 0 lamwell_cell
xcs15 bls blbs 0 vpb vnb vdd 0 lamwell_cell
.ic v(xcs0.q)=0 v(xcs0.qb)={vdd} v(xcs1.q)={vdd} v(xcs1.qb)=0 v(xcs2.q)={vdd} v(xcs2.qb)=0 v(xcs3.q)={vdd} v(xcs3.qb)=0 v(xcs4.q)={vdd} v(xcs4.qb)=0 v(xcs5.q)={vdd} v(xcs5.qb)=0 v(xcs6.q)={vdd} v(xcs6.qb)=0 v(xcs7.q)={vdd} v(xcs7.qb)=0 v(xcs8.q)={vdd} v(xcs8.qb)=0 v(xcs9.q)={vdd} v(xcs9.qb)=0 v(xcs10.q)={vdd} v(xcs10.qb)=0 v(xcs11.q)={vdd} v(xcs11.qb)=0 v(xcs12.q)={vdd} v(xcs12.qb)=0 v(xcs13.q)={vdd} v(xcs13.qb)=0 v(xcs14.q)={vdd} v(xcs14.qb)=0 v(xcs15.q)={vdd} v(xcs15.qb)=0

* column with dormant bias held
* Its word-line driver keeps its pmos body at vdd, so both word lines rise alike and only the cells differ.
xpreda bld pre_n vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpredb blbd pre_n vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
cbld bld 0 25f
cblbd blbd 0 25f
xwld vdd wlen wld vdd vdd 0 lamwell_wl_driver
cwld wld 0 36f
xcd0 bld blbd wld vpb vnb vdd 0 lamwell_cell
xcd1 bld blbd 0 vpb vnb vdd 0 lamwell_cell
xcd2 bld blbd 0 vpb vnb vdd 0 lamwell_cell
xcd3 bld blbd 0 vpb vnb vdd 0 lamwell_cell
xcd4 bld blbd 0 vpb vnb vdd 0 lamwell_cell
xcd5 bld blbd 0 vpb vnb vdd 0 lamwell_cell
xcd6 bld blbd 0 vpb vnb vdd 0 lamwell_cell
xcd7 bld blbd 0 vpb vnb vdd 0 lamwell_cell
xcd8 bld blbd 0 vpb vnb vdd 0 lamwell_cell
xcd9 bld blbd 0 vpb vnb vdd 0 lamwell_cell
xcd10 bld blbd 0 vpb vnb vdd 0 lamwell_cell
xcd11 bld blbd 0 vpb vnb vdd 0 lamwell_cell
xcd12 bld blbd 0 vpb vnb vdd 0 lamwell_cell
xcd13 bld blbd 0 vpb vnb vdd 0 lamwell_cell
xcd14 bld blbd 0 vpb vnb vdd 0 lamwell_cell
xcd15 bld blbd 0 vpb vnb vdd 0 lamwell_cell
.ic v(xcd0.q)=0 v(xcd0.qb)={vdd} v(xcd1.q)={vdd} v(xcd1.qb)=0 v(xcd2.q)={vdd} v(xcd2.qb)=0 v(xcd3.q)={vdd} v(xcd3.qb)=0 v(xcd4.q)={vdd} v(xcd4.qb)=0 v(xcd5.q)={vdd} v(xcd5.qb)=0 v(xcd6.q)={vdd} v(xcd6.qb)=0 v(xcd7.q)={vdd} v(xcd7.qb)=0 v(xcd8.q)={vdd} v(xcd8.qb)=0 v(xcd9.q)={vdd} v(xcd9.qb)=0 v(xcd10.q)={vdd} v(xcd10.qb)=0 v(xcd11.q)={vdd} v(xcd11.qb)=0 v(xcd12.q)={vdd} v(xcd12.qb)=0 v(xcd13.q)={vdd} v(xcd13.qb)=0 v(xcd14.q)={vdd} v(xcd14.qb)=0 v(xcd15.q)={vdd} v(xcd15.qb)=0

.save v(vdd) v(bls) v(blbs) v(wls) v(bld) v(blbd) v(wld)
.control
tran 5p 6n
let half = v(vdd)[0] / 2
let split_s = v(blbs) - v(bls)
let split_d = v(blbd) - v(bld)

* preset to a failing value, since a failed meas keeps its old one
let wl_switched = -1
let split_switched = -1
let wl_dormant = -1
let split_dormant = -1
meas tran wl_switched when v(wls)=$&half rise=1
meas tran split_switched when split_s=0.1 rise=1
meas tran wl_dormant when v(wld)=$&half rise=1
meas tran split_dormant when split_d=0.1 rise=1

if (wl_switched gt 0) and (split_switched gt wl_switched) and (wl_dormant gt 0) and (split_dormant gt wl_dormant)
  let switched_ps = (split_switched - wl_switched) * 1e12
  let dormant_ps = (split_dormant - wl_dormant) * 1e12
  let speedup = dormant_ps / switched_ps
  print switched_ps dormant_ps speedup
else
  echo "bitline: a word line or a split did not cross, no figure"
  print wl_switched split_switched wl_dormant split_dormant
end
.endc
.end
