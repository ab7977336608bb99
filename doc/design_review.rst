Design review
=============

The plan was reviewed against the specification before design work, by reviewers who worked concrete
cases through it. The table keeps each fault, its severity, the fix taken and the run that covers it.
A state of "open" means the covering run is not built yet, and the item is on signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 5 32 8 30 25

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - covering run and state
   * - R1
     - In this kit's section fs the NMOS are slow and the PMOS fast. A write at fs, 0.95 V, 0 C with a
       minimum pull-up and an lvt access device sticks near 0.8 V. Writes had been planned at sf.
     - high
     - Corners fs_cold (writes) and sf_hot (read SNM). Pull-ups 0.42/0.5 against 0.42/0.15 lvt access
       devices. Holding the n-well at VPB during writes stays in reserve as a write assist.
     - function and sense_mismatch at fs_cold, read_snm at sf_hot; state in the README results table
   * - R2
     - The replica column had no output latch, so at the FSM's sampling edge rep_q was the precharge
       level whatever the trial gave, and calibration kept code 1 or failed.
     - high
     - The replica column has the data column's set-reset latch, held from one sae to the next and
       forced to fail by start.
     - project rows replica_held (function bench, every corner) and replica_held_slice (sense bench,
       tt); the planted fault replica_no_latch, which removes the latch, fails replica_held_slice
   * - R3
     - Starving only the NMOS slows only falling edges, so half the stages of an inverter chain do not
       add delay and the guard step adds nothing.
     - high
     - The delay unit is an inverter pair, starved through a long NMOS and a long PMOS, and bit k
       starves 2^k pairs.
     - project rows delay_step_min, delay_step_max and their falling-edge twins (delay_line bench,
       every corner)
   * - R4
     - With VDD up before VPB, the p+ sources at VDD in VPB wells are forward-biased and both
       well switches conduct, joining VDD to VPB.
     - high
     - VPB and VNB come up before VDD and go down after it, and start is held high through the ramp.
     - startup row (stress bench); the VDD-first crossing run is open
   * - R5
     - The weakest of 256 cells reads near 0.63 of nominal current, which at the first passing code
       leaves about one step of margin over a data amplifier's offset.
     - medium-high
     - lvt cell NMOS, a replica access device lengthened to a cell about 3 sigma weak, a larger replica
       amplifier with a built-in offset.
     - sense_mismatch row; make sense-margin (outside CI, 100 samples of column 15 with sae at the
       nominal calibration's time): smallest split at sae less the amplifier offset 372.2 mV at tt and
       400.7 mV at ss_cold, largest offset 27.8 mV, no read error; sf_hot not run
   * - R6
     - At slow PMOS corners the level shifters are slow, so the wells are still moving when a
       fixed-delay wlen rises.
     - medium
     - Switches to VDD and VSS in the row's own wells, current-limited shifter legs, and wlen taken from
       a replica well driver with one row's well load.
     - project row wells_at_wlen (function bench, every corner, schematic row); on the drawn row it is
       open
   * - R7
     - A start pulse with the clock stopped never reaches a plain synchroniser, and start forcing code 0
       at once shortens the sae of a read in flight.
     - medium
     - start sets both synchroniser stages asynchronously, and the code returns to 0 at the next rising
       edge.
     - logic bench (start with the clock stopped, a 20 ns pulse, start during a read) and the reset
       test on the RTL and the flow's netlist from the first edge with start high, met
   * - R8
     - Ready one cycle early with code k still applied passes every row, and the cycle count was taken
       from the synchronised fall.
     - medium
     - Cycles counted from the rise of a one-cycle request; ready changes with the guarded code, never
       before it.
     - calibration_cycles row (function bench); the logic bench's guard case, which the planted fault
       cal_early_ready fails
   * - R9
     - The write word line fell about 1 ns after clk fell, while the reopened latches passed the next
       word's data.
     - medium
     - A write ends a self-timed delay after wlen, well before clk falls.
     - function bench: inputs change 1 ns after each edge, consecutive words get opposite data
   * - R10
     - d_cosim draws no supply current, so the leakage row could pass without the logic.
     - medium
     - The leakage bench uses the FSM's synthesised netlist as the kit's standard-cell transistors.
     - leakage bench prints logic_ua beside dormant_ua
   * - R11
     - Whole-macro stress at five corners and a long function run exceed the CI aim.
     - medium
     - Stress on a slice, the function bench kept under 15 minutes, longer sweeps as make targets.
     - one full CI run on a clean clone, times in the README

Review of the first cut
-----------------------

The first cut of the whole macro was read against the specification and the plan, from its netlists,
benches and waveforms. Each case was checked by a run of the block or bench named before it was
recorded.

.. list-table::
   :header-rows: 1
   :widths: 5 32 8 30 25

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - covering run and state
   * - R12
     - The clock buffer drove about 95 fF of latch clock gates, so at ss_cold the internal clock
       reached mid-supply 1.55 ns after the clk pin and an address bit that rose 1 ns after the edge
       was still captured. A write went to the wrong word and a read became a write.
     - high
     - The latches close on the clk pin itself on their pfet side and on a 3/6 um inverter straight off
       the pin on their nfet side, with no per-latch clock inverter. cal_active has a latch of its own.
       Hold is at most 0.0 ns against the clk pin at every corner (control bench).
     - project row latch_hold (control bench, every corner); the README gives the latches' setup and hold
   * - R13
     - The delay line's strong stage drove only two gates, and sae hung on a 4 um inverter. The read
       ended on the unbuffered signal, so at low codes the columns saw a runt sae pulse.
     - high
     - The delay line's output stage drives sae itself, the done latch is set by sae, and a delay in
       the done path holds sae high for the time the column's set-reset latch needs.
     - project rows sae_width (control bench) and sae_width_macro (function bench), every corner
   * - R14
     - With the clock stopped, about 225 to 320 um of short pfet_01v8 in the periphery are off with
       VDD across them, and the leakage bench read 1.13 uA on VDD alone at ff_hot.
     - high
     - Partly fixed. The decoder, data and replica columns, latches and delay line have longer
       pull-ups where they are off in standby, and the leakage_blocks bench prints each block. The
       control block keeps its short pull-ups, because longer ones made the sense slice at ss_cold
       read 16 bit errors; it leaks about 284 nA of the 0.57 uA that is left.
     - leakage and leakage_blocks at ff_hot, open
   * - R15
     - The access bench reused one bit's crossing time when the next bit's measure failed, so a single
       dead bit could pass.
     - medium-high
     - Every measure of the macro benches is preset to a failing value and checked before use, the
       settled level of dout is checked too, and no figure is printed from a failed measure.
     - tests of the function and access measures on a stand-in macro, with patched copies that hold
       one dout at ground
   * - R16
     - replica_held compared two samples taken after sae had fallen, so with the replica latch
       removed both read the precharge level and the row passed.
     - medium
     - The check takes rep_q at the fall of each trial's sae and at the sampling edge that follows,
       and requires a fail before the last trial, a pass at it, and one trial for each code below the
       kept one.
     - project row replica_held (function bench, every corner) and the stand-in tests; the planted
       fault without the latch is open
   * - R17
     - sae fired 4.2 ns after wlen at tt, after the bitline had fully discharged, so code 0 already
       passed and calibration kept code 1.
     - high
     - The delay line starts with act instead of wlen, so its fixed part runs while the wells swing,
       and the edge enters a chain of 16 starved pairs at the selected pair. The replica bitline
       carries about 0.5 pF on each side. Code 0 now fails calibration, but the kept code at tt is 3,
       below the range, and sae fires with the data bitline nearly discharged, because the pfet_01v8
       logic of the sae path is several times slower at 1.0 V than an lvt bitline.
     - project rows kept_code_min and kept_code_max at tt, sae_split (function bench, every corner),
       sense_timing bench
   * - R18
     - clk to dout was 13.1 ns at tt against 8.5 ns planned for ss_cold.
     - high
     - Not fixed in this cut beyond the shorter sae path.
     - access row at ss_cold, open; the function bench prints the access path at each corner
   * - R19
     - At ss_cold the replica n-well detector never tripped within the clock's high phase, so wlen
       rose only as clk fell and no read returned data.
     - high
     - The detector's output only drives an nfet, the pull-up of its output takes its gate from actn,
       and the l = 0.3 pfet stage of the wlen chain is gone. wlen now rises within the high phase at
       ss_cold (act to wlen about 5.8 ns there, over the 4.2 ns budget).
     - project row act_to_wlen (control bench, every corner)
   * - R20
     - rep_q stayed at the pass level through trials whose sae came only in the precharge phase, so
       calibration kept code 1 with no working read path.
     - high
     - The replica latch is forced to fail at the start of each trial (act high while wlen is low),
       and it is set or reset only while both sae and pre_n are high.
     - test that runs the calibrated read slice with wlen held low and requires cal_fail high

Corner review
-------------

The corners were run on the slices and the macro with the row extracted, and each case below was
traced in the waveforms of the run named before it was recorded.

.. list-table::
   :header-rows: 1
   :widths: 5 32 8 30 25

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - covering run and state
   * - R21
     - The kit's tub junction cards put a few picohm of series resistance inside each junction, which
       left an error of 2^-16 A in each junction's current, read as 51 uA of dormant leakage into
       VNB, and stopped KLU at ss_cold and fs_cold.
     - high
     - The tub junctions use the kit's cards without rs (the resistance drops nothing at these
       currents). Leakage reads 1.32 uA and every macro bench runs to its end.
     - leakage and function benches at every corner
   * - R22
     - A write at ss_cold left both bitlines low, because wen rose 8 ns after wlen and the cell read
       first, discharging the floating high bitline.
     - high
     - wen follows act, so the low bitline is down before the word line opens.
     - sense_mismatch at ss_cold and sf_hot, function at every corner
   * - R23
     - sel took 8 ns to rise at ss_cold and act 3 ns, and the replica's select path was lighter than
       a row's, so wlen rose before the row's wells had started to swing.
     - high
     - Stronger sel and act drivers; the replica select path has the row's gates and a copy of its
       load.
     - function bench (clk to wlen, wells_at_wlen), access bench at ss_cold
   * - R24
     - The replica amplifier resolved on sae during the trial's force and its result was taken when
       the force ended; rbl also began each trial 10 to 15 mV low. Code 0 passed and data columns
       were sensed before their bitlines moved.
     - high
     - The trial is armed by force_n as it was when sae rose, and the replica precharge is 12 um.
     - sense_mismatch and function benches (kept code, replica_held)
   * - R25
     - With the row extracted, the p-well driver's shifter completes 2 to 4 ns after the n-well at
       every corner, and wlen follows only the n-well detector, so the selected p-well is still near
       VNB when the word line rises. Reads pass, because the replica cell sits in the same p-well and
       calibration follows it, but every read starts with the cells' nfets body-biased. Raised to high
       in the review of the corner closure, with its ss_cold case.
     - high
     - An lvt stack pulls the shifter's outa to VSS on sel, and leg b is held straight from outa.
       wlen now waits for the gate of the replica's vss switch as well as for the n-well detector.
     - wells_at_wlen at every corner and act_to_wlen at ss_cold; see the review of the corner closure
   * - R26
     - The periphery's hundredth node, vnb, was read by ngspice as a parameter expression, because
       the bench header defines a .param of that name, so the replica p-well driver in the control
       block sat on a floating node in every macro and slice run. Its gatevss rested between 0.5
       and 0.9 V, the replica p-well stayed near 0 V between accesses and its buffers drew about
       130 nA at ff_hot.
     - high
     - The periphery takes its supplies first; a test checks that no instance line puts a supply
       past its 99th node.
     - tests/test_instance_nodes.py, leakage at ff_hot, sense at tt and ss_cold

