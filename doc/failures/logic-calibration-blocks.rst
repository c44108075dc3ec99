Gain calibration: block sums and the TDC's repeating pattern
============================================================

The first gain calibration took each frequency from the difference of two
sums of 8 phase errors, 32 words apart. At FCW 20.25 it was within 0.6 % of
the bench's oscillator, but at FCW 19.8 the tracking gain was 2.0 % and the
acquisition ratio 3.7 % off. With a fractional FCW of 0.8 the TDC's
quantisation error repeats every 5 words, and a block of 8 words does not
average it out.

The blocks are now 16 words, 48 words apart, and each setting takes 72 words.
The same bench case gives 0.7 % and 0.9 %, and calibration takes about 330
reference cycles in all.

An FCW of 19.8 written while locked later gave a tracking gain 3.6 % off.
That error came from the reference phase, not the blocks
(logic-reference-period.rst). With it repaired the bench's calibrations are
within 0.4 % for the tracking gain and 1 % for the acquisition ratio.
