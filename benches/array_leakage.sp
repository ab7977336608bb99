array leakage, dormant and switched wells
vdd vdd 0 {vdd}
* Lower gmin, because the default 1e-12 S across every junction adds several nA over the
* array, about as much as the dormant cells leak at ff_hot.
.option gmin=1e-15
vnw nw 0 {vpb}
vpw pw 0 {vnb}
vwl wl 0 0

* precharged bitlines
vbl0 bl0 vdd 0
vblb0 blb0 vdd 0
vbl1 bl1 vdd 0
vblb1 blb1 vdd 0
vbl2 bl2 vdd 0
vblb2 blb2 vdd 0
vbl3 bl3 vdd 0
vblb3 blb3 vdd 0
vbl4 bl4 vdd 0
vblb4 blb4 vdd 0
vbl5 bl5 vdd 0
vblb5 blb5 vdd 0
vbl6 bl6 vdd 0
vblb6 blb6 vdd 0
vbl7 bl7 vdd 0
vblb7 blb7 vdd 0
vbl8 bl8 vdd 0
vblb8 blb8 vdd 0
vbl9 bl9 vdd 0
vblb9 blb9 vdd 0
vbl10 bl10 vdd 0
vblb10 blb10 vdd 0
vbl11 bl11 vdd 0
vblb11 blb11 vdd 0
vbl12 bl12 vdd 0
vblb12 blb12 vdd 0
vbl13 bl13 vdd 0
vblb13 blb13 vdd 0
vbl14 bl14 vdd 0
vblb14 blb14 vdd 0
vbl15 bl15 vdd 0
vblb15 blb15 vdd 0
vrbl rbl vdd 0
vrblb rblb vdd 0

