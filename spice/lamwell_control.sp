.include lamwell_inv.sp
.include lamwell_nand2.sp
.include lamwell_nand3.sp
.include lamwell_nor2.sp
.include lamwell_latch.sp
.include lamwell_nwell_driver.sp
.include lamwell_pwell_driver.sp
.include lamwell_tub.sp

.subckt lamwell_control clk a0 a1 a2 a3 we d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 cal_active sae al0 al1 al2 al3 dl0 dl1 dl2 dl3 dl4 dl5 dl6 dl7 dl8 dl9 dl10 dl11 dl12 dl13 dl14 dl15 act wlen wen pre_n rd_start vdd vss vpb vnb

* latch clock
* The latches close on the clk pin and on clkb, whose falling edge is an nfet edge one stage
* after the pin. No latch timing waits on a pfet edge of the slow corners.
xck0 clk clkb vdd vss lamwell_inv wn=3.0 wp=6.0

* late pull-up supply, cut off while clk is low
* The pull-ups of wlen, wen and the end timers are off in standby and draw from vlate. The header's
* gate is shifted to vpb while clk is low, so it sits 0.5 V above its source and leaks almost
* nothing. Every vlate node is low in standby, so none needs the rail while it is cut.
xhn0 hg clk vss vss sky130_fd_pr__nfet_01v8 w=3.0 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xhn1 hgb clkb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* weak, so clk pulls hg down without a fight, and hg has the whole low phase to return
* Each leg's series pfet shares its gate with the leg's nfet, so the nfet being pulled down fights
* a pfet with only vpb - vdd of gate drive. Without them xhn1 at 0.95 V of gate lost to xhp1 at
* fs_cold, hg stayed low through the low phase, and the header never cut the rail there.
xhp0 hgm0 hgb vpb vpb sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.063 pd=1.42 ps=0.72
xhs0 hg clk hgm0 vpb sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.126 pd=2.26 ps=1.14
xhp1 hgm1 hg vpb vpb sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.063 pd=1.42 ps=0.72
xhs1 hgb clkb hgm1 vpb sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.126 pd=2.26 ps=1.14
* hgb floats low for a moment when clkb falls, and the overlap of xhn1 kicked it about 0.2 V below vss,
* which put 1.816 V from gate to source on xhp0 at ff_hot. An nfet as a capacitor holds the kick down.
xhcap vss hgb vss vss sky130_fd_pr__nfet_01v8 w=2.0 l=1.0 ad=0.58 as=0.58 pd=4.58 ps=4.58
xhdr vlate hg vdd vdd sky130_fd_pr__pfet_01v8 w=160 l=0.15 ad=46.4 as=46.4 pd=320.58 ps=320.58
* While clk is low the rail is held at vss by a switch whose gate is the header's own gate on vpb.
* Cut off and floating, it was charged above vdd by the header's gate-drain leakage at 0 C, and
* when vdd fell first at power-down, its p+ junctions in the vdd n-well dragged it to -0.5 V under
* the header's gate at vpb. A switch on vpb still holds it when vdd is gone. Long, because it only
* carries leakage and the junction current of the fall (about 0.1 uA at 1 V/us), and it is still
* on for a moment while the falling hg opens the header.
xhcl vlate hg vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* input latches, open while clk is low
xlwe we clk clkb wel_raw vdd vss lamwell_latch
xlcal cal_active clk clkb call vdd vss lamwell_latch
xla0 a0 clk clkb al0 vdd vss lamwell_latch
xla1 a1 clk clkb al1 vdd vss lamwell_latch
xla2 a2 clk clkb al2 vdd vss lamwell_latch
xla3 a3 clk clkb al3 vdd vss lamwell_latch
xld0 d0 clk clkb dl0 vdd vss lamwell_latch
xld1 d1 clk clkb dl1 vdd vss lamwell_latch
xld2 d2 clk clkb dl2 vdd vss lamwell_latch
xld3 d3 clk clkb dl3 vdd vss lamwell_latch
xld4 d4 clk clkb dl4 vdd vss lamwell_latch
xld5 d5 clk clkb dl5 vdd vss lamwell_latch
xld6 d6 clk clkb dl6 vdd vss lamwell_latch
xld7 d7 clk clkb dl7 vdd vss lamwell_latch
xld8 d8 clk clkb dl8 vdd vss lamwell_latch
xld9 d9 clk clkb dl9 vdd vss lamwell_latch
xld10 d10 clk clkb dl10 vdd vss lamwell_latch
xld11 d11 clk clkb dl11 vdd vss lamwell_latch
xld12 d12 clk clkb dl12 vdd vss lamwell_latch
xld13 d13 clk clkb dl13 vdd vss lamwell_latch
xld14 d14 clk clkb dl14 vdd vss lamwell_latch
xld15 d15 clk clkb dl15 vdd vss lamwell_latch

