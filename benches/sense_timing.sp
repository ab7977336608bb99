sense timing slice, replica pass and data split at sae for every code
.include $ROOT/spice/lamwell_row.sp

vdd vdd 0 {vdd}
vpb vpb 0 {vpb}
vnb vnb 0 {vnb}

* one access phase and the next clock edge, 100 ps edges through 100 ohm
* start clears the replica latches, act opens the trial, act falls before wlen at the end
vpre prei 0 pwl(0 0 1n 0 1.1n {vdd} 36n {vdd} 36.1n 0 40n 0 40.1n {vdd})
rpre prei pre_n 100
vstart starti 0 pwl(0 0 0.2n 0 0.3n {vdd} 0.5n {vdd} 0.6n 0)
rstart starti start 100
vact acti 0 pwl(0 0 2n 0 2.1n {vdd} 34n {vdd} 34.1n 0 41n 0 41.1n {vdd})
ract acti act 100
vwlen wleni 0 pwl(0 0 4n 0 4.1n {vdd} 35n {vdd} 35.1n 0)

* Each code has its own row, replica column, far data column and delay line.
* The row is selected from the start, so its wells sit at vdd and vss well before wlen.
* Bitlines carry 25 fF of wire and the junctions of 15 dormant cells (3.75 fF).
* sae carries the replica and one data column here, and 153 fF for the other 15 columns, the done
* logic and the wire. The other 14 bitline pairs of the row are held at vdd.

rwlen0 wleni wlen0 500
xrow0 vdd wlen0 vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd bl14_0 blb14_0 bl0 blb0 rbl0 rblb0 nw0 pw0 vdd 0 vpb vnb lamwell_row
xtubp0 pw0 nw0 sky130_fd_pr__model__parasitic__diode_pw2dn area=150 perim=100
xtubs0 0 nw0 sky130_fd_pr__model__parasitic__diode_ps2dn area=500 perim=130
cbl0 bl0 0 28.75f
cblb0 blb0 0 28.75f
crbl0 rbl0 0 28.75f
crblb0 rblb0 0 28.75f
cbl14_0 bl14_0 0 28.75f
cblb14_0 blb14_0 0 28.75f
xpre14_0 bl14_0 pre_n vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpreb14_0 blb14_0 pre_n vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnd0 wlen0 vdd rdn0 vdd 0 lamwell_nand2
xiv0 rdn0 rd0 vdd 0 lamwell_inv
xdl0 rd0 0 0 0 0 sae0 vdd 0 lamwell_delay_line
csae0 sae0 0 153f
xrc0 rbl0 rblb0 pre_n sae0 start act wlen0 rep_q0 vdd 0 lamwell_replica_column
xcol0 bl0 blb0 pre_n 0 0 sae0 dout0 vdd 0 lamwell_column
cdout0 dout0 0 20f

rwlen1 wleni wlen1 500
xrow1 vdd wlen1 vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd bl14_1 blb14_1 bl1 blb1 rbl1 rblb1 nw1 pw1 vdd 0 vpb vnb lamwell_row
xtubp1 pw1 nw1 sky130_fd_pr__model__parasitic__diode_pw2dn area=150 perim=100
xtubs1 0 nw1 sky130_fd_pr__model__parasitic__diode_ps2dn area=500 perim=130
cbl1 bl1 0 28.75f
cblb1 blb1 0 28.75f
crbl1 rbl1 0 28.75f
crblb1 rblb1 0 28.75f
cbl14_1 bl14_1 0 28.75f
cblb14_1 blb14_1 0 28.75f
xpre14_1 bl14_1 pre_n vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpreb14_1 blb14_1 pre_n vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnd1 wlen1 vdd rdn1 vdd 0 lamwell_nand2
xiv1 rdn1 rd1 vdd 0 lamwell_inv
xdl1 rd1 vdd 0 0 0 sae1 vdd 0 lamwell_delay_line
csae1 sae1 0 153f
xrc1 rbl1 rblb1 pre_n sae1 start act wlen1 rep_q1 vdd 0 lamwell_replica_column
xcol1 bl1 blb1 pre_n 0 0 sae1 dout1 vdd 0 lamwell_column
cdout1 dout1 0 20f

