Loop: logic's word off CKV by more than one TDC step
====================================================

The settling run at tt (bench settle, 40 cycles after a 50 ps step) settled
to 6.2 ps over its last ten cycles, but the bench failed. In one of its 41
cycles the logic's phase-error word lay 8.85 ps from CKV's phase read from
the waveform, after the median offset was removed, against a mean TDC step
of 8.49 ps (58.5 steps a period). The next largest departures were 7.4 and
6.2 ps, and their spread was 4.2 ps rms.

A uniform TDC with the decoder's half-step centring leaves at most half a
step, 4.2 ps, so the rest comes from the TDC's uneven steps and from the
simulation's own scatter of CKV, 1.6 ps at the settling run's 25 ps maximum
step. In the first-cut loop at ss one reading lay 11.5 ps off against a
10.8 ps step, where a CKV edge one step before the TDC's level 0 was read at
level 1 (loop-phase-drift.rst). In the loop bench at tt, 11 cycles at a
10 ps step, the largest departure was 6.9 ps against 8.58 ps.

The bench keeps the one-step limit, since a looser one would let the word
stray unseen. The 96-level TDC with matched row drivers is expected to mend
it, and both benches must be rerun with it.
