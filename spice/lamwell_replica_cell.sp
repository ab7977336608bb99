.subckt lamwell_replica_cell rbl rblb wl nw pw vdd vss
* pull-downs as in the cell
xpd0 q   vdd vss pw sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xpd1 vdd q   vss pw sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* access as in the cell
* The replica latch needs about 100 mV plus its built-in offset of 41 to 62 mV, so a replica with a
* typical cell's current passes when a 3 sigma weak cell (0.57 to 0.85 of typical) has about 100 mV.
xpg0 rbl  wl q   pw sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* rblb side kept for the same bitline and word-line load as a cell
xpg1 rblb wl vdd pw sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* pull-ups as in the cell
xpu0 q   vdd vdd nw sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpu1 vdd q   vdd nw sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends lamwell_replica_cell
