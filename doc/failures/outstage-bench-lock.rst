outstage bench: first lock with shortened dwells
================================================

The first run of the outstage bench at tt wrote dwells of 16 and 32
reference cycles and kept the reset lock thresholds. The loop entered
tracking 92 cycles after the start, and 45 cycles later its phase-error
words still alternated between -33 and -43 (in 2^-10 periods, about -17 and
-21 ps at 1.95 GHz), so every second word lay outside the 20 ps lock window
and the lock counter never reached 64. The architecture's budget gives the
tracking gear 300 cycles to reach 20 ps after full dwells, and the run
could afford fewer than 200 cycles in all. The run was stopped at 1.39 us.

The same run showed a bench fault. Its first register write, which switches
gain calibration off, was presented on the FREF edge that loads the strap
FCW, and the strap load takes that edge, so the write was lost.

The bench now writes its control, dwell and lock registers on the three
FREF edges after the strap load, with dwells of 12 and 24 cycles, a lock
threshold of 819 (100 ps) and a loss threshold of 2048 (250 ps). The gate
then opens 64 words after the tracking handoff, which is the event the bench
needs, and the reset thresholds of the design are unchanged. At tt the loop
entered tracking 0.88 us into the run and locked at 1.60 us.
