* two terminals under test
.subckt stress_pair d g s b
xm d g s b sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
.ends stress_pair
