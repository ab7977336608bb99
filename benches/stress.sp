stress: supply ramp in datasheet order, writes and reads on rows 0 and 1, all 16 row drivers, then vdd down
* Gear, because with the trapezoidal rule the floating nodes between off devices reached 12 V.
.options method=gear
.include $ROOT/build/cal/lamwell_cal_cells.sp
.include $ROOT/spice/lamwell_periphery.sp
.include $ROOT/spice/lamwell_row.sp
.include $ROOT/spice/lamwell_well_hold.sp

* supplies in the datasheet's order: vnb, then vpb at its largest slew of 0.1 V/us, then vdd
* After the accesses, with the clock stopped low and every input low, vdd goes down first, as the
* datasheet orders, while vpb and vnb stay up: in 1 us in the first transient and 1 ms in the second.
.param tdown=18.4u tfall=1u
vnb vnb 0 pwl(0 0 0.5u {vnb})
vpb vpb 0 pwl(0 0 1u 0 17u {vpb})
vdd vdd 0 pwl(0 0 18.03u 0 18.05u {vdd} {tdown} {vdd} {tdown+tfall} 0)

* clock, first rising edge 50 ns after vdd, six edges, then stopped low
vclk clk_src 0 pulse(0 {vdd} 18.1u 100p 100p 24.9n 50n 6)
rclk clk_src clk 200

* pins change 1 ns after an edge and are latched at the next one, 100 ps edges through 500 ohm
* writes of 0xaaaa to word 0 and 0x5555 to word 1, then reads of both, start high until 251 ns after vdd
vstart start_src 0 pwl(0 {vdd} 18.301u {vdd} 18.3011u 0)
rstart start_src start 500
vwe we_src 0 pwl(0 0 18.101u 0 18.1011u {vdd} 18.201u {vdd} 18.2011u 0)
rwe we_src we 500
va0 a0_src 0 pwl(0 0 18.151u 0 18.1511u {vdd} 18.201u {vdd} 18.2011u 0 18.251u 0 18.2511u {vdd} 18.301u {vdd} 18.3011u 0)
ra0 a0_src a0 500
vlow pin_low 0 0
ra1 pin_low a1 500
ra2 pin_low a2 500
ra3 pin_low a3 500
vword0 word0_bit 0 pwl(0 0 18.101u 0 18.1011u {vdd} 18.151u {vdd} 18.1511u 0)
rd1 word0_bit d1 500
rd3 word0_bit d3 500
rd5 word0_bit d5 500
rd7 word0_bit d7 500
rd9 word0_bit d9 500
rd11 word0_bit d11 500
rd13 word0_bit d13 500
rd15 word0_bit d15 500
vword1 word1_bit 0 pwl(0 0 18.151u 0 18.1511u {vdd} 18.201u {vdd} 18.2011u 0)
rd0 word1_bit d0 500
rd2 word1_bit d2 500
rd4 word1_bit d4 500
rd6 word1_bit d6 500
rd8 word1_bit d8 500
rd10 word1_bit d10 500
rd12 word1_bit d12 500
rd14 word1_bit d14 500

* calibration logic as kit-cell transistors, held in reset by start
xcal clk start rep_q code0 code1 code2 code3 cal_active ready cal_fail vdd 0 lamwell_cal_cells
xper vdd 0 vpb vnb clk a0 a1 a2 a3 we d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 start code0 code1 code2 code3 cal_active rep_q dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 dout10 dout11 dout12 dout13 dout14 dout15 sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15 wlen bl0 blb0 bl1 blb1 bl2 blb2 bl3 blb3 bl4 blb4 bl5 blb5 bl6 blb6 bl7 blb7 bl8 blb8 bl9 blb9 bl10 blb10 bl11 blb11 bl12 blb12 bl13 blb13 bl14 blb14 bl15 blb15 rbl rblb lamwell_periphery

* p-well hold gate for power-up
xwellhold vdd 0 vpb vnb hold lamwell_well_hold

