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
   there against 22 uA/um at tt). The line is now a tapped chain of 15 unstarved pairs with a
   two-level tristate select, which is not the current-starved line of the specification and is
   listed as open.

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

Tub diode current in trapezoidal transients
   The first leakage run read 214.7 uA at ff_hot, 213.5 uA of it into vnb, while a row alone leaked
   about 1 nA. The excess came from the kit's pw2dn tub diodes. A lone pw2dn at 2.1 V reverse bias,
   run as a transient with the default trapezoidal integration, showed an anode current of exactly
   2^-16 A (15.26 uA) at tt and -38 nA at ff_hot, while its cathode carried 3 pA and the operating
   point gave zero. The diode's model card scales its charge through area = 1e12, so the step-to-step
   charge difference is lost to rounding. With method=gear the same diode shows no anode current. The
   leakage and energy benches of this cut still integrate with the trapezoidal rule, so their figures
   carry this error and are listed as open.

Reads fail at ss_cold
   In the in-session sign-off run the access bench at ss_cold saw no dout transition and the disturb
   bench at ss_cold read 16 wrong bits, while tt, ff_hot, fs_cold and sf_hot read back without error.
   The pfet_01v8 pull-ups of the control, column latch and output paths are close to threshold at
   0.95 V and 0 C. This is open.