* write select, calibration forces reads
* cal_active is latched like we, so a change from the calibration logic just after the edge
* cannot turn an access in flight into the other kind.
xcaln call caln vdd vss lamwell_inv
xweg0 wel_raw caln weln vdd vss lamwell_nand2
xweg1 weln wel vdd vss lamwell_inv

* read end
* sae is taken at the far column and held off the done latch by one stage whose pull-down is a
* 5 um nfet with its gate at vdd. A long nfet varies less over the corners than a long pfet
* (about 3 times from ff_hot to ss_cold against 19), so the stage is sized at ff_hot to hold sae
* for 1.5 times the data column's need at ss_cold. The switch sits at the vss end, because at
* the top the long channel's own charge would pull dsr down at once.
* sae rises slowly into its 170 fF at ss_cold, so it is sensed by an inverter with a threshold
* near 0.3 V. It fires on reads only, so the path needs no write gating.
xds1 sae sdx vdd vss lamwell_inv wn=1.68 wp=0.42
xdd0n sd0 sdx vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdd0p sd0 sdx vlate vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdd1p dsr sd0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xdd1s dsr vdd sdm vss sky130_fd_pr__nfet_01v8 w=0.42 l=5.0 ad=0.1218 as=0.0630 pd=1.42 ps=0.72
xdd1n sdm sd0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0630 as=0.1218 pd=0.72 ps=1.42

* write end, the same stage started by wlen on a write
xwt0 wlen wel wt0 vdd vss lamwell_nand2
xwt1n wt1 wt0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xwt1p wt1 wt0 vlate vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xwt2p dsw wt1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xwt2s dsw vdd wtm vss sky130_fd_pr__nfet_01v8 w=0.42 l=5.0 ad=0.1218 as=0.0630 pd=1.42 ps=0.72
xwt2n wtm wt1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0630 as=0.1218 pd=0.72 ps=1.42

* done latch, cleared while clk is low
xds2na dset dsw dsm vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.126 pd=2.26 ps=1.14
xds2nb dsm dsr vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.126 as=0.2436 pd=1.14 ps=2.26
xds2pa dset dsw vlate vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xds2pb dset dsr vlate vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdl0 clkb dqn dq vdd vss lamwell_nor2
xdl1 dset dq dqn vdd vss lamwell_nor2

* act, high from the clock edge until the access is done
* clk drives the nand's top device directly, so act follows the pin by one nfet and one pfet edge
* act carries 16 decoder nand3 inputs and took 3 ns to rise at ss_cold at wp = 10
xact0 clk dqn actn vdd vss lamwell_nand2 wn=4.0 wp=4.0
xact1 actn act vdd vss lamwell_inv wn=4.0 wp=24.0

