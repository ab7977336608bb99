.subckt lamwell_latch d clk clkb q vdd vss

* clocked input inverter, open while clk is low, sized for a setup time near 0.3 ns at ss_cold
* The pfet side closes on the clk pin itself and the nfet side on the shared clkb, one fast
* falling edge later, so the latch shuts within the hold time without a clock tree.
xpi1 pi d vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.1890 as=0.3654 pd=1.56 ps=3.1
xpi2 qn clk pi vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.1890 pd=3.1 ps=1.56
xni2 qn clkb ni vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.1260 pd=2.26 ps=1.14
xni1 ni d vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.1260 as=0.2436 pd=1.14 ps=2.26

* output, and a private copy for the feedback so the output load does not stretch the setup time
* q and qk are low for a held 0, so their pull-ups are long
xkn qk qn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xkp qk qn vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xon q qn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xop q qn vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.17 ad=0.3654 as=0.3654 pd=3.1 ps=3.1

* weak clocked feedback, on while clk is high
xpf1 pf qk vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpf2 qn clkb pf vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.0630 as=0.0630 pd=0.72 ps=0.72
xnf2 qn clk nf vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0630 as=0.0630 pd=0.72 ps=0.72
xnf1 nf qk vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends lamwell_latch