rwlen2 wleni wlen2 500
xrow2 vdd wlen2 vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd bl14_2 blb14_2 bl2 blb2 rbl2 rblb2 nw2 pw2 vdd 0 vpb vnb lamwell_row
xtubp2 pw2 nw2 sky130_fd_pr__model__parasitic__diode_pw2dn area=150 perim=100
xtubs2 0 nw2 sky130_fd_pr__model__parasitic__diode_ps2dn area=500 perim=130
cbl2 bl2 0 28.75f
cblb2 blb2 0 28.75f
crbl2 rbl2 0 28.75f
crblb2 rblb2 0 28.75f
cbl14_2 bl14_2 0 28.75f
cblb14_2 blb14_2 0 28.75f
xpre14_2 bl14_2 pre_n vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpreb14_2 blb14_2 pre_n vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnd2 wlen2 vdd rdn2 vdd 0 lamwell_nand2
xiv2 rdn2 rd2 vdd 0 lamwell_inv
xdl2 rd2 0 vdd 0 0 sae2 vdd 0 lamwell_delay_line
csae2 sae2 0 153f
xrc2 rbl2 rblb2 pre_n sae2 start act wlen2 rep_q2 vdd 0 lamwell_replica_column
xcol2 bl2 blb2 pre_n 0 0 sae2 dout2 vdd 0 lamwell_column
cdout2 dout2 0 20f

rwlen3 wleni wlen3 500
xrow3 vdd wlen3 vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd bl14_3 blb14_3 bl3 blb3 rbl3 rblb3 nw3 pw3 vdd 0 vpb vnb lamwell_row
xtubp3 pw3 nw3 sky130_fd_pr__model__parasitic__diode_pw2dn area=150 perim=100
xtubs3 0 nw3 sky130_fd_pr__model__parasitic__diode_ps2dn area=500 perim=130
cbl3 bl3 0 28.75f
cblb3 blb3 0 28.75f
crbl3 rbl3 0 28.75f
crblb3 rblb3 0 28.75f
cbl14_3 bl14_3 0 28.75f
cblb14_3 blb14_3 0 28.75f
xpre14_3 bl14_3 pre_n vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpreb14_3 blb14_3 pre_n vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnd3 wlen3 vdd rdn3 vdd 0 lamwell_nand2
xiv3 rdn3 rd3 vdd 0 lamwell_inv
xdl3 rd3 vdd vdd 0 0 sae3 vdd 0 lamwell_delay_line
csae3 sae3 0 153f
xrc3 rbl3 rblb3 pre_n sae3 start act wlen3 rep_q3 vdd 0 lamwell_replica_column
xcol3 bl3 blb3 pre_n 0 0 sae3 dout3 vdd 0 lamwell_column
cdout3 dout3 0 20f

rwlen4 wleni wlen4 500
xrow4 vdd wlen4 vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd bl14_4 blb14_4 bl4 blb4 rbl4 rblb4 nw4 pw4 vdd 0 vpb vnb lamwell_row
xtubp4 pw4 nw4 sky130_fd_pr__model__parasitic__diode_pw2dn area=150 perim=100
xtubs4 0 nw4 sky130_fd_pr__model__parasitic__diode_ps2dn area=500 perim=130
cbl4 bl4 0 28.75f
cblb4 blb4 0 28.75f
crbl4 rbl4 0 28.75f
crblb4 rblb4 0 28.75f
cbl14_4 bl14_4 0 28.75f
cblb14_4 blb14_4 0 28.75f
xpre14_4 bl14_4 pre_n vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpreb14_4 blb14_4 pre_n vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnd4 wlen4 vdd rdn4 vdd 0 lamwell_nand2
xiv4 rdn4 rd4 vdd 0 lamwell_inv
xdl4 rd4 0 0 vdd 0 sae4 vdd 0 lamwell_delay_line
csae4 sae4 0 153f
xrc4 rbl4 rblb4 pre_n sae4 start act wlen4 rep_q4 vdd 0 lamwell_replica_column
xcol4 bl4 blb4 pre_n 0 0 sae4 dout4 vdd 0 lamwell_column
cdout4 dout4 0 20f

