# Lamwell

Lamwell is a 256-bit SRAM macro, 16 words of 16 bits, on SKY130 for the always-on sample buffer of a
wearable biosignal chip. It uses dynamic leakage cut-off: every row sits in its own deep n-well tub,
dormant rows hold their n-well at VPB = 1.6 V and their p-well at VNB = -0.5 V, and only the addressed
row's wells swing to VDD and VSS together with its word line. The selected cells read at the low
threshold, and every other cell holds its data with reverse body bias. A replica column with a four-bit
current-starved delay line times sense enable, and a start-up calibration in SystemVerilog picks the
delay code. The delay line starts at the clock edge on a read, while the selected row's wells swing,
because its pfet_01v8 logic at 1.0 V is several times slower than an lvt cell discharging a bitline.
The word line waits for both wells of a replica row that carries the drawn row's well loads.

```
             clk addr[3:0] we din[15:0]     start
                  |                           |
          +-------v--------+   code[3:0]  +---v-----------+
          | control        |<-------------| calibration   |--> ready
          | input latches, |   cal_active | FSM           |--> cal_fail
          | act, wlen      |------------->| (SystemVerilog)|
          +--+---------+---+   rep_q      +---------------+
             |         |  \____________________^
     latched address   |  clk (read) -> delay line -> sae
             |         |
  +----------v--+  +---v--------------------------------------+
  | row decoder |->| row 0..15: word-line driver, n-well and   |
  | (nand)      |  | p-well drivers, 16 cells and one replica  |
  +-------------+  | cell in one deep n-well tub               |
                   +---+-------------------------------+------+
                       | bl, blb x16                   | rbl, rblb
                   +---v----------------------+  +-----v-----------+
                   | column x16: precharge,   |  | replica column: |
                   | write driver, latch      |  | sense amplifier |
                   | sense amplifier, dout    |  | with set offset,|
                   | latch and driver         |  | held rep_q      |
                   +---+----------------------+  +-----------------+
                       v dout[15:0]
```

## Results

Every figure below comes from the complete in-session `signoff run -j 6 signoff/lamwell.toml` of this
cut (commit abe2090) on 8 cores, in which the periphery is simulated from its schematic and every
row from the extraction of the drawn row core, unless the row says otherwise. A row marked open is
on signoff/pending with its reason.

The in-session CI run of ec3b2bf, with the power-down fix (periphery schematic, row extracted),
took 109 minutes and ended SIGNOFF FAIL on one row not yet listed, sae_width_macro at ff_hot
(3.616 ns, now on signoff/pending); its figures are named in the rows below where they moved.

The in-session CI run of a6b8cbd (the slices then waiting 15 edges for calibration, periphery
schematic, row extracted) gave every row the same state, and these figures where they moved:
sense_mismatch 5, 0, 0 and 0 at ss_cold; cross_read 0, 0, 16 and 16 at ff_hot (-0.3 to 115.6 mV at
sae) and 5, 0, 0 and 0 at ss_cold; split_to_sae 2.469 ns at ss_cold; read_energy 5.69 pJ; stress
1.743 V at ss_cold (the stress scan rerun on that run's raw file after its post script was killed
for memory); model_access 0.56% (6.189 against 6.224 ns). Its delay-line rows gave no value at three
corners (killed for memory), and the rewritten delay-line bench alone at sf_hot gave steps of 0.967 to
1.009 of the mean.

