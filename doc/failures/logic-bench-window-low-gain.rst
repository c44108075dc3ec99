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
against 0.81 MHz now) left the case inside the hysteresis. No fix is made
here, and the case stays in as a listed miss. A fix would hold the
acquisition code while the calibration has failed, or widen the window by
the ratio of the measured to the nominal tracking step.
