* leaf under test
.subckt leg b a w
xm a inner b w sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends leg
