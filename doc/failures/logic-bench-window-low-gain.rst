Logic bench: tracking window at 0.4 times the tracking gain
===========================================================

With the plant measured on the TDC with the FREF replica (model bench at tt,
branch int2), the cal_out_of_range case missed. Its tracking cells act with
0.4 times their nominal capacitance, under the calibration's lower bound of
0.53, so the calibration reports a failure and the logic keeps the nominal
gains (4.5 tracking steps an acquisition step in this plant). The loop locked
and opened the gate at cycle 1007. When the integrator reached the top of the
tracking window at cycle 1101, the window raised the acquisition code by one
step, which in this plant takes about 11 real tracking steps, not 4.5. The
integrator then ran to 2 cells, the logic lost lock at cycle 1174 and went
back to the acquisition gear, and the same happened again at cycle 1913. Each
re-acquisition restarts the reference phase, so the bench, which reads the
static phase from the run's last 200 cycles, saw the cycles before the gate
opened up to 264 ps away from it.

The logic works as designed. The cause is the window's handover with a step
ratio more than twice the nominal one, which the window's hysteresis of two
tracking steps cannot absorb. The earlier plant (acquisition step 0.72 MHz
against 0.81 MHz now) left the case inside the hysteresis, and the nominal
constants were still those of the first oscillator.

Fix
---

Two changes were made. The nominal constants now come from the present
oscillator. They are the mean bank steps of the model bench's tt plant at
2.0 GHz, the middle of the FCW span, and are given in the table below with
the constants they replace.

.. list-table::
   :header-rows: 1

   * - Constant
     - Before
     - Now
     - Step at 2.0 GHz
   * - N_PVT
     - 603 (9.42)
     - 614 (9.60)
     - 10.42 MHz
   * - N_ACQ
     - 8678 (135.6)
     - 7246 (113.2)
     - 0.883 MHz
   * - N_TRK
     - 34944 (546.0)
     - 33302 (520.3)
     - 192.2 kHz
   * - STEP_RATIO
     - 256 (4.0)
     - 294 (4.60)
     - acquisition over tracking step

The calibration's plausibility bounds (0.53 to 2 times the nominal tracking
step) were moved with N_TRK. With the tracking cells at 0.4 times nominal
the calibration still fails, and the true step ratio is then about 11.5
against the nominal 4.6, far beyond the window's hysteresis. Widening the
window by that ratio would put its edges outside the 16-cell bank, so the
acquisition code is held instead. While the calibration has failed, the
tracking window no longer moves the acquisition code, and the integrator
keeps the whole tracking bank of 16 cells. A drift
beyond the bank after a failed calibration then loses lock and re-acquires,
which re-centres the acquisition code, rather than stepping the acquisition
code by an unknown amount at the window's edge.

Bench logic (tt plant, branch gear at 589bfdb and at 1e79ef9) then passed
all 28 cases with no unknown output in the reset test. Case cal_out_of_range
locked at 9.32 us and opened the gate at 10.17 us, with no loss of lock.
Lock is slow there because the tracking loop runs at 0.4 times its gain.