rwlen5 wleni wlen5 500
xrow5 vdd wlen5 vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd bl14_5 blb14_5 bl5 blb5 rbl5 rblb5 nw5 pw5 vdd 0 vpb vnb lamwell_row
xtubp5 pw5 nw5 sky130_fd_pr__model__parasitic__diode_pw2dn area=150 perim=100
xtubs5 0 nw5 sky130_fd_pr__model__parasitic__diode_ps2dn area=500 perim=130
cbl5 bl5 0 28.75f
cblb5 blb5 0 28.75f
crbl5 rbl5 0 28.75f
crblb5 rblb5 0 28.75f
cbl14_5 bl14_5 0 28.75f
cblb14_5 blb14_5 0 28.75f
xpre14_5 bl14_5 pre_n vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpreb14_5 blb14_5 pre_n vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnd5 wlen5 vdd rdn5 vdd 0 lamwell_nand2
xiv5 rdn5 rd5 vdd 0 lamwell_inv
xdl5 rd5 vdd 0 vdd 0 sae5 vdd 0 lamwell_delay_line
csae5 sae5 0 153f
xrc5 rbl5 rblb5 pre_n sae5 start act wlen5 rep_q5 vdd 0 lamwell_replica_column
xcol5 bl5 blb5 pre_n 0 0 sae5 dout5 vdd 0 lamwell_column
cdout5 dout5 0 20f

rwlen6 wleni wlen6 500
xrow6 vdd wlen6 vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd bl14_6 blb14_6 bl6 blb6 rbl6 rblb6 nw6 pw6 vdd 0 vpb vnb lamwell_row
xtubp6 pw6 nw6 sky130_fd_pr__model__parasitic__diode_pw2dn area=150 perim=100
xtubs6 0 nw6 sky130_fd_pr__model__parasitic__diode_ps2dn area=500 perim=130
cbl6 bl6 0 28.75f
cblb6 blb6 0 28.75f
crbl6 rbl6 0 28.75f
crblb6 rblb6 0 28.75f
cbl14_6 bl14_6 0 28.75f
cblb14_6 blb14_6 0 28.75f
xpre14_6 bl14_6 pre_n vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpreb14_6 blb14_6 pre_n vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnd6 wlen6 vdd rdn6 vdd 0 lamwell_nand2
xiv6 rdn6 rd6 vdd 0 lamwell_inv
xdl6 rd6 0 vdd vdd 0 sae6 vdd 0 lamwell_delay_line
csae6 sae6 0 153f
xrc6 rbl6 rblb6 pre_n sae6 start act wlen6 rep_q6 vdd 0 lamwell_replica_column
xcol6 bl6 blb6 pre_n 0 0 sae6 dout6 vdd 0 lamwell_column
cdout6 dout6 0 20f

rwlen7 wleni wlen7 500
xrow7 vdd wlen7 vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd bl14_7 blb14_7 bl7 blb7 rbl7 rblb7 nw7 pw7 vdd 0 vpb vnb lamwell_row
xtubp7 pw7 nw7 sky130_fd_pr__model__parasitic__diode_pw2dn area=150 perim=100
xtubs7 0 nw7 sky130_fd_pr__model__parasitic__diode_ps2dn area=500 perim=130
cbl7 bl7 0 28.75f
cblb7 blb7 0 28.75f
crbl7 rbl7 0 28.75f
crblb7 rblb7 0 28.75f
cbl14_7 bl14_7 0 28.75f
cblb14_7 blb14_7 0 28.75f
xpre14_7 bl14_7 pre_n vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpreb14_7 blb14_7 pre_n vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnd7 wlen7 vdd rdn7 vdd 0 lamwell_nand2
xiv7 rdn7 rd7 vdd 0 lamwell_inv
xdl7 rd7 vdd vdd vdd 0 sae7 vdd 0 lamwell_delay_line
csae7 sae7 0 153f
xrc7 rbl7 rblb7 pre_n sae7 start act wlen7 rep_q7 vdd 0 lamwell_replica_column
xcol7 bl7 blb7 pre_n 0 0 sae7 dout7 vdd 0 lamwell_column
cdout7 dout7 0 20f

