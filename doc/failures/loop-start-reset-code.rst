Loop: start frequency set by the reset code
===========================================

In the clean-clone sign-off run of main (4f182c9) at ss, the preset check of
bench loop found the whole deck within 4.9 kHz of its prediction, yet the
closed run started 106.4 kHz fast (start_frequency_error_khz). Bench settle
at ss started 107.2 kHz fast after a check within the window. At tt the two
benches started 24.3 and 13.3 kHz off.

The check and the closed run hold different tracking codes before the
logic's first codes arrive. The preset search asks for a fractional number
of tracking cells (8.659 at ss) and the check holds the nearest whole number
(9 cells), whose frequency it predicts at 0.341 cells times the step below
the target. The logic, however, shows only the integer part of its preset
while it is held in reset (show_preset in rtl/knipl_logic.sv), so the tank
runs at 8 cells, 0.659 steps of 235.6 kHz fast. The preset fraction reaches
the banks through the sigma-delta modulator only from the second CKR edge
after the restart (CODE_LATENCY). The start figure averages the three cycles
from the restart to the phase step, two of them at the reset code.

The cycle frequencies read from the tank in the ss run agree with this, as
the table shows.

.. list-table:: Loop at ss, cycle frequency against the target, from the tank
   :header-rows: 1
   :widths: 30 20 50

   * - Cycle (FREF edges)
     - Offset
     - Tracking code at the banks
   * - 1 to 2 (13 to 23 ns)
     - +318.6 kHz
     - 8, reset (bias still settling)
   * - 2 to 3, from the restart
     - +190.5 kHz
     - 8, reset
   * - 3 to 4
     - +147.9 kHz
     - 8, reset
   * - 4 to 5
     - -19.2 kHz
     - the modulator's 9 and 8

The check predicts about +160 kHz at 8 cells. At tt the preset fraction was
0.13 of a 199 kHz step, so the reset code ran about 26 kHz fast. The phase
that the reset code adds after the restart is small (-1.86 ps at the edge
before the step at ss), and the loop removes it with the step.

Not mended here, since the cause lies in the logic. A reset code rounded to
the nearest cell would halve the offset (at most half a step, 118 kHz at ss),
and only a modulator that dithers the preset during reset keeps the start
within the 50 kHz window for every fraction. The phase error of the ss run
still moved by about 4 ps a cycle at its end, which is the loop's designed
recovery from the 65 ps step (about 3 ps a cycle at alpha 3/64 and the
measured correction gain of 1.32), not a drift.
