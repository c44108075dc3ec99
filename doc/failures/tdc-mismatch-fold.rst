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

The 1 ps ramp (the unmerged deck of branch tdccost, tt, mismatch sample 1) reads a
largest step of 25 ps on the rising edge and 23 ps on the falling edge, steps
from -6 to 25 ps and 10 reversed levels, with no level that flips more than
once. The widest rising step is a fold step (level 30 to 31), but steps of
21 to 24 ps also lie away from the fold (levels 0, 50, 58 and 65), so the
comparators' own offsets spread the steps as much as the fold does.