rwlen8 wleni wlen8 500
xrow8 vdd wlen8 vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd bl14_8 blb14_8 bl8 blb8 rbl8 rblb8 nw8 pw8 vdd 0 vpb vnb lamwell_row
xtubp8 pw8 nw8 sky130_fd_pr__model__parasitic__diode_pw2dn area=150 perim=100
xtubs8 0 nw8 sky130_fd_pr__model__parasitic__diode_ps2dn area=500 perim=130
cbl8 bl8 0 28.75f
cblb8 blb8 0 28.75f
crbl8 rbl8 0 28.75f
crblb8 rblb8 0 28.75f
cbl14_8 bl14_8 0 28.75f
cblb14_8 blb14_8 0 28.75f
xpre14_8 bl14_8 pre_n vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpreb14_8 blb14_8 pre_n vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnd8 wlen8 vdd rdn8 vdd 0 lamwell_nand2
xiv8 rdn8 rd8 vdd 0 lamwell_inv
xdl8 rd8 0 0 0 vdd sae8 vdd 0 lamwell_delay_line
csae8 sae8 0 153f
xrc8 rbl8 rblb8 pre_n sae8 start act wlen8 rep_q8 vdd 0 lamwell_replica_column
xcol8 bl8 blb8 pre_n 0 0 sae8 dout8 vdd 0 lamwell_column
cdout8 dout8 0 20f

rwlen9 wleni wlen9 500
xrow9 vdd wlen9 vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd bl14_9 blb14_9 bl9 blb9 rbl9 rblb9 nw9 pw9 vdd 0 vpb vnb lamwell_row
xtubp9 pw9 nw9 sky130_fd_pr__model__parasitic__diode_pw2dn area=150 perim=100
xtubs9 0 nw9 sky130_fd_pr__model__parasitic__diode_ps2dn area=500 perim=130
cbl9 bl9 0 28.75f
cblb9 blb9 0 28.75f
crbl9 rbl9 0 28.75f
crblb9 rblb9 0 28.75f
cbl14_9 bl14_9 0 28.75f
cblb14_9 blb14_9 0 28.75f
xpre14_9 bl14_9 pre_n vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpreb14_9 blb14_9 pre_n vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnd9 wlen9 vdd rdn9 vdd 0 lamwell_nand2
xiv9 rdn9 rd9 vdd 0 lamwell_inv
xdl9 rd9 vdd 0 0 vdd sae9 vdd 0 lamwell_delay_line
csae9 sae9 0 153f
xrc9 rbl9 rblb9 pre_n sae9 start act wlen9 rep_q9 vdd 0 lamwell_replica_column
xcol9 bl9 blb9 pre_n 0 0 sae9 dout9 vdd 0 lamwell_column
cdout9 dout9 0 20f

rwlen10 wleni wlen10 500
xrow10 vdd wlen10 vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd bl14_10 blb14_10 bl10 blb10 rbl10 rblb10 nw10 pw10 vdd 0 vpb vnb lamwell_row
xtubp10 pw10 nw10 sky130_fd_pr__model__parasitic__diode_pw2dn area=150 perim=100
xtubs10 0 nw10 sky130_fd_pr__model__parasitic__diode_ps2dn area=500 perim=130
cbl10 bl10 0 28.75f
cblb10 blb10 0 28.75f
crbl10 rbl10 0 28.75f
crblb10 rblb10 0 28.75f
cbl14_10 bl14_10 0 28.75f
cblb14_10 blb14_10 0 28.75f
xpre14_10 bl14_10 pre_n vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpreb14_10 blb14_10 pre_n vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnd10 wlen10 vdd rdn10 vdd 0 lamwell_nand2
xiv10 rdn10 rd10 vdd 0 lamwell_inv
xdl10 rd10 0 vdd 0 vdd sae10 vdd 0 lamwell_delay_line
csae10 sae10 0 153f
xrc10 rbl10 rblb10 pre_n sae10 start act wlen10 rep_q10 vdd 0 lamwell_replica_column
xcol10 bl10 blb10 pre_n 0 0 sae10 dout10 vdd 0 lamwell_column
cdout10 dout10 0 20f

rwlen11 wleni wlen11 500
xrow11 vdd wlen11 vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd bl14_11 blb14_11 bl11 blb11 rbl11 rblb11 nw11 pw11 vdd 0 vpb vnb lamwell_row
xtubp11 pw11 nw11 sky130_fd_pr__model__parasitic__diode_pw2dn area=150 perim=100
xtubs11 0 nw11 sky130_fd_pr__model__parasitic__diode_ps2dn area=500 perim=130
cbl11 bl11 0 28.75f
cblb11 blb11 0 28.75f
crbl11 rbl11 0 28.75f
crblb11 rblb11 0 28.75f
cbl14_11 bl14_11 0 28.75f
cblb14_11 blb14_11 0 28.75f
xpre14_11 bl14_11 pre_n vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpreb14_11 blb14_11 pre_n vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnd11 wlen11 vdd rdn11 vdd 0 lamwell_nand2
xiv11 rdn11 rd11 vdd 0 lamwell_inv
xdl11 rd11 vdd vdd 0 vdd sae11 vdd 0 lamwell_delay_line
csae11 sae11 0 153f
xrc11 rbl11 rblb11 pre_n sae11 start act wlen11 rep_q11 vdd 0 lamwell_replica_column
xcol11 bl11 blb11 pre_n 0 0 sae11 dout11 vdd 0 lamwell_column
cdout11 dout11 0 20f

