outstage bench: the PVT gear runs past its code
===============================================

The outstage bench (branch outlogic, schematic, dwells of 12 and 24 cycles,
gain calibration off, runs at tt, ss and ff) shows the same pattern at each
PVT handoff. The PVT gear receives six valid words, and all six were
measured before its first new code had reached the oscillator, since they
grow by one period a cycle, the whole frequency error. The code follows the
word at about 1.1 codes a period, so it runs several codes past the one
that the target needs. No valid PVT word follows the sixth before the dwell
ends, so the code is never brought back.

The PVT codes at each handoff are given in the table below.

.. list-table::
   :header-rows: 1

   * - Corner
     - Step
     - PVT words (periods)
     - PVT codes
     - Result
   * - tt
     - reset, FCW 19.5
     - not logged
     - 16 to 17
     - acquisition 28, locked at 1.60 us
   * - tt
     - FCW 19.5 to 20.5
     - 6.0 to 11.2
     - 17 to 10, then 4
     - CKV 2.085 GHz, acquisition ran to 63, tracking to 16 cells, CKV 4 to 5 MHz above 2.05 GHz to the end
   * - ss
     - reset, FCW 19.5
     - 7.2 to 12.3
     - 16 to 8, then 2
     - acquisition ran to 63, tracking cycled over its whole bank, never locked
   * - ff
     - reset, FCW 19.5
     - -7.2 to -13.3
     - 16 to 24, then 31
     - acquisition 18, locked at 1.51 us
   * - ff
     - FCW 19.5 to 20.5
     - 6.1 to 11.6
     - 31 to 24, then 18
     - acquisition 34, tracking held the phase within 51 ps to the end of the run

At ss the gate never opened, so the bench made no outage or FCW write and
failed there. The first lock at tt moved the PVT code by only one, because
the oscillator at code 16 was already near 1.95 GHz.

The core clock stayed whole at tt. Its shortest high and low times, 0.480
and 0.478 ns, fall while CKV is at 2.085 GHz after the PVT overshoot.

The cause is not settled. The words lag the codes by about five reference
cycles, so a proportional gear at this gain overshoots on any error of more
than a few PVT steps, and the lack of valid words after the sixth is open.
With the design's dwell of 64 cycles the gear may recover before the
handoff, which was not run (about 10 CPU minutes more a corner). The
acquisition bank cannot take up an overshoot of several PVT codes, so the
gear must be mended in the logic (rtl/sequencer.sv, rtl/loop_filter.sv and
rtl/phase_detect.sv) and checked in the model before the bench can pass.
