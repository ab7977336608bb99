read snm of one row of cells
vdd vdd 0 {vdd}
vwl wl 0 {vdd}

* one row of cells, wells at vdd and vss, bitlines precharged
xc0 vdd vdd wl vdd 0 vdd 0 lamwell_cell
xc1 vdd vdd wl vdd 0 vdd 0 lamwell_cell
xc2 vdd vdd wl vdd 0 vdd 0 lamwell_cell
xc3 vdd vdd wl vdd 0 vdd 0 lamwell_cell
xc4 vdd vdd wl vdd 0 vdd 0 lamwell_cell
xc5 vdd vdd wl vdd 0 vdd 0 lamwell_cell
xc6 vdd vdd wl vdd 0 vdd 0 lamwell_cell
xc7 vdd vdd wl vdd 0 vdd 0 lamwell_cell
xc8 vdd vdd wl vdd 0 vdd 0 lamwell_cell
xc9 vdd vdd wl vdd 0 vdd 0 lamwell_cell
xc10 vdd vdd wl vdd 0 vdd 0 lamwell_cell
xc11 vdd vdd wl vdd 0 vdd 0 lamwell_cell
xc12 vdd vdd wl vdd 0 vdd 0 lamwell_cell
xc13 vdd vdd wl vdd 0 vdd 0 lamwell_cell
xc14 vdd vdd wl vdd 0 vdd 0 lamwell_cell
xc15 vdd vdd wl vdd 0 vdd 0 lamwell_cell

* Rotated butterfly: u = (q - qb) / vdd is swept, and each half-cell is forced along a 45 degree
* line through its inner node, so both curves share the same u points and need no interpolation.
* en = 1 forces q and reads qb = f(q); en = 0 forces qb and reads q = f(qb).
vu u 0 0
ven en 0 1
bq0 0 xc0.q i = v(en) * 10 * ({vdd} * v(u) + v(xc0.qb) - v(xc0.q))
bb0 0 xc0.qb i = (1 - v(en)) * 10 * (v(xc0.q) - {vdd} * v(u) - v(xc0.qb))
bq1 0 xc1.q i = v(en) * 10 * ({vdd} * v(u) + v(xc1.qb) - v(xc1.q))
bb1 0 xc1.qb i = (1 - v(en)) * 10 * (v(xc1.q) - {vdd} * v(u) - v(xc1.qb))
bq2 0 xc2.q i = v(en) * 10 * ({vdd} * v(u) + v(xc2.qb) - v(xc2.q))
bb2 0 xc2.qb i = (1 - v(en)) * 10 * (v(xc2.q) - {vdd} * v(u) - v(xc2.qb))
bq3 0 xc3.q i = v(en) * 10 * ({vdd} * v(u) + v(xc3.qb) - v(xc3.q))
bb3 0 xc3.qb i = (1 - v(en)) * 10 * (v(xc3.q) - {vdd} * v(u) - v(xc3.qb))
bq4 0 xc4.q i = v(en) * 10 * ({vdd} * v(u) + v(xc4.qb) - v(xc4.q))
bb4 0 xc4.qb i = (1 - v(en)) * 10 * (v(xc4.q) - {vdd} * v(u) - v(xc4.qb))
bq5 0 xc5.q i = v(en) * 10 * ({vdd} * v(u) + v(xc5.qb) - v(xc5.q))
bb5 0 xc5.qb i = (1 - v(en)) * 10 * (v(xc5.q) - {vdd} * v(u) - v(xc5.qb))
bq6 0 xc6.q i = v(en) * 10 * ({vdd} * v(u) + v(xc6.qb) - v(xc6.q))
bb6 0 xc6.qb i = (1 - v(en)) * 10 * (v(xc6.q) - {vdd} * v(u) - v(xc6.qb))
bq7 0 xc7.q i = v(en) * 10 * ({vdd} * v(u) + v(xc7.qb) - v(xc7.q))
bb7 0 xc7.qb i = (1 - v(en)) * 10 * (v(xc7.q) - {vdd} * v(u) - v(xc7.qb))
bq8 0 xc8.q i = v(en) * 10 * ({vdd} * v(u) + v(xc8.qb) - v(xc8.q))
bb8 0 xc8.qb i = (1 - v(en)) * 10 * (v(xc8.q) - {vdd} * v(u) - v(xc8.qb))
bq9 0 xc9.q i = v(en) * 10 * ({vdd} * v(u) + v(xc9.qb) - v(xc9.q))
bb9 0 xc9.qb i = (1 - v(en)) * 10 * (v(xc9.q) - {vdd} * v(u) - v(xc9.qb))
bq10 0 xc10.q i = v(en) * 10 * ({vdd} * v(u) + v(xc10.qb) - v(xc10.q))
bb10 0 xc10.qb i = (1 - v(en)) * 10 * (v(xc10.q) - {vdd} * v(u) - v(xc10.qb))
bq11 0 xc11.q i = v(en) * 10 * ({vdd} * v(u) + v(xc11.qb) - v(xc11.q))
bb11 0 xc11.qb i = (1 - v(en)) * 10 * (v(xc11.q) - {vdd} * v(u) - v(xc11.qb))
bq12 0 xc12.q i = v(en) * 10 * ({vdd} * v(u) + v(xc12.qb) - v(xc12.q))
bb12 0 xc12.qb i = (1 - v(en)) * 10 * (v(xc12.q) - {vdd} * v(u) - v(xc12.qb))
bq13 0 xc13.q i = v(en) * 10 * ({vdd} * v(u) + v(xc13.qb) - v(xc13.q))
bb13 0 xc13.qb i = (1 - v(en)) * 10 * (v(xc13.q) - {vdd} * v(u) - v(xc13.qb))
bq14 0 xc14.q i = v(en) * 10 * ({vdd} * v(u) + v(xc14.qb) - v(xc14.q))
bb14 0 xc14.qb i = (1 - v(en)) * 10 * (v(xc14.q) - {vdd} * v(u) - v(xc14.qb))
bq15 0 xc15.q i = v(en) * 10 * ({vdd} * v(u) + v(xc15.qb) - v(xc15.q))
bb15 0 xc15.qb i = (1 - v(en)) * 10 * (v(xc15.q) - {vdd} * v(u) - v(xc15.qb))