| row | limit | figures by corner | state |
|---|---|---|---|
| function_typical (bit errors at 20 MHz) | 0 | 0 at tt, 32 words read | met |
| function (every corner) | 0 | 0 at every corner | met |
| function_reads | at least 32 | 32 at every corner | met |
| calibration_cycles | at most 24 | 9 at tt, ss_cold and sf_hot, 11 at ff_hot, 7 at fs_cold | met |
| calibration_pass | 0 | 0 at every corner | met |
| kept_code_min, kept_code_max (project) | 4 to 11 at tt | 6 at tt (6 at ss_cold and sf_hot, 8 at ff_hot, 4 at fs_cold) | met |
| replica_held (project) | 0 | 0 at every corner but ss_cold (6) | open |
| wells_at_wlen (project) | at most 50 mV | 5.5 at tt, 11.5 at ss_cold, 1.1 at ff_hot, 20.2 at fs_cold, 5.6 at sf_hot | met |
| sae_split (project) | at least 50 mV | 380 at tt, 471 at ss_cold, 353 at ff_hot, 247 at fs_cold, 356 at sf_hot | met |
| split_to_sae (project) | at most 2.4 ns at ss_cold | 2.464 at ss_cold (0.763 at tt, 0.355 at ff_hot, 1.118 at fs_cold, 0.604 at sf_hot; CI run of ec3b2bf) | open |
| access_end (project) | at least 0.5 ns | 12.2 at tt, 5.1 at ss_cold, 18.5 at ff_hot, 4.0 at fs_cold, 11.3 at sf_hot | met |
| sae_width_macro (project) | at least 3.63 ns | 7.624 at tt, 16.526 at ss_cold, 3.616 at ff_hot (3.64 before the power-down fix), 13.457 at fs_cold, 8.118 at sf_hot (CI run of ec3b2bf) | open |
| disturb | 0 | 0 at every corner | met |
| sense_mismatch, 4 samples | 0 | 0 at every sample of tt, ff_hot, fs_cold and sf_hot; 9, 0, 0 and 0 at ss_cold (CI run of ec3b2bf) | open |
| cross_read (project), 4 samples | 0 | calibrated at 0.95 V, 0 C and read at 1.1 V, 70 C: 16, 16, 9 and 9 at ff_hot (-0.5 to 54.8 mV at sae); the reverse: 9, 11, 0 and 0 at ss_cold (CI run of ec3b2bf) | open |
| access | at most 20 ns (stretch 10) | 19.4 at ss_cold, with a 0.1 ns clock edge (see Ports; periphery schematic, row extracted, CI run of 1545fb8) | met, stretch unmet |
| leakage | at most 0.5 uA | 0.432 at ff_hot: VDD 0.398, VPB 0.007, VNB 0.026, logic 0.001 (leakage bench alone on the next commits, see below) | met |
| leakage_ratio | at least 3 | 4.57 at ff_hot | met |
| read_snm, 30 samples | at least 60 mV | worst 132.5 at tt, 138.1 at ss_cold, 133.8 at ff_hot, 166.5 at fs_cold, 62.9 at sf_hot | met |
| read_energy | at most 6 pJ | 5.68 at tt (CI run of ec3b2bf) | met |
| bitline_speedup (stretch) | at least 1.5 | 1.16 at tt, 1.19 at ss_cold, 1.11 at ff_hot, 1.37 at fs_cold, 1.15 at sf_hot | unmet, stretch |
| stress | at most 1.8 V | 1.748 at tt, 1.773 at ss_cold, 1.799 at ff_hot, 1.787 at fs_cold, 1.761 at sf_hot, over power-up, accesses and power-down (CI run of ec3b2bf, see below) | met |
| startup | 0 | 0 at every corner | met |
| delay_step_min, delay_step_max (project) | 0.5 to 1.5 | 0.95 to 1.03 over every corner | met |
| latch_hold (project) | at most 0.6 ns | -0.2 at tt, -0.5 at ss_cold, 0.0 at ff_hot, -0.6 at fs_cold, -0.1 at sf_hot (CI run of 89bf2e0) | met |
| sae_width (project, control bench) | at least 3.63 ns | 7.35 at tt, 19.82 at ss_cold, 3.41 at ff_hot, 13.75 at fs_cold, 7.79 at sf_hot | open |
| act_to_wlen (project, control bench) | at most 4.2 ns | 2.64 at tt, 6.78 at ss_cold, 1.63 at ff_hot, 3.40 at fs_cold, 3.08 at sf_hot | open |
| cal_transistor_code (project) | 0 | 0 at tt, ff_hot, fs_cold, sf_hot; 7 at ss_cold (code 0 kept instead of 7) | open |
| cal_transistor_settle (project) | 0 | 0 at every corner but ss_cold (1) | open |
| model_access | at most 15% at tt | 0.56% at tt (model 6.189 ns, transistors 6.224 ns, both code 6); 0.42% at ss_cold (model bench alone) | met |
| replica_held_slice (project) | 0 | 0 at tt (sense bench alone, nominal sample) | met |
| logic_bench | 0 | 0 failures over 12 cases (logic bench alone) | met |
| logic_reset | 0 | 0 unknown outputs, RTL, the flow's netlist and the model, 6 start cases (reset bench alone) | met |
| reset_start_at_zero (project) | 0 | 0 unknown outputs with start high from time zero and low before the first falling clock edge, RTL, the flow's netlist and the model (reset bench alone) | met |
| flow_violations | 0 | 0 (flow bench alone) | met |
| flow_setup, flow_hold | at least 0 ns | setup 9.575 ns (slow), hold 0.296 ns (fast), with the 1.6 V files (flow bench alone) | met, at a supply the logic does not see yet |

