model: tracking bandwidth at ss without gain calibration
========================================================

The model bench at ss (signoff sim, schematic) gave a tracking bandwidth of
1.45 MHz against the specification's 1.25 MHz, with 1.23 dB of peaking. The
logic normalises the tracking gain by N_TRK, fixed at 546 cells per reference
frequency from the dco bench at tt. At ss the oscillator runs at 1.85 GHz at the base codes, so
the loop reaches 2.0 GHz with the PVT code at 0, where a tracking cell is
worth 236 kHz (423 cells per reference frequency), since a cell's step grows
with the cube of the frequency. The loop gain is then 29% above the design
value. At tt (1.12 MHz) and ff (0.80 MHz) the row is met, at ff by 0.5%.

The gain calibration, which measures the tracking step before tracking, is
the fix. It is not in the present logic.
