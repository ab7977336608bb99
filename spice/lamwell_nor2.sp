.subckt lamwell_nor2 a b y vdd vss wn=0.42 wp=1.68 pl=0.15
xna y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xnb y b vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xpa mid a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l={pl} ad={wp*0.15} as={wp*0.29} pd={wp+0.3} ps={2*(wp+0.29)}
xpb y  b mid vdd sky130_fd_pr__pfet_01v8 w={wp} l={pl} ad={wp*0.29} as={wp*0.15} pd={2*(wp+0.29)} ps={wp+0.3}
.ends lamwell_nor2
