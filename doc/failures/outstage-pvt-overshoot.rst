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

Fix
---

The PVT gear now steps on settled codes. It takes one step a restart, from
the eighth word after the restart, whose phase error is eight cycles of the
frequency error on a code that had settled before the restart word. With the
gear's alpha of 2^-3 that step is the whole error at the nominal gain. The
words before it are not used. Once the step has reached the oscillator, the
reference is restarted on the ninth word after the step word, which starts
at least a reference period after the code lands, and the next step follows
eight words later, so a step takes 17 words. The restart is asked for on the
phase detector's gap input, so it follows the path of a reference gap. After
its dwell the gear hands over once a step has moved the code by at most one,
or when the dwell count saturates at 255 cycles. A dwell of at least nine
cycles is needed for a step.

A restart inside the PVT gear, from a step, a failed count check or a gap,
now carries the present code into the gear's offset, as the handoff into the
gear does, so that the code holds where the phase restarts.

The edge-by-edge model with the RTL in cocotb reproduces the overshoot. The
plant was the model bench's tt plant with its constant term moved so that
the centre codes give 1.83 GHz (as at the ss start of the outstage bench),
1.958 GHz and 2.06 GHz, with the outstage bench's dwells of 12 and 24 cycles,
calibration off, and an FCW write from 19.5 to 20.5 at cycle 400. The PVT
codes before and after the fix are given in the table below. Each step
read the error of its code exactly, for example 2100 against 2101 from the
plant (2^-10 periods over eight cycles) for code 5 at 1.83 GHz.

.. list-table::
   :header-rows: 1

   * - Start
     - Before (commit 52cef3f)
     - After
   * - 1.83 GHz, reset, FCW 19.5
     - 16 to 1 in six words (code 2 is nearest to the target), acquisition ran to 48
     - 16 to 5, 3 and 2 in three steps, acquisition 36, locked
   * - 1.958 GHz, FCW 19.5 to 20.5
     - 17 to 5, acquisition ran to 60, no relock in 250 cycles
     - 17 to 8, then 7, acquisition 34 and 35, locked
   * - 2.06 GHz, reset, FCW 19.5
     - 16 to 30, acquisition ran to 0, never locked
     - 16 to 26, then a step of under one code, acquisition 38, locked

The step is dead-beat only at the nominal gain. In the model the PVT step
shrinks with the cube of the frequency, so a slow start at 1.83 GHz needs
about 19 % more code than the nominal gain gives, and the second and third
steps take that up.

The cause of the overshoot was the gear's latency. A word reaches the PVT
code seven reference cycles after its FREF edge, and the first valid word
comes six words after a restart, so a proportional gear on every valid word
acts on about a dozen words before the first of its codes shows in one.
The lack of valid words after the sixth was the shortened dwell of 12
cycles, after which the words wait for the handoff.
Bench outstage at ss (schematic, branch gear at 589bfdb, whose PVT gear
acts cycle for cycle as the final RTL's) then passed. From reset the gear
stepped from 16 to 5 on an error of 9.29 periods over eight cycles. The ss
PVT step is larger than the nominal one, so that step went 12 % past the
target, and the second step went to 6. Acquisition held at 35, tracking
locked and the gate opened at 1.730 us and never closed. After the FCW write
to 20.5 the gear stepped from 6 to 0, the end of the bank, and acquisition
took up the rest at codes 9 to 11 before tracking at 2.879 us. The shortest
core-clock pulse was 0.482 ns, with no runt and 5 events, in 28.7 CPU
minutes.
At tt (branch gear at 2b1c916, the same PVT gear) the gear moved from 16 to
17 in one step from reset, the gate opened at 1.530 us and never closed, and
after the FCW write it stepped from 17 to 8 and then 7, with acquisition at
33 and tracking at 2.709 us. The shortest pulse was 0.486 ns, with no runt
and 5 events, in 30.0 CPU minutes. Both runs went to FREF edge 340, 45 edges
more than before, to leave room for the further steps at ss. ff was not run
again.

With the design's dwells, bench model (branch gear at e31e0ed) met every row
at ss and ff. Lock from reset took at most 6.11 us at ss and 6.02 us at ff,
against 6.15 and 6.00 us in the CI sign-off of 32116f0, with a tracking
bandwidth of 0.954 and 0.959 MHz and peaking of 1.22 and 0.69 dB.
