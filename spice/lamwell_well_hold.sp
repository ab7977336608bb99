.subckt lamwell_well_hold vdd vss vpb vnb hold

* hold latch between vss and vnb
* While vdd is down every gate here lies between vnb and vss. The vnb ramp sets the latch with hold at
* vss, because xset is lvt and drives a small node, and vdd flips it through xenable.
xset enable hold vnb vnb sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xenable enable vss vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xkeep hold enable vss vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xclear hold enable vnb vnb sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* hold to vss
* The hold devices' gates couple hold to vnb (about 0.2 pF over 16 rows), and the keeper has too little
* drive to follow the vnb ramp, so this nfet, in accumulation, ties hold ten times harder to vss.
xtie vss hold vss vss sky130_fd_pr__nfet_01v8 w=20 l=12 ad=5.8 as=5.8 pd=40.58 ps=40.58
.ends lamwell_well_hold
