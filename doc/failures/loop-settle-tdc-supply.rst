Settle: the 96-level TDC undecided on the stand-ins' supply node
=================================================================

The settling run at tt stopped in its preset check, because the TDC codes
showed no high or low time. Every level stayed within 3 mV of 0 V through
three conversions, with the TDC of the tdc branch's commit db83cd8 and with
that of 56cd448 alike, while the loop bench had read 70 steps a period from
db83cd8 in its own check. A deck of 2 ns holding only the TDC, FREF, CKV
and arm showed the cause: with the TDC's supply port on the top-level node
vdd, its first FREF inverter never rose above 0.07 V, so no part of the
TDC had a supply. The same deck with the port on a node vdd_tdc, fed by its
own source, gave full levels. The loop bench places the TDC inside
knipl_top on vdd_tdc, so it never met this. Why ngspice leaves the node
vdd unconnected inside this subcircuit was not found. No source, node or
.global statement outside the subcircuits of the netlist names vdd.

The settling deck now gives the TDC its own supply node vdd_tdc, as the top
level does. Its preset check then read a high time of 37.0 and a low time
of 32.5 steps (69.5 steps a period, db83cd8, tt, 4.0 CPU minutes). The
whole settling run was not repeated, because it could not end before the
session's deadline.
The loop bench's whole-deck check with the TDC of 56cd448 (codes held at
PVT 11, acquisition 37 and 9 cells, tt, 4.9 CPU minutes) read 36.0 and 34.0
steps, 70 steps a period, with clean thermometer codes.