* rows 0 to 2 with their cells
xrow0 sel0 wlen bl0 blb0 bl1 blb1 bl2 blb2 bl3 blb3 bl4 blb4 bl5 blb5 bl6 blb6 bl7 blb7 bl8 blb8 bl9 blb9 bl10 blb10 bl11 blb11 bl12 blb12 bl13 blb13 bl14 blb14 bl15 blb15 rbl rblb nw0 pw0 vdd 0 vpb vnb hold lamwell_row
xrow1 sel1 wlen bl0 blb0 bl1 blb1 bl2 blb2 bl3 blb3 bl4 blb4 bl5 blb5 bl6 blb6 bl7 blb7 bl8 blb8 bl9 blb9 bl10 blb10 bl11 blb11 bl12 blb12 bl13 blb13 bl14 blb14 bl15 blb15 rbl rblb nw1 pw1 vdd 0 vpb vnb hold lamwell_row
xrow2 sel2 wlen bl0 blb0 bl1 blb1 bl2 blb2 bl3 blb3 bl4 blb4 bl5 blb5 bl6 blb6 bl7 blb7 bl8 blb8 bl9 blb9 bl10 blb10 bl11 blb11 bl12 blb12 bl13 blb13 bl14 blb14 bl15 blb15 rbl rblb nw2 pw2 vdd 0 vpb vnb hold lamwell_row

* rows 3 to 15: drivers only, with one row's word-line and well loads
xnwd3 sel3 nw3 vdd 0 vpb lamwell_nwell_driver
xpwd3 sel3 pw3 vdd 0 vnb gatevss3 gatevnb3 hold lamwell_pwell_driver
xwld3 sel3 wlen wl3 nw3 vdd 0 lamwell_wl_driver
cwl3 wl3 0 25f
cnw3 nw3 0 20f
cpw3 pw3 0 20f
xnwd4 sel4 nw4 vdd 0 vpb lamwell_nwell_driver
xpwd4 sel4 pw4 vdd 0 vnb gatevss4 gatevnb4 hold lamwell_pwell_driver
xwld4 sel4 wlen wl4 nw4 vdd 0 lamwell_wl_driver
cwl4 wl4 0 25f
cnw4 nw4 0 20f
cpw4 pw4 0 20f
xnwd5 sel5 nw5 vdd 0 vpb lamwell_nwell_driver
xpwd5 sel5 pw5 vdd 0 vnb gatevss5 gatevnb5 hold lamwell_pwell_driver
xwld5 sel5 wlen wl5 nw5 vdd 0 lamwell_wl_driver
cwl5 wl5 0 25f
cnw5 nw5 0 20f
cpw5 pw5 0 20f
xnwd6 sel6 nw6 vdd 0 vpb lamwell_nwell_driver
xpwd6 sel6 pw6 vdd 0 vnb gatevss6 gatevnb6 hold lamwell_pwell_driver
xwld6 sel6 wlen wl6 nw6 vdd 0 lamwell_wl_driver
cwl6 wl6 0 25f
cnw6 nw6 0 20f
cpw6 pw6 0 20f
xnwd7 sel7 nw7 vdd 0 vpb lamwell_nwell_driver
xpwd7 sel7 pw7 vdd 0 vnb gatevss7 gatevnb7 hold lamwell_pwell_driver
xwld7 sel7 wlen wl7 nw7 vdd 0 lamwell_wl_driver
cwl7 wl7 0 25f
cnw7 nw7 0 20f
cpw7 pw7 0 20f
xnwd8 sel8 nw8 vdd 0 vpb lamwell_nwell_driver
xpwd8 sel8 pw8 vdd 0 vnb gatevss8 gatevnb8 hold lamwell_pwell_driver
xwld8 sel8 wlen wl8 nw8 vdd 0 lamwell_wl_driver
cwl8 wl8 0 25f
cnw8 nw8 0 20f
cpw8 pw8 0 20f
xnwd9 sel9 nw9 vdd 0 vpb lamwell_nwell_driver
xpwd9 sel9 pw9 vdd 0 vnb gatevss9 gatevnb9 hold lamwell_pwell_driver
xwld9 sel9 wlen wl9 nw9 vdd 0 lamwell_wl_driver
cwl9 wl9 0 25f
cnw9 nw9 0 20f
cpw9 pw9 0 20f
xnwd10 sel10 nw10 vdd 0 vpb lamwell_nwell_driver
xpwd10 sel10 pw10 vdd 0 vnb gatevss10 gatevnb10 hold lamwell_pwell_driver
xwld10 sel10 wlen wl10 nw10 vdd 0 lamwell_wl_driver
cwl10 wl10 0 25f
cnw10 nw10 0 20f
cpw10 pw10 0 20f
xnwd11 sel11 nw11 vdd 0 vpb lamwell_nwell_driver
xpwd11 sel11 pw11 vdd 0 vnb gatevss11 gatevnb11 hold lamwell_pwell_driver
xwld11 sel11 wlen wl11 nw11 vdd 0 lamwell_wl_driver
cwl11 wl11 0 25f
cnw11 nw11 0 20f
cpw11 pw11 0 20f
xnwd12 sel12 nw12 vdd 0 vpb lamwell_nwell_driver
xpwd12 sel12 pw12 vdd 0 vnb gatevss12 gatevnb12 hold lamwell_pwell_driver
xwld12 sel12 wlen wl12 nw12 vdd 0 lamwell_wl_driver
cwl12 wl12 0 25f
cnw12 nw12 0 20f
cpw12 pw12 0 20f
xnwd13 sel13 nw13 vdd 0 vpb lamwell_nwell_driver
xpwd13 sel13 pw13 vdd 0 vnb gatevss13 gatevnb13 hold lamwell_pwell_driver
xwld13 sel13 wlen wl13 nw13 vdd 0 lamwell_wl_driver
cwl13 wl13 0 25f
cnw13 nw13 0 20f
cpw13 pw13 0 20f
xnwd14 sel14 nw14 vdd 0 vpb lamwell_nwell_driver
xpwd14 sel14 pw14 vdd 0 vnb gatevss14 gatevnb14 hold lamwell_pwell_driver
xwld14 sel14 wlen wl14 nw14 vdd 0 lamwell_wl_driver
cwl14 wl14 0 25f
cnw14 nw14 0 20f
cpw14 pw14 0 20f
xnwd15 sel15 nw15 vdd 0 vpb lamwell_nwell_driver
xpwd15 sel15 pw15 vdd 0 vnb gatevss15 gatevnb15 hold lamwell_pwell_driver
xwld15 sel15 wlen wl15 nw15 vdd 0 lamwell_wl_driver
cwl15 wl15 0 25f
cnw15 nw15 0 20f
cpw15 pw15 0 20f

