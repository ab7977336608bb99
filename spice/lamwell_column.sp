.subckt lamwell_column bl blb pre_n wen din sae dout vdd vss

* precharge and equaliser, 2 um so the pfet of ss_cold restores a written bitline within 5 ns
xpre0 bl pre_n vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpre1 blb pre_n vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xeq bl pre_n blb vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* write driver, wen next to the bitline so a read sees the same junction on both sides
* 2 um stacks pull a bitline through the slow nfet of fs_cold
xdin0 din_b din vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* din settles in the precharge phase, so its pull-up is long for a held 1
xdin1 din_b din vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.2 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xwr0 bl wen wr0 vss sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xwd0 wr0 din_b vss vss sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xwr1 blb wen wr1 vss sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xwd1 wr1 din vss vss sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* isolation, sense nodes follow the bitlines while sae is low
xiso0 s sae bl vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xiso1 sb sae blb vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* latch, lvt pair for its lower threshold mismatch (nfet_01v8 has about 2.5 times), 2/0.3 for an offset sigma near 9 mV
xsn0 s sb tail vss sky130_fd_pr__nfet_01v8_lvt w=2.0 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsn1 sb s tail vss sky130_fd_pr__nfet_01v8_lvt w=2.0 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58
* long pull-ups keep the pfet share of the offset small
xsp0 s sb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xsp1 sb s vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xfoot tail sae vss vss sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* sense node inverters, threshold below mid-supply at every corner since the pfet is the weaker device
* Both pfets are off with vdd across them in standby, so they are 0.17 long, which cuts their ff_hot
* leakage about tenfold. A 0.15 pfet leaks about 5 nA/um there.
xin0 ns s vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xip0 ns s vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.17 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xin1 nsb sb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xip1 nsb sb vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.17 ad=0.4872 as=0.4872 pd=3.94 ps=3.94

* set only while sae is high, wide because set_n drives the output pull-up
xsetn0 set_n nsb set_x vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xsetn1 set_x sae vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xsetp0 set_n nsb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsetp1 set_n sae vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* output driver, 20 fF, set and reset straight from the sense nodes
* A set-reset latch ahead of the driver cost a pfet edge on either output edge. Now set_n falling
* pulls dout up and ns with sae pulls it down, and a weak keeper holds dout between reads.
* 7/0.165 pull-up: a held 0 on dout leaked 18 nA through the 6/0.15 one at ff_hot.
xop dout set_n vdd vdd sky130_fd_pr__pfet_01v8 w=7 l=0.165 ad=2.03 as=2.03 pd=14.58 ps=14.58
xon0 dout ns dout_x vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.29 pd=4.58 ps=2.29
xon1 dout_x sae vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.29 as=0.58 pd=2.29 ps=4.58

* keeper
* The feedback devices are 4 um long, because at l = 1 the nfet held dout back against the pull-up
* and a read of 1 took 4 ns to reach 90% at ss_cold.
xkn doutk dout vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xkp doutk dout vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xfn dout doutk vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4.0 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xfp dout doutk vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4.0 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends lamwell_column
