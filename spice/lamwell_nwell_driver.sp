.subckt lamwell_nwell_driver sel nw vdd vss vpb

* input inverter, vdd domain, sized for the selb edge into the shifter at ss_cold
xip selb sel vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xin selb sel vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* level shifter to 0..vpb
* The series pmos of each leg shares its gate with the leg's nmos, so the leg being pulled down
* fights a pmos with only vpb - vdd of gate drive, and a slow nmos corner still flips it.
* pmos at l = 0.2 to cut ff_hot leakage, since vpb gives them 1.6 V of drive
xca mida outb vpb vpb sky130_fd_pr__pfet_01v8 w=1 l=0.2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xla outa sel  mida vpb sky130_fd_pr__pfet_01v8 w=1 l=0.2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xna outa sel  vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcb midb outa vpb vpb sky130_fd_pr__pfet_01v8 w=1 l=0.2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlb outb selb midb vpb sky130_fd_pr__pfet_01v8 w=1 l=0.2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnb outb selb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* switch gate buffers, 0..vpb
* gatevdd follows gatevpb, so nw is never left floating while pw swings and couples into it
xbpa gatevpb outa    vpb vpb sky130_fd_pr__pfet_01v8 w=2 l=0.2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbna gatevpb outa    vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbpb gatevdd gatevpb vpb vpb sky130_fd_pr__pfet_01v8 w=2 l=0.2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbnb gatevdd gatevpb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* outb gets the same load as outa, so the input overlap charge can't kick it past a rail
xbpc loadb   outb    vpb vpb sky130_fd_pr__pfet_01v8 w=2 l=0.2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbnc loadb   outb    vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* well switches
* The vdd switch sits in the row n-well, so its body follows nw and its p+ at vdd is never forward-biased.
* It is wide because it ends with only vdd of gate drive and must settle nw within 50 mV at ss_cold.
xsp nw gatevpb vpb vpb sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsd nw gatevdd vdd nw  sky130_fd_pr__pfet_01v8 w=28 l=0.18 ad=8.12 as=8.12 pd=56.58 ps=56.58
.ends lamwell_nwell_driver