* replica well driver, same select path and well load as one row
xrs0 act vdd vdd rseln vdd vss lamwell_nand3 wn=2.5 wp=1.68
xrs1 rseln rsel vdd vss lamwell_inv wn=2.0 wp=8.0
* the row's word-line nand input and the extracted sel wire
xrsl0 vdd rsel vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrsl1 vss rsel vss vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
crsel rsel vss 22f
xrnw rsel rnw vdd vss vpb lamwell_nwell_driver
xrpw rsel rpw vdd vss vnb rgatevss rgatevnb vnb lamwell_pwell_driver
xrtubp rpw rnw lamwell_tub_pw area=143 perim=112
xrtubs vss rnw lamwell_tub_ps area=370 perim=143
* well wiring of the drawn row as extracted (100 fF on nw, 50 fF on pw) and its cells' junctions
crnw rnw vss 120f
crpw rpw vss 65f

* n-well detector
* The lvt follower pulls nwx down with rnw once rnw is within about one lvt threshold of vdd.
* nwx then sits near 0.2 V at ss_cold, too close to vdd for a pfet gate, so nwx only releases
* an nfet and the pull-up of nwok takes its full gate drive from actn.
xnd0 vdd rnw nwx vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* pull-down only during an access
* At l = 1 it held nwx at 0.69 V against the follower at ss_cold, and nwok rose before rnw moved.
xnd1 nwx act vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4.0 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* ratioed stage, the nfet wins while nwx is above about 0.4 V
xnd2 nwok nwx vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xnd3 nwok actn vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* word-line enable
* No long pfet here, since one at l = 0.3 held wlen back by about 10 ns at ss_cold.
* Two stages only, because each stage of a longer chain cost about 1 ns at ss_cold. The replica
* p-well settles last, so the gate of its vss switch drives the nfet next to the output. That gate
* swings from vnb to vdd, and the well follows it within about 0.3 ns at ss_cold.
xwl0 rgatevss nwok act wlx vdd vss lamwell_nand3 wn=6.0 wp=2.0
xwl3n wlen wlx vss vss sky130_fd_pr__nfet_01v8 w=4.0 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* The 16 rows put about 0.3 pF on wlen, and at ss_cold the pull-up has about 0.1 V of overdrive,
* so it is wide. At 20 um wlen took 7 ns from 10 to 90% in the macro, and the word line waited.
xwl3p wlen wlx vlate vdd sky130_fd_pr__pfet_01v8 w=60 l=0.15 ad=17.4 as=17.4 pd=120.58 ps=120.58

* delay-line start, reads only
* The line starts at the clock edge, not at wlen, so its fixed part runs while the wells swing. At
* 1.0 V the pfet_01v8 logic of the line is several times slower than an lvt bitline, and started at
* wlen even code 0 fired sae after the bitline had fully discharged. Taken from act it started 3 ns
* after the edge at ss_cold, behind act's slow rise into the decoder. The replica read sets the code.
xrd0 clk dqn weln rdx vdd vss lamwell_nand3 wn=2.0 wp=1.68
xrd1 rdx rd_start vdd vss lamwell_inv wn=1.5 wp=4.0

* column enables
* wen follows act, not wlen, so the low bitline of a write is down before the word line opens.
* A cell that reads first discharges the floating high bitline as well, and at ss_cold both
* sides ended low with wen started at wlen, even at this size.
xwe0 act wel wenx vdd vss lamwell_nand2 wn=2.0 wp=1.68
xwe1n wen wenx vss vss sky130_fd_pr__nfet_01v8 w=3.0 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xwe1p wen wenx vlate vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58

* precharge, opened only once the access has ended
* pre_n stays high while any of clk, act, wlen and sae is high. At ss_cold a read can still be
* under way when clk falls, and a precharge opened on the clk edge alone fought the word line.
xpr0 clk act pra vdd vss lamwell_nor2
xpr1 wlen sae prb vdd vss lamwell_nor2
xpr2 pra prb prx vdd vss lamwell_nand2 pl=0.17
xpr3 prx pren0 vdd vss lamwell_inv wn=1.0 wp=2.0
* pre_n is low in standby, and its rise has until wen and wlen, so the pull-up is long
xpr4 pren0 pre_n vdd vss lamwell_inv wn=3.0 wp=8.0 pl=0.17
.ends lamwell_control
