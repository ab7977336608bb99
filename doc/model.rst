Real-number model
=================

model/lamwell_model.sv models the macro for chip simulations. Its ports are the macro's logic
ports (clk, addr[3:0], we, din[15:0], start, dout[15:0], ready, cal_fail), and it has no supply or
analog port. The calibration runs in the RTL of the macro itself, instantiated as ``cal`` (module
lamwell_cal), so ``cal.code`` and ``cal.cal_active`` can be read from a bench.

Access
------

Inputs are taken at the rising edge of clk, and calibration forces reads as in the macro. Times are
counted from the clock edge.

==================  ======================================================
event               time
==================  ======================================================
word line at half   t_wl = clk_to_act + act_to_sel + sel_to_wl
data split 100 mV   t_split = t_wl + wl_to_split
sae at code k       t_sae(k) = line_start + k * line_step
dout at half        t_sae(code) + sae_to_dout
==================  ======================================================

The delay line starts at the clock edge of a read, not at the word line, and it reads the code while
it runs, so a code that changes before sae moves sae. sel_to_wl includes the wait for both wells of
the replica row. A write stores din at t_wl. dout holds its value until the next read ends, and it
is unknown after a read whose sae came before t_split.

Every read is also a replica trial. The replica bitline is meant to carry the current of a data cell
about 3 sigma weak, so it reaches the data split of 100 mV at

   t_replica = t_wl + wl_to_split / weak_cell_ratio

and a trial passes when t_sae(code) is no earlier than t_replica. rep_q falls when an access starts
and while start is high, and a read sets it at sae, so the calibration samples the previous trial
at each rising edge as it does in the macro. The kept code therefore comes from the FSM and these
equations alone. A bench may overwrite the variable ``replica_pass_ns`` (t_replica) after time 0
and before start falls, to place the first passing code or to make every code fail.

Parameters
----------

The model bench measures the seven access parameters on a read slice of the extracted row at the
corner that it runs. The defaults are its figures at tt.

================  =====  =============================================================
parameter         tt     meaning, ns unless given
================  =====  =============================================================
clk_to_act_ns     0.51   clk pin at half to act at half
act_to_sel_ns     0.63   act to sel of the addressed row
sel_to_wl_ns      2.94   sel to the word line at half, after both replica wells
wl_to_split_ns    0.345  word line to a 100 mV split, slowest column and data value
line_start_ns     2.33   clk to sae at code 0
line_step_ns      0.47   sae step per code
sae_to_dout_ns    1.03   sae to dout at half into 20 fF, slowest bit and data value
weak_cell_ratio   0.7    replica cell current over a typical data cell's, by design
dormant_ua        0.432  dormant leakage over all rails, uA (leakage bench, ff_hot)
read_pj           5.62   energy per read over all rails, pJ (energy bench, tt)
================  =====  =============================================================

``energy_pj`` sums read_pj over every read, and ``reads`` and ``writes`` count the accesses.
Leakage and read energy are not measured by the model bench.

Model bench
-----------

benches/model.py runs at each corner:

1. a read slice of word 15 (the periphery, the row, and the other 15 rows as their word-line
   drivers on wlen, their extracted bitline wire and one access device 15 times as wide on every
   bitline), two reads of each data value at code 6 and two reads at code 12;
2. the model in Icarus with the slice's parameters (benches/model_access_tb.sv), calibrated and
   then reading word 15 after word 0 with the opposite data, as the access bench reads;
3. the access bench's deck on the whole macro, which also prints the code that its calibration kept.

It prints each parameter, model_code, transistor_code, model_access_ns, transistor_access_ns and
access_error_pct, the difference of the two access times in percent of the transistors'. The replica's passing time is never
measured on the replica, so a replica that drifts from its design shows as a difference in code.

The bench read as below on the drawn row's extraction (``signoff sim signoff/lamwell.toml model
--corner CORNER``).

=======  ==========  ===============  ============  =================  ========
corner   model code  transistor code  model, ns     transistors, ns    error, %
=======  ==========  ===============  ============  =================  ========
tt       6           6                6.189         6.224              0.56
ss_cold  6           6                19.390        19.472             0.42
=======  ==========  ===============  ============  =================  ========

Note that the macro's kept code hardly follows its replica cell today. In copies of the design
with the replica access device lengthened, simulated with the schematic row at tt, the macro kept
the same code 5 as the model at 0.6 um (half the cell's read current, 0.24% apart) and at 1.5 um
(a quarter, 0.33% apart). At 4 um (a tenth) the macro kept code 7 against the model's 5, and
the bench read 13.8%, which is still inside the 15% of the specification, so the model bench catches
only a replica that carries less than about a tenth of a cell's current.

make model-sweep calibrates the model at every supply and temperature of the specification's range
(typical process) and writes doc/model_sweep.txt.

Logic bench
-----------

tests/lamwell_model_tb.sv checks the model and its calibration in Icarus (signoff bench logic). It
prints a line per case and ``failures = N``.

========================  ==============================================================
case                      check
========================  ==============================================================
start_clock_stopped       start rises and falls with the clock stopped; ready once it runs
start_pulse_20ns          a 20 ns start pulse between two edges is taken
normal_pass               guarded code, ready, within 24 cycles of a one-cycle request
cal_fail_low              cal_fail low after a normal pass
checkerboard              checkerboard and inverse over 16 words, read 20 ns after the edge
start_during_read         a read in flight keeps its code, its data and its access time
after_start_during_read   the calibration that followed ended right
first_pass_code15         code 15 the first pass: cal_fail high, code 15
no_pass                   no code passes: cal_fail high, code 15
guard                     ready never rose before a trial at the guarded code
========================  ==============================================================
