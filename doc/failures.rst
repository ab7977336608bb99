Design failures
===============

Each entry is a failure met while designing, with its cause and the fix.

Inverter length parameter named ln
   The first inverter subcircuit took its channel lengths as parameters ln and lp. ngspice read ln as
   its natural-log function and every deck that used the inverter stopped with a formula error. The
   parameters are now nl and pl.

Dormant row leakage at ff_hot
   The first row leaked 142 nA at ff_hot, so 16 rows alone would have taken 2.3 uA against the
   0.5 uA limit. The 32 um word-line pull-up at 0.15 um length leaked about 5 nA/um, and short
   devices in the p-well driver that hold 1.6 V from vdd to vnb leaked through drain-induced barrier
   lowering. The word-line pull-up now sits in the row n-well, so a dormant row biases it at vpb, and it
   and the well switches are at 0.18 um. The p-well shifter's pull-up is 3/0.18 and its off buffer
   devices are longer. The row now leaks 1.2 nA at ff_hot (schematic, row-only run), and its wells
   settle in 2.5 ns at ss_cold against 1.8 ns before.

Cells metastable in leakage runs
   Without initial conditions the cells of a leakage run sat at their metastable point, and a row read
   710 nA instead of 142 nA. Every leakage deck sets the cell states with .ic or with real writes.

Default gmin in leakage runs
   ngspice's default gmin of 1e-12 S across every junction added several nA and pulled the array
   leakage ratio at ff_hot down to 2.82. The leakage decks set gmin to 1e-15.

Wells coupled while one floated
   While one well was left floating between its two switches, the other well's swing coupled through
   the tub junction and drove pw to -0.63 V. Each driver now drives its second switch gate from the
   first, so neither well floats while the other swings.

Shifter output kicked past a rail
   When selb fell, gate overlap charge pushed the shifter's outb to about -0.19 V, giving 1.79 V across
   a device at sf_hot. outb now carries the same buffer load as outa.

Word line too slow at ss_cold
   A 2 um pull-up took about 2.3 ns to bring the word line to 90%, because pfet_01v8 gives only about
   6.6 uA/um at 0.95 V and 0 C. The pull-up is 32 um and the nand stack is lvt.

Starved binary delay line too slow at ss_cold
   The first delay line starved 2^k inverter pairs for bit k through long series devices with bypass
   switches. At ss_cold code 0 took 10.5 ns and one starved pair about 10 ns, because the series
   pfet stack leaves the pull-up near threshold at 0.95 V and 0 C (pfet_01v8 gives about 6.6 uA/um
   there against 22 uA/um at tt). The pairs are now starved on their nfet side only.

Alternating edge polarity through inverting muxes
   Groups of the delay line saw opposite edges, and a pair's rise and fall delays differ, so code
   steps ranged from 0.25 to 1.73 of the mean. Every code now passes identical pairs and the same
   select path.

Tristate loading at group boundaries
   A disabled tristate loaded its bus differently depending on whether its input had switched, which
   gave steps of 1.4 to 1.6 of the mean at group boundaries. The enable device now sits next to the
   output.

Replica amplifier skewed the wrong way
   Widening the rblb-side device of the replica sense pair moved its offset toward reading 0 (-21 mV),
   through the coupling from the falling tail into the sense node. The rbl side is the wider one (8/4),
   which gives a margin of 41 to 62 mV over the corners.

Replica bitline left low after a read at ss_cold
   With a 1 um precharge device and 5 ns of precharge, rblb stayed low after the sense nodes dumped
   their charge when sae fell, and the next replica read failed with a 453 mV split. The precharge
   devices are 2 um.

Data read 0 lost at ss_cold
   A 2.5 ns sae pulse was shorter than the roughly 4 ns path through the set-reset latch at ss_cold.
   The latch pfets are wider, and sae must stay high for at least about 5 ns there.