* 16 rows of 16 cells and a replica cell, checkerboard data
xr0c0 bl0 blb0 wl nw pw vdd 0 lamwell_cell
xr0c1 bl1 blb1 wl nw pw vdd 0 lamwell_cell
xr0c2 bl2 blb2 wl nw pw vdd 0 lamwell_cell
xr0c3 bl3 blb3 wl nw pw vdd 0 lamwell_cell
xr0c4 bl4 blb4 wl nw pw vdd 0 lamwell_cell
xr0c5 bl5 blb5 wl nw pw vdd 0 lamwell_cell
xr0c6 bl6 blb6 wl nw pw vdd 0 lamwell_cell
xr0c7 bl7 blb7 wl nw pw vdd 0 lamwell_cell
xr0c8 bl8 blb8 wl nw pw vdd 0 lamwell_cell
xr0c9 bl9 blb9 wl nw pw vdd 0 lamwell_cell
xr0c10 bl10 blb10 wl nw pw vdd 0 lamwell_cell
xr0c11 bl11 blb11 wl nw pw vdd 0 lamwell_cell
xr0c12 bl12 blb12 wl nw pw vdd 0 lamwell_cell
xr0c13 bl13 blb13 wl nw pw vdd 0 lamwell_cell
xr0c14 bl14 blb14 wl nw pw vdd 0 lamwell_cell
xr0c15 bl15 blb15 wl nw pw vdd 0 lamwell_cell
xr0rep rbl rblb wl nw pw vdd 0 lamwell_replica_cell
xr1c0 bl0 blb0 wl nw pw vdd 0 lamwell_cell
xr1c1 bl1 blb1 wl nw pw vdd 0 lamwell_cell
xr1c2 bl2 blb2 wl nw pw vdd 0 lamwell_cell
xr1c3 bl3 blb3 wl nw pw vdd 0 lamwell_cell
xr1c4 bl4 blb4 wl nw pw vdd 0 lamwell_cell
xr1c5 bl5 blb5 wl nw pw vdd 0 lamwell_cell
xr1c6 bl6 blb6 wl nw pw vdd 0 lamwell_cell
xr1c7 bl7 blb7 wl nw pw vdd 0 lamwell_cell
xr1c8 bl8 blb8 wl nw pw vdd 0 lamwell_cell
xr1c9 bl9 blb9 wl nw pw vdd 0 lamwell_cell
xr1c10 bl10 blb10 wl nw pw vdd 0 lamwell_cell
xr1c11 bl11 blb11 wl nw pw vdd 0 lamwell_cell
xr1c12 bl12 blb12 wl nw pw vdd 0 lamwell_cell
xr1c13 bl13 blb13 wl nw pw vdd 0 lamwell_cell
xr1c14 bl14 blb14 wl nw pw vdd 0 lamwell_cell
xr1c15 bl15 blb15 wl nw pw vdd 0 lamwell_cell
xr1rep rbl rblb wl nw pw vdd 0 lamwell_replica_cell
xr2c0 bl0 blb0 wl nw pw vdd 0 lamwell_cell
xr2c1 bl1 blb1 wl nw pw vdd 0 lamwell_cell
xr2c2 bl2 blb2 wl nw pw vdd 0 lamwell_cell
xr2c3 bl3 blb3 wl nw pw vdd 0 lamwell_cell
xr2c4 bl4 blb4 wl nw pw vdd 0 lamwell_cell
xr2c5 bl5 blb5 wl nw pw vdd 0 lamwell_cell
xr2c6 bl6 blb6 wl nw pw vdd 0 lamwell_cell
xr2c7 bl7 blb7 wl nw pw vdd 0 lamwell_cell
xr2c8 bl8 blb8 wl nw pw vdd 0 lamwell_cell
xr2c9 bl9 blb9 wl nw pw vdd 0 lamwell_cell
xr2c10 bl10 blb10 wl nw pw vdd 0 lamwell_cell
xr2c11 bl11 blb11 wl nw pw vdd 0 lamwell_cell
xr2c12 bl12 blb12 wl nw pw vdd 0 lamwell_cell
xr2c13 bl13 blb13 wl nw pw vdd 0 lamwell_cell
xr2c14 bl14 blb14 wl nw pw vdd 0 lamwell_cell
xr2c15 bl15 blb15 wl nw pw vdd 0 lamwell_cell
xr2rep rbl rblb wl nw pw vdd 0 lamwell_replica_cell
xr3c0 bl0 blb0 wl nw pw vdd 0 lamwell_cell
xr3c1 bl1 blb1 wl nw pw vdd 0 lamwell_cell
xr3c2 bl2 blb2 wl nw pw vdd 0 lamwell_cell
xr3c3 bl3 blb3 wl nw pw vdd 0 lamwell_cell
xr3c4 bl4 blb4 wl nw pw vdd 0 lamwell_cell
xr3c5 bl5 blb5 wl nw pw vdd 0 lamwell_cell
xr3c6 bl6 blb6 wl nw pw vdd 0 lamwell_cell
xr3c7 bl7 blb7 wl nw pw vdd 0 lamwell_cell
xr3c8 bl8 blb8 wl nw pw vdd 0 lamwell_cell
xr3c9 bl9 blb9 wl nw pw vdd 0 lamwell_cell
xr3c10 bl10 blb10 wl nw pw vdd 0 lamwell_cell
xr3c11 bl11 blb11 wl nw pw vdd 0 lamwell_cell
xr3c12 bl12 blb12 wl nw pw vdd 0 lamwell_cell
xr3c13 bl13 blb13 wl nw pw vdd 0 lamwell_cell
xr3c14 bl14 blb14 wl nw pw vdd 0 lamwell_cell
xr3c15 bl15 blb15 wl nw pw vdd 0 lamwell_cell
xr3rep rbl rblb wl nw pw vdd 0 lamwell_replica_cell
xr4c0 bl0 blb0 wl nw pw vdd 0 lamwell_cell
xr4c1 bl1 blb1 wl nw pw vdd 0 lamwell_cell
xr4c2 bl2 blb2 wl nw pw vdd 0 lamwell_cell
xr4c3 bl3 blb3 wl nw pw vdd 0 lamwell_cell
xr4c4 bl4 blb4 wl nw pw vdd 0 lamwell_cell
xr4c5 bl5 blb5 wl nw pw vdd 0 lamwell_cell
xr4c6 bl6 blb6 wl nw pw vdd 0 lamwell_cell
xr4c7 bl7 blb7 wl nw pw vdd 0 lamwell_cell
xr4c8 bl8 blb8 wl nw pw vdd 0 lamwell_cell
xr4c9 bl9 blb9 wl nw pw vdd 0 lamwell_cell
xr4c10 bl10 blb10 wl nw pw vdd 0 lamwell_cell
xr4c11 bl11 blb11 wl nw pw vdd 0 lamwell_cell
xr4c12 bl12 blb12 wl nw pw vdd 0 lamwell_cell
xr4c13 bl13 blb13 wl nw pw vdd 0 lamwell_cell
xr4c14 bl14 blb14 wl nw pw vdd 0 lamwell_cell
xr4c15 bl15 blb15 wl nw pw vdd 0 lamwell_cell
xr4rep rbl rblb wl nw pw vdd 0 lamwell_replica_cell
xr5c0 bl0 blb0 wl nw pw vdd 0 lamwell_cell
xr5c1 bl1 blb1 wl nw pw vdd 0 lamwell_cell
xr5c2 bl2 blb2 wl nw pw vdd 0 lamwell_cell
xr5c3 bl3 blb3 wl nw pw vdd 0 lamwell_cell
xr5c4 bl4 blb4 wl nw pw vdd 0 lamwell_cell
xr5c5 bl5 blb5 wl nw pw vdd 0 lamwell_cell
xr5c6 bl6 blb6 wl nw pw vdd 0 lamwell_cell
xr5c7 bl7 blb7 wl nw pw vdd 0 lamwell_cell
xr5c8 bl8 blb8 wl nw pw vdd 0 lamwell_cell
xr5c9 bl9 blb9 wl nw pw vdd 0 lamwell_cell
xr5c10 bl10 blb10 wl nw pw vdd 0 lamwell_cell
xr5c11 bl11 blb11 wl nw pw vdd 0 lamwell_cell
xr5c12 bl12 blb12 wl nw pw vdd 0 lamwell_cell
xr5c13 bl13 blb13 wl nw pw vdd 0 lamwell_cell
xr5c14 bl14 blb14 wl nw pw vdd 0 lamwell_cell
xr5c15 bl15 blb15 wl nw pw vdd 0 lamwell_cell
xr5rep rbl rblb wl nw pw vdd 0 lamwell_replica_cell
xr6c0 bl0 blb0 wl nw pw vdd 0 lamwell_cell
xr6c1 bl1 blb1 wl nw pw vdd 0 lamwell_cell
xr6c2 bl2 blb2 wl nw pw vdd 0 lamwell_cell
xr6c3 bl3 blb3 wl nw pw vdd 0 lamwell_cell
xr6c4 bl4 blb4 wl nw pw vdd 0 lamwell_cell
xr6c5 bl5 blb5 wl nw pw vdd 0 lamwell_cell
xr6c6 bl6 blb6 wl nw pw vdd 0 lamwell_cell
xr6c7 bl7 blb7 wl nw pw vdd 0 lamwell_cell
xr6c8 bl8 blb8 wl nw pw vdd 0 lamwell_cell
xr6c9 bl9 blb9 wl nw pw vdd 0 lamwell_cell
xr6c10 bl10 blb10 wl nw pw vdd 0 lamwell_cell
xr6c11 bl11 blb11 wl nw pw vdd 0 lamwell_cell
xr6c12 bl12 blb12 wl nw pw vdd 0 lamwell_cell
xr6c13 bl13 blb13 wl nw pw vdd 0 lamwell_cell
xr6c14 bl14 blb14 wl nw pw vdd 0 lamwell_cell
xr6c15 bl15 blb15 wl nw pw vdd 0 lamwell_cell
xr6rep rbl rblb wl nw pw vdd 0 lamwell_replica_cell
xr7c0 bl0 blb0 wl nw pw vdd 0 lamwell_cell
xr7c1 bl1 blb1 wl nw pw vdd 0 lamwell_cell
xr7c2 bl2 blb2 wl nw pw vdd 0 lamwell_cell
xr7c3 bl3 blb3 wl nw pw vdd 0 lamwell_cell
xr7c4 bl4 blb4 wl nw pw vdd 0 lamwell_cell
xr7c5 bl5 blb5 wl nw pw vdd 0 lamwell_cell
xr7c6 bl6 blb6 wl nw pw vdd 0 lamwell_cell
xr7c7 bl7 blb7 wl nw pw vdd 0 lamwell_cell
xr7c8 bl8 blb8 wl nw pw vdd 0 lamwell_cell
xr7c9 bl9 blb9 wl nw pw vdd 0 lamwell_cell
xr7c10 bl10 blb10 wl nw pw vdd 0 lamwell_cell
xr7c11 bl11 blb11 wl nw pw vdd 0 lamwell_cell
xr7c12 bl12 blb12 wl nw pw vdd 0 lamwell_cell
xr7c13 bl13 blb13 wl nw pw vdd 0 lamwell_cell
xr7c14 bl14 blb14 wl nw pw vdd 0 lamwell_cell
xr7c15 bl15 blb15 wl nw pw vdd 0 lamwell_cell
xr7rep rbl rblb wl nw pw vdd 0 lamwell_replica_cell
xr8c0 bl0 blb0 wl nw pw vdd 0 lamwell_cell
xr8c1 bl1 blb1 wl nw pw vdd 0 lamwell_cell
xr8c2 bl2 blb2 wl nw pw vdd 0 lamwell_cell
xr8c3 bl3 blb3 wl nw pw vdd 0 lamwell_cell
xr8c4 bl4 blb4 wl nw pw vdd 0 lamwell_cell
xr8c5 bl5 blb5 wl nw pw vdd 0 lamwell_cell
xr8c6 bl6 blb6 wl nw pw vdd 0 lamwell_cell
xr8c7 bl7 blb7 wl nw pw vdd 0 lamwell_cell
xr8c8 bl8 blb8 wl nw pw vdd 0 lamwell_cell
xr8c9 bl9 blb9 wl nw pw vdd 0 lamwell_cell
xr8c10 bl10 blb10 wl nw pw vdd 0 lamwell_cell
xr8c11 bl11 blb11 wl nw pw vdd 0 lamwell_cell
xr8c12 bl12 blb12 wl nw pw vdd 0 lamwell_cell
xr8c13 bl13 blb13 wl nw pw vdd 0 lamwell_cell
xr8c14 bl14 blb14 wl nw pw vdd 0 lamwell_cell
xr8c15 bl15 blb15 wl nw pw vdd 0 lamwell_cell
xr8rep rbl rblb wl nw pw vdd 0 lamwell_replica_cell
xr9c0 bl0 blb0 wl nw pw vdd 0 lamwell_cell
xr9c1 bl1 blb1 wl nw pw vdd 0 lamwell_cell
xr9c2 bl2 blb2 wl nw pw vdd 0 lamwell_cell
xr9c3 bl3 blb3 wl nw pw vdd 0 lamwell_cell
xr9c4 bl4 blb4 wl nw pw vdd 0 lamwell_cell
xr9c5 bl5 blb5 wl nw pw vdd 0 lamwell_cell
xr9c6 bl6 blb6 wl nw pw vdd 0 lamwell_cell
xr9c7 bl7 blb7 wl nw pw vdd 0 lamwell_cell
xr9c8 bl8 blb8 wl nw pw vdd 0 lamwell_cell
xr9c9 bl9 blb9 wl nw pw vdd 0 lamwell_cell
xr9c10 bl10 blb10 wl nw pw vdd 0 lamwell_cell
xr9c11 bl11 blb11 wl nw pw vdd 0 lamwell_cell
xr9c12 bl12 blb12 wl nw pw vdd 0 lamwell_cell
xr9c13 bl13 blb13 wl nw pw vdd 0 lamwell_cell
xr9c14 bl14 blb14 wl nw pw vdd 0 lamwell_cell
xr9c15 bl15 blb15 wl nw pw vdd 0 lamwell_cell
xr9rep rbl rblb wl nw pw vdd 0 lamwell_replica_cell
xr10c0 bl0 blb0 wl nw pw vdd 0 lamwell_cell
xr10c1 bl1 blb1 wl nw pw vdd 0 lamwell_cell
xr10c2 bl2 blb2 wl nw pw vdd 0 lamwell_cell
xr10c3 bl3 blb3 wl nw pw vdd 0 lamwell_cell
xr10c4 bl4 blb4 wl nw pw vdd 0 lamwell_cell
xr10c5 bl5 blb5 wl nw pw vdd 0 lamwell_cell
xr10c6 bl6 blb6 wl nw pw vdd 0 lamwell_cell
xr10c7 bl7 blb7 wl nw pw vdd 0 lamwell_cell
xr10c8 bl8 blb8 wl nw pw vdd 0 lamwell_cell
xr10c9 bl9 blb9 wl nw pw vdd 0 lamwell_cell
xr10c10 bl10 blb10 wl nw pw vdd 0 lamwell_cell
xr10c11 bl11 blb11 wl nw pw vdd 0 lamwell_cell
xr10c12 bl12 blb12 wl nw pw vdd 0 lamwell_cell
xr10c13 bl13 blb13 wl nw pw vdd 0 lamwell_cell
xr10c14 bl14 blb14 wl nw pw vdd 0 lamwell_cell
xr10c15 bl15 blb15 wl nw pw vdd 0 lamwell_cell
xr10rep rbl rblb wl nw pw vdd 0 lamwell_replica_cell
xr11c0 bl0 blb0 wl nw pw vdd 0 lamwell_cell
xr11c1 bl1 blb1 wl nw pw vdd 0 lamwell_cell
xr11c2 bl2 blb2 wl nw pw vdd 0 lamwell_cell
xr11c3 bl3 blb3 wl nw pw vdd 0 lamwell_cell
xr11c4 bl4 blb4 wl nw pw vdd 0 lamwell_cell
xr11c5 bl5 blb5 wl nw pw vdd 0 lamwell_cell
xr11c6 bl6 blb6 wl nw pw vdd 0 lamwell_cell
xr11c7 bl7 blb7 wl nw pw vdd 0 lamwell_cell
xr11c8 bl8 blb8 wl nw pw vdd 0 lamwell_cell
xr11c9 bl9 blb9 wl nw pw vdd 0 lamwell_cell
xr11c10 bl10 blb10 wl nw pw vdd 0 lamwell_cell
xr11c11 bl11 blb11 wl nw pw vdd 0 lamwell_cell
xr11c12 bl12 blb12 wl nw pw vdd 0 lamwell_cell
xr11c13 bl13 blb13 wl nw pw vdd 0 lamwell_cell
xr11c14 bl14 blb14 wl nw pw vdd 0 lamwell_cell
xr11c15 bl15 blb15 wl nw pw vdd 0 lamwell_cell
xr11rep rbl rblb wl nw pw vdd 0 lamwell_replica_cell
xr12c0 bl0 blb0 wl nw pw vdd 0 lamwell_cell
xr12c1 bl1 blb1 wl nw pw vdd 0 lamwell_cell
xr12c2 bl2 blb2 wl nw pw vdd 0 lamwell_cell
xr12c3 bl3 blb3 wl nw pw vdd 0 lamwell_cell
xr12c4 bl4 blb4 wl nw pw vdd 0 lamwell_cell
xr12c5 bl5 blb5 wl nw pw vdd 0 lamwell_cell
xr12c6 bl6 blb6 wl nw pw vdd 0 lamwell_cell
xr12c7 bl7 blb7 wl nw pw vdd 0 lamwell_cell
xr12c8 bl8 blb8 wl nw pw vdd 0 lamwell_cell
xr12c9 bl9 blb9 wl nw pw vdd 0 lamwell_cell
xr12c10 bl10 blb10 wl nw pw vdd 0 lamwell_cell
xr12c11 bl11 blb11 wl nw pw vdd 0 lamwell_cell
xr12c12 bl12 blb12 wl nw pw vdd 0 lamwell_cell
xr12c13 bl13 blb13 wl nw pw vdd 0 lamwell_cell
xr12c14 bl14 blb14 wl nw pw vdd 0 lamwell_cell
xr12c15 bl15 blb15 wl nw pw vdd 0 lamwell_cell
xr12rep rbl rblb wl nw pw vdd 0 lamwell_replica_cell
xr13c0 bl0 blb0 wl nw pw vdd 0 lamwell_cell
xr13c1 bl1 blb1 wl nw pw vdd 0 lamwell_cell
xr13c2 bl2 blb2 wl nw pw vdd 0 lamwell_cell
xr13c3 bl3 blb3 wl nw pw vdd 0 lamwell_cell
xr13c4 bl4 blb4 wl nw pw vdd 0 lamwell_cell
xr13c5 bl5 blb5 wl nw pw vdd 0 lamwell_cell
xr13c6 bl6 blb6 wl nw pw vdd 0 lamwell_cell
xr13c7 bl7 blb7 wl nw pw vdd 0 lamwell_cell
xr13c8 bl8 blb8 wl nw pw vdd 0 lamwell_cell
xr13c9 bl9 blb9 wl nw pw vdd 0 lamwell_cell
xr13c10 bl10 blb10 wl nw pw vdd 0 lamwell_cell
xr13c11 bl11 blb11 wl nw pw vdd 0 lamwell_cell
xr13c12 bl12 blb12 wl nw pw vdd 0 lamwell_cell
xr13c13 bl13 blb13 wl nw pw vdd 0 lamwell_cell
xr13c14 bl14 blb14 wl nw pw vdd 0 lamwell_cell
xr13c15 bl15 blb15 wl nw pw vdd 0 lamwell_cell
xr13rep rbl rblb wl nw pw vdd 0 lamwell_replica_cell
xr14c0 bl0 blb0 wl nw pw vdd 0 lamwell_cell
xr14c1 bl1 blb1 wl nw pw vdd 0 lamwell_cell
xr14c2 bl2 blb2 wl nw pw vdd 0 lamwell_cell
xr14c3 bl3 blb3 wl nw pw vdd 0 lamwell_cell
xr14c4 bl4 blb4 wl nw pw vdd 0 lamwell_cell
xr14c5 bl5 blb5 wl nw pw vdd 0 lamwell_cell
xr14c6 bl6 blb6 wl nw pw vdd 0 lamwell_cell
xr14c7 bl7 blb7 wl nw pw vdd 0 lamwell_cell
xr14c8 bl8 blb8 wl nw pw vdd 0 lamwell_cell
xr14c9 bl9 blb9 wl nw pw vdd 0 lamwell_cell
xr14c10 bl10 blb10 wl nw pw vdd 0 lamwell_cell
xr14c11 bl11 blb11 wl nw pw vdd 0 lamwell_cell
xr14c12 bl12 blb12 wl nw pw vdd 0 lamwell_cell
xr14c13 bl13 blb13 wl nw pw vdd 0 lamwell_cell
xr14c14 bl14 blb14 wl nw pw vdd 0 lamwell_cell
xr14c15 bl15 blb15 wl nw pw vdd 0 lamwell_cell
xr14rep rbl rblb wl nw pw vdd 0 lamwell_replica_cell
xr15c0 bl0 blb0 wl nw pw vdd 0 lamwell_cell
xr15c1 bl1 blb1 wl nw pw vdd 0 lamwell_cell
xr15c2 bl2 blb2 wl nw pw vdd 0 lamwell_cell
xr15c3 bl3 blb3 wl nw pw vdd 0 lamwell_cell
xr15c4 bl4 blb4 wl nw pw vdd 0 lamwell_cell
xr15c5 bl5 blb5 wl nw pw vdd 0 lamwell_cell
xr15c6 bl6 blb6 wl nw pw vdd 0 lamwell_cell
xr15c7 bl7 blb7 wl nw pw vdd 0 lamwell_cell
xr15c8 bl8 blb8 wl nw pw vdd 0 lamwell_cell
xr15c9 bl9 blb9 wl nw pw vdd 0 lamwell_cell
xr15c10 bl10 blb10 wl nw pw vdd 0 lamwell_cell
xr15c11 bl11 blb11 wl nw pw vdd 0 lamwell_cell
xr15c12 bl12 blb12 wl nw pw vdd 0 lamwell_cell
xr15c13 bl13 blb13 wl nw pw vdd 0 lamwell_cell
xr15c14 bl14 blb14 wl nw pw vdd 0 lamwell_cell
xr15c15 bl15 blb15 wl nw pw vdd 0 lamwell_cell
xr15rep rbl rblb wl nw pw vdd 0 lamwell_replica_cell

