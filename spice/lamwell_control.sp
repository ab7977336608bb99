.include lamwell_inv.sp
.include lamwell_nand2.sp
.include lamwell_nand3.sp
.include lamwell_nor2.sp
.include lamwell_latch.sp
.include lamwell_nwell_driver.sp
.include lamwell_pwell_driver.sp

.subckt lamwell_control clk a0 a1 a2 a3 we d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 cal_active sae_raw al0 al1 al2 al3 dl0 dl1 dl2 dl3 dl4 dl5 dl6 dl7 dl8 dl9 dl10 dl11 dl12 dl13 dl14 dl15 act wlen wen pre_n sae vdd vss vpb vnb

* clock buffer
* pmos widths are large because pfet_01v8 drives far less than nfet_01v8 at ss_cold
xck0 clk ckn vdd vss lamwell_inv wn=0.84 wp=3.0
xck1 ckn ck vdd vss lamwell_inv wn=2.0 wp=10.0

* calibration forces reads
xcaln cal_active caln vdd vss lamwell_inv
xweg0 we caln wegn vdd vss lamwell_nand2
xweg1 wegn weg vdd vss lamwell_inv

* input latches, open while clk is low
xlwe weg ck wel vdd vss lamwell_latch
xwen0 wel weln vdd vss lamwell_inv
xla0 a0 ck al0 vdd vss lamwell_latch
xla1 a1 ck al1 vdd vss lamwell_latch
xla2 a2 ck al2 vdd vss lamwell_latch
xla3 a3 ck al3 vdd vss lamwell_latch
xld0 d0 ck dl0 vdd vss lamwell_latch
xld1 d1 ck dl1 vdd vss lamwell_latch
xld2 d2 ck dl2 vdd vss lamwell_latch
xld3 d3 ck dl3 vdd vss lamwell_latch
xld4 d4 ck dl4 vdd vss lamwell_latch
xld5 d5 ck dl5 vdd vss lamwell_latch
xld6 d6 ck dl6 vdd vss lamwell_latch
xld7 d7 ck dl7 vdd vss lamwell_latch
xld8 d8 ck dl8 vdd vss lamwell_latch
xld9 d9 ck dl9 vdd vss lamwell_latch
xld10 d10 ck dl10 vdd vss lamwell_latch
xld11 d11 ck dl11 vdd vss lamwell_latch
xld12 d12 ck dl12 vdd vss lamwell_latch
xld13 d13 ck dl13 vdd vss lamwell_latch
xld14 d14 ck dl14 vdd vss lamwell_latch
xld15 d15 ck dl15 vdd vss lamwell_latch

* access done: set by sae on a read or by the write timer, cleared while clk is low
xds0 wel wdone dsw vdd vss lamwell_nand2
xds1 weln sae_raw dsr vdd vss lamwell_nand2
xds2 dsw dsr dset vdd vss lamwell_nand2
xdl0 ckn dqn dq vdd vss lamwell_nor2
xdl1 dset dq dqn vdd vss lamwell_nor2

* act, high from the clock edge until the access is done
xact0 ck dqn actn vdd vss lamwell_nand2 wn=1.68 wp=1.68
xact1 actn act vdd vss lamwell_inv wn=2.0 wp=10.0

* replica well driver, same select path and well load as one row
xrs0 act vdd vdd rseln vdd vss lamwell_nand3
xrs1 rseln rsel vdd vss lamwell_inv wn=1.0 wp=2.0
xrnw rsel rnw vdd vss vpb lamwell_nwell_driver
xrpw rsel rpw vdd vss vnb lamwell_pwell_driver
xrtubp rpw rnw sky130_fd_pr__model__parasitic__diode_pw2dn area=150 perim=100
xrtubs vss rnw sky130_fd_pr__model__parasitic__diode_ps2dn area=500 perim=130
* cell junctions and well straps of one row, lumped
crnw rnw vss 20f
crpw rpw vss 20f

* n-well detector: the lvt pull-up conducts until rnw is within about one lvt threshold of vdd.
* No pmos can sense this swing at ss_cold (its threshold is near vdd), and the p-well needs no
* detector because its switch to vss is an nmos with full gate drive.
xnd0 vdd rnw nwx vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* pull-down only during an access
xnd1 nwx act vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1.0 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnd2 nwx nwok vdd vss lamwell_inv

* word-line enable after the detector, with settling margin on slow pmos edges
xwl0 act nwok wlx vdd vss lamwell_nand2
xwl1 wlx wly vdd vss lamwell_inv wn=0.42 wp=0.84 pl=0.3
xwl2 wly wlz vdd vss lamwell_inv wn=1.0 wp=2.0
xwl3 wlz wlen vdd vss lamwell_inv wn=4.0 wp=20.0

* self-timed write end
xwt0 wlen wt0 vdd vss lamwell_inv nl=0.3 pl=0.3
xwt1 wt0 wt1 vdd vss lamwell_inv nl=0.3 pl=0.3
xwt2 wt1 wt2 vdd vss lamwell_inv nl=0.3 pl=0.3
xwt3 wt2 wt3 vdd vss lamwell_inv nl=0.3 pl=0.3
xwt4 wt3 wt4 vdd vss lamwell_inv nl=0.3 pl=0.3
xwt5 wt4 wdone vdd vss lamwell_inv

* column enables
xwe0 wlen wel wenx vdd vss lamwell_nand2
xwe1 wenx wen vdd vss lamwell_inv wn=2.0 wp=4.0
xsa0 sae_raw weln saex vdd vss lamwell_nand2
xsa1 saex sae vdd vss lamwell_inv wn=2.0 wp=4.0
xpr0 ck pren0 vdd vss lamwell_inv wn=1.0 wp=2.0
xpr1 pren0 pre_n vdd vss lamwell_inv wn=3.0 wp=6.0
.ends lamwell_control