Done latch built inverted
   The control block's done latch was first wired so that it set while the clock was low, which held
   act low for every access. The two nor gates now take the clock on the output side.

Detector pmos could not see the n-well swing
   The first wlen detector compared the replica n-well against vdd with a pmos. At ss_cold the
   pfet_01v8 threshold is close to vdd and above the 0.6 V well swing, so it never conducted well and
   wlen came from the leakage balance. The detector is an lvt nmos with its gate on the replica well,
   and the p-well detector was dropped because that well is switched by an nmos with full drive.

Transistor calibration logic too slow for the code to settle
   Synthesised into sky130_fd_sc_hd cells and simulated as transistors at 20 MHz, the calibration
   logic kept code 15 instead of 7 at ss_cold, and at tt its code bits were still moving 4 ns after a
   clock edge (benches/cal_cells.sp). The kit cells' high-threshold pull-ups are far slower at 0.95 to
   1.0 V than at the 1.28 V of the kit's slowest Liberty file. This is open.

Whole-macro transient far slower than planned
   The first function run at tt had not finished after 30 minutes. A 0.5 us slice of it took 627 s of
   analysis with the default tolerances, 3,823 time points and 21,414 Newton iterations for about
   20,000 circuit equations from 3,700 MOS. With a relative tolerance of 2e-3 the same slice took 2,697
   time points, 16,630 iterations and 211 s (the two runs shared the machine with different loads, so
   the times compare only roughly). KLU with rshunt ran a 150 ns slice in 97 s against 274 s for the
   default solver, but without rshunt KLU stopped in the supply ramp with a time step too small at a
   tub diode, so the benches stay on the default solver with reltol 2e-3 and a 5 ns largest step.

Replica stimulus passed one code late
   In the calibration logic's own bench, a behavioural source written with a comparison inside numparam
   braces evaluated false at exactly the pass code. The stimulus uses u() step functions.

Measures in the control section
   {vdd/2} is not substituted inside .control, and > is read there as output redirection. The decks take
   half the supply from v(vdd) and compare with gt and lt.

Tie cells and isolation cells in synthesis
   abc first mapped to lpflow isolation cells and tied constants through conb cells, whose netlist holds
   a res_generic_po. lpflow and probe cells are excluded in dfflibmap and abc, and constants are tied to
   the rails.

Tub diode current in transients
   The first leakage run read 214.7 uA at ff_hot, 213.5 uA of it into vnb, while a row alone leaked
   about 1 nA. The excess comes from the kit's pw2dn tub diodes. A lone pw2dn at 2.1 V reverse bias,
   run as a transient with the trapezoidal rule, showed an anode current of exactly 2^-16 A at tt.
   Gear integration does not remove it in the macro: the leakage bench on gear reads 89.5 uA into vnb
   at ff_hot, several uA per tub. The diode draws about 0.52 uA through its series resistance at 2.1 V
   in an operating point whatever its area, corner or tolerances, and 0.33 nA with that resistance set
   to zero in a copied card. The leakage row stays open until the tub junction is modelled soundly.

Reads fail at ss_cold
   In the in-session sign-off run the access bench at ss_cold saw no dout transition and the disturb
   bench at ss_cold read 16 wrong bits, while tt, ff_hot, fs_cold and sf_hot read back without error.
   The pfet_01v8 pull-ups of the control, column latch and output paths are close to threshold at
   0.95 V and 0 C. This is open.

Floating wells stalled the power-up transients
   With every supply at 0 V the row wells float, and the operating point left them at arbitrary
   levels (+0.56 V on one p-well) with currents flowing, so the stress transient crawled in steps
   of about 1e-17 s. The stress and leakage benches now start from uic, every node at 0 V as at a
   real power-up, and the 60 ns ramp takes about 10 s. The trapezoidal rule then put floating stack
   nodes at up to 12 V, so those benches integrate with gear.

