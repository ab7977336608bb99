.include lamwell_inv.sp
.include lamwell_nand2.sp
.include lamwell_nand3.sp

.subckt lamwell_decoder a0 a1 a2 a3 act sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15 vdd vss
* address complements
xan0 a0 an0 vdd vss lamwell_inv
xan1 a1 an1 vdd vss lamwell_inv
xan2 a2 an2 vdd vss lamwell_inv
xan3 a3 an3 vdd vss lamwell_inv

* predecode, low pair a1 a0
xlon0 an0 an1 lon0 vdd vss lamwell_nand2
xlo0 lon0 lo0 vdd vss lamwell_inv wn=0.84 wp=1.68
xlon1 a0 an1 lon1 vdd vss lamwell_nand2
xlo1 lon1 lo1 vdd vss lamwell_inv wn=0.84 wp=1.68
xlon2 an0 a1 lon2 vdd vss lamwell_nand2
xlo2 lon2 lo2 vdd vss lamwell_inv wn=0.84 wp=1.68
xlon3 a0 a1 lon3 vdd vss lamwell_nand2
xlo3 lon3 lo3 vdd vss lamwell_inv wn=0.84 wp=1.68

* predecode, high pair a3 a2
xhin0 an2 an3 hin0 vdd vss lamwell_nand2
xhi0 hin0 hi0 vdd vss lamwell_inv wn=0.84 wp=1.68
xhin1 a2 an3 hin1 vdd vss lamwell_nand2
xhi1 hin1 hi1 vdd vss lamwell_inv wn=0.84 wp=1.68
xhin2 an2 a3 hin2 vdd vss lamwell_nand2
xhi2 hin2 hi2 vdd vss lamwell_inv wn=0.84 wp=1.68
xhin3 a2 a3 hin3 vdd vss lamwell_nand2
xhi3 hin3 hi3 vdd vss lamwell_inv wn=0.84 wp=1.68

* row gates, act at the top of the stack because it arrives last
xrn0 act lo0 hi0 rown0 vdd vss lamwell_nand3 wn=2.5 wp=1.68
xrn1 act lo1 hi0 rown1 vdd vss lamwell_nand3 wn=2.5 wp=1.68
xrn2 act lo2 hi0 rown2 vdd vss lamwell_nand3 wn=2.5 wp=1.68
xrn3 act lo3 hi0 rown3 vdd vss lamwell_nand3 wn=2.5 wp=1.68
xrn4 act lo0 hi1 rown4 vdd vss lamwell_nand3 wn=2.5 wp=1.68
xrn5 act lo1 hi1 rown5 vdd vss lamwell_nand3 wn=2.5 wp=1.68
xrn6 act lo2 hi1 rown6 vdd vss lamwell_nand3 wn=2.5 wp=1.68
xrn7 act lo3 hi1 rown7 vdd vss lamwell_nand3 wn=2.5 wp=1.68
xrn8 act lo0 hi2 rown8 vdd vss lamwell_nand3 wn=2.5 wp=1.68
xrn9 act lo1 hi2 rown9 vdd vss lamwell_nand3 wn=2.5 wp=1.68
xrn10 act lo2 hi2 rown10 vdd vss lamwell_nand3 wn=2.5 wp=1.68
xrn11 act lo3 hi2 rown11 vdd vss lamwell_nand3 wn=2.5 wp=1.68
xrn12 act lo0 hi3 rown12 vdd vss lamwell_nand3 wn=2.5 wp=1.68
xrn13 act lo1 hi3 rown13 vdd vss lamwell_nand3 wn=2.5 wp=1.68
xrn14 act lo2 hi3 rown14 vdd vss lamwell_nand3 wn=2.5 wp=1.68
xrn15 act lo3 hi3 rown15 vdd vss lamwell_nand3 wn=2.5 wp=1.68

* row select drivers: two level shifters and the word-line nand on each
* sel carries about 16 um of gates, 22 fF of extracted wire and the word-line nand's Miller
* charge. At wp = 2 it took 8 ns to full swing at ss_cold, and the row's wells started late.
xrs0 rown0 sel0 vdd vss lamwell_inv wn=2.0 wp=8.0
xrs1 rown1 sel1 vdd vss lamwell_inv wn=2.0 wp=8.0
xrs2 rown2 sel2 vdd vss lamwell_inv wn=2.0 wp=8.0
xrs3 rown3 sel3 vdd vss lamwell_inv wn=2.0 wp=8.0
xrs4 rown4 sel4 vdd vss lamwell_inv wn=2.0 wp=8.0
xrs5 rown5 sel5 vdd vss lamwell_inv wn=2.0 wp=8.0
xrs6 rown6 sel6 vdd vss lamwell_inv wn=2.0 wp=8.0
xrs7 rown7 sel7 vdd vss lamwell_inv wn=2.0 wp=8.0
xrs8 rown8 sel8 vdd vss lamwell_inv wn=2.0 wp=8.0
xrs9 rown9 sel9 vdd vss lamwell_inv wn=2.0 wp=8.0
xrs10 rown10 sel10 vdd vss lamwell_inv wn=2.0 wp=8.0
xrs11 rown11 sel11 vdd vss lamwell_inv wn=2.0 wp=8.0
xrs12 rown12 sel12 vdd vss lamwell_inv wn=2.0 wp=8.0
xrs13 rown13 sel13 vdd vss lamwell_inv wn=2.0 wp=8.0
xrs14 rown14 sel14 vdd vss lamwell_inv wn=2.0 wp=8.0
xrs15 rown15 sel15 vdd vss lamwell_inv wn=2.0 wp=8.0
.ends lamwell_decoder
