Settle: count errors of the pipelined logic on a TDC without the FREF replica
=============================================================================

Bench settle at tt on branch int2 ran the pipelined logic on the 88-level TDC
as it stood before the FREF replica was merged (signoff sim, schematic, 52.7
CPU minutes). The run failed its word check: the logic's word strayed 30.1 ps
from the waveform against a TDC step of 8.6 ps. The waveform showed 2 count
errors and the logic logged 2 check failures and 3 restarts. The loop had
taken about half of the 50 ps phase step (the error fell from 51 ps to 27 ps
in 15 cycles) when, at 385 ns, a count-step check failed. The logic restarted
its reference phase, held its codes for 13 cycles, and settled at a static
error of 25.3 ps against the phase before the step.

The pipelined logic reads the count captures by the quarter-period rule,
which expects the TDC's zero on the retimer's decision. On this TDC the zero
lay 129.5 ps (0.26 period) ahead of it, so near a quarter period from FREF
the chosen capture could be one count off, which the count-step check takes
as a slip (doc/failures/logic-bench-tdc-offset.rst shows the same in the
model). The main line's logic split the captures at half a period and did not
meet this.

The fix is the FREF replica in spice/tdc.sp (branch replica, merged into
int2 after the run started), which puts the zero 13.9 ps before the rising
decision at tt. Settle has not been run again on it.