rwlen12 wleni wlen12 500
xrow12 vdd wlen12 vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd bl14_12 blb14_12 bl12 blb12 rbl12 rblb12 nw12 pw12 vdd 0 vpb vnb lamwell_row
xtubp12 pw12 nw12 sky130_fd_pr__model__parasitic__diode_pw2dn area=150 perim=100
xtubs12 0 nw12 sky130_fd_pr__model__parasitic__diode_ps2dn area=500 perim=130
cbl12 bl12 0 28.75f
cblb12 blb12 0 28.75f
crbl12 rbl12 0 28.75f
crblb12 rblb12 0 28.75f
cbl14_12 bl14_12 0 28.75f
cblb14_12 blb14_12 0 28.75f
xpre14_12 bl14_12 pre_n vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpreb14_12 blb14_12 pre_n vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnd12 wlen12 vdd rdn12 vdd 0 lamwell_nand2
xiv12 rdn12 rd12 vdd 0 lamwell_inv
xdl12 rd12 0 0 vdd vdd sae12 vdd 0 lamwell_delay_line
csae12 sae12 0 153f
xrc12 rbl12 rblb12 pre_n sae12 start act wlen12 rep_q12 vdd 0 lamwell_replica_column
xcol12 bl12 blb12 pre_n 0 0 sae12 dout12 vdd 0 lamwell_column
cdout12 dout12 0 20f

rwlen13 wleni wlen13 500
xrow13 vdd wlen13 vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd bl14_13 blb14_13 bl13 blb13 rbl13 rblb13 nw13 pw13 vdd 0 vpb vnb lamwell_row
xtubp13 pw13 nw13 sky130_fd_pr__model__parasitic__diode_pw2dn area=150 perim=100
xtubs13 0 nw13 sky130_fd_pr__model__parasitic__diode_ps2dn area=500 perim=130
cbl13 bl13 0 28.75f
cblb13 blb13 0 28.75f
crbl13 rbl13 0 28.75f
crblb13 rblb13 0 28.75f
cbl14_13 bl14_13 0 28.75f
cblb14_13 blb14_13 0 28.75f
xpre14_13 bl14_13 pre_n vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpreb14_13 blb14_13 pre_n vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnd13 wlen13 vdd rdn13 vdd 0 lamwell_nand2
xiv13 rdn13 rd13 vdd 0 lamwell_inv
xdl13 rd13 vdd 0 vdd vdd sae13 vdd 0 lamwell_delay_line
csae13 sae13 0 153f
xrc13 rbl13 rblb13 pre_n sae13 start act wlen13 rep_q13 vdd 0 lamwell_replica_column
xcol13 bl13 blb13 pre_n 0 0 sae13 dout13 vdd 0 lamwell_column
cdout13 dout13 0 20f

rwlen14 wleni wlen14 500
xrow14 vdd wlen14 vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd bl14_14 blb14_14 bl14 blb14 rbl14 rblb14 nw14 pw14 vdd 0 vpb vnb lamwell_row
xtubp14 pw14 nw14 sky130_fd_pr__model__parasitic__diode_pw2dn area=150 perim=100
xtubs14 0 nw14 sky130_fd_pr__model__parasitic__diode_ps2dn area=500 perim=130
cbl14 bl14 0 28.75f
cblb14 blb14 0 28.75f
crbl14 rbl14 0 28.75f
crblb14 rblb14 0 28.75f
cbl14_14 bl14_14 0 28.75f
cblb14_14 blb14_14 0 28.75f
xpre14_14 bl14_14 pre_n vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpreb14_14 blb14_14 pre_n vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnd14 wlen14 vdd rdn14 vdd 0 lamwell_nand2
xiv14 rdn14 rd14 vdd 0 lamwell_inv
xdl14 rd14 0 vdd vdd vdd sae14 vdd 0 lamwell_delay_line
csae14 sae14 0 153f
xrc14 rbl14 rblb14 pre_n sae14 start act wlen14 rep_q14 vdd 0 lamwell_replica_column
xcol14 bl14 blb14 pre_n 0 0 sae14 dout14 vdd 0 lamwell_column
cdout14 dout14 0 20f

