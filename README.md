# Lamwell

Lamwell is a 256-bit SRAM macro, 16 words of 16 bits, on SKY130 for the always-on sample buffer of a
wearable biosignal chip. It uses dynamic leakage cut-off: every row sits in its own deep n-well tub,
dormant rows hold their n-well at VPB = 1.6 V and their p-well at VNB = -0.5 V, and only the addressed
row's wells swing to VDD and VSS together with its word line. The selected cells read at the low
threshold, and every other cell holds its data with reverse body bias. A replica column with a four-bit
current-starved delay line times sense enable, and a start-up calibration in SystemVerilog picks the
delay code. The delay line starts with act on a read, while the selected row's wells swing, because its
pfet_01v8 logic at 1.0 V is several times slower than an lvt cell discharging a bitline.

```
             clk addr[3:0] we din[15:0]     start
                  |                           |
          +-------v--------+   code[3:0]  +---v-----------+
          | control        |<-------------| calibration   |--> ready
          | input latches, |   cal_active | FSM           |--> cal_fail
          | act, wlen      |------------->| (SystemVerilog)|
          +--+---------+---+   rep_q      +---------------+
             |         |  \____________________^
     latched address   |  act (read) -> delay line -> sae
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
cut on 8 cores, in which the periphery is simulated from its schematic and every row from the
extraction of the drawn row core. A row marked open is on signoff/pending with its reason.

| row | limit | figures by corner | state |
|---|---|---|---|
| function_typical (bit errors at 20 MHz) | 0 | 0 at tt, 32 words read | met |
| function (every corner) | 0 | 0 at tt, ff_hot, fs_cold and sf_hot; 488 at ss_cold | open |
| function_reads | at least 32 | 32 at every corner but ss_cold (1) | open |
| calibration_cycles | at most 24 | 8 at tt and ff_hot, 10 at ss_cold and sf_hot, 7 at fs_cold | met |
| calibration_pass | 0 | 0 at every corner | met |
| kept_code_min, kept_code_max (project) | 4 to 11 at tt | 5 at tt (7 at ss_cold and sf_hot, 5 at ff_hot, 4 at fs_cold) | met |
| replica_held (project) | 0 | 0 at every corner but ss_cold (7) | open |
| wells_at_wlen (project) | at most 50 mV | 497 at tt, 500 at ss_cold, 489 at ff_hot, 500 at fs_cold, 30 at sf_hot (design review R25) | open |
| sae_split (project) | at least 50 mV | 489 at tt, 666 at ss_cold, 431 at ff_hot, 359 at fs_cold, 555 at sf_hot | met |
| sae_width_macro (project) | at least 3.63 ns | 8.43 at tt, 16.36 at ss_cold, 3.99 at ff_hot, 14.27 at fs_cold, 9.14 at sf_hot | met |
| disturb | 0 | 0 at every corner | met |
| sense_mismatch, 4 samples | 0 | 0 at every sample and corner but ss_cold sample 3 (27) | open |
| access | at most 20 ns (stretch 10) | no figure at ss_cold: dout crosses half 24.7 ns after clk and the read is wrong | open |
| leakage | at most 0.5 uA | 0.573 at ff_hot: VDD 0.549, VPB 0.006, VNB 0.017, logic 0.002 | open |
| leakage_ratio | at least 3 | 4.55 at ff_hot | met |
| read_snm, 30 samples | at least 60 mV | worst 132.5 at tt, 138.1 at ss_cold, 133.8 at ff_hot, 166.5 at fs_cold, 62.9 at sf_hot | met |
| read_energy | at most 6 pJ | 4.78 at tt | met |
| bitline_speedup (stretch) | at least 1.5 | 1.16 at tt, 1.19 at ss_cold, 1.11 at ff_hot, 1.37 at fs_cold, 1.15 at sf_hot | unmet, stretch |
| stress | at most 1.8 V | 1.729 at tt, 1.835 at ss_cold, 1.822 at ff_hot, 1.784 at fs_cold, 1.777 at sf_hot | open |
| startup | 0 | 16 at every corner (every p-well rises 0.40 to 0.50 V while VDD is still 0) | open |
| delay_step_min, delay_step_max (project) | 0.5 to 1.5 | 0.96 to 1.05 over every corner | met |
| latch_hold (project) | at most 0.6 ns | -0.2 at tt, -0.5 at ss_cold, 0.0 at ff_hot, -0.6 at fs_cold, -0.1 at sf_hot | met |
| sae_width, act_to_wlen (project, control bench) | at least 3.63 ns, at most 4.2 ns | no figure at ss_cold, where three writes and one read of the bench do not end within the clock's high phase; met at the other corners | open |
| cal_transistor_code (project) | 0 | 0 at tt, ff_hot, fs_cold, sf_hot; 7 at ss_cold (code 0 kept instead of 7) | open |
| cal_transistor_settle (project) | 0 | 0 at every corner but ss_cold (1) | open |
| model_access, logic_bench, logic_reset, flow_* | | not built | open |

The leakage bench of the same run reads 0.573 uA at ff_hot. The leakage_blocks bench (`signoff sim
signoff/lamwell.toml leakage_blocks --corner ff_hot`, same netlists) splits it as control 284 nA,
delay line 124, the 16 data columns 66, decoder 43, rows 30, replica column 8 and calibration logic
2 nA.

Access path of word 1's read in the function bench (same run):

| step | tt | ff_hot | sf_hot | fs_cold |
|---|---|---|---|---|
| clk to wlen | 2.84 ns | 1.35 ns | 4.02 ns | 4.21 ns |
| wlen to sae | 2.46 ns | 1.02 ns | 2.65 ns | 4.49 ns |
| sae to dout | 1.74 ns | 0.66 ns | 2.13 ns | 2.92 ns |
| clk to dout | 7.04 ns | 3.02 ns | 8.80 ns | 11.62 ns |

The calibrated read slice (sense bench, 4 mismatch samples a corner) reads in 6.1 to 6.5 ns at tt,
18.6 to 19.0 ns at ss_cold where it reads right, 2.8 to 3.0 ns at ff_hot, 10.0 to 13.6 ns at fs_cold
and 7.6 to 8.0 ns at sf_hot.

The calibrated read below is the sense slice at tt (doc/read_tt.png, made by scripts/plot_read.py
from a `signoff sim` run of the sense bench of an earlier cut, with the schematic row).

![calibrated read at tt](doc/read_tt.png)

## Speed

The macro benches and the slices use KLU with device bypass and rshunt = 1e10 (benches/lamwell_solver.inc).
On the calibrated read slice at tt, the same deck with the default solver and with these options
kept code 3 and 0 bit errors, and clk to sae was 4.360 and 4.358 ns and clk to dout 5.852 and
5.853 ns (measured on an earlier cut). A whole-macro run holds about 3 GB with the extracted row, so
CI runs one sign-off job per 3.5 GB of memory (6 jobs on this machine's 23 GB).

The in-session sign-off run took 58.6 minutes of wall time and 350 minutes of CPU time, against the
CI budget of 200 core-minutes, which is missed. Its bench times, from scripts/bench_times.py:

| bench | runs | minutes | longest |
|---|---|---|---|
| function | 5 | 154.9 | 33.3 |
| sense | 20 | 85.9 | 4.9 |
| disturb | 5 | 40.0 | 9.2 |
| stress | 5 | 15.3 | 3.4 |
| delay_line | 5 | 14.1 | 3.2 |
| access | 1 | 13.9 | 13.9 |
| snm | 150 | 8.9 | 0.1 |
| energy | 1 | 7.3 | 7.3 |
| cal_cells, control, leakage, array_leakage, bitline | 17 | 9.5 | 1.8 |

CI prints every bench's time and their sum at its end.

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
and wells in metal 1 across the array and bitlines in metal 2. The p-well driver's shifter and vnb
switch sit in a separate tub whose isolated p-well is at VNB, the n-well driver's pmos in an n-well
at VPB, and the vdd switch, vss switch and word-line pull-up in the row tub. The row is 11.91 um
high and 142.4 um long (lamwell_row.area_um2 = 1696.2 in the signoff run), and the drivers take about
94 um of that length. signoff/lamwell_row.toml checks it with Magic DRC (zero errors), netgen LVS against
spice/lamwell_row.sp (match) and the extracted word-line wire (24.9 fF against a 30 fF bound). Every
bench of signoff/lamwell.toml simulates the row from its capacitance-only extraction, so the other
rows of the macro load the bitlines with their extracted wiring too.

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
The stress bench ramps the supplies in this order at that slew.

addr, din and we are latched by latches that close on the rising edge of clk. Against the 50% point
of the clk pin, they need a setup time of 2.6 ns and a hold time of 0.0 ns over the five corners
(control bench, schematic: setup 0.7 ns at tt and 2.6 ns at ss_cold, hold -0.1 ns at tt, -0.4 ns at
ss_cold and 0.0 ns at ff_hot). The benches change inputs 1 ns after each rising edge.

## Layout of the project

| folder | contents |
|---|---|
| spice/ | one subcircuit a block, hand-written |
| rtl/ | the calibration FSM |
| benches/ | ngspice decks, the d_cosim hook-up and the stress scan |
| scripts/ | the synthesis of the FSM into kit cells, the bench stimulus generator, bench times, the read plot |
| signoff/ | the sign-off configuration, the locked limits and the open items |
| tests/ | tests of the project's own measurement code, a stand-in macro for them, their inputs and patches |
| doc/ | the design review table, the design failures met, and the read plot (made by scripts/plot_read.py) |

The tools used are those of the machine: ngspice 45 with d_cosim, Icarus Verilog, Yosys, the SKY130
kit under PDK_ROOT, patch, and Python 3 with numpy and pytest (and matplotlib for the read plot only).
The test target installs pytest when it is missing.
