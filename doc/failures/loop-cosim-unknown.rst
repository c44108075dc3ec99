Loop: log reader stopped on values unknown before reset
=======================================================

The first loop bench on the pipelined logic (signoff sim, tt) ran its whole
closed run and then failed without a figure. The wrapper's log holds a row
for every CKR edge from the first one, and the pipelined logic leaves its
bank codes and the restart flag unknown until the first loop clock inside
reset, so the first two rows carry x. The reader took every value as an
integer and stopped there.

The reader now keeps such rows and marks them unknown, and a run fails when
a row from the first tracking row on holds an unknown value. The figures of
that run were then read again from its own waveform and log with the
corrected reader (loop-preset-warmup.rst gives the window).