The stress figures come from the in-session CI run of commit ec3b2bf (periphery schematic, rows 0
to 2 extracted, the calibration logic as kit-cell transistors), with 0 bad wells at every corner.
The bench ramps the supplies up, writes and reads, then takes VDD to 0 with VPB and VNB held and the
clock stopped low: in 1 us in one transient, which ends 2 us after VDD has reached 0, and in 1 ms in
a second. The worst of the power-up is the n-well detector's follower at ff_hot, source to body, as
VDD ramps (1.799 V). The worst of the power-down is a dormant row's word line, which the fall
couples to -0.187 V under the word-line driver's pull-up in the n-well at VPB (1.787 V at fs_cold,
at the end of the 1 us transient). A copy of the bench held 11 us after the fall read 1.787 V at
fs_cold and 1.773 V at ss_cold, as at 2 us (stress bench alone on commit 54ee3d5). After the 1 ms
fall the worst is 1.671 V at ss_cold, on the replica n-well driver's input pfet (CI run of ec3b2bf).

In the complete run the leakage bench gave no figure, because it still started the column output
latches that this cut removed, and ngspice warned of initial conditions on missing nodes. With the
keepers started in their place (commit 24646f1), `signoff sim -j 2 signoff/lamwell.toml leakage
leakage_blocks --corner ff_hot` reads 0.432 uA, and the leakage_blocks bench splits the VDD current
as control 141 nA, delay line 124, the 16 data columns 47, decoder 43, rows 40, replica column 8
and calibration logic 2 nA. The plan's budget of 0.42 uA is missed by 12 nA.

Access path of word 1's read in the function bench of the complete run, against the plan's budget at ss_cold:

| step | tt | ss_cold | budget at ss_cold | ff_hot | fs_cold | sf_hot |
|---|---|---|---|---|---|---|
| clk to act | 0.51 | 1.42 | 1.4 | 0.25 | 0.79 | 0.57 |
| act to sel of the addressed row | 0.63 | 2.25 | 1.5 | 0.26 | 0.96 | 0.73 |
| sel to both wells within 50 mV | 1.50 | 3.74 | 4.3 | 0.75 | 2.34 | 1.68 |
| both wells to wlen | 0.77 | 1.92 | 0.8 | 0.73 | 0.38 | 0.95 |
| wlen to a data split of 100 mV | 1.02 | 3.74 | 1.5 | 0.42 | 1.84 | 1.12 |
| split of 100 mV to sae | 0.75 | 2.28 | 1.2 | 0.35 | 1.10 | 0.61 |
| sae to dout at 50% into 20 fF | 1.05 | 3.97 | 4.5 | 0.41 | 1.59 | 1.30 |
| clk to dout | 6.22 | 19.33 | 15.2 | 3.16 | 9.00 | 6.95 |

All figures are in ns. At ss_cold the select, the wait for wlen after the wells, the word line and
the wait for sae take 5.2 ns more than their budgets, and the well swing and the output 1.1 ns less,
so the read meets 20 ns with 0.7 ns to spare but misses the plan's 15.2 ns.

The calibrated read slice (sense bench, 4 mismatch samples a corner) reads in 6.0 to 6.2 ns at tt,
17.3 to 18.8 ns at ss_cold for the falling output, 2.9 to 3.2 ns at ff_hot, 8.7 to 9.2 ns at fs_cold
and 6.6 to 7.2 ns at sf_hot.

The calibrated read below is the sense slice at tt (doc/read_tt.png, made by scripts/plot_read.py
from a `signoff sim` run of the sense bench of an earlier cut, with the schematic row).

![calibrated read at tt](doc/read_tt.png)

## Sense margin

The sense margin of design review R5 is a recorded sweep outside CI (`make sense-margin`,
configuration sweeps/lamwell_margin.toml, record doc/sense_margin.rst). Column 15 is read with its
drawn row from the extraction, its neighbour columns and the other rows' measured bitline loads,
and the data amplifier's offset is found in the same run by a bisection on the bitlines. sae is placed
where the nominal calibration puts it, the first replica pass plus one delay-line step, and is not
timed again by each sample's own replica. Over 100 samples the smallest split at sae less the offset
is 372.2 mV at tt and 400.7 mV at ss_cold, the largest offset is 27.8 mV, and no read fails. sf_hot has
not run.

## Crossings

