.subckt lamwell_latch d clk q vdd vss
xckn clkb clk vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xckp clkb clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* clocked input inverter, open while clk is low
xpi1 pi d vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xpi2 qn clk pi vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.1260 as=0.1260 pd=1.14 ps=1.14
xni2 qn clkb ni vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0630 as=0.0630 pd=0.72 ps=0.72
xni1 ni d vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xon q qn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xop q qn vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* weak clocked feedback, on while clk is high
xpf1 pf q vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpf2 qn clkb pf vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.0630 as=0.0630 pd=0.72 ps=0.72
xnf2 qn clk nf vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0630 as=0.0630 pd=0.72 ps=0.72
xnf1 nf q vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends lamwell_latch
