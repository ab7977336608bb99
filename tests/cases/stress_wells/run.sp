stress scan wells
xm d 0 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.end
