Loop: logic's word straying by more than one TDC step
=====================================================

In the clean-clone sign-off run of main (4f182c9), bench loop at ss failed
on "the logic's word strays 13.2 ps from the waveform, more than one TDC
step (10.8 ps)", and bench settle at tt on 10.6 ps against its 8.5 ps step.
Settle at ss read 10.6 ps against 10.9 ps and passed. Once the bias point
was mended (loop-bias-operating-point), loop at ff failed the same way, at
13.5 ps against 7.4 ps.

The word does not drift against the waveform. The logic logs the oscillator
phase that it decodes (phv, counts and TDC fraction) on every cycle, and this
was compared with CKV's phase read from the waveform at the same FREF edge
(three CKR edges before the log row). The table gives the result.

.. list-table:: Decoded phase against CKV's phase from the waveform
   :header-rows: 1
   :widths: 30 12 24 34

   * - Run
     - Cycles
     - Departure from median
     - Pattern
   * - loop at ff (after the bias fix)
     - 13
     - -14.6 to +11.7 ps
     - sawtooth in CKV's phase at FREF
   * - loop at ss (sign-off)
     - 12
     - -11.8 to +9.7 ps
     - weak trend in CKV's phase
   * - settle at tt (sign-off)
     - 42
     - -10.5 to +9.7 ps
     - none, and no trend in time

At ff the departure rose by about 21 ps as CKV's phase at FREF went from 0.17
to 0.76 of a period, which is a gain error of the TDC fraction of about 7%.
The decoder divides the edge position by the CKV period in TDC steps that
the preset check hands it (preset_high plus preset_low). The check read
codes after two FREF edges only, and at ff neither showed a complete high
time (first rises at levels 68 and 61, with a high time of about 38 steps).
The bench then took the high time equal to the low time, 33.5 steps, and
handed the logic 67 steps for a period of about 72. CKV's duty at the TDC is
53% at ff and 45% at ss, so the 50% assumption does not hold.

The check now reads five codes (FREF edges up to 53 ns, the frequency still
taken from 19 to 31 ns) and stops the bench unless both a high and a low
time were seen. In the loop run at ff its codes gave a high time of 38.5 and
a low time of 33.6 steps, 72.1 in all, against 71 levels a period in the TDC
bench of the same corner. The check costs 7.9 CPU minutes at ff in place of
4.6. The whole loop bench at ff then gave a word mismatch of 9.8 ps against
a 6.9 ps step (13.5 ps against 7.4 ps before) and a correction gain of 0.78
(0.63 before), in 34.1 CPU minutes. It still fails.

The rest at ff comes as two jumps of the word of about 8.5 ps (1.2 steps)
between neighbouring cycles, while CKV's error moves by under 2 ps. A line
fit of the check's codes against the waveform's FREF-to-CKV delay gives 7.08
ps a level over levels 40 to 71, or 70.3 levels a period, against the 72.1
of high plus low time, which were read over other levels. A single period
can't normalise a line whose steps differ along its length, so the rest is
the TDC's own non-linearity and is left to the TDC.

The gain error does not explain the spread at tt, where the check's period
(58.5 steps) agreed with the TDC bench (58) within 1%. Sorted by CKV's
phase, the tt readings show no smooth curve, and readings 3 ps apart in
phase differ by up to 14 ps. That fits quantisation on uneven steps: the TDC
bench gives steps of 6 to 12 ps at tt, 4 to 12 ps at ff and 4 to 14 ps at
ss. The check of the word against one mean TDC step stays as it is. The
closed runs did not save the TDC levels, so the stray readings at tt were
not traced to their levels. The option --save-tdc of benches/loop.py keeps
them.