* tub junctions of every row
xtubp0 pw0 nw0 lamwell_tub_pw area=143 perim=112
xtubs0 0 nw0 lamwell_tub_ps area=370 perim=143
xtubp1 pw1 nw1 lamwell_tub_pw area=143 perim=112
xtubs1 0 nw1 lamwell_tub_ps area=370 perim=143
xtubp2 pw2 nw2 lamwell_tub_pw area=143 perim=112
xtubs2 0 nw2 lamwell_tub_ps area=370 perim=143
xtubp3 pw3 nw3 lamwell_tub_pw area=143 perim=112
xtubs3 0 nw3 lamwell_tub_ps area=370 perim=143
xtubp4 pw4 nw4 lamwell_tub_pw area=143 perim=112
xtubs4 0 nw4 lamwell_tub_ps area=370 perim=143
xtubp5 pw5 nw5 lamwell_tub_pw area=143 perim=112
xtubs5 0 nw5 lamwell_tub_ps area=370 perim=143
xtubp6 pw6 nw6 lamwell_tub_pw area=143 perim=112
xtubs6 0 nw6 lamwell_tub_ps area=370 perim=143
xtubp7 pw7 nw7 lamwell_tub_pw area=143 perim=112
xtubs7 0 nw7 lamwell_tub_ps area=370 perim=143
xtubp8 pw8 nw8 lamwell_tub_pw area=143 perim=112
xtubs8 0 nw8 lamwell_tub_ps area=370 perim=143
xtubp9 pw9 nw9 lamwell_tub_pw area=143 perim=112
xtubs9 0 nw9 lamwell_tub_ps area=370 perim=143
xtubp10 pw10 nw10 lamwell_tub_pw area=143 perim=112
xtubs10 0 nw10 lamwell_tub_ps area=370 perim=143
xtubp11 pw11 nw11 lamwell_tub_pw area=143 perim=112
xtubs11 0 nw11 lamwell_tub_ps area=370 perim=143
xtubp12 pw12 nw12 lamwell_tub_pw area=143 perim=112
xtubs12 0 nw12 lamwell_tub_ps area=370 perim=143
xtubp13 pw13 nw13 lamwell_tub_pw area=143 perim=112
xtubs13 0 nw13 lamwell_tub_ps area=370 perim=143
xtubp14 pw14 nw14 lamwell_tub_pw area=143 perim=112
xtubs14 0 nw14 lamwell_tub_ps area=370 perim=143
xtubp15 pw15 nw15 lamwell_tub_pw area=143 perim=112
xtubs15 0 nw15 lamwell_tub_ps area=370 perim=143

