.include lamwell_cell.sp
.include lamwell_replica_cell.sp
.include lamwell_nwell_driver.sp
.include lamwell_pwell_driver.sp
.include lamwell_wl_driver.sp

.subckt lamwell_row sel wlen
+ bl0 blb0 bl1 blb1 bl2 blb2 bl3 blb3 bl4 blb4 bl5 blb5 bl6 blb6 bl7 blb7
+ bl8 blb8 bl9 blb9 bl10 blb10 bl11 blb11 bl12 blb12 bl13 blb13 bl14 blb14 bl15 blb15
+ rbl rblb nw pw vdd vss vpb vnb hold

* well and word-line drivers
xnwell sel nw vdd vss vpb lamwell_nwell_driver
xpwell sel pw vdd vss vnb gatevss gatevnb hold lamwell_pwell_driver
xwl sel wlen wl nw vdd vss lamwell_wl_driver

* cells, bit 0 nearest the word-line driver
xc0 bl0 blb0 wl nw pw vdd vss lamwell_cell
xc1 bl1 blb1 wl nw pw vdd vss lamwell_cell
xc2 bl2 blb2 wl nw pw vdd vss lamwell_cell
xc3 bl3 blb3 wl nw pw vdd vss lamwell_cell
xc4 bl4 blb4 wl nw pw vdd vss lamwell_cell
xc5 bl5 blb5 wl nw pw vdd vss lamwell_cell
xc6 bl6 blb6 wl nw pw vdd vss lamwell_cell
xc7 bl7 blb7 wl nw pw vdd vss lamwell_cell
xc8 bl8 blb8 wl nw pw vdd vss lamwell_cell
xc9 bl9 blb9 wl nw pw vdd vss lamwell_cell
xc10 bl10 blb10 wl nw pw vdd vss lamwell_cell
xc11 bl11 blb11 wl nw pw vdd vss lamwell_cell
xc12 bl12 blb12 wl nw pw vdd vss lamwell_cell
xc13 bl13 blb13 wl nw pw vdd vss lamwell_cell
xc14 bl14 blb14 wl nw pw vdd vss lamwell_cell
xc15 bl15 blb15 wl nw pw vdd vss lamwell_cell

* replica cell at the far end of the word line
xrep rbl rblb wl nw pw vdd vss lamwell_replica_cell

.ends lamwell_row
