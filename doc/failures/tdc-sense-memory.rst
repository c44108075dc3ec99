TDC: sense stage remembered its last decision
=============================================

The first sense stage precharged only its outputs. Its inner nodes, between
the input pair and the cross-coupled pair, were recharged through the
cross-coupled NMOS as source followers, so they never quite reached a fixed
level and kept a trace of the last decision and of how long the clock had
been low. In the ramp bench, two conversions at the same FREF phase, one
straight after the CKV line started and one 60 ns later, differed in up to 8
levels at ss, and 100 MHz conversions read about 2.5 levels away from the
ramp's.

Two PMOS now reset the inner nodes while the clock is low, as in the usual
StrongARM latch. The TDC gained 176 devices and the FREF stage was widened to
carry the larger clock load.
