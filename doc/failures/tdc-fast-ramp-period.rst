TDC: ramp conversions closer than one CKV period merged in the FREF line
========================================================================

To shorten the ramp bench, FREF was run at two thirds and then four fifths of
a CKV period (335 and 401 ps), with three or five interleaved ramps. A FREF
edge that follows the previous pulse closely runs faster along the line, by
3 ps a stage at 401 ps, so each low phase shrank until the pulses merged
near tap 14 and the line end held high. The CKV line stop then fired and the
codes froze.

The bench runs FREF at one CKV period plus the ramp step (504 ps), which
leaves each tap 300 ps low between pulses. The line is then 0.3 ps a stage
faster than for an isolated edge, which shortens the measured span by about
5 ps against 100 MHz operation.