Two of the crossing cases of the design review have run, outside CI, on commit abe2090 with
`signoff sim -j 1 --at vdd=0.95 signoff/lamwell.toml BENCH --corner ff_hot`, that is fast and hot at
the low supply. The wells bench takes the drawn row's p-well to VSS in 1.08 ns and its n-well to
VDD in 1.15 ns after sel, leaks 4.68 nA in a dormant row, and its shifter nodes pass VDD by 113 mV
and VNB by 57 mV. The control bench reads a latch hold of -0.1 ns, a read start 5.43 ns wide and
2.03 ns from act to wlen. Both are within their rows. Slow and cold on every block, VDD-first
power-up and passives against transistors have not run, and stay on signoff/pending.

## Speed

The macro benches and the slices use KLU with device bypass and rshunt = 1e10 (benches/lamwell_solver.inc).
On the calibrated read slice at tt, the same deck with the default solver and with these options
kept code 3 and 0 bit errors, and clk to sae was 4.360 and 4.358 ns and clk to dout 5.852 and
5.853 ns (measured on an earlier cut). A whole-macro run holds 3.0 GB with the extracted row and a
slice 1.5 GB, so CI runs as many sign-off jobs as whole-macro runs fit beside 1.5 GB for the system,
and leaves one core to the tests (7 jobs on this machine's 8 cores and 23.5 GB).

The in-session sign-off run of commit abe2090 took 74 minutes of wall time with 6 jobs on 8 cores and
414 core-minutes, against the CI budget of 200 core-minutes, which is missed. Its bench times, from
scripts/bench_times.py:

| bench | runs | minutes | longest |
|---|---|---|---|
| function | 5 | 149.7 | 31.9 |
| cross_read | 8 | 84.2 | 11.8 |
| sense | 20 | 71.2 | 3.9 |
| disturb | 5 | 40.9 | 8.8 |
| stress | 5 | 20.5 | 4.2 |
| delay_line | 5 | 15.7 | 3.2 |
| access | 1 | 11.9 | 11.9 |
| energy | 1 | 6.4 | 6.4 |
| snm | 150 | 4.5 | 0.0 |
| cal_cells, control, leakage, array_leakage, bitline | 17 | 8.7 | 1.3 |

The in-session CI run of commit a6b8cbd on a clean clone took 128 minutes, 838 core-minutes with
7 jobs (function 298 with up to 62.8 a corner, sense 144, cross_read 138, disturb 76, stress 46,
model 29, access 25), over CI's 120 minutes. Two verification runs of the session ran beside it, and
memory kills voided the stress figure at ss_cold and the delay line at three corners. The function
bench alone at tt took 42 minutes on the same machine. Since that run the function bench waits 15
edges for calibration like the slices, ngspice's heap gets transparent huge pages
(GLIBC_TUNABLES=glibc.malloc.hugetlb=1, 8% off a slice with the same figures), the delay-line bench
runs one line through its codes (92 s and 250 MB a corner, against about 10 minutes and 3.6 GB)
and the stress scan reads its raw file in 264 MB instead of 4.7 GB. No complete run has timed
these together.

CI prints every bench's time and their sum at its end. Sign-off starts benches in the order of
their rows, so the long cross_read runs come first of the project's rows, and the project's tests
run beside the sign-off on a core that its jobs leave free.

## Commands

The main job, the function bench at the typical corner:

    make all && signoff sim signoff/lamwell.toml function --corner tt

The tests:

    make test

Sign-off needs the `signoff` command on the PATH. Only a run whose last line is SIGNOFF PASS is
signed off. `signoff run signoff/lamwell.toml` runs every bench at every corner of the specification,
and what is not met yet is listed in signoff/pending.

## Row layout

The row core, lamwell_row, is drawn by layout/lamwell_row.py with klayout.db (`make layout` writes
build/gds/lamwell_row.gds). Its 16 cells and the replica cell sit in mirrored pairs in one deep
n-well tub, with a dummy cell at each end, n-well and p-well taps in every pair, and word lines
and wells in metal 1 across the array. The bitlines run in metal 2 a quarter pitch in from the cell
edges, with a VSS track between the two lines of each pair. The p-well driver's shifter, vnb switch
and power-up hold sit in a separate tub whose isolated p-well is at VNB and is tapped at both ends,
the n-well driver's pmos in an n-well at VPB, and the vdd switch, vss switch and word-line pull-up
in the row tub. The row is 11.91 um high and 154.2 um long. signoff/lamwell_row.toml checks it with
Magic DRC (zero errors) and netgen LVS against spice/lamwell_row.sp (match), and its run of this cut
reads lamwell_row.area_um2 = 1771.1, an extracted word-line wire of 26.1 fF against a 30 fF bound,
and a coupling from bl0 to blb0 of 0.020 of bl0's own wire against 0.1 (bitline_pair). Every bench of
signoff/lamwell.toml simulates the row from its capacitance-only extraction, so the other rows of the
macro load the bitlines with their extracted wiring too.

The picture below (doc/lamwell_row.png) is written by `make layout-picture` from the same script.

![row layout](doc/lamwell_row.png)

## Ports

| port | direction | level | function |
|---|---|---|---|
| clk | input | VDD | a rising edge starts an access, the low phase precharges |
| addr[3:0] | input | VDD | word address, latched at the rising edge of clk |
| din[15:0] | input | VDD | write data, latched with addr |
| we | input | VDD | high for a write, latched with addr, forced low during calibration |
| start | input | VDD | start-up request, any pulse; must be high while the supplies ramp |
| dout[15:0] | output | VDD | read data, held until the next read completes |
| ready | output | VDD | high once calibration has finished, until the next start |
| cal_fail | output | VDD | high with ready when no delay code passed the replica read |
| VDD, VSS | supply | | core supply, 0.95 to 1.1 V |
| VPB | supply | 1.6 V | n-well bias of dormant rows |
| VNB | supply | -0.5 V | p-well bias of dormant rows |

The supplies come up in the order VNB, VPB, VDD and go down in the reverse order. VNB must be at
its full -0.5 V before VPB starts to rise, VPB must rise no faster than 0.1 V/us, and VDD follows once
VPB has settled. While VDD is still low the p-well drivers have no gate drive, so every row holds its
p-well at VNB through an lvt nfet whose gate (hold) sits at VSS. A small latch between VSS and VNB
(lamwell_well_hold) keeps hold there until VDD arrives and then takes it to VNB, so the device never
loads a selected p-well. That device carries the tub junction's charge only up to the stated VPB slew.
When VDD goes down first, the control block's cut rail and every row select are held at VSS by
nfets whose gates sit at VPB, so they stay at VSS under the devices held at VPB. The word lines and
the cells' low nodes are not held, and the fall couples them to about -0.19 V (fs_cold). The stress
bench ramps the supplies in this order at that slew, and takes VDD down in 1 us and in 1 ms.

addr, din and we are latched by latches that close on the rising edge of clk. The control bench
reads its data latches 15 ns after the edge: against the 50% point of the clk pin they capture with
0.7 ns of setup at tt, 2.4 ns at ss_cold, 0.3 ns at ff_hot, 0.8 ns at fs_cold and 1.0 ns at sf_hot,
and they need a hold of at most 0.0 ns, at ff_hot (row latch_hold; schematic, in-session CI run of
89bf2e0, 0.1 ns edges). That bench does not time the address or we through the decoder and the
write select, which use the latch outputs at once. Runs of the whole macro with addr, din and we
changing that long before the edge wrote or read a wrong word at tt and at ss_cold, so the macro's
setup time is longer and is not given. The benches change inputs 1 ns after each rising edge and
hold them to the next.

The access, latch and energy figures here are taken with clk driven by a 0.1 ns ramp through
200 ohm. A slower clock edge lengthens the access, and no slower edge has been timed in a run of the
project.

## Layout of the project

| folder | contents |
|---|---|
| spice/ | one subcircuit a block, hand-written |
| rtl/ | the calibration FSM |
| model/ | the real-number SystemVerilog model |
| flow/ | the stock flow's configuration, constraints and run script for the calibration logic |
| benches/ | ngspice decks, the d_cosim hook-up and the stress scan |
| scripts/ | the synthesis of the FSM into kit cells, the bench stimulus generator, bench times, the read plot |
| signoff/ | the sign-off configuration, the locked limits and the open items |
| tests/ | tests of the project's own measurement code, a stand-in macro for them, their inputs and patches |
| doc/ | the design review table, the design failures met, and the read plot (made by scripts/plot_read.py) |

The tools used are those of the machine: ngspice 45 with d_cosim, Icarus Verilog, Yosys, the SKY130
kit under PDK_ROOT, patch, and Python 3 with numpy and pytest (and matplotlib for the read plot only).
The test target installs pytest when it is missing.

The calibration logic is also taken through the stock OpenROAD-flow-scripts flow on sky130hd
(`make flow`, about 2 minutes on one core) with the ss_n40C_1v60 and ff_100C_1v65 files and a 5%
derate, and its reset test runs in Icarus on the RTL, on the flow's synthesised netlist and on the
model (`make reset`), one case with start declared high from time zero so that the logic sees no
edge of it. The real-number model and its benches are described in doc/model.rst, and
`make model-sweep` (about 25 minutes on one core) records the kept code against supply and
temperature in doc/model_sweep.txt.
