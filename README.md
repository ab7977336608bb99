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

RESULTS_TABLE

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
