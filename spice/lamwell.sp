.include lamwell_periphery.sp
.include lamwell_row.sp
.include lamwell_well_hold.sp

.subckt lamwell clk a0 a1 a2 a3 we d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 start code0 code1 code2 code3 cal_active rep_q dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 dout10 dout11 dout12 dout13 dout14 dout15 vdd vss vpb vnb
xper vdd vss vpb vnb clk a0 a1 a2 a3 we d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 start code0 code1 code2 code3 cal_active rep_q dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 dout10 dout11 dout12 dout13 dout14 dout15 sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15 wlen bl0 blb0 bl1 blb1 bl2 blb2 bl3 blb3 bl4 blb4 bl5 blb5 bl6 blb6 bl7 blb7 bl8 blb8 bl9 blb9 bl10 blb10 bl11 blb11 bl12 blb12 bl13 blb13 bl14 blb14 bl15 blb15 rbl rblb lamwell_periphery

* p-well hold gate for power-up
xwellhold vdd vss vpb vnb hold lamwell_well_hold

* rows, each in its own deep n-well tub
xrow0 sel0 wlen bl0 blb0 bl1 blb1 bl2 blb2 bl3 blb3 bl4 blb4 bl5 blb5 bl6 blb6 bl7 blb7 bl8 blb8 bl9 blb9 bl10 blb10 bl11 blb11 bl12 blb12 bl13 blb13 bl14 blb14 bl15 blb15 rbl rblb nw0 pw0 vdd vss vpb vnb hold lamwell_row
xrow1 sel1 wlen bl0 blb0 bl1 blb1 bl2 blb2 bl3 blb3 bl4 blb4 bl5 blb5 bl6 blb6 bl7 blb7 bl8 blb8 bl9 blb9 bl10 blb10 bl11 blb11 bl12 blb12 bl13 blb13 bl14 blb14 bl15 blb15 rbl rblb nw1 pw1 vdd vss vpb vnb hold lamwell_row
xrow2 sel2 wlen bl0 blb0 bl1 blb1 bl2 blb2 bl3 blb3 bl4 blb4 bl5 blb5 bl6 blb6 bl7 blb7 bl8 blb8 bl9 blb9 bl10 blb10 bl11 blb11 bl12 blb12 bl13 blb13 bl14 blb14 bl15 blb15 rbl rblb nw2 pw2 vdd vss vpb vnb hold lamwell_row
xrow3 sel3 wlen bl0 blb0 bl1 blb1 bl2 blb2 bl3 blb3 bl4 blb4 bl5 blb5 bl6 blb6 bl7 blb7 bl8 blb8 bl9 blb9 bl10 blb10 bl11 blb11 bl12 blb12 bl13 blb13 bl14 blb14 bl15 blb15 rbl rblb nw3 pw3 vdd vss vpb vnb hold lamwell_row
xrow4 sel4 wlen bl0 blb0 bl1 blb1 bl2 blb2 bl3 blb3 bl4 blb4 bl5 blb5 bl6 blb6 bl7 blb7 bl8 blb8 bl9 blb9 bl10 blb10 bl11 blb11 bl12 blb12 bl13 blb13 bl14 blb14 bl15 blb15 rbl rblb nw4 pw4 vdd vss vpb vnb hold lamwell_row
xrow5 sel5 wlen bl0 blb0 bl1 blb1 bl2 blb2 bl3 blb3 bl4 blb4 bl5 blb5 bl6 blb6 bl7 blb7 bl8 blb8 bl9 blb9 bl10 blb10 bl11 blb11 bl12 blb12 bl13 blb13 bl14 blb14 bl15 blb15 rbl rblb nw5 pw5 vdd vss vpb vnb hold lamwell_row
xrow6 sel6 wlen bl0 blb0 bl1 blb1 bl2 blb2 bl3 blb3 bl4 blb4 bl5 blb5 bl6 blb6 bl7 blb7 bl8 blb8 bl9 blb9 bl10 blb10 bl11 blb11 bl12 blb12 bl13 blb13 bl14 blb14 bl15 blb15 rbl rblb nw6 pw6 vdd vss vpb vnb hold lamwell_row
xrow7 sel7 wlen bl0 blb0 bl1 blb1 bl2 blb2 bl3 blb3 bl4 blb4 bl5 blb5 bl6 blb6 bl7 blb7 bl8 blb8 bl9 blb9 bl10 blb10 bl11 blb11 bl12 blb12 bl13 blb13 bl14 blb14 bl15 blb15 rbl rblb nw7 pw7 vdd vss vpb vnb hold lamwell_row
xrow8 sel8 wlen bl0 blb0 bl1 blb1 bl2 blb2 bl3 blb3 bl4 blb4 bl5 blb5 bl6 blb6 bl7 blb7 bl8 blb8 bl9 blb9 bl10 blb10 bl11 blb11 bl12 blb12 bl13 blb13 bl14 blb14 bl15 blb15 rbl rblb nw8 pw8 vdd vss vpb vnb hold lamwell_row
xrow9 sel9 wlen bl0 blb0 bl1 blb1 bl2 blb2 bl3 blb3 bl4 blb4 bl5 blb5 bl6 blb6 bl7 blb7 bl8 blb8 bl9 blb9 bl10 blb10 bl11 blb11 bl12 blb12 bl13 blb13 bl14 blb14 bl15 blb15 rbl rblb nw9 pw9 vdd vss vpb vnb hold lamwell_row
xrow10 sel10 wlen bl0 blb0 bl1 blb1 bl2 blb2 bl3 blb3 bl4 blb4 bl5 blb5 bl6 blb6 bl7 blb7 bl8 blb8 bl9 blb9 bl10 blb10 bl11 blb11 bl12 blb12 bl13 blb13 bl14 blb14 bl15 blb15 rbl rblb nw10 pw10 vdd vss vpb vnb hold lamwell_row
xrow11 sel11 wlen bl0 blb0 bl1 blb1 bl2 blb2 bl3 blb3 bl4 blb4 bl5 blb5 bl6 blb6 bl7 blb7 bl8 blb8 bl9 blb9 bl10 blb10 bl11 blb11 bl12 blb12 bl13 blb13 bl14 blb14 bl15 blb15 rbl rblb nw11 pw11 vdd vss vpb vnb hold lamwell_row
xrow12 sel12 wlen bl0 blb0 bl1 blb1 bl2 blb2 bl3 blb3 bl4 blb4 bl5 blb5 bl6 blb6 bl7 blb7 bl8 blb8 bl9 blb9 bl10 blb10 bl11 blb11 bl12 blb12 bl13 blb13 bl14 blb14 bl15 blb15 rbl rblb nw12 pw12 vdd vss vpb vnb hold lamwell_row
xrow13 sel13 wlen bl0 blb0 bl1 blb1 bl2 blb2 bl3 blb3 bl4 blb4 bl5 blb5 bl6 blb6 bl7 blb7 bl8 blb8 bl9 blb9 bl10 blb10 bl11 blb11 bl12 blb12 bl13 blb13 bl14 blb14 bl15 blb15 rbl rblb nw13 pw13 vdd vss vpb vnb hold lamwell_row
xrow14 sel14 wlen bl0 blb0 bl1 blb1 bl2 blb2 bl3 blb3 bl4 blb4 bl5 blb5 bl6 blb6 bl7 blb7 bl8 blb8 bl9 blb9 bl10 blb10 bl11 blb11 bl12 blb12 bl13 blb13 bl14 blb14 bl15 blb15 rbl rblb nw14 pw14 vdd vss vpb vnb hold lamwell_row
xrow15 sel15 wlen bl0 blb0 bl1 blb1 bl2 blb2 bl3 blb3 bl4 blb4 bl5 blb5 bl6 blb6 bl7 blb7 bl8 blb8 bl9 blb9 bl10 blb10 bl11 blb11 bl12 blb12 bl13 blb13 bl14 blb14 bl15 blb15 rbl rblb nw15 pw15 vdd vss vpb vnb hold lamwell_row

