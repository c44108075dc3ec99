Behavioural loop: count-step failures on a TDC without the FREF replica
=======================================================================

The behavioural loop (make behavioural, behavioural/loop.sp with the 88-level
behavioural TDC of 8.5 ps taps and the RTL in d_cosim, branch int2) ran to
10.05 us in 20 minutes of one core but never reached the tracking gear. After
the PVT gear it stayed in the acquisition and calibration gear for 864
reference cycles, with 95 count-step check failures and 75 restarts of the
reference phase.

The behavioural TDC samples CKV from FREF itself, while the pipelined logic's
quarter-period count rule expects the TDC's zero on the retimer's decision,
which the transistor TDC now gets from its FREF replica. The behavioural TDC
needs the same delay in front of its first tap, taken from the replica's
measured delay (the model bench's retimer decision less the TDC zero). It has
not been added.
