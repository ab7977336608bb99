.include lamwell_inv.sp
.include lamwell_nand2.sp
.include lamwell_nand3.sp

.subckt lamwell_decoder a0 a1 a2 a3 act sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15 vdd vss vpb
* address complements, long pfets since a held 1 leaves them off
xan0 a0 an0 vdd vss lamwell_inv wp=1.0 pl=0.165
xan1 a1 an1 vdd vss lamwell_inv wp=1.0 pl=0.165
xan2 a2 an2 vdd vss lamwell_inv wp=1.0 pl=0.165
xan3 a3 an3 vdd vss lamwell_inv wp=1.0 pl=0.165

* predecode, low pair a1 a0
* The nand2 outputs of the addressed pair and the three unselected inverter outputs sit low in
* standby, so their pfets are long and the inverters wider to keep the address path.
xlon0 an0 an1 lon0 vdd vss lamwell_nand2 wn=1.26 pl=0.18
xlo0 lon0 lo0 vdd vss lamwell_inv wn=0.84 wp=2.5 pl=0.165
xlon1 a0 an1 lon1 vdd vss lamwell_nand2 wn=1.26 pl=0.18
xlo1 lon1 lo1 vdd vss lamwell_inv wn=0.84 wp=2.5 pl=0.165
xlon2 an0 a1 lon2 vdd vss lamwell_nand2 wn=1.26 pl=0.18
xlo2 lon2 lo2 vdd vss lamwell_inv wn=0.84 wp=2.5 pl=0.165
xlon3 a0 a1 lon3 vdd vss lamwell_nand2 wn=1.26 pl=0.18
xlo3 lon3 lo3 vdd vss lamwell_inv wn=0.84 wp=2.5 pl=0.165

* predecode, high pair a3 a2
xhin0 an2 an3 hin0 vdd vss lamwell_nand2 wn=1.26 pl=0.18
xhi0 hin0 hi0 vdd vss lamwell_inv wn=0.84 wp=2.5 pl=0.165
xhin1 a2 an3 hin1 vdd vss lamwell_nand2 wn=1.26 pl=0.18
xhi1 hin1 hi1 vdd vss lamwell_inv wn=0.84 wp=2.5 pl=0.165
xhin2 an2 a3 hin2 vdd vss lamwell_nand2 wn=1.26 pl=0.18
xhi2 hin2 hi2 vdd vss lamwell_inv wn=0.84 wp=2.5 pl=0.165
xhin3 a2 a3 hin3 vdd vss lamwell_nand2 wn=1.26 pl=0.18
xhi3 hin3 hi3 vdd vss lamwell_inv wn=0.84 wp=2.5 pl=0.165

* row gates, act at the top of the stack because it arrives last
xrn0 act lo0 hi0 rown0 vdd vss lamwell_nand3 wn=6.0 wp=1.68
xrn1 act lo1 hi0 rown1 vdd vss lamwell_nand3 wn=6.0 wp=1.68
xrn2 act lo2 hi0 rown2 vdd vss lamwell_nand3 wn=6.0 wp=1.68
xrn3 act lo3 hi0 rown3 vdd vss lamwell_nand3 wn=6.0 wp=1.68
xrn4 act lo0 hi1 rown4 vdd vss lamwell_nand3 wn=6.0 wp=1.68
xrn5 act lo1 hi1 rown5 vdd vss lamwell_nand3 wn=6.0 wp=1.68
xrn6 act lo2 hi1 rown6 vdd vss lamwell_nand3 wn=6.0 wp=1.68
xrn7 act lo3 hi1 rown7 vdd vss lamwell_nand3 wn=6.0 wp=1.68
xrn8 act lo0 hi2 rown8 vdd vss lamwell_nand3 wn=6.0 wp=1.68
xrn9 act lo1 hi2 rown9 vdd vss lamwell_nand3 wn=6.0 wp=1.68
xrn10 act lo2 hi2 rown10 vdd vss lamwell_nand3 wn=6.0 wp=1.68
xrn11 act lo3 hi2 rown11 vdd vss lamwell_nand3 wn=6.0 wp=1.68
xrn12 act lo0 hi3 rown12 vdd vss lamwell_nand3 wn=6.0 wp=1.68
xrn13 act lo1 hi3 rown13 vdd vss lamwell_nand3 wn=6.0 wp=1.68
xrn14 act lo2 hi3 rown14 vdd vss lamwell_nand3 wn=6.0 wp=1.68
xrn15 act lo3 hi3 rown15 vdd vss lamwell_nand3 wn=6.0 wp=1.68