Energy bench stalls at its start
   The whole-macro operating point never left gmin stepping, and with uic and the supplies already
   up the transient reached only 1.03 ns in 38 minutes. The energy bench gives no figure and is
   capped at 10 minutes. It needs a real supply ramp with the cells set by short writes.

Half a supply lost after linearize
   The first function bench defined its comparison level before linearize, which makes a new plot, so
   every later comparison failed with an unknown vector while the deck still printed bit_errors = 0.
   The macro benches no longer linearize: they sample with meas find, preset every measured value to a
   failing level and check it, and their measures are tested on a stand-in macro.

KLU stalled in the supply ramp
   The calibrated read slice with KLU, rshunt = 1e12 and device bypass stopped 16 ns into the ramp with
   a time step too small at a level-shifter node. rshunt = 1e10 runs, and the slice took 2.9 minutes
   against 5.1 with the default solver.

Delay line started at wlen could not fire before the bitline discharged
   At 1.0 V the pfet_01v8 logic of the sae path takes 0.3 to 0.9 ns a stage at tt, while an lvt cell
   takes a data bitline to 100 mV about 0.25 ns after its word line. The binary line with a bypass
   select per bit took 4.26 ns from its input to sae at code 0 at tt (1.80 ns at ff_hot), and a tapped
   chain with a two-level select 2.6 ns, so every code passed calibration with the bitline fully
   discharged. The line now starts with act, its fixed part runs while the wells swing, and the edge
   enters the chain of 16 starved pairs at the selected pair, so the fixed part is one pair and the
   driver. At tt code 0 now fires sae 3.19 ns after the clock edge, before the forced fail of the
   trial is released at 3.36 ns, so it fails calibration.

Kept code below its range at tt (three attempts)
   With the line started at act, the calibrated read slice at tt kept code 2 with the replica bitline
   loaded by 0.1 pF (nfet 4/3 on each side), code 2 with 0.2 pF (4/6) and 0.3 pF (4/9), and code 3
   with 0.5 pF (4/16) and with 1.1 pF (8/16), against the range 4 to 11. ff_hot kept code 3 with
   0.5 pF, and ss_cold code 1 at every load. The pass is set less by the replica swing than by the
   first code whose sae follows the release of the trial's forced fail at wlen, so more load moves it
   little. The kept_code_min row stays open with code 3.

Tub junction current of 2^-16 A
   The kit's pw2dn and ps2dn cards give rs as 900e-12 ohm per unit of area, which leaves a few picohm
   and about 1e11 S inside each junction. Every tub junction then carried a KCL error of exactly
   2^-16 A, with gear as well as with trapezoidal integration, so dormant leakage read 52.9 uA with
   51.3 uA into VNB, and KLU stopped at a tub junction at ss_cold and fs_cold. A lone junction at
   ff_hot read 2.7 fA once rs was removed. The tub junctions now use the kit's cards without rs
   (spice/lamwell_tub.sp), leakage reads 1.32 uA, the function bench runs to its end at every corner
   and took 18 minutes at ss_cold against 60 before.

Both bitlines low after a write at ss_cold
   wen came from wlen through a 4 um pfet into 64 um of write-driver gates and reached 90% of VDD
   8 ns after wlen, while the word line was up 1.4 ns after wlen. The cell read first and discharged
   the floating high bitline, the write driver then pulled the other one, and both ended low, so the
   cell was left near 0 V on both nodes. Half the bits of the sense slice failed at ss_cold and two
   or three at sf_hot. wen now follows act through a 12 um pfet, so the low bitline is down before
   the word line opens, and sf_hot reads without error.

Row select took 8 ns at ss_cold
   The decoder's sel inverter (2 um pfet) carries about 16 um of gates, 22 fF of extracted wire and
   the word-line nand's Miller charge, and act rose over 3 ns into the doubled nand3 load. The wells
   started to swing about 6 ns after the clock edge, after the replica, whose select path was a
   lighter copy, had already raised wlen. The sel drivers are now 8 um pfets behind nand3s with
   2.5 um stacks, the replica select path has the same gates and a copy of the row's load, and act
   is driven by a 24 um pfet.

