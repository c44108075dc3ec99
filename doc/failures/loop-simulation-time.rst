Loop: closed transistor loop too slow for CI
============================================

The first closed transistor loop at tt took 86 minutes of one core, and the
first CI run, with the loop at every corner, took 101 minutes. The whole deck
with the codes held ran about 100 time points a nanosecond, set by the 10 ps
maximum step, while the closed loop ran 180 a nanosecond with a third of
them rejected.

Runs of 25 to 60 ns of the whole deck at tt found the cause. ngspice cuts
trtol from 7 to 1 once any XSPICE device is present, and a single adc_bridge
on a static node raised a 30 ns run from 2064 to 5762 time points. The loop
deck now sets `xtrtol=7` before the transient, which restores the default
that the preset decks use.

A 20 ps maximum step (25 steps a period) took a third fewer time points
again, but the tank then ran 6.7 MHz faster than at 10 ps, and the error
moved with the activity of the other blocks. The core clock alone shifted it
by 606 kHz, so the loop started 366 kHz off, and at the end of 40 cycles the
phase error was 50 ps. The step stays at 10 ps.

The two benches that replace the 40-cycle loop in CI were timed at tt. The
loop bench (preset sweeps, one whole-deck check and 16 reference cycles)
took 27.6 CPU minutes: 1.0 and 2.3 for the sweeps, 3.5 for the check and
20.9 for the closed run. Its sweeps were then cut to 4 fine settings of 8 ns
and its tail to one cycle, which should bring it to about 25 minutes; that
was not timed again. The settling run (sweeps, a 31 ns check for the TDC's
times and 46 reference cycles on the fitted stand-ins) took 37.6 CPU
minutes, 32.6 of them in the closed run. The TDC is still most of each time
point, so neither bench reaches its 25-minute budget until the TDC's device
count falls. A settling run at a 50 ps maximum step took as long, because
the blocks' own edges set the steps, and it let the transistor ckv_buf time
its sine input with 2.4 ps of scatter, so the step stays at 25 ps.

With the pipelined logic and the 96-level TDC (partial grid of the tdc
branch) the loop bench at tt took 64.9 CPU minutes and 66 minutes of wall
time on a loaded machine: 1.2 and twice 1.6 for the sweeps, 5.6 for the
check, and 54.6 for the closed run of 38 reference cycles. The logic's
warm-up after a preset start (loop-preset-warmup.rst) takes 20 of them
before the window begins, so the bench's time-out is now 90 minutes.
