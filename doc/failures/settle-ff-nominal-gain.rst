Settling bench at ff: slow settling on the nominal tracking gain
================================================================

In the CI sign-off of 6800321, bench settle at ff held its word within one
TDC step (6.7 ps against 7.0 ps) but read 21.6 ps over the last ten of its
40 cycles, against 20 ps. The error after the 50 ps step fell to 33.9 ps
after 17 cycles, 21.7 ps after 29 and 13.7 ps after 38. At tt the same bench
read 13.7 ps and at ss 7.2 ps (both failing their word checks).

The bench's correction gain at ff was 0.75 of the designed proportional gain,
against 1.03 at tt and 1.24 at ss. The settling and ten-cycle benches start
from preset codes in tracking, and a preset start runs no gain calibration,
so the normaliser uses the nominal tracking step (N_TRK, 192.2 kHz). The
tracking step that bench loop's preset search measured at ff in the same
sign-off is 147 kHz, 0.77 of it (the model's block run read 156 kHz), so the loop runs at about three quarters of its designed
bandwidth and its time constant grows by a third. The transistor loop of
make loop at ff settled to 8.2 ps in the same number of cycles with a
correction of 0.82, and bench model from reset, whose calibration runs,
gives 0.96 MHz of bandwidth at ff.

Not mended yet. A loop started in lock carries its calibrated gain, so the
preset start should load the tracking step that the bench measures (a
preset of the calibration's result beside the preset codes) rather than
the nominal one. That touches the logic's preset ports, the co-simulation
wrappers and the model's ports, and needs make timing again, which closes
at +0.001 ns.
