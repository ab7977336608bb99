* column 15 under test with its drawn row, for the sense margin benches

.include $ROOT/spice/lamwell_row.sp
.include $ROOT/spice/lamwell_column.sp
.include $ROOT/spice/lamwell_replica_column.sp
.include $ROOT/spice/lamwell_tub.sp

vdd vdd 0 {vdd}
vpb vpb 0 {vpb}
vnb vnb 0 {vnb}

* time base
* An offset trial fits in the first window, with the precharge released at 2 ns and sae at probe_at.
* The read cycles follow: read of the stored 1, write of 0, read of 0.
.param window = 16n
.param probe_at = 5n
.param probe_width = 5n
.param cycle = 40n
.param well_wait = 8n
.param first = {window + 2n}
.param second = {first + cycle}
.param third = {first + 2*cycle}
.param read_end = 27n

* precharge, select, word-line enable and write enable, 100 ps edges through 500 ohm
vpre pre_src 0 pwl(0 0 2n 0 2.1n {vdd} {window - 2.5n} {vdd} {window - 2.4n} 0
+ {first} 0 {first + 0.1n} {vdd} {first + 29n} {vdd} {first + 29.1n} 0
+ {second} 0 {second + 0.1n} {vdd} {second + 29n} {vdd} {second + 29.1n} 0
+ {third} 0 {third + 0.1n} {vdd} {third + 29n} {vdd} {third + 29.1n} 0)
rpre pre_src pre_n 500
vsel sel_src 0 pwl(0 0
+ {first + 0.2n} 0 {first + 0.3n} {vdd} {first + 28n} {vdd} {first + 28.1n} 0
+ {second + 0.2n} 0 {second + 0.3n} {vdd} {second + 28n} {vdd} {second + 28.1n} 0
+ {third + 0.2n} 0 {third + 0.3n} {vdd} {third + 28n} {vdd} {third + 28.1n} 0)
rsel sel_src sel 500
ract sel_src act 500
vwlen wlen_src 0 pwl(0 0
+ {first + well_wait} 0 {first + well_wait + 0.1n} {vdd} {first + 27.5n} {vdd} {first + 27.6n} 0
+ {second + well_wait} 0 {second + well_wait + 0.1n} {vdd} {second + 27.5n} {vdd} {second + 27.6n} 0
+ {third + well_wait} 0 {third + well_wait + 0.1n} {vdd} {third + 27.5n} {vdd} {third + 27.6n} 0)
rwlen wlen_src wlen 500
vwen wen_src 0 pwl(0 0 {second + well_wait} 0 {second + well_wait + 0.1n} {vdd}
+ {second + well_wait + 6n} {vdd} {second + well_wait + 6.1n} 0)
rwen wen_src wen 500
vdin din_src 0 0
rdin15 din_src din15 500
rdin14 vdd din14 500

* offset trial forcing through 2 kohm; 1 Tohm leaves the bitlines to the read
vforce_bl force_bl 0 {vdd}
vforce_blb force_blb 0 {vdd}
rforce_bl force_bl bl15 1e12
rforce_blb force_blb blb15 1e12

* drawn row, its p-well hold at vnb as once vdd is up
* Columns 0 to 13 are not simulated, so their bitlines stay at vdd. Column 14 holds the opposite
* data, so its blb14, which runs beside blb15, falls while blb15 is the high side of a read of 0.
xrow sel wlen vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd
+ vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd bl14 blb14 bl15 blb15
+ rbl rblb nw pw vdd 0 vpb vnb vnb lamwell_row
xtubp pw nw lamwell_tub_pw area=143 perim=112
xtubs 0 nw lamwell_tub_ps area=370 perim=143

* columns and replica column
xcol15 bl15 blb15 pre_n wen din15 sae dout15 vdd 0 lamwell_column
xcol14 bl14 blb14 pre_n wen din14 sae dout14 vdd 0 lamwell_column
xrcol rbl rblb pre_n sae 0 act wlen rep_q vdd 0 lamwell_replica_column

* bitline wire and dormant access devices of the other 15 rows, measured on the drawn row: each
* net's load to fixed nodes, and the coupling between the neighbours of column 15's pair
crows_bl14 bl14 0 {g_bl14}
crows_blb14 blb14 0 {g_blb14}
crows_bl15 bl15 0 {g_bl15}
crows_blb15 blb15 0 {g_blb15}
crows_rbl rbl 0 {g_rbl}
crows_rblb rblb 0 {g_rblb}
ccouple_bl15_rbl bl15 rbl {k_bl15_rbl}
ccouple_blb14_blb15 blb14 blb15 {k_blb14_blb15}
ccouple_bl15_blb15 bl15 blb15 {k_bl15_blb15}

* loads
* sae: the delay line bench's 170 fF for 17 columns and their wire, less the gate charge of the
* two data columns (6.7 fF each) and the replica (9.4 fF) simulated here
csae_columns sae 0 147f
cdout15 dout15 0 20f
cdout14 dout14 0 20f

* checkerboard, column 15 holding 1 and column 14 holding 0
.ic v(xrow.xc0_q)=0 v(xrow.xc0_qb)={vdd} v(xrow.xc1_q)={vdd} v(xrow.xc1_qb)=0
+ v(xrow.xc2_q)=0 v(xrow.xc2_qb)={vdd} v(xrow.xc3_q)={vdd} v(xrow.xc3_qb)=0
+ v(xrow.xc4_q)=0 v(xrow.xc4_qb)={vdd} v(xrow.xc5_q)={vdd} v(xrow.xc5_qb)=0
+ v(xrow.xc6_q)=0 v(xrow.xc6_qb)={vdd} v(xrow.xc7_q)={vdd} v(xrow.xc7_qb)=0
+ v(xrow.xc8_q)=0 v(xrow.xc8_qb)={vdd} v(xrow.xc9_q)={vdd} v(xrow.xc9_qb)=0
+ v(xrow.xc10_q)=0 v(xrow.xc10_qb)={vdd} v(xrow.xc11_q)={vdd} v(xrow.xc11_qb)=0
+ v(xrow.xc12_q)=0 v(xrow.xc12_qb)={vdd} v(xrow.xc13_q)={vdd} v(xrow.xc13_qb)=0
+ v(xrow.xc14_q)=0 v(xrow.xc14_qb)={vdd} v(xrow.xc15_q)={vdd} v(xrow.xc15_qb)=0
