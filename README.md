# Lamwell

Lamwell is a 256-bit SRAM macro, 16 words of 16 bits, on SKY130 for the always-on sample buffer of a
wearable biosignal chip. It uses dynamic leakage cut-off: every row sits in its own deep n-well tub,
dormant rows hold their n-well at VPB = 1.6 V and their p-well at VNB = -0.5 V, and only the addressed
row's wells swing to VDD and VSS together with its word line. The selected cells read at the low
threshold, and every other cell holds its data with reverse body bias. A replica column with a four-bit
current-starved delay line times sense enable, and a start-up calibration in SystemVerilog picks the
delay code.

```
             clk addr[3:0] we din[15:0]     start
                  |                           |
          +-------v--------+   code[3:0]  +---v-----------+
          | control        |<-------------| calibration   |--> ready
          | input latches, |   cal_active | FSM           |--> cal_fail
          | act, wlen      |------------->| (SystemVerilog)|
          +--+---------+---+   rep_q      +---------------+
             |         |  \____________________^
     latched address   |  wlen -> delay line -> sae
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

All figures come from schematic simulations in ngspice (no row is drawn yet), run with
`signoff sim signoff/lamwell.toml BENCH --corner CORNER` unless the source column says otherwise.
Rows marked open are on signoff/pending. The whole `signoff run` did not complete within the session
that built this cut, so no row has a figure at every corner yet.

| row | limit | figure, corner | source | state |
|---|---|---|---|---|
| function_typical (bit errors, 20 MHz) | 0 | not measured: the in-session run was stopped at its 60-minute time-out with the whole suite on the machine | function bench, schematic | open |
| function (every corner) | 0 | not measured (ss_cold reads fail in the access and disturb benches; other corners stopped before the end) | signoff run (CI), schematic | open |
| function_reads | at least 32 | not measured | function bench, schematic | open |
| calibration_cycles | at most 24 | not measured | function bench, schematic | open |
| calibration_pass | 0 | not measured | function bench, schematic | open |
| sense_mismatch | 0 | 0 errors at tt, nominal devices (no mismatch sample yet); the same slice read and calibrated (ready 1, cal_fail 0) | signoff sim sense, schematic | open |
| disturb | 0 | 0 at tt, ff_hot, fs_cold and sf_hot; 16 at ss_cold, where reads fail | signoff run (in-session CI), schematic | open |
| access | at most 20 ns (stretch 10) | not measured: at ss_cold dout never changed, so the read fails there | signoff run (in-session CI), schematic | open |
| leakage | at most 0.5 uA | 214.7 uA at ff_hot, 213.5 uA of it a trapezoidal-integration artifact of the tub diodes | signoff sim leakage, schematic | open |
| leakage_ratio | at least 3 | 4.56 at ff_hot (7.50 at tt) | array_leakage bench, schematic, run before the well switches were lengthened | open until rerun |
| read_snm | at least 60 mV | 168.2 mV at tt nominal; 68.4 to 81.4 mV over 3 samples at sf_hot | snm bench, schematic; the 30-sample run was not done | open |
| read_energy | at most 6 pJ | not measured (time-out); the trapezoidal tub-diode artifact also reaches this bench | energy bench | open |
| bitline_speedup (stretch) | at least 1.5 | 1.18 at tt, 1.25 at ss_cold | bitline bench, schematic, run before the well switches were lengthened | unmet, stretch |
| stress | at most 1.8 V | 1.725 V on the well drivers at ss_cold, 1.746 V at ff_hot (row bench of the drivers only) | row timing bench, schematic; the stress slice timed out | open |
| startup | 0 | not measured (time-out) | stress bench | open |
| model_access, logic_bench, logic_reset, flow_* | | not built | | open |
| delay_step_min / max (project) | 0.5 to 1.5 | 0.984 / 1.028 rising, 0.996 / 1.005 falling at tt | signoff sim delay_line, schematic | met at tt |
| replica_held (project) | 0 | not measured | function bench, schematic | open |
| wells_at_wlen (project) | at most 50 mV | not measured | function bench, schematic | open |
| cal_transistor_code (project) | 0 | 0 at tt, 8 at ss_cold (kept code 15 instead of 7) | signoff sim cal_cells, kit-cell transistors | open |
| cal_transistor_settle (project) | 0 | 7 late bits at tt and at ss_cold | signoff sim cal_cells | open |

Bench times, one thread, schematic: sense at tt 5.4 minutes (27 cycles of the two-row slice),
disturb at tt about 19 minutes with six other simulations on the machine, delay_line at tt 1.4
minutes, cal_cells under a minute. The function bench at tt ran for more than 30 minutes of CPU
time, against the 15 minutes planned, so that target is missed. The whole CI was started once at the end of the session, with the function time-out at 60 minutes; it had not finished when the session closed, so its wall time is not recorded. The time-out is now 80 minutes.


## Commands

The main job, the function bench at the typical corner:

    make all && signoff sim signoff/lamwell.toml function --corner tt

The tests:

    make test

Sign-off needs the `signoff` command on the PATH. Only a run whose last line is SIGNOFF PASS is
signed off. `signoff run signoff/lamwell.toml` runs every bench at every corner of the specification,
and what is not met yet is listed in signoff/pending.

## Ports

| port | direction | level | function |
|---|---|---|---|
| clk | input | VDD | a rising edge starts an access, the low phase precharges |
| addr[3:0] | input | VDD | word address, latched at the rising edge of clk |
| din[15:0] | input | VDD | write data, latched with addr |
| we | input | VDD | high for a write, forced low during calibration |
| start | input | VDD | start-up request, any pulse; must be high while the supplies ramp |
| dout[15:0] | output | VDD | read data, held until the next read completes |
| ready | output | VDD | high once calibration has finished, until the next start |
| cal_fail | output | VDD | high with ready when no delay code passed the replica read |
| VDD, VSS | supply | | core supply, 0.95 to 1.1 V |
| VPB | supply | 1.6 V | n-well bias of dormant rows |
| VNB | supply | -0.5 V | p-well bias of dormant rows |

VPB and VNB must come up before VDD and go down after it.

## Layout of the project

| folder | contents |
|---|---|
| spice/ | one subcircuit a block, hand-written |
| rtl/ | the calibration FSM |
| benches/ | ngspice decks, the d_cosim hook-up and the stress scan |
| scripts/ | the synthesis of the FSM into kit cells, the bench stimulus generator |
| signoff/ | the sign-off configuration, the locked limits and the open items |
| tests/ | tests of the project's own measurement code, and their inputs |
| doc/ | the design review table and the design failures met |

The tools used are those of the machine: ngspice 45 with d_cosim, Icarus Verilog, Yosys, the SKY130
kit under PDK_ROOT, and Python 3 with numpy and pytest.
