Lock detector: a whole-period slip in tracking
==============================================

After a calibration that failed under a frequency ramp, the loop entered
tracking with the nominal gains and 0.9 MHz of frequency error. The phase
slipped by one CKV period during the pull-in, and the loop settled there. The
phase error port then read a steady -1.02 periods, so the lock detector never
declared lock, although the oscillator was locked.

The tracking filter takes its error from the TDC edge nearest the reference
edge, so it works modulo one period, while the phase error kept the whole
periods of the variable phase. A slip of a whole period leaves the output
waveform unchanged, so the two should agree. In tracking the phase error is
now taken modulo one period, in [-1/2, 1/2). The PVT, acquisition and
calibration gears keep the whole periods, which the calibration's slopes
need. The logic bench's model error is taken modulo one period as well.

The case came to light when the bench's reset release was moved clear of the
clock edges (logic-replay-reset-race.rst), which moved the PVT code that the
second calibration started from.