Replica trial resolved during its force
   The replica amplifier fired on sae and only its latch was held by the force, so a sae that came
   before wlen resolved on whatever rbl had, and the result was taken as soon as the force ended.
   rbl also started each trial 10 to 15 mV below rblb at ss_cold, because the 4 um precharge did not
   restore the loaded bitline within the low phase. Code 0 passed, calibration kept code 1 at every
   corner and data columns were sensed before their bitlines moved. A latch now arms the trial with
   force_n as it was when sae rose, and the precharge is 12 um. Gating the amplifier itself with the
   force made it sample at the force release instead, where at tt rbl had already fallen 30 mV, and
   swapping the latch pair's widths turned its kick toward a pass; both were undone.

Calibration logic on kit cells at ss_cold (three attempts)
   At 0.95 V, 0 C and the ss corner the hd cells' high-threshold pfets are too weak for 20 MHz: a
   dfxtp_1 takes 23 ns from clock to a rising output into 3 fF and does not capture a 0 within one
   25 ns low phase. The FSM with the code changed at the falling edge keeps code 0 there (the old one
   kept 15), a toggle flop on a divided clock missed every third cycle, and the same netlist with
   pfet_01v8 in place of the high-threshold pfets calibrates (code 7, no late bit) but idles at
   211 nA at ff_hot, ten times the calibration logic's leakage budget. The rows cal_transistor_code
   and cal_transistor_settle stay open at ss_cold.

Slow p-well on the drawn row
   Alone, with sel stepped through 2 kohm, the schematic row settles its p-well 0.93 ns after sel at
   tt and 2.28 ns at ss_cold, and the extracted row 2.24 and 5.38 ns (n-well 1.26 and 2.29 ns). The
   drawn p-well driver carries 23 fF of wire on gatevss, which crosses from the vnb tub to the row
   tub, and 8 to 10 fF on each shifter node. A 6 um gatevss buffer, 2 um pull-downs to vnb and a
   6 um shifter pull-up brought the extracted figures to 1.96 and 4.33 ns only, still behind the
   n-well that wlen follows, and the wider devices broke the row's DRC, so they were taken back. In
   the macro the selected p-well is still near VNB when wlen rises at every corner (wells_at_wlen
   about 500 mV), and at ss_cold calibration keeps code 8, the narrowest sae is 0.23 ns wide and
   369 bits fail. The row stays open under wells_at_wlen and function at ss_cold.

Replica p-well driver on a floating node
   The periphery's last port, vnb, was its hundredth node. ngspice reads a node past the 99th of an
   instance line as a parameter expression when a .param has its name, and signoff's header defines
   vnb, so the control block's replica p-well driver hung on a node named {vnb}. Its gatevss sat
   between 0.5 and 0.9 V and the replica p-well near 0 V between accesses (function bench at tt,
   waveforms read). The periphery now takes its supplies first. Leakage at ff_hot fell from 2.00 to
   1.88 uA with that alone (signoff sim leakage, extracted row), and the sense slice still reads
   without error at tt (code 4, clk to dout 6.04 ns) and ss_cold (code 3, 16.90 ns).

Control block pull-ups and the ss_cold read
   With the act, replica select, wlen, rd_start, wen and pre_n drivers on 0.17 pull-ups, widened to
   keep their ss_cold rising edges, the control block's standby leakage fell from 482 to 76 nA and
   the macro's to 0.36 uA, but the sense slice at ss_cold read 16 bit errors with sae 2.4 ns later,
   and the falls after an access came 1.5 to 2.5 ns later. The rest of that change, on the decoder,
   columns, latches, replica column and delay line, reads without error there (code 3, clk to dout
   18.6 ns), so the control block was put back and the macro reads 0.57 uA at ff_hot.


