.subckt lamwell_pwell_driver sel pw vdd vss vnb gatevss gatevnb hold

* input inverter, vdd domain, sized for the selb edge into the shifter at ss_cold
xip selb sel vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xin selb sel vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* level shifter to vnb..vdd, nmos in an isolated p-well at vnb
* Leg a's series nmos shares its gate with the leg's pmos, so that pmos never fights a pull-down
* with vss - vnb of gate drive. Leg b holds outb at vnb straight from outa, because a series device
* there let selb kick the floating leg below vnb.
xpa outa sel  vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xla outa sel  mida vnb sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xca mida outb vnb vnb sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* wide at l = 0.18 because it sets the rise of outb at ss_cold, and at 0.18 it leaks little
xpb outb selb vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.18 ad=2.32 as=2.32 pd=16.58 ps=16.58
xcb outb outa vnb vnb sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* fast first edge of outa
* sel pulls outa to vss at once, so gatevss starts to rise before outb has climbed. The stack opens
* when loadb falls behind outb, and the latch takes outa on to vnb. lvt because the pair sits at
* 0.5 V of reverse body bias in the vnb tub.
xfa outa sel  fasta vnb sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfb fasta loadb vss vnb sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* switch gate buffers, vnb..vdd
* gatevnb follows gatevss, so pw is never left floating while nw swings and couples into it
* pmos at l = 0.2 to cut ff_hot leakage, their gates swing down to vnb
xbpa gatevss outa    vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xbna gatevss outa    vnb vnb sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbpb gatevnb gatevss vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbnb gatevnb gatevss vnb vnb sky130_fd_pr__nfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58
* outb gets the same load as outa, so the input overlap charge can't kick it past a rail
xbpc loadb   outb    vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbnc loadb   outb    vnb vnb sky130_fd_pr__nfet_01v8 w=0.84 l=0.18 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* well switches
* The vss switch sits in the row p-well, so its body follows pw and its n+ at vss is never forward-biased.
* The vnb switch is sized to hold pw while nw swings through the tub junction.
xsn pw gatevnb vnb vnb sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xss pw gatevss vss pw  sky130_fd_pr__nfet_01v8 w=6 l=0.18 ad=1.74 as=1.74 pd=12.58 ps=12.58

* power-up hold
* hold sits at vss while vdd is down, the only gate drive there is then, so the device is lvt and wide
* enough to carry the tub junction's charge at the datasheet's vpb slew. Once vdd is up hold goes to vnb.
xhold pw hold vnb vnb sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
.ends lamwell_pwell_driver
