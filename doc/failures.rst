Design failures
===============

Each entry is a failure met while designing, with its cause and the fix.

Inverter length parameter named ln
   The first inverter subcircuit took its channel lengths as parameters ln and lp. ngspice read ln as
   its natural-log function and every deck that used the inverter stopped with a formula error. The
   parameters are now nl and pl.