* the 13 rows left out: access-device junctions of dormant cells on every bitline
cobl0 bl0 0 3.25f
coblb0 blb0 0 3.25f
cobl1 bl1 0 3.25f
coblb1 blb1 0 3.25f
cobl2 bl2 0 3.25f
coblb2 blb2 0 3.25f
cobl3 bl3 0 3.25f
coblb3 blb3 0 3.25f
cobl4 bl4 0 3.25f
coblb4 blb4 0 3.25f
cobl5 bl5 0 3.25f
coblb5 blb5 0 3.25f
cobl6 bl6 0 3.25f
coblb6 blb6 0 3.25f
cobl7 bl7 0 3.25f
coblb7 blb7 0 3.25f
cobl8 bl8 0 3.25f
coblb8 blb8 0 3.25f
cobl9 bl9 0 3.25f
coblb9 blb9 0 3.25f
cobl10 bl10 0 3.25f
coblb10 blb10 0 3.25f
cobl11 bl11 0 3.25f
coblb11 blb11 0 3.25f
cobl12 bl12 0 3.25f
coblb12 blb12 0 3.25f
cobl13 bl13 0 3.25f
coblb13 blb13 0 3.25f
cobl14 bl14 0 3.25f
coblb14 blb14 0 3.25f
cobl15 bl15 0 3.25f
coblb15 blb15 0 3.25f
corbl rbl 0 3.25f
corblb rblb 0 3.25f

* output loads
cdout0 dout0 0 20f
cdout1 dout1 0 20f
cdout2 dout2 0 20f
cdout3 dout3 0 20f
cdout4 dout4 0 20f
cdout5 dout5 0 20f
cdout6 dout6 0 20f
cdout7 dout7 0 20f
cdout8 dout8 0 20f
cdout9 dout9 0 20f
cdout10 dout10 0 20f
cdout11 dout11 0 20f
cdout12 dout12 0 20f
cdout13 dout13 0 20f
cdout14 dout14 0 20f
cdout15 dout15 0 20f
cready ready 0 20f
cfail cal_fail 0 20f

.control
* The time step is capped at 10 ns, because at 5 ns the ramp alone gave about 3,600 points and the scan
* of the 1.1 GB ascii raw file ran out of memory. The edges after the ramp are still set by the error control.
* Start from every node at 0 V, as at a real power-up. With all supplies at 0 V the wells float, and an
* operating point leaves them at a few hundred mV with currents flowing, which the transient then
* relaxes in femtosecond steps.
* Each transient ends 2 us after vdd has reached 0, where nodes left floating by the fall have settled.
set filetype=ascii
tran 1n 21.4u 0 10n uic
write stress.raw
destroy all
* The slow fall repeats the ramp and the accesses with the step capped at 1 us, since at 10 ns its
* millisecond would hold 100,000 points.
alterparam tfall=1m
reset
tran 1n 1.0204m 0 1u uic
write stress_slow.raw
.endc
.end