Second review
-------------

Two further cases came from reading the plan against the specification. S1 has since been simulated
and holds except at ss_cold, and S2 has its own bench.

.. list-table::
   :header-rows: 1
   :widths: 5 32 8 30 25

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - covering run and state
   * - S1
     - The FSM runs on sky130_fd_sc_hd cells at VDD (0.95 to 1.1 V), but the kit's slowest Liberty is
       at 1.28 V and d_cosim has no gate delay. At ss, 0.95 V, 0 C the cells' high-threshold PMOS are
       far slower, so paths can miss the 50 ns cycle or the code can still move when wlen starts the
       delay line.
     - high
     - Calibration must also run at 20 MHz on the synthesised netlist as transistors at every corner,
       with the code settled before wlen. The code now changes at the falling edge and holds at tt,
       ff_hot, fs_cold and sf_hot (code 7, no late bit, cal_cells bench). At ss_cold a kit flip-flop
       takes 23 ns from clock to output and the logic keeps code 0; three attempts are in the failure
       notes.
     - project rows cal_transistor_code and cal_transistor_settle (cal_cells bench, every corner), open
   * - S2
     - The code is calibrated once, but supply and temperature may move from 0.95 V, 0 C to 1.1 V,
       70 C. The starved pfet_01v8 devices of the delay line speed up more than the lvt cell current,
       so sae can fire at half the calibrated swing.
     - high
     - The line is starved by lvt nfets like the cell read path. The cross_read bench calibrates the
       read slice at one extreme of supply and temperature and reads with mismatch at the other, in
       both directions, at ss and ff.
     - project row cross_read (4 samples at ss_cold and ff_hot), open: calibrated cold and read hot,
       ff_hot reads up to 11 bit errors with 46 mV at sae

