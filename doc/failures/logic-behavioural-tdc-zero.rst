Behavioural loop: count-step failures on a TDC without the FREF replica
=======================================================================

The behavioural loop (make behavioural, behavioural/loop.sp with the 88-level
behavioural TDC of 8.5 ps taps and the RTL in d_cosim, branch int2) ran to
10.05 us in 20 minutes of one core but never reached the tracking gear. After
the PVT gear it stayed in the acquisition and calibration gear for 864
reference cycles, with 95 count-step check failures and 75 restarts of the
reference phase.

The behavioural TDC sampled CKV from FREF itself, while the pipelined logic's
quarter-period count rule expects the TDC's zero on the retimer's decision,
which the transistor TDC gets from its FREF replica. The behavioural retimer
still delayed FREF by 150 ps, the decision of the transistor retimer after
the zero of the TDC without the replica, so the behavioural decision lay
0.3 of a period after the behavioural zero.

Both stand-ins now take their delays from the model bench at tt on
transistors with the replica. The behavioural TDC reads level 0 61.0 ps
after FREF, the transistor TDC's rising-edge zero (54.2 ps for the falling
edge, which the stand-in does not separate). The behavioural retimer delays
FREF by 74.8 ps into the rising pipeline and by 34.7 ps into the falling one,
whose clock inverter adds 5 ps, so that the pipelines decide at 74.8 and
29.7 ps as the transistor retimer does. The rising decision then lies
13.8 ps after the zero.

The rerun (make behavioural at commit 25af598, tt, FCW 20.25, 23 minutes of
one core) reached every gear. The table below gives its events, read from
the logic's phase word in the wrapper's log.

==================================== =========
Event                                Time
==================================== =========
PVT gear                             0.22 us
acquisition gear                     0.97 us
tracking gear                        5.95 us
64 tracking cycles under 20 ps       6.86 us
the logic's lock flag                6.87 us
==================================== =========

After reset there was no count-step check failure. The reference phase
restarted at each gear change and once more in the acquisition gear at
2.28 us. From lock to the end of the run the word stayed within 8.2 ps, and
its last 64 cycles within 4.3 ps (2.7 ps rms). These figures come from
behavioural blocks and the logic's own word, not from transistors.