rwlen15 wleni wlen15 500
xrow15 vdd wlen15 vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd bl14_15 blb14_15 bl15 blb15 rbl15 rblb15 nw15 pw15 vdd 0 vpb vnb lamwell_row
xtubp15 pw15 nw15 sky130_fd_pr__model__parasitic__diode_pw2dn area=150 perim=100
xtubs15 0 nw15 sky130_fd_pr__model__parasitic__diode_ps2dn area=500 perim=130
cbl15 bl15 0 28.75f
cblb15 blb15 0 28.75f
crbl15 rbl15 0 28.75f
crblb15 rblb15 0 28.75f
cbl14_15 bl14_15 0 28.75f
cblb14_15 blb14_15 0 28.75f
xpre14_15 bl14_15 pre_n vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpreb14_15 blb14_15 pre_n vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnd15 wlen15 vdd rdn15 vdd 0 lamwell_nand2
xiv15 rdn15 rd15 vdd 0 lamwell_inv
xdl15 rd15 vdd vdd vdd vdd sae15 vdd 0 lamwell_delay_line
csae15 sae15 0 153f
xrc15 rbl15 rblb15 pre_n sae15 start act wlen15 rep_q15 vdd 0 lamwell_replica_column
xcol15 bl15 blb15 pre_n 0 0 sae15 dout15 vdd 0 lamwell_column
cdout15 dout15 0 20f

* data 0 in the far column, data 1 beside it
.ic v(xrow0.xc15.q)=0 v(xrow0.xc15.qb)={vdd} v(xrow0.xc14.q)={vdd} v(xrow0.xc14.qb)=0
.ic v(xrow1.xc15.q)=0 v(xrow1.xc15.qb)={vdd} v(xrow1.xc14.q)={vdd} v(xrow1.xc14.qb)=0
.ic v(xrow2.xc15.q)=0 v(xrow2.xc15.qb)={vdd} v(xrow2.xc14.q)={vdd} v(xrow2.xc14.qb)=0
.ic v(xrow3.xc15.q)=0 v(xrow3.xc15.qb)={vdd} v(xrow3.xc14.q)={vdd} v(xrow3.xc14.qb)=0
.ic v(xrow4.xc15.q)=0 v(xrow4.xc15.qb)={vdd} v(xrow4.xc14.q)={vdd} v(xrow4.xc14.qb)=0
.ic v(xrow5.xc15.q)=0 v(xrow5.xc15.qb)={vdd} v(xrow5.xc14.q)={vdd} v(xrow5.xc14.qb)=0
.ic v(xrow6.xc15.q)=0 v(xrow6.xc15.qb)={vdd} v(xrow6.xc14.q)={vdd} v(xrow6.xc14.qb)=0
.ic v(xrow7.xc15.q)=0 v(xrow7.xc15.qb)={vdd} v(xrow7.xc14.q)={vdd} v(xrow7.xc14.qb)=0
.ic v(xrow8.xc15.q)=0 v(xrow8.xc15.qb)={vdd} v(xrow8.xc14.q)={vdd} v(xrow8.xc14.qb)=0
.ic v(xrow9.xc15.q)=0 v(xrow9.xc15.qb)={vdd} v(xrow9.xc14.q)={vdd} v(xrow9.xc14.qb)=0
.ic v(xrow10.xc15.q)=0 v(xrow10.xc15.qb)={vdd} v(xrow10.xc14.q)={vdd} v(xrow10.xc14.qb)=0
.ic v(xrow11.xc15.q)=0 v(xrow11.xc15.qb)={vdd} v(xrow11.xc14.q)={vdd} v(xrow11.xc14.qb)=0
.ic v(xrow12.xc15.q)=0 v(xrow12.xc15.qb)={vdd} v(xrow12.xc14.q)={vdd} v(xrow12.xc14.qb)=0
.ic v(xrow13.xc15.q)=0 v(xrow13.xc15.qb)={vdd} v(xrow13.xc14.q)={vdd} v(xrow13.xc14.qb)=0
.ic v(xrow14.xc15.q)=0 v(xrow14.xc15.qb)={vdd} v(xrow14.xc14.q)={vdd} v(xrow14.xc14.qb)=0
.ic v(xrow15.xc15.q)=0 v(xrow15.xc15.qb)={vdd} v(xrow15.xc14.q)={vdd} v(xrow15.xc14.qb)=0

