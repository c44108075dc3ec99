TDC: fold steps too wide under mismatch
=======================================

With one mismatch sample (tt_mm, seed 1) the ramp bench reads a largest step
of 20 ps, against 12 ps without mismatch. The widest steps are the fold steps
from row 7 back to row 0, which span six FREF stages and seven CKV taps, so
the random delay errors of 13 stages add up in them, and a ratio error of
tF over tC widens them 49 times. The same fold shows eight reversed levels on
the rising CKV edge at ss, where the two CKV chains are still 3 ps apart at
tap 0.

This is not mended. Wider devices in both lines, a grid with fewer CKV rows
(a shorter fold), or a third coupled pre-stage for the tap 0 skew are the
candidates. The row tdc_step_mismatch fails until then.
