.include lamwell_latch.sp

.subckt lamwell_replica_column rbl rblb pre_n sae start act wlen rep_q vdd vss

* precharge, equaliser and write-driver junctions as in a data column
* rbl is loaded like a data bitline and carries nothing else, so a trial sees the bitline time of a read.
xpre0 rbl pre_n vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpre1 rblb pre_n vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xeq rbl pre_n rblb vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xwj0 rbl vss wj0 vss sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xwd0 wj0 vss vss vss sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xwj1 rblb vss wj1 vss sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xwd1 wj1 vss vss vss sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* isolation
xiso0 s sae rbl vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xiso1 sb sae rblb vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* latch, two to four times the data pair area so its own offset spread stays small against the margin
* The wider rbl-side device biases it toward reading 1, a fail (41 to 62 mV over the corners on the
* unloaded replica bitline of the first cut), because its gate-source charge pulls sb down as the foot
* turns on, which outweighs its extra current.
xsn0 s sb tail vss sky130_fd_pr__nfet_01v8_lvt w=8.0 l=0.3 ad=2.32 as=2.32 pd=16.58 ps=16.58
xsn1 sb s tail vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsp0 s sb vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.3 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xsp1 sb s vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.3 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xfoot tail sae vss vss sky130_fd_pr__nfet_01v8 w=4.0 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* sense node inverters
* long pull-ups on the nodes that sit low in standby, here and below
xin0 ns s vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xip0 ns s vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.17 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xin1 nsb sb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xip1 nsb sb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.17 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* trial start
* force_n is low while start is high, and while act is high before wlen, so every trial begins as a
* fail and the previous result holds through the sampling edge until act rises
* With the unpadded replica bitline, sae at the low codes comes within a nanosecond of wlen at tt,
* and a 1.68 um pull-up released force_n too late for the arm latch, so such a trial failed
* whatever its swing. The wider stage lets force_n follow wlen by an nfet and one pfet edge.
* wlen rises slowly into its 16 rows at ss_cold, and the force pfets conduct only once wlen_b is
* within about 0.1 V of vss, so a skewed inverter releases the force from the start of wlen. At
* 1.0/0.84 the force ended 3 ns after wlen and set the kept code instead of the replica bitline.
xwln wlen_b wlen vss vss sky130_fd_pr__nfet_01v8 w=3.0 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xwlp wlen_b wlen vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.17 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xfn0 force_n start vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xfn1 force_n act force_x vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xfn2 force_x wlen_b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xfp0 force_y start vdd vdd sky130_fd_pr__pfet_01v8 w=4.0 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xfp1 force_n act force_y vdd sky130_fd_pr__pfet_01v8 w=4.0 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xfp2 force_n wlen_b force_y vdd sky130_fd_pr__pfet_01v8 w=4.0 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* trial armed: force_n as it was when sae rose
* The amplifier resolves at sae like the data columns, so a sae that rose during the force must
* leave the trial failed. Gating the latch with force_n alone took that early result as soon as
* the force ended, and code 0 passed at every corner.
xab0 saeb sae vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xab1 saeb sae vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xarm force_n sae saeb arm vdd vss lamwell_latch

* latch enable: sae of an armed trial in the access phase
* A sae that arrives while pre_n is low, in the precharge phase, never reaches the latch.
xen0 enable_n sae en_x vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xen1 en_x pre_n en_y vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xen2 en_y arm vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xep0 enable_n sae vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.17 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xep1 enable_n pre_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.17 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xep2 enable_n arm vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.17 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xeni enable enable_n vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xepi enable enable_n vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.17 ad=0.4872 as=0.4872 pd=3.94 ps=3.94

* set (read 1, fail) and reset (read 0, pass)
xsetn0 set_n nsb set_x vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xsetn1 set_x enable vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xsetp0 set_n nsb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsetp1 set_n enable vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrstn0 rst_n ns rst_x vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xrstn1 rst_x enable vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xrstp0 rst_n ns vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrstp1 rst_n enable vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* set-reset latch, q high is a fail, force_n low forces it
xqn0 q set_n q_x vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xqn1 q_x qb q_y vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xqn2 q_y force_n vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xqp0 q set_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.16 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xqp1 q qb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xqp2 q force_n vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xqbn0 qb rst_n qb_x vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xqbn1 qb_x q vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xqbp0 qb rst_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.16 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xqbp1 qb q vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* rep_q is the inverse of q, 1 for a pass
xon rep_q q vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xop rep_q q vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.17 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
.ends lamwell_replica_column