.ic v(xr0c0.q)=0 v(xr0c0.qb)={vdd} v(xr0c1.q)={vdd} v(xr0c1.qb)=0 v(xr0c2.q)=0 v(xr0c2.qb)={vdd} v(xr0c3.q)={vdd} v(xr0c3.qb)=0 v(xr0c4.q)=0 v(xr0c4.qb)={vdd} v(xr0c5.q)={vdd} v(xr0c5.qb)=0 v(xr0c6.q)=0 v(xr0c6.qb)={vdd} v(xr0c7.q)={vdd} v(xr0c7.qb)=0 v(xr0c8.q)=0 v(xr0c8.qb)={vdd} v(xr0c9.q)={vdd} v(xr0c9.qb)=0 v(xr0c10.q)=0 v(xr0c10.qb)={vdd} v(xr0c11.q)={vdd} v(xr0c11.qb)=0 v(xr0c12.q)=0 v(xr0c12.qb)={vdd} v(xr0c13.q)={vdd} v(xr0c13.qb)=0 v(xr0c14.q)=0 v(xr0c14.qb)={vdd} v(xr0c15.q)={vdd} v(xr0c15.qb)=0 v(xr0rep.q)=0
.ic v(xr1c0.q)={vdd} v(xr1c0.qb)=0 v(xr1c1.q)=0 v(xr1c1.qb)={vdd} v(xr1c2.q)={vdd} v(xr1c2.qb)=0 v(xr1c3.q)=0 v(xr1c3.qb)={vdd} v(xr1c4.q)={vdd} v(xr1c4.qb)=0 v(xr1c5.q)=0 v(xr1c5.qb)={vdd} v(xr1c6.q)={vdd} v(xr1c6.qb)=0 v(xr1c7.q)=0 v(xr1c7.qb)={vdd} v(xr1c8.q)={vdd} v(xr1c8.qb)=0 v(xr1c9.q)=0 v(xr1c9.qb)={vdd} v(xr1c10.q)={vdd} v(xr1c10.qb)=0 v(xr1c11.q)=0 v(xr1c11.qb)={vdd} v(xr1c12.q)={vdd} v(xr1c12.qb)=0 v(xr1c13.q)=0 v(xr1c13.qb)={vdd} v(xr1c14.q)={vdd} v(xr1c14.qb)=0 v(xr1c15.q)=0 v(xr1c15.qb)={vdd} v(xr1rep.q)=0
.ic v(xr2c0.q)=0 v(xr2c0.qb)={vdd} v(xr2c1.q)={vdd} v(xr2c1.qb)=0 v(xr2c2.q)=0 v(xr2c2.qb)={vdd} v(xr2c3.q)={vdd} v(xr2c3.qb)=0 v(xr2c4.q)=0 v(xr2c4.qb)={vdd} v(xr2c5.q)={vdd} v(xr2c5.qb)=0 v(xr2c6.q)=0 v(xr2c6.qb)={vdd} v(xr2c7.q)={vdd} v(xr2c7.qb)=0 v(xr2c8.q)=0 v(xr2c8.qb)={vdd} v(xr2c9.q)={vdd} v(xr2c9.qb)=0 v(xr2c10.q)=0 v(xr2c10.qb)={vdd} v(xr2c11.q)={vdd} v(xr2c11.qb)=0 v(xr2c12.q)=0 v(xr2c12.qb)={vdd} v(xr2c13.q)={vdd} v(xr2c13.qb)=0 v(xr2c14.q)=0 v(xr2c14.qb)={vdd} v(xr2c15.q)={vdd} v(xr2c15.qb)=0 v(xr2rep.q)=0
.ic v(xr3c0.q)={vdd} v(xr3c0.qb)=0 v(xr3c1.q)=0 v(xr3c1.qb)={vdd} v(xr3c2.q)={vdd} v(xr3c2.qb)=0 v(xr3c3.q)=0 v(xr3c3.qb)={vdd} v(xr3c4.q)={vdd} v(xr3c4.qb)=0 v(xr3c5.q)=0 v(xr3c5.qb)={vdd} v(xr3c6.q)={vdd} v(xr3c6.qb)=0 v(xr3c7.q)=0 v(xr3c7.qb)={vdd} v(xr3c8.q)={vdd} v(xr3c8.qb)=0 v(xr3c9.q)=0 v(xr3c9.qb)={vdd} v(xr3c10.q)={vdd} v(xr3c10.qb)=0 v(xr3c11.q)=0 v(xr3c11.qb)={vdd} v(xr3c12.q)={vdd} v(xr3c12.qb)=0 v(xr3c13.q)=0 v(xr3c13.qb)={vdd} v(xr3c14.q)={vdd} v(xr3c14.qb)=0 v(xr3c15.q)=0 v(xr3c15.qb)={vdd} v(xr3rep.q)=0
.ic v(xr4c0.q)=0 v(xr4c0.qb)={vdd} v(xr4c1.q)={vdd} v(xr4c1.qb)=0 v(xr4c2.q)=0 v(xr4c2.qb)={vdd} v(xr4c3.q)={vdd} v(xr4c3.qb)=0 v(xr4c4.q)=0 v(xr4c4.qb)={vdd} v(xr4c5.q)={vdd} v(xr4c5.qb)=0 v(xr4c6.q)=0 v(xr4c6.qb)={vdd} v(xr4c7.q)={vdd} v(xr4c7.qb)=0 v(xr4c8.q)=0 v(xr4c8.qb)={vdd} v(xr4c9.q)={vdd} v(xr4c9.qb)=0 v(xr4c10.q)=0 v(xr4c10.qb)={vdd} v(xr4c11.q)={vdd} v(xr4c11.qb)=0 v(xr4c12.q)=0 v(xr4c12.qb)={vdd} v(xr4c13.q)={vdd} v(xr4c13.qb)=0 v(xr4c14.q)=0 v(xr4c14.qb)={vdd} v(xr4c15.q)={vdd} v(xr4c15.qb)=0 v(xr4rep.q)=0
.ic v(xr5c0.q)={vdd} v(xr5c0.qb)=0 v(xr5c1.q)=0 v(xr5c1.qb)={vdd} v(xr5c2.q)={vdd} v(xr5c2.qb)=0 v(xr5c3.q)=0 v(xr5c3.qb)={vdd} v(xr5c4.q)={vdd} v(xr5c4.qb)=0 v(xr5c5.q)=0 v(xr5c5.qb)={vdd} v(xr5c6.q)={vdd} v(xr5c6.qb)=0 v(xr5c7.q)=0 v(xr5c7.qb)={vdd} v(xr5c8.q)={vdd} v(xr5c8.qb)=0 v(xr5c9.q)=0 v(xr5c9.qb)={vdd} v(xr5c10.q)={vdd} v(xr5c10.qb)=0 v(xr5c11.q)=0 v(xr5c11.qb)={vdd} v(xr5c12.q)={vdd} v(xr5c12.qb)=0 v(xr5c13.q)=0 v(xr5c13.qb)={vdd} v(xr5c14.q)={vdd} v(xr5c14.qb)=0 v(xr5c15.q)=0 v(xr5c15.qb)={vdd} v(xr5rep.q)=0
.ic v(xr6c0.q)=0 v(xr6c0.qb)={vdd} v(xr6c1.q)={vdd} v(xr6c1.qb)=0 v(xr6c2.q)=0 v(xr6c2.qb)={vdd} v(xr6c3.q)={vdd} v(xr6c3.qb)=0 v(xr6c4.q)=0 v(xr6c4.qb)={vdd} v(xr6c5.q)={vdd} v(xr6c5.qb)=0 v(xr6c6.q)=0 v(xr6c6.qb)={vdd} v(xr6c7.q)={vdd} v(xr6c7.qb)=0 v(xr6c8.q)=0 v(xr6c8.qb)={vdd} v(xr6c9.q)={vdd} v(xr6c9.qb)=0 v(xr6c10.q)=0 v(xr6c10.qb)={vdd} v(xr6c11.q)={vdd} v(xr6c11.qb)=0 v(xr6c12.q)=0 v(xr6c12.qb)={vdd} v(xr6c13.q)={vdd} v(xr6c13.qb)=0 v(xr6c14.q)=0 v(xr6c14.qb)={vdd} v(xr6c15.q)={vdd} v(xr6c15.qb)=0 v(xr6rep.q)=0
.ic v(xr7c0.q)={vdd} v(xr7c0.qb)=0 v(xr7c1.q)=0 v(xr7c1.qb)={vdd} v(xr7c2.q)={vdd} v(xr7c2.qb)=0 v(xr7c3.q)=0 v(xr7c3.qb)={vdd} v(xr7c4.q)={vdd} v(xr7c4.qb)=0 v(xr7c5.q)=0 v(xr7c5.qb)={vdd} v(xr7c6.q)={vdd} v(xr7c6.qb)=0 v(xr7c7.q)=0 v(xr7c7.qb)={vdd} v(xr7c8.q)={vdd} v(xr7c8.qb)=0 v(xr7c9.q)=0 v(xr7c9.qb)={vdd} v(xr7c10.q)={vdd} v(xr7c10.qb)=0 v(xr7c11.q)=0 v(xr7c11.qb)={vdd} v(xr7c12.q)={vdd} v(xr7c12.qb)=0 v(xr7c13.q)=0 v(xr7c13.qb)={vdd} v(xr7c14.q)={vdd} v(xr7c14.qb)=0 v(xr7c15.q)=0 v(xr7c15.qb)={vdd} v(xr7rep.q)=0
.ic v(xr8c0.q)=0 v(xr8c0.qb)={vdd} v(xr8c1.q)={vdd} v(xr8c1.qb)=0 v(xr8c2.q)=0 v(xr8c2.qb)={vdd} v(xr8c3.q)={vdd} v(xr8c3.qb)=0 v(xr8c4.q)=0 v(xr8c4.qb)={vdd} v(xr8c5.q)={vdd} v(xr8c5.qb)=0 v(xr8c6.q)=0 v(xr8c6.qb)={vdd} v(xr8c7.q)={vdd} v(xr8c7.qb)=0 v(xr8c8.q)=0 v(xr8c8.qb)={vdd} v(xr8c9.q)={vdd} v(xr8c9.qb)=0 v(xr8c10.q)=0 v(xr8c10.qb)={vdd} v(xr8c11.q)={vdd} v(xr8c11.qb)=0 v(xr8c12.q)=0 v(xr8c12.qb)={vdd} v(xr8c13.q)={vdd} v(xr8c13.qb)=0 v(xr8c14.q)=0 v(xr8c14.qb)={vdd} v(xr8c15.q)={vdd} v(xr8c15.qb)=0 v(xr8rep.q)=0
.ic v(xr9c0.q)={vdd} v(xr9c0.qb)=0 v(xr9c1.q)=0 v(xr9c1.qb)={vdd} v(xr9c2.q)={vdd} v(xr9c2.qb)=0 v(xr9c3.q)=0 v(xr9c3.qb)={vdd} v(xr9c4.q)={vdd} v(xr9c4.qb)=0 v(xr9c5.q)=0 v(xr9c5.qb)={vdd} v(xr9c6.q)={vdd} v(xr9c6.qb)=0 v(xr9c7.q)=0 v(xr9c7.qb)={vdd} v(xr9c8.q)={vdd} v(xr9c8.qb)=0 v(xr9c9.q)=0 v(xr9c9.qb)={vdd} v(xr9c10.q)={vdd} v(xr9c10.qb)=0 v(xr9c11.q)=0 v(xr9c11.qb)={vdd} v(xr9c12.q)={vdd} v(xr9c12.qb)=0 v(xr9c13.q)=0 v(xr9c13.qb)={vdd} v(xr9c14.q)={vdd} v(xr9c14.qb)=0 v(xr9c15.q)=0 v(xr9c15.qb)={vdd} v(xr9rep.q)=0
.ic v(xr10c0.q)=0 v(xr10c0.qb)={vdd} v(xr10c1.q)={vdd} v(xr10c1.qb)=0 v(xr10c2.q)=0 v(xr10c2.qb)={vdd} v(xr10c3.q)={vdd} v(xr10c3.qb)=0 v(xr10c4.q)=0 v(xr10c4.qb)={vdd} v(xr10c5.q)={vdd} v(xr10c5.qb)=0 v(xr10c6.q)=0 v(xr10c6.qb)={vdd} v(xr10c7.q)={vdd} v(xr10c7.qb)=0 v(xr10c8.q)=0 v(xr10c8.qb)={vdd} v(xr10c9.q)={vdd} v(xr10c9.qb)=0 v(xr10c10.q)=0 v(xr10c10.qb)={vdd} v(xr10c11.q)={vdd} v(xr10c11.qb)=0 v(xr10c12.q)=0 v(xr10c12.qb)={vdd} v(xr10c13.q)={vdd} v(xr10c13.qb)=0 v(xr10c14.q)=0 v(xr10c14.qb)={vdd} v(xr10c15.q)={vdd} v(xr10c15.qb)=0 v(xr10rep.q)=0
.ic v(xr11c0.q)={vdd} v(xr11c0.qb)=0 v(xr11c1.q)=0 v(xr11c1.qb)={vdd} v(xr11c2.q)={vdd} v(xr11c2.qb)=0 v(xr11c3.q)=0 v(xr11c3.qb)={vdd} v(xr11c4.q)={vdd} v(xr11c4.qb)=0 v(xr11c5.q)=0 v(xr11c5.qb)={vdd} v(xr11c6.q)={vdd} v(xr11c6.qb)=0 v(xr11c7.q)=0 v(xr11c7.qb)={vdd} v(xr11c8.q)={vdd} v(xr11c8.qb)=0 v(xr11c9.q)=0 v(xr11c9.qb)={vdd} v(xr11c10.q)={vdd} v(xr11c10.qb)=0 v(xr11c11.q)=0 v(xr11c11.qb)={vdd} v(xr11c12.q)={vdd} v(xr11c12.qb)=0 v(xr11c13.q)=0 v(xr11c13.qb)={vdd} v(xr11c14.q)={vdd} v(xr11c14.qb)=0 v(xr11c15.q)=0 v(xr11c15.qb)={vdd} v(xr11rep.q)=0
.ic v(xr12c0.q)=0 v(xr12c0.qb)={vdd} v(xr12c1.q)={vdd} v(xr12c1.qb)=0 v(xr12c2.q)=0 v(xr12c2.qb)={vdd} v(xr12c3.q)={vdd} v(xr12c3.qb)=0 v(xr12c4.q)=0 v(xr12c4.qb)={vdd} v(xr12c5.q)={vdd} v(xr12c5.qb)=0 v(xr12c6.q)=0 v(xr12c6.qb)={vdd} v(xr12c7.q)={vdd} v(xr12c7.qb)=0 v(xr12c8.q)=0 v(xr12c8.qb)={vdd} v(xr12c9.q)={vdd} v(xr12c9.qb)=0 v(xr12c10.q)=0 v(xr12c10.qb)={vdd} v(xr12c11.q)={vdd} v(xr12c11.qb)=0 v(xr12c12.q)=0 v(xr12c12.qb)={vdd} v(xr12c13.q)={vdd} v(xr12c13.qb)=0 v(xr12c14.q)=0 v(xr12c14.qb)={vdd} v(xr12c15.q)={vdd} v(xr12c15.qb)=0 v(xr12rep.q)=0
.ic v(xr13c0.q)={vdd} v(xr13c0.qb)=0 v(xr13c1.q)=0 v(xr13c1.qb)={vdd} v(xr13c2.q)={vdd} v(xr13c2.qb)=0 v(xr13c3.q)=0 v(xr13c3.qb)={vdd} v(xr13c4.q)={vdd} v(xr13c4.qb)=0 v(xr13c5.q)=0 v(xr13c5.qb)={vdd} v(xr13c6.q)={vdd} v(xr13c6.qb)=0 v(xr13c7.q)=0 v(xr13c7.qb)={vdd} v(xr13c8.q)={vdd} v(xr13c8.qb)=0 v(xr13c9.q)=0 v(xr13c9.qb)={vdd} v(xr13c10.q)={vdd} v(xr13c10.qb)=0 v(xr13c11.q)=0 v(xr13c11.qb)={vdd} v(xr13c12.q)={vdd} v(xr13c12.qb)=0 v(xr13c13.q)=0 v(xr13c13.qb)={vdd} v(xr13c14.q)={vdd} v(xr13c14.qb)=0 v(xr13c15.q)=0 v(xr13c15.qb)={vdd} v(xr13rep.q)=0
.ic v(xr14c0.q)=0 v(xr14c0.qb)={vdd} v(xr14c1.q)={vdd} v(xr14c1.qb)=0 v(xr14c2.q)=0 v(xr14c2.qb)={vdd} v(xr14c3.q)={vdd} v(xr14c3.qb)=0 v(xr14c4.q)=0 v(xr14c4.qb)={vdd} v(xr14c5.q)={vdd} v(xr14c5.qb)=0 v(xr14c6.q)=0 v(xr14c6.qb)={vdd} v(xr14c7.q)={vdd} v(xr14c7.qb)=0 v(xr14c8.q)=0 v(xr14c8.qb)={vdd} v(xr14c9.q)={vdd} v(xr14c9.qb)=0 v(xr14c10.q)=0 v(xr14c10.qb)={vdd} v(xr14c11.q)={vdd} v(xr14c11.qb)=0 v(xr14c12.q)=0 v(xr14c12.qb)={vdd} v(xr14c13.q)={vdd} v(xr14c13.qb)=0 v(xr14c14.q)=0 v(xr14c14.qb)={vdd} v(xr14c15.q)={vdd} v(xr14c15.qb)=0 v(xr14rep.q)=0
.ic v(xr15c0.q)={vdd} v(xr15c0.qb)=0 v(xr15c1.q)=0 v(xr15c1.qb)={vdd} v(xr15c2.q)={vdd} v(xr15c2.qb)=0 v(xr15c3.q)=0 v(xr15c3.qb)={vdd} v(xr15c4.q)={vdd} v(xr15c4.qb)=0 v(xr15c5.q)=0 v(xr15c5.qb)={vdd} v(xr15c6.q)={vdd} v(xr15c6.qb)=0 v(xr15c7.q)=0 v(xr15c7.qb)={vdd} v(xr15c8.q)={vdd} v(xr15c8.qb)=0 v(xr15c9.q)=0 v(xr15c9.qb)={vdd} v(xr15c10.q)={vdd} v(xr15c10.qb)=0 v(xr15c11.q)=0 v(xr15c11.qb)={vdd} v(xr15c12.q)={vdd} v(xr15c12.qb)=0 v(xr15c13.q)=0 v(xr15c13.qb)={vdd} v(xr15c14.q)={vdd} v(xr15c14.qb)=0 v(xr15c15.q)=0 v(xr15c15.qb)={vdd} v(xr15rep.q)=0

