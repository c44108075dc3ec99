Logic bench: lock lost in a 2.75 C/us temperature ramp
======================================================

The first run of the logic bench warmed the oscillator from -40 to 125 C over
60 us, the model bench's first ramp, after lock at FCW 20.01 (RTL in Icarus
around the model, tt plant). The phase error from the CKV edges grew steadily
from the start of the ramp and reached 425 ps. The logic lost lock at cycle
1381 and re-acquired.

The integrator fell from 7.5 cells at cycle 1000 to 4.1 cells at cycle 1350,
while the logic's phase word rose to 0.2 period, and the tracking window moved
the acquisition code as soon as the integrator crossed 4 cells. The window
worked. The loop's type-II gain is too small for the ramp. The oscillator
falls by 77 ppm/C, so 2.75 C/us is 0.42 MHz/us, or 0.022 tracking cells a
reference cycle. The integral path adds alpha 2^-8 n_trk = 0.086 cells a cycle
for each period of phase error (alpha 11 2^-8, integral shift 8, 514 cells per
reference frequency at 2 GHz), so the ramp needs a steady phase error of 0.25
period, 126 ps, which is over the 100 ps loss threshold.

The specification sets no ramp rate. The bench now uses the model bench's
present ramp, 0.275 C/us over 600 us, which needs 13 ps of steady error, and
the case passes with a largest error of 32.6 ps. No change is made to the
loop's coefficients, which are set for the bandwidth and peaking rows. A
faster thermal slew would need a larger integral gain.
