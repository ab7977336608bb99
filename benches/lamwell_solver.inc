* KLU with device bypass, for the macro and its slices. Bypass skips the devices of dormant rows,
* whose terminals barely move, and runs at tt with and without these options gave the same kept
* code and bit errors (README, Speed). KLU stalled in the supply ramp at a tub diode without rshunt
* and with rshunt = 1e12, so every node has 100 G to ground here; no current figure is taken with it.
.options klu rshunt=1e10 bypass=1