.save i(vdd) i(vnw) i(vpw) v(vdd)
.control
tran 0.5n 20n
* preset to failing values, since a failed meas keeps its old one
let vdd_dormant = 1
let nw_dormant = 1
let pw_dormant = 1
meas tran vdd_dormant avg i(vdd) from=10n to=20n
meas tran nw_dormant avg i(vnw) from=10n to=20n
meas tran pw_dormant avg i(vpw) from=10n to=20n
let dormant_a = abs(vdd_dormant) + abs(nw_dormant) + abs(pw_dormant)
let dormant_ok = (abs(vdd_dormant) lt 1) and (abs(nw_dormant) lt 1) and (abs(pw_dormant) lt 1)

* every well at vdd and vss
let supply = v(vdd)[0]
alter vnw = $&supply
alter vpw = 0
tran 0.5n 20n
let vdd_switched = 1
let nw_switched = 1
let pw_switched = 1
meas tran vdd_switched avg i(vdd) from=10n to=20n
meas tran nw_switched avg i(vnw) from=10n to=20n
meas tran pw_switched avg i(vpw) from=10n to=20n
let switched_ok = (abs(vdd_switched) lt 1) and (abs(nw_switched) lt 1) and (abs(pw_switched) lt 1)

if tran1.dormant_ok and switched_ok and (tran1.dormant_a gt 0)
  let switched_ua = (abs(vdd_switched) + abs(nw_switched) + abs(pw_switched)) * 1e6
  let dormant_ua_array = tran1.dormant_a * 1e6
  let ratio = switched_ua / dormant_ua_array
  print dormant_ua_array switched_ua ratio
else
  echo "array_leakage: a measure failed, no figure"
end
.endc
.end