Review of the corner closure
----------------------------

The review of the corner closure read the landed macro from its own function bench at ss_cold and
its stress bench, and raised R25 to high. The fixes below were simulated on the read slices, the control block,
the wells and stress benches and the whole macro, and each covering figure is from the complete
sign-off run of this cut unless the row names another run. R31 was answered with the
calibration logic's own work, and its figures name their runs.

.. list-table::
   :header-rows: 1
   :widths: 5 32 8 30 25

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - covering run and state
   * - R27
     - sae rose 5.5 ns after the data bitlines had split by 100 mV at ss_cold, because the replica
       bitline was padded with about 0.5 pF and its cell had two stacked access devices.
     - high
     - The replica bitline is loaded like a data bitline and its cell has the data cell's access
       device. The delay line starts at the clock edge, and the trial's force ends at the start of
       wlen. The macro keeps code 6 at tt, 6 at ss_cold, 8 at ff_hot, 4 at fs_cold and 6 at sf_hot, with 247 to 471 mV at sae.
     - project rows split_to_sae, kept_code_min, kept_code_max, sae_split; cross_read; met but split_to_sae (2.48 ns at ss_cold) and cross_read, open
   * - R28
     - The read ran into the precharge at ss_cold: pre_n fell while act, wlen and sae were high.
     - medium
     - pre_n stays high until clk, act, wlen and sae are all low. The smallest margin is 4.0 ns, at fs_cold.
     - project row access_end, met
   * - R29
     - The p-wells floated up to 0.48 V while VDD was 0, and the power-up kick put 1.835 V on a cell
       pull-up at ss_cold. The shifter of the p-well driver kicked its own nodes past the rails.
     - high
     - The supplies come up as VNB, then VPB at no more than 0.1 V/us, then VDD. Every row holds its
       p-well at VNB through an lvt nfet whose gate a small latch between VSS and VNB keeps at VSS
       until VDD arrives. The shifter's gatevnb track is moved away from gatevss. Stress is 1.723 to 1.799 V
       and no well is bad (stress bench alone, after the header latch fix in the failure notes).
     - stress and startup at every corner, met
   * - R30
     - Dormant leakage was 0.573 uA at ff_hot, 284 nA of it in the control block's pull-ups.
     - medium-high
     - The pull-ups of wlen, wen and the end timers draw from a header whose gate goes to VPB while
       clk is low. act keeps its pull-up in a VDD n-well. Dormant leakage is 0.432 uA at ff_hot
       (leakage bench alone on commit 24646f1).
     - leakage and leakage_blocks at ff_hot, met (the plan's 0.42 uA missed by 12 nA)
   * - R31
     - At ss, 0.95 V, 0 C a kit dfxtp_1 takes 23 ns from clock to output, so the calibration logic on
       transistors keeps code 0 instead of 7, and no Liberty file of the kit reaches its supply.
     - high
     - Not fixed. The logic on VPB behind level shifters on clk, start and rep_q, with inverters back
       to VDD, kept code 7 with no late bit at every corner and 0.437 uA of dormant leakage at ff_hot,
       but put 1.99 V (ff_hot) and 2.17 V (ss_cold) across devices inside the kit cells, whose stack
       nodes overshoot their 1.6 V rails (failure notes). The logic stays on VDD, where stress is met.
       The flow is timed with the 1.6 V files of that route (setup slack 9.575 ns, hold 0.296 ns,
       no route violation), which the VDD logic does not see. A rail near 1.2 to 1.3 V is the route
       left.
     - cal_transistor_code and cal_transistor_settle (cal_cells bench), open at ss_cold; flow_setup,
       flow_hold and flow_violations (flow bench), met at the 1.6 V files; the VPB figures come from
       cal_cells, leakage and stress runs of that route alone
   * - R32
     - The sign-off run took 350 core-minutes against 200.
     - medium
     - Not met. The read is shorter, but the stress bench now ramps the supplies over 18 us and the
       cross-extreme read adds 16 slice runs. The
       complete run took 414 core-minutes, 74 minutes with 6 jobs on 8 cores.
     - CI's bench times, open
   * - R33
     - A 3 ns p-well swing at ss_cold costs the leakage budget.
     - high
     - Budget of 4.3 ns from sel to both wells, at most 6 nA a dormant row. The drawn row swings its
       p-well in 3.68 ns at ss_cold and leaks 5.47 nA at ff_hot (`signoff sim` of the wells bench on
       the p-well driver's final cut, extracted row), and the complete run's function bench takes
       3.74 ns from sel to both wells at ss_cold.
     - wells bench at ss_cold and ff_hot; sel_to_wells in the function bench, met
   * - R34
     - A split of 100 to 200 mV at sae is narrower than one guard step.
     - medium-high
     - The lower bound stays at 50 mV, and sae follows a 100 mV split by one to two steps.
     - project rows sae_split and split_to_sae, sae_split met, split_to_sae open
   * - R35
     - Cutting act's pull-up leakage slows act.
     - medium-high
     - act keeps its 24 um pull-up in a VDD n-well, and only later signals draw from the header.
     - clk_to_act in the function bench, 1.42 ns at ss_cold, met
   * - R36
     - sae to dout took 7.1 ns at ss_cold, and the set-reset latch needed two pfet edges.
     - medium-high
     - dout is set and reset straight from the sense nodes while sae is high and held by a weak
       keeper, so each output edge has one pfet edge fewer. sae to dout is 3.97 ns at ss_cold and 1.05 ns at tt.
     - function bench breakdown, met
   * - R37
     - A p-well hold has no gate drive while VDD is 0.
     - medium
     - The hold's gate is held at VSS by a latch that the VNB ramp sets and VDD clears, and a 20/12
       nfet capacitor ties it to VSS against the VNB ramp.
     - startup at every corner, met
   * - R38
     - The drawn row put 0.97 fF between bl0 and blb0 in each row, about a quarter of the bitline.
     - medium
     - The bitlines sit a quarter pitch in from the cell edges with a VSS shield between each pair.
       The pair coupling is 0.0201 of bl0's own wire (row sign-off).
     - row_wiring.pair_ratio (project row bitline_pair) in signoff/lamwell_row.toml, met
   * - R39
     - The macro carries its bitline wire twice: the periphery's 25 fF estimate beside every extracted
       row's own wire.
     - medium
     - Not answered yet. The periphery still adds the estimate.
     - access, energy and function at their corners, open
   * - R40
     - Sense timing calibrated cold misreads hot: the delay line spans pfet edges and shifters, the
       bitline is lvt cell current.
     - high
     - Not answered yet.
     - cross_read at ss and ff, open (pending row cross_read)
   * - R41
     - Reads and writes end on long-nfet timers, not on completion; writes at ss_cold are ended by the
       clock's fall.
     - high
     - Not answered yet.
     - write_end_ns (no row yet), sae_width, replica_held and access_end, open
   * - R42
     - The replica result is dropped on the edge that samples it.
     - medium
     - Not answered yet. The calibration logic as transistors still runs on VDD (R31).
     - cal_cells at ff_hot and ss_cold, open
   * - R43
     - Energy per read leaves out the calibration logic.
     - medium
     - Not answered yet.
     - read_energy at tt with the logic's share, open
   * - R44
     - Dormant leakage is taken in one chosen state, with little room left.
     - medium
     - Not answered yet.
     - leakage at ff_hot in each state, open
   * - R45
     - Device stress has no margin, and the replica p-well has no hold.
     - medium
     - Not answered yet (pending rows shifter_overshoot and replica_pwell_hold).
     - stress at 1.75 V, open
   * - R46
     - At ss_cold the read is set by the delay line's steps and a serial well wait, not by the bitline.
     - high
     - Not answered yet.
     - access at ss_cold and sense_mismatch, open
   * - R47
     - CI time will not hold the parts still to come.
     - medium
     - Partly. The CI run of the model, flow and faults ran out of its 120 minutes: the function bench
       took 42 minutes at tt alone on the machine and about 60 a corner beside six other runs (at most
       31.9 a corner in the run of abe2090). Since then the project's tests run beside the sign-off on
       a core left free; the jobs follow measured memory (7 here); cross_read starts first of the
       project's rows; the function bench and the slices wait 15 edges for calibration, not 21, and
       fail when ready is not high a cycle before their first access; ngspice's heap gets huge pages;
       the delay-line bench runs one line through its codes (250 MB and 92 s a corner, from 3.6 GB and
       about 10 minutes); the stress scan reads its raw file in 264 MB, not 4.7 GB. The in-session CI
       run of a6b8cbd, before the last four, took 128 minutes and 838 core-minutes. cross_read does not
       yet share its calibration with sense.
     - CI's printed bench times and core-minute sum, open (pending row ci_budget)
   * - PD1
     - VDD falling first put 2.2 V on the header pfet; its cut rail and the row selects fell below VSS.
     - high
     - Both held at VSS from VPB; the header latch has series pfets.
     - stress, 1 us and 1 ms falls, met
   * - ST1
     - start high from time zero, falling before the first falling clock edge, left the RTL and model unknown.
     - low
     - The set flip-flops take start through an always_comb, which gives a time-zero edge.
     - reset bench, met
   * - DS1
     - The README's setup was the data latches'; the macro wrote wrong at it. No clock edge was named.
     - medium
     - The README gives no macro setup and names the clock edge.
     - none; macro setup and slow clock edges untimed

Changes to the plan since the review
------------------------------------

These changes were made during the first cut and the corner closure. None of them has had an independent
review yet.

.. list-table::
   :header-rows: 1
   :widths: 30 45 25

   * - change
     - reason
     - covering run
   * - The word-line driver's pull-up sits in the row n-well (lamwell_wl_driver has a port nw), and the
       well switches and that pull-up are 0.18 um long.
     - A dormant row leaked 142 nA at ff_hot through the 32 um pull-up and the short well switches.
     - leakage bench (open), function bench
   * - wlen follows an lvt nmos detector on the replica n-well and the gate of the replica's vss
       switch, which the replica p-well follows within about 0.3 ns at ss_cold.
     - No pfet_01v8 can sense a 0.6 V swing near vdd at ss_cold, and the p-well swings from VNB, where
       no gate has drive, so the switch that moves it is watched instead (R25).
     - project rows wells_at_wlen and act_to_wlen
   * - The replica cell has the data cell's single 0.42/0.15 access device, and its latch keeps its
       built-in offset toward a fail.
     - With two stacked access devices, 0.44 to 0.57 of a cell's current, the first pass came well
       after the weakest data cell had 100 mV (R27). The latch needs about 100 mV plus its offset of
       41 to 62 mV, so a replica with a typical cell's current passes when a 3 sigma weak cell
       (0.57 to 0.85 of typical) has about 100 mV.
     - sense_mismatch row, project rows split_to_sae and kept_code_min, kept_code_max
   * - The delay line is a chain of 16 pairs, each starved on its nfet side by an lvt nfet with its
       gate at vdd, and the code selects the pair where the edge enters. It starts at the clock edge on
       a read, every pair is held reset while the read start is low, and sae falls as soon as the read
       start falls.
     - Any line started at wlen fired sae at code 0 after the bitline had fully discharged, since its
       pfet_01v8 logic is several times slower than an lvt bitline at 1.0 V. Started with act, it began
       3 ns after the edge at ss_cold and kept code 1 at every corner. Entering at the selected pair
       keeps the fixed part to one pair and the driver, and the reset lets the next read start on time.
     - delay_line bench (delay_step_min, delay_step_max), function and sense benches
   * - The replica bitline is loaded like a data bitline, and a trial counts only if its sae rose after
       the force ended, which is at the start of wlen.
     - The padded replica bitline cost about 5.5 ns of the ss_cold access (R27), and a force that
       ended 3 ns after wlen set the kept code in place of the replica bitline, and R24.
     - function and sense benches (replica_held, kept code)
   * - The row core is drawn by layout/lamwell_row.py, and every bench simulates its extraction. The
       replica well load and the tub junctions follow the drawing.
     - The specification sets access with the row extracted.
     - signoff/lamwell_row.toml (DRC, LVS, wl_wiring), every macro and slice bench
   * - wen follows act, and the tub junctions use the kit's cards without rs.
     - R22 and R21.
     - sense and leakage benches
   * - The calibration logic changes code, cal_active and its flags at the falling edge and samples
       rep_q at the rising edge, one trial behind, so a pass leaves the first passing code plus one.
     - S1: the code settles in the low phase, before the read that uses it.
     - cal_cells bench, function bench
   * - The input latches close on the clk pin and a short inverter off it, and the read ends on sae
       through a hold stage with a long nfet.
     - R12 and R13.
     - control bench (latch_hold, sae_width, act_to_wlen)
   * - The control, decoder, columns and delay line form one subcircuit, lamwell_periphery, so the
       slices and the macro share it.
     - The sense, disturb and stress slices need the same periphery as the macro.
     - every slice bench