.save v(xc0.q) v(xc0.qb) v(xc1.q) v(xc1.qb) v(xc2.q) v(xc2.qb) v(xc3.q) v(xc3.qb) v(xc4.q) v(xc4.qb) v(xc5.q) v(xc5.qb) v(xc6.q) v(xc6.qb) v(xc7.q) v(xc7.qb) v(xc8.q) v(xc8.qb) v(xc9.q) v(xc9.qb) v(xc10.q) v(xc10.qb) v(xc11.q) v(xc11.qb) v(xc12.q) v(xc12.qb) v(xc13.q) v(xc13.qb) v(xc14.q) v(xc14.qb) v(xc15.q) v(xc15.qb)
.control
dc vu -0.9 0.9 0.002
let sum0 = v(xc0.q) + v(xc0.qb)
let sum1 = v(xc1.q) + v(xc1.qb)
let sum2 = v(xc2.q) + v(xc2.qb)
let sum3 = v(xc3.q) + v(xc3.qb)
let sum4 = v(xc4.q) + v(xc4.qb)
let sum5 = v(xc5.q) + v(xc5.qb)
let sum6 = v(xc6.q) + v(xc6.qb)
let sum7 = v(xc7.q) + v(xc7.qb)
let sum8 = v(xc8.q) + v(xc8.qb)
let sum9 = v(xc9.q) + v(xc9.qb)
let sum10 = v(xc10.q) + v(xc10.qb)
let sum11 = v(xc11.q) + v(xc11.qb)
let sum12 = v(xc12.q) + v(xc12.qb)
let sum13 = v(xc13.q) + v(xc13.qb)
let sum14 = v(xc14.q) + v(xc14.qb)
let sum15 = v(xc15.q) + v(xc15.qb)
alter ven = 0
dc vu -0.9 0.9 0.002

* side of the largest square in each lobe is half the largest gap in q + qb
let gap0 = dc1.sum0 - v(xc0.q) - v(xc0.qb)
let gap1 = dc1.sum1 - v(xc1.q) - v(xc1.qb)
let gap2 = dc1.sum2 - v(xc2.q) - v(xc2.qb)
let gap3 = dc1.sum3 - v(xc3.q) - v(xc3.qb)
let gap4 = dc1.sum4 - v(xc4.q) - v(xc4.qb)
let gap5 = dc1.sum5 - v(xc5.q) - v(xc5.qb)
let gap6 = dc1.sum6 - v(xc6.q) - v(xc6.qb)
let gap7 = dc1.sum7 - v(xc7.q) - v(xc7.qb)
let gap8 = dc1.sum8 - v(xc8.q) - v(xc8.qb)
let gap9 = dc1.sum9 - v(xc9.q) - v(xc9.qb)
let gap10 = dc1.sum10 - v(xc10.q) - v(xc10.qb)
let gap11 = dc1.sum11 - v(xc11.q) - v(xc11.qb)
let gap12 = dc1.sum12 - v(xc12.q) - v(xc12.qb)
let gap13 = dc1.sum13 - v(xc13.q) - v(xc13.qb)
let gap14 = dc1.sum14 - v(xc14.q) - v(xc14.qb)
let gap15 = dc1.sum15 - v(xc15.q) - v(xc15.qb)
let worst = 10
foreach gap gap0 gap1 gap2 gap3 gap4 gap5 gap6 gap7 gap8 gap9 gap10 gap11 gap12 gap13 gap14 gap15
  let upper = vecmax($gap) / 2
  let lower = vecmax(-$gap) / 2
  if upper < worst
    let worst = upper
  end
  if lower < worst
    let worst = lower
  end
end
let read_snm_mv = worst * 1000
print read_snm_mv
.endc
.end