N-well detector fired before the replica n-well moved
   In the sense slice at ss_cold (sample 1, waveforms read) nwok rose 2.9 ns after the clock edge,
   while the replica n-well was still at VPB and began to fall only at 5.3 ns. The l = 1 pull-down
   of nwx held it at 0.69 V against the lvt follower, and the ratioed nwok stage let its pfet win at
   that gate level, so wlen rose 1.4 ns before the replica p-well reached VSS. The pull-down is now
   l = 4 and the ratioed nfet twice as wide, and wlen also waits for the gate of the replica's vss
   switch, which the replica p-well follows within about 0.3 ns.

Trial force set the kept code
   Once the line started at the clock edge, the kept code at ss_cold did not move when the replica
   cell's current was doubled (codes 4 to 6 over four samples either way). force_n, which holds
   every trial failed until wlen, rose from 0.06 V at 9.5 ns to 0.87 V at 11.5 ns, 3 ns behind wlen,
   because wlen rises slowly into its 16 rows and the force pfets conduct only once wlen_b is within
   about 0.1 V of VSS. A trial passed only once its sae came after that, whatever its replica split.
   The wlen_b inverter is now skewed to a 3 um nfet, so the force ends at the start of wlen, and the
   slice at ss_cold keeps codes 4 and 5 with sae 1.1 to 2.1 ns behind a 100 mV data split.

Delay line started 3 ns behind act
   rd_start was the and of act and the write select, and act rises slowly into the decoder's 16
   nand3 inputs at ss_cold (0.5 V at 1.5 ns, 0.9 V at 3 ns), so the line started 4.4 ns after the
   clock edge. Its fixed part, one pair and the sae driver, takes 5.9 ns there, and code 0 fired sae
   2.1 ns after a 100 mV data split, so calibration kept code 1 at every corner. The start is now a
   nand3 of clk, the done latch and the write select, 1.5 ns after the edge at ss_cold, and the slice
   keeps codes 5 and 6 at tt.

Floating p-wells at power-up
   While VDD was still 0 the p-well drivers had no gate drive, so every p-well floated up 0.34 to
   0.48 V through its tub junction as VPB ramped and forward-biased the n+ at VSS in it. When VDD
   arrived the drivers snapped the wells to VNB, and the step coupled into the low nodes of dormant
   cells, so a cell pull-up saw 1.835 V from gate to body at ss_cold in the stress bench. Each p-well
   driver now carries an lvt hold device from pw to vnb whose gate sits at VSS until VDD is up, and
   the supplies come up in the order VNB, VPB at no more than 0.1 V/us, VDD.

Hold gate lost at ff_hot
   The first hold gate generator took the gate to VSS through a long nfet driven by a VPB-domain flag,
   and to VNB through a long nfet driven by VDD. During the VNB ramp VPB and VDD are both 0, so the
   flag was low while the nfet to VNB had 0.5 V of gate drive, and at ff_hot it took the hold gate to
   VNB before VPB rose. The p-well then drifted up to -0.24 V, and the n-well, which only follows VPB
   once a pfet turns on near 0.6 V, lifted it to 0.16 V as it caught up (schematic row alone, VNB in
   1 us, VPB at 0.2 V/us). Once VDD was up, the pull-up, with its source at VNB and its gate at VSS,
   leaked 30 nA. The generator is now a latch between VSS and VNB that the VNB ramp sets with the gate
   at VSS and VDD flips, so every device that is off in either state has no gate drive.

