.subckt lamwell_cell bl blb wl nw pw vdd vss
* pull-downs: cell ratio 2 against the access devices for read SNM at sf_hot
xpd0 q  qb vss pw sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xpd1 qb q  vss pw sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* access: the smallest lvt width the models cover
xpg0 bl  wl q  pw sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpg1 blb wl qb pw sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* pull-ups: long, so a slow lvt access still overwrites them at fs_cold
xpu0 q  qb vdd nw sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpu1 qb q  vdd nw sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends lamwell_cell