* row select drivers: two level shifters and the word-line nand on each
* sel carries about 16 um of gates, 22 fF of extracted wire and the word-line nand's Miller
* charge. At wp = 2 it took 8 ns to full swing at ss_cold, and the row's wells started late.
* Every dormant sel is low, so the pull-ups are 0.17 long. 28/0.17 rises as fast as 8/0.15 at
* ss_cold and leaks 2.2 nA at ff_hot against 25 nA, and the row nand3 has 6 um nfets to drive it.
xrs0 rown0 sel0 vdd vss lamwell_inv wn=3.0 wp=28 pl=0.17
xrs1 rown1 sel1 vdd vss lamwell_inv wn=3.0 wp=28 pl=0.17
xrs2 rown2 sel2 vdd vss lamwell_inv wn=3.0 wp=28 pl=0.17
xrs3 rown3 sel3 vdd vss lamwell_inv wn=3.0 wp=28 pl=0.17
xrs4 rown4 sel4 vdd vss lamwell_inv wn=3.0 wp=28 pl=0.17
xrs5 rown5 sel5 vdd vss lamwell_inv wn=3.0 wp=28 pl=0.17
xrs6 rown6 sel6 vdd vss lamwell_inv wn=3.0 wp=28 pl=0.17
xrs7 rown7 sel7 vdd vss lamwell_inv wn=3.0 wp=28 pl=0.17
xrs8 rown8 sel8 vdd vss lamwell_inv wn=3.0 wp=28 pl=0.17
xrs9 rown9 sel9 vdd vss lamwell_inv wn=3.0 wp=28 pl=0.17
xrs10 rown10 sel10 vdd vss lamwell_inv wn=3.0 wp=28 pl=0.17
xrs11 rown11 sel11 vdd vss lamwell_inv wn=3.0 wp=28 pl=0.17
xrs12 rown12 sel12 vdd vss lamwell_inv wn=3.0 wp=28 pl=0.17
xrs13 rown13 sel13 vdd vss lamwell_inv wn=3.0 wp=28 pl=0.17
xrs14 rown14 sel14 vdd vss lamwell_inv wn=3.0 wp=28 pl=0.17
xrs15 rown15 sel15 vdd vss lamwell_inv wn=3.0 wp=28 pl=0.17

* sel hold for power-down, lamwell_sel_hold below
xsk0 sel0 vss vpb lamwell_sel_hold
xsk1 sel1 vss vpb lamwell_sel_hold
xsk2 sel2 vss vpb lamwell_sel_hold
xsk3 sel3 vss vpb lamwell_sel_hold
xsk4 sel4 vss vpb lamwell_sel_hold
xsk5 sel5 vss vpb lamwell_sel_hold
xsk6 sel6 vss vpb lamwell_sel_hold
xsk7 sel7 vss vpb lamwell_sel_hold
xsk8 sel8 vss vpb lamwell_sel_hold
xsk9 sel9 vss vpb lamwell_sel_hold
xsk10 sel10 vss vpb lamwell_sel_hold
xsk11 sel11 vss vpb lamwell_sel_hold
xsk12 sel12 vss vpb lamwell_sel_hold
xsk13 sel13 vss vpb lamwell_sel_hold
xsk14 sel14 vss vpb lamwell_sel_hold
xsk15 sel15 vss vpb lamwell_sel_hold
.ends lamwell_decoder

* sel hold for power-down
* vdd goes down first while vpb and vnb stay up. A dormant sel is then held only by an nfet whose
* gate falls with vdd, and the 28 um pull-up's p+ drain in the falling vdd n-well dragged sel to
* -0.28 V, which put 1.884 V on the n-well driver's input devices, held at vpb, at fs_cold. Two
* nfets in series with their gates at vpb hold sel at vss whenever vpb is up. Together 14 um long,
* they draw about 2.7 uA against the pull-up's 52 uA at ss_cold while a row is selected (9 uA at
* 4 um long), and nothing while sel is low. Two of 7 um, because one longer than 8 um falls in a
* kit bin whose pclm turns negative at ss (l = 20 stopped ngspice there).
.subckt lamwell_sel_hold sel vss vpb
xa sel vpb mid vss sky130_fd_pr__nfet_01v8 w=0.42 l=7 ad=0.1218 as=0.0630 pd=1.42 ps=0.72
xb mid vpb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=7 ad=0.0630 as=0.1218 pd=0.72 ps=1.42
.ends lamwell_sel_hold