Hold gate dragged down by the vnb ramp
   In the stress bench the latch came up wrong at ss_cold. The hold devices' gates couple the hold net
   to VNB, about 0.2 pF over 16 rows, and the keeper, a pfet with at most 0.5 V of drive, could not
   follow the VNB ramp, so hold fell to -0.35 V with VNB and enable stopped at -0.30 V. The hold devices
   were then nearly off, and the n-well's catch-up lifted every p-well to 0.53 to 0.61 V, 16 bad wells.
   When VDD arrived the drivers snapped the p-wells to VNB, and a cell pull-up saw 1.8006 V from gate to
   body. A 20/12 nfet in accumulation now ties hold to VSS, which holds it within 85 mV of VSS through
   the ramp, and the VPB slew was halved to 0.1 V/us, at which the p-well of a schematic row stays below
   0 V through the n-well's catch-up at ss_cold (0.15 V at 0.2 V/us). In the stress bench at ss_cold the
   p-wells of the three rows with cells now peak at 19 mV, when their n-wells catch up near VPB = 1.1 V,
   and every p-well is at VNB when VDD arrives.

P-well shifter nodes past the rails
   The shifter's switching edges pushed its own nodes up to 114 mV above VDD and 102 mV below VNB at
   ss_cold (wells bench, extracted row). The largest were on gatevnb, whose metal 2 track ran beside
   gatevss over 20 um (2.2 fF), so each gatevss edge kicked it before its buffer could hold it. The
   gatevnb track now sits two tracks away, with the static hold net between, which brought the figures
   to 93 and 90 mV. What is left comes from the sel and selb edges through the overlap of the devices
   that they drive (outa, outb and the fast stack's middle node fasta). Moving the sel device of the
   fast stack to its vss side kept fasta off VNB (76 mV below VNB at most), but fasta then sat near
   0.6 V in a dormant row and the row leaked 6.15 nA at ff_hot against 5.44 nA before, so the stack
   keeps its old order. Halving the sel pull-up (xpa) and the input inverter's pull-up (xip) moved
   neither figure by more than 4 mV at ss_cold, and at ff_hot traded 8 mV less above VDD for 9 mV more
   below VNB, so both keep their widths. At ff_hot the largest kick is on outa as sel rises, through the
   overlap of xpa, xla and xfa, and the figures stay at 119 and 77 mV (115 and 75 mV before).

Line reset too slow for the next read
   With the line started at the clock edge, the macro at ss_cold kept code 9 and every second read
   fired sae 5.4 ns after the edge, before wlen (function bench, waveforms read). When the read start
   fell, the pairs reset one after another from the entry pair down to pair 0, each through two
   series pfets and a starved nfet, about 2.5 ns a pair, so c0 was still high 25 ns later when the
   next read started and the sae driver fired at once. The read after such a read ended early and
   left the line reset, hence the alternation. An nfet on every pair output now holds it low while
   the read start is low, so the whole line resets in one step.

wlen slow in the macro, and the slices did not show it
   In the macro at ss_cold wlen took 7 ns from 10 to 90% (function bench, waveforms read), and the
   word line waited for it, while the read slices raised wlen in about 2 ns. The slices left out the
   gates and wire that the other 14 rows put on wlen, about 0.24 pF. At ss_cold the pull-up has
   about 0.1 V of overdrive, and its header dropped 50 mV more. A 60 um pull-up behind a 160 um
   header brought the 50% point from 10.7 to 9.9 ns after the edge and the 85% point from about 14
   to 12.3 ns (first three edges of the macro, scratch runs), and the slices now carry the load.

Access at ss_cold (three attempts)
   The slice with the wlen load of the missing rows reads at ss_cold in 20.3 to 21.2 ns with 7 to 30
   bit errors at the 20 ns sample, after the delay line was started at the clock edge, the force
   released at wlen and wlen made to wait for the replica p-well (attempt 1), and with the wider wlen
   pull-up and header (attempt 2). Setting and resetting dout straight from the sense nodes
   (attempt 3) brought it to 17.3 to 18.8 ns for the falling output, but the rising output crosses
   half 19.0 to 19.7 ns after the edge, because the 7 um output pfet at ss_cold and 0.95 V charges
   the 20 fF load in about 2.5 ns, and 0 to 5 bits still fail over four samples. A keeper with 1 um
   feedback devices first held the rising output back for 4 ns. The access row stays open with its
   best figure from the sign-off run.

Header latch kicked below VSS
   The complete sign-off run of commit abe2090 read 1.800 to 1.816 V of stress at every corner, on
   the header latch's xhp0 from gate to source (VPB to hgb) at the first access after the ramp.
   When clkb falls, xhn1 lets go of hgb before xhp1 pulls it up, and xhn1's overlap kicked hgb about
   0.2 V below VSS. A 2/1 nfet as a capacitor on hgb holds the kick down, and the stress bench alone
   then reads 1.723 to 1.799 V.

Leakage bench on removed nodes
   The complete sign-off run of commit abe2090 gave no leakage figure, because the leakage benches
   still set initial conditions on the output latches that the column no longer has, and ngspice
   warned of each missing node. They now start the column keepers instead, and the bench reads
   0.432 uA at ff_hot.

Calibration logic timed without its wires
   The first per-corner timing of the routed calibration logic ran extract_parasitics and then
   reported slack, which read 0.288 ns of hold at ff_100C_1v65. The extraction lands in OpenRCX's own
   database, so every one of the 75 drivers was still unannotated and the timer saw pin loads alone.
   The timing script now writes the extraction as a SPEF and reads it back, and the figure script fails
   unless the only unannotated drivers are the outputs left open. Hold then reads 0.296 ns.

Model read slice at the default trtol
   The model bench's read slice has no XSPICE device, so ngspice kept its default trtol of 7, while the
   macro benches run at 1 because of their bridges and d_cosim. At tt the slice took a single 2 ns
   step through the rise of sae, read sae at code 6 0.64 ns late and a line step of 0.69 ns against
   0.47 ns, and the model missed the macro's access by 12%. The slice sets trtol to 1.

Calibration logic on VPB (fourth attempt at ss_cold)
   The synthesised logic was moved to VPB behind three level shifters on clk, start and rep_q (lvt
   pull-downs into a current-limited pfet latch, preset high while VDD is low), with inverters back
   to VDD on its outputs. On transistors it kept code 7 with no late code bit at all five corners,
   its code settled 1.6 to 4.9 ns after the falling edge, and the leakage bench read 0.437 uA at
   ff_hot with 1.1 nA for the logic. The stress bench then read 1.992 V at ff_hot and 2.165 V at
   ss_cold. Every device over 1.8 V was inside a kit cell, while the shifters and output inverters
   stayed at or below 1.786 V. The internal node of a series stack is cut off from both rails when
   the gates of the stack switch together, and their overlap and channel charge carry it past the
   rail: an internal pfet node of the synchroniser's dfstp_1 reached 2.15 V, 0.55 V above VPB, at
   ss_cold, and the stack nodes of a nand4_1 fell to -0.40 V under an output at 1.6 V at ff_hot.
   Alone at 1.6 V with every input switching in 150 ps, nand4_1, nand2_1 and nor2_1 nodes reached
   -0.39, -0.28 and 1.90 V at ff_hot. The kit cells cannot keep within 1.8 V on a 1.6 V supply, so
   the logic stays on VDD, where the stress row is met and cal_transistor_code and
   cal_transistor_settle stay open at ss_cold. A logic rail near 1.2 to 1.3 V, inside the kit's
   ss_n40C_1v28 file and with its stack overshoot below 1.8 V, is the route left.

CI over its 120 minutes, and runs killed for memory
   The CI run of b9a1d75, the first with the model, the flow and the faults, was stopped at 120
   minutes. On this machine the function bench took 42 minutes at tt alone and about
   60 minutes a corner with six or seven runs beside it (against at most 31.9 minutes a corner in
   the run of abe2090), and sign-off gave the whole-macro runs of the first hour five of its slots.
   The in-session CI run of a6b8cbd (slices waiting 15 edges, tests beside the sign-off, seven jobs)
   still took 128 minutes, with two verification runs of the session beside it, and the kernel
   killed runs for memory: the stress scan's post script at ss_cold, which read the 615 MB raw file
   into a list of strings (4.7 GB a scan, several at once), and the delay-line bench at three
   corners, whose sixteen copies of the line held 3.6 GB a run. The scan now reads one line at a time
   into one array (264 MB, same figures) and the delay-line bench steps one line through its codes
   (250 MB and 92 s a corner). The jobs assume 3.1 GB each, a whole-macro run's 3.0 GB; the
   stress, control and cal_cells decks were not measured. The function bench now waits 15 edges too,
   and ngspice's heap gets huge pages in CI.

Overstress at power-down, with VDD falling first
   No bench took VDD down, so the stress row had never seen the datasheet's power-down, in which VDD
   falls while VPB and VNB stay up. With the stress bench extended (VDD to 0 in 1 us and in 1 ms,
   clock stopped low), the landed macro read 1.902 V (1 us) and 2.001 V (1 ms) at tt on the control
   block's header xhdr, drain to gate. The cut rail vlate was held only by a diode and a switch whose
   gate clkb falls with VDD, and the p+ junctions on vlate in the falling VDD n-well dragged it toward
   -0.5 V under the header's gate at VPB. A switch gated by the header's own gate hg now holds vlate at
   VSS whenever clk is low; it also replaces the diode, which kept the rail from charging above VDD.
   With the rail fixed, fs_cold read 2.062 V on the header latch's xhp0: there xhn1, at 0.95 V of
   gate drive, never beat the cross-coupled pfet at 1.6 V, so hg stayed low through every low phase,
   the header never cut the rail, and at the fall hg was dragged to -0.46 V. Each leg of the latch now
   has a series pfet on the leg's own input, as in the n-well driver's shifter, and hg returns within
   the low phase at every corner (control block alone). The dormant row selects were dragged to
   -0.28 V by the decoder's 28 um pull-up drains, 1.884 V on the n-well drivers' input devices at
   fs_cold. Each sel now has a hold of two 0.42/7 nfets in series with their gates at VPB. A single
   0.42/4 nfet drew 9 uA against the pull-up's 52 uA at ss_cold; a single 0.42/20 nfet stopped ngspice
   at ss, whose bin for 8 to 20 um has a pclm that turns negative there. The same hold on the replica
   select in the control block, whose pull-up is 8 um, moved act_to_wlen at ss_cold from 6.78 to
   7.49 ns, so the replica select has none and reaches -0.13 V at power-down (1.733 V at fs_cold,
   control block alone). The word lines and the cells' low nodes are still coupled to about -0.19 V
   by the fall (1.787 V at fs_cold); holding them would change the drawn row.
   The fix also moved listed and unlisted read figures (in-session CI run of ec3b2bf): sae_width_macro
   at ff_hot fell from 3.635 to 3.616 ns, under its 3.63 ns, and the codes kept in the ss_cold
   mismatch samples went from 6, 6, 6, 6 to 7, 5, 5, 6, with 9 bit errors in sample 1 where there
   were 5. These stay open on the pending list; the fix's parts were not run apart to trace them.

Calibration RTL unknown when start is high from time zero
   With clk declared low and start declared high, so that neither has an edge at time zero, and
   start falling before the first falling clock edge, the RTL and the model kept code, cal_active,
   ready and cal_fail unknown for good (7 unknown outputs each on the reset bench's new case). The
   synchroniser and the flags were set on a rising edge of start alone, and the level branch ran
   only at a falling clock edge, by which time start was low. The flow's netlist calibrated, since
   its cells' SET_B is a level. The set flip-flops now take start through an always_comb, which the
   language runs once at time zero after the always_ff blocks have started, so a start that is high
   from the beginning reaches them as a rising edge. The synthesised cells are the same as before
   (the transistor netlist of the logic is byte for byte the one built before the change), and the
   case reads 0 on the RTL, the netlist and the model (reset bench alone). The planted fault
   cal_start_edge_only, a patch back to the edge-only set, must fail the case's row.
