Loop: word scatter traced to the TDC's levels
=============================================

The word checks of loop at ss, loop at ff and settle at tt failed on single
readings that lay 10 to 12 ps from CKV's phase, with no drift
(loop-word-scatter.rst). The runs below kept every TDC level of the closed
run (--save-tdc on benches/loop.py and benches/settle.py), and
benches/loop_levels.py set each reading beside the waveform. For each word
it takes the TDC code that the word came from, the delay from FREF to the
next CKV rising edge at the TDC's own input nodes (fref and ckv at half
VDD), CKV's period and high time, and the fraction that the logic decoded
(from phv in the logic's log).

Three causes were open: the TDC's own levels, CKV's duty or edge timing at
the TDC input, and the bench's waveform measure.

1 Loop at ss
------------

Bench loop at ss on branch loopfix2 (signoff sim, schematic, 125 C, 1.71 V)
failed its word check at 12.8 ps against a 10.8 ps step, over 11 words.

.. list-table:: The ss readings against a line through the codes
   :header-rows: 1
   :widths: 34 66

   * - Quantity
     - Result
   * - word less what its code implies
     - -0.09 to +0.27 ps
   * - logic's period
     - 46.20 levels for every word, against 46.7 from the fitted line
   * - gain error from that period
     - -1.6 to +2.4 ps
   * - CKV period and high time at the TDC
     - 497.1 to 498.1 ps and 245.0 to 246.1 ps (49.4%)
   * - delay less the line through the codes
     - -11.05 to +7.31 ps, against +-5.33 ps of quantisation

The word is therefore exactly what the logic decodes from its code. The
logic's period is within 1.1% of the codes' own, and CKV's duty and period
moved by about 1 ps over the run, so neither the decoder nor CKV's edges
explain the 12.8 ps. The bench's measure of CKV's phase and the code agree
with each other once the TDC's transfer is known, as below.

The TDC bench ramp at ss (signoff sim tdc, nominal, 4 ps ramp step) gives the
threshold of every level. Its steps are 8 to 16 ps within each of the
grid's rows (20 ps once, at level 1) and -4 to +4 ps at each fold, every
eighth level, so the thresholds
depart from a line by -13.9 to +8.9 ps in a sawtooth with the rows. With one
common offset, every one of the 11 closed-run readings fell inside the two
ramp thresholds of its code, the largest excess being 0.6 ps, within the
ramp's own 2 ps resolution. The reading 11 ps off the line is level 25, in the
row that starts after the fold between levels 22 and 23.

The scatter of the word at ss is the TDC's own non-linearity: the grid's
rows are wider than the mean step and each fold takes the surplus back.
The measure is right and the bench is not changed. The tdc bench then read
its 15 ps largest-step row at ss as 14 ps, the mean of the rising and
falling thresholds, while the rising thresholds alone reached 20 ps.

2 Loop and settle at tt
-----------------------

Bench loop at tt passed with its word within 3.5 ps of an 8.5 ps step. Its
delays lay within -2.8 to +3.1 ps of the line through its codes, inside the
+-4.2 ps of quantisation, and each word was within -0.25 to +0.55 ps of what
its code implies. The TDC bench ramp at tt gives steps of 4 to 16 ps and
thresholds within -4.5 to +4.6 ps of a line, and the 11 readings fell inside
their ramp levels to 1.6 ps.

Bench settle at tt passed this time, with its word within 7.5 ps of an 8.6 ps
step over 41 words (10.6 ps against 8.5 ps in the sign-off of 4f182c9). Each
word was within -0.9 to +1.5 ps of what its code implies. CKV's period moved
from 494.5 to 498.8 ps as the loop settled, and its high time from 249.4 to
254.8 ps, which the codes follow. The delays lay within -6.2 to +7.6 ps of
the line through the codes, against +-4.3 ps of quantisation, but here the
ramp's thresholds do not hold every reading: the largest excess is 4.7 ps
(level 30 late and level 9 early, by the same amount after the common
offset). The settling deck runs at a 25 ps maximum time step where the loop
deck and the TDC bench run at 10 ps, and at 25 ps the ckv_buf's timing
already scatters by 1.6 ps (loop-settle-word.rst). The extra 4.7 ps is
therefore likely the simulator's resolution of the TDC's races and of the
waveform's edges at the coarser step, not the circuit, but no settling run
at 10 ps was made to show it.

3 Conclusion
------------

In every run the logic decoded its code to within 1.5 ps, and CKV's duty and
period at the TDC moved by far less than the scatter. The word's departures
are the quantisation of a TDC whose thresholds depart from a line by up to
about one step at ss, in a sawtooth with the folded grid's rows, and by half
a step at tt. That is a circuit cause, so it is reported and not patched in
the bench, and the word check keeps its one-step limit. The TDC bench rates
only the largest single step, so it does not see a row whose steps are each
within the limit while their sum runs ahead of the line by most of a step. In the settling run at tt about
4.7 ps more come from a source that the ramp does not show, most likely the
deck's 25 ps time step. Loop at ff was not rerun with its levels kept.
