Loop logic: reference gap inside a calibration setting
======================================================

With the logic and the model on the 88-level TDC (branch int2, RTL in
Verilator around the model's tt plant, signoff sim logic), the cal_gap case
missed. Five reference periods were left out inside the calibration's first
setting (4 tracking cells). The calibration reported success with 570.8
cells per reference frequency against 513.7 in the oscillator, 11 % high,
where the bench allows 10 %. On the 96-level TDC the same case had reported a
failure and kept the nominal gains, which the bench accepts.

After a gap the logic restarts its reference phase, so the phase words of
the setting before and after the gap differ by the restart's jump. The
calibration counted the stale words after the restart as missing and went
on, so the jump entered the setting's slope. The repeat check, which compares
the first and third settings, catches such a slope only when it is off by
more than a quarter of the step. Below that, the error passes into the gain.

The calibration now starts a setting again at any word of the calibration
gear that is not valid, so that every slope is taken from words of one
reference phase. The case then passes with 511.5 cells against 513.7 and a
step ratio of 3.953 against 3.964, lock at 6.27 us. The other calibration
cases are unchanged.

The behavioural loop (behavioural/loop.sp, whose TDC has no FREF replica, run
to 10.05 us on branch int2 in 20 minutes of one core) then stayed in the
calibration to the end of the run. Its count-step check failed 95 times and
the logic restarted 75 times, so no setting ever collected its 72 words. The
calibration therefore fails at the fourth setting started again, keeps the
nominal gains and leaves the gear. This bound was added after that run, and
the behavioural loop has not been run with it.
