Loop: logic's word scattering by more than one TDC step
=======================================================

In the clean-clone sign-off run of main (4f182c9), bench loop at ss failed
on "the logic's word strays 13.2 ps from the waveform, more than one TDC
step (10.8 ps)", and bench settle at tt on 10.6 ps against its 8.5 ps step.
Settle at ss read 10.6 ps against 10.9 ps and passed.

The word does not drift against the waveform. The logic logs the oscillator
phase that it decodes (phv, counts and TDC fraction) on every cycle, and this
was compared with CKV's phase read from the waveform at the same FREF edge
(three CKR edges earlier than the log row). The table gives the result.

.. list-table:: Decoded phase against CKV's phase from the waveform
   :header-rows: 1
   :widths: 34 22 22 22

   * - Run (sign-off, main)
     - Cycles
     - Departure from median
     - Trend over the run
   * - loop at ss
     - 12
     - -11.8 to +9.7 ps
     - none
   * - settle at tt
     - 42
     - -10.5 to +9.7 ps
     - none

The departures reach about 1.2 mean TDC steps at both corners. Sorted by
CKV's fractional phase, they show no smooth curve, and readings 3 ps apart
in phase differ by up to 14 ps, so the spread is not a normalisation gain
error of the decoder. It fits quantisation on steps that are uneven: the TDC
bench of the same run gives steps of 6 to 12 ps at tt (mean 8.7 ps) and
4 to 14 ps at ss (mean 11.1 ps, rising-edge steps up to 20 ps). A second
candidate is the decoder's high and low times, which the preset check takes
from two TDC codes only (20.5 and 25.5 steps at ss): a reading made on the
falling edge carries their error. The TDC codes were not saved in the closed
runs, so the two were not told apart.

Not mended here. The check of the word against one mean TDC step stays as it
is. The next closed run should save the TDC levels at the read time of each
cycle, so that every stray reading can be traced to its level.