* tub junctions of each row as drawn: p-well to deep n-well (143 um2), substrate to deep n-well (370 um2)
xtubp0 pw0 nw0 lamwell_tub_pw area=143 perim=112
xtubs0 vss nw0 lamwell_tub_ps area=370 perim=143
xtubp1 pw1 nw1 lamwell_tub_pw area=143 perim=112
xtubs1 vss nw1 lamwell_tub_ps area=370 perim=143
xtubp2 pw2 nw2 lamwell_tub_pw area=143 perim=112
xtubs2 vss nw2 lamwell_tub_ps area=370 perim=143
xtubp3 pw3 nw3 lamwell_tub_pw area=143 perim=112
xtubs3 vss nw3 lamwell_tub_ps area=370 perim=143
xtubp4 pw4 nw4 lamwell_tub_pw area=143 perim=112
xtubs4 vss nw4 lamwell_tub_ps area=370 perim=143
xtubp5 pw5 nw5 lamwell_tub_pw area=143 perim=112
xtubs5 vss nw5 lamwell_tub_ps area=370 perim=143
xtubp6 pw6 nw6 lamwell_tub_pw area=143 perim=112
xtubs6 vss nw6 lamwell_tub_ps area=370 perim=143
xtubp7 pw7 nw7 lamwell_tub_pw area=143 perim=112
xtubs7 vss nw7 lamwell_tub_ps area=370 perim=143
xtubp8 pw8 nw8 lamwell_tub_pw area=143 perim=112
xtubs8 vss nw8 lamwell_tub_ps area=370 perim=143
xtubp9 pw9 nw9 lamwell_tub_pw area=143 perim=112
xtubs9 vss nw9 lamwell_tub_ps area=370 perim=143
xtubp10 pw10 nw10 lamwell_tub_pw area=143 perim=112
xtubs10 vss nw10 lamwell_tub_ps area=370 perim=143
xtubp11 pw11 nw11 lamwell_tub_pw area=143 perim=112
xtubs11 vss nw11 lamwell_tub_ps area=370 perim=143
xtubp12 pw12 nw12 lamwell_tub_pw area=143 perim=112
xtubs12 vss nw12 lamwell_tub_ps area=370 perim=143
xtubp13 pw13 nw13 lamwell_tub_pw area=143 perim=112
xtubs13 vss nw13 lamwell_tub_ps area=370 perim=143
xtubp14 pw14 nw14 lamwell_tub_pw area=143 perim=112
xtubs14 vss nw14 lamwell_tub_ps area=370 perim=143
xtubp15 pw15 nw15 lamwell_tub_pw area=143 perim=112
xtubs15 vss nw15 lamwell_tub_ps area=370 perim=143
.ends lamwell