.control
save v(vdd) v(wlen0) v(pre_n) v(act) v(sae0) v(rep_q0) v(bl0) v(blb0) v(rbl0) v(sae1) v(rep_q1) v(bl1) v(blb1) v(rbl1) v(sae2) v(rep_q2) v(bl2) v(blb2) v(rbl2) v(sae3) v(rep_q3) v(bl3) v(blb3) v(rbl3) v(sae4) v(rep_q4) v(bl4) v(blb4) v(rbl4) v(sae5) v(rep_q5) v(bl5) v(blb5) v(rbl5) v(sae6) v(rep_q6) v(bl6) v(blb6) v(rbl6) v(sae7) v(rep_q7) v(bl7) v(blb7) v(rbl7) v(sae8) v(rep_q8) v(bl8) v(blb8) v(rbl8) v(sae9) v(rep_q9) v(bl9) v(blb9) v(rbl9) v(sae10) v(rep_q10) v(bl10) v(blb10) v(rbl10) v(sae11) v(rep_q11) v(bl11) v(blb11) v(rbl11) v(sae12) v(rep_q12) v(bl12) v(blb12) v(rbl12) v(sae13) v(rep_q13) v(bl13) v(blb13) v(rbl13) v(sae14) v(rep_q14) v(bl14) v(blb14) v(rbl14) v(sae15) v(rep_q15) v(bl15) v(blb15) v(rbl15)
tran 20p 44n
let half = v(vdd)[0]/2

* replica result held after the read and cleared by the next trial
let first_pass = -1
let pass_count = 0
let cleared_errors = 0
let k = 0
while k lt 16
  let held = -1
  meas tran held find v(rep_q$&k) at=38n
  let after = -1
  meas tran after find v(rep_q$&k) at=43.5n
  if held gt half
    let pass_count = pass_count + 1
    if first_pass lt 0
      let first_pass = k
    end
  end
  if after gt half
    let cleared_errors = cleared_errors + 1
  end
  let k = k + 1
end

* codes at or above the first pass that fail
let pass_gaps = -1
if first_pass ge 0
  let pass_gaps = 16 - first_pass - pass_count
end

* data split at the rise of sae, for the pass code and the kept code above it
let split_pass_mv = -1
let split_kept_mv = -1
if first_pass ge 0
  let code = first_pass
  let tsae = -1
  meas tran tsae when v(sae$&code)=$&half rise=1
  if tsae gt 0
    let high = -1
    let low = -1
    meas tran high find v(blb$&code) at=$&tsae
    meas tran low find v(bl$&code) at=$&tsae
    let split_pass_mv = 1000*(high - low)
  end
  if first_pass lt 15
    let code = first_pass + 1
    let tsae = -1
    meas tran tsae when v(sae$&code)=$&half rise=1
    if tsae gt 0
      let high = -1
      let low = -1
      meas tran high find v(blb$&code) at=$&tsae
      meas tran low find v(bl$&code) at=$&tsae
      let split_kept_mv = 1000*(high - low)
    end
  end
end

* wlen to sae at code 0 and code 15
let delay = -1
meas tran delay trig v(wlen0) val=$&half rise=1 targ v(sae0) val=$&half rise=1
let wlen_sae_code0_ns = 1e9*delay

* code 0 waveforms, every 0.5 ns from wlen
let t = 4n
while t lt 12.1n
  let sae_now = -1
  let rbl_now = -1
  let bl_now = -1
  let rep_now = -1
  meas tran sae_now find v(sae0) at=$&t
  meas tran rbl_now find v(rbl0) at=$&t
  meas tran bl_now find v(bl0) at=$&t
  meas tran rep_now find v(rep_q0) at=$&t
  echo "code 0 at $&t s: sae $&sae_now rbl $&rbl_now bl $&bl_now rep_q $&rep_now"
  let t = t + 0.5n
end

echo "first_pass_code = $&first_pass"
echo "pass_gaps = $&pass_gaps"
echo "cleared_errors = $&cleared_errors"
echo "split_pass_mv = $&split_pass_mv"
echo "split_kept_mv = $&split_kept_mv"
echo "wlen_sae_code0_ns = $&wlen_sae_code0_ns"
.endc
.end
