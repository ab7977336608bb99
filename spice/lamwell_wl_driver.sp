.subckt lamwell_wl_driver sel wlen wl nw vdd vss

* nand2, lvt stack to pull the large inverter gate down quickly at ss_cold
xpa wlb sel  vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpb wlb wlen vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xna wlb sel  mid vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
xnb mid wlen vss vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58

* output inverter
* The pmos body is the row n-well, so a dormant row holds it at vpb and its leakage falls about sixfold.
* The pmos is 32 um because a pfet_01v8 gives only about 6.6 uA/um at ss_cold and 0.95 V.
* At 0.18 um it brings wl (34 access gates, the wire and its own drain) to 90% in about 1.8 ns there,
* against the 0.8 ns planned.
xpo wl wlb vdd nw sky130_fd_pr__pfet_01v8 w=32 l=0.18 ad=9.28 as=9.28 pd=64.58 ps=64.58
xno wl wlb vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
.ends lamwell_wl_driver
