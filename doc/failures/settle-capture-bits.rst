Settle: counter capture edge from bits that never rose
======================================================

With the oscillator's own bias point in the decks (loop-bias-operating-point),
bench settle at ff got past its oscillator fit for the first time, and then
stopped in the divider fit with "1 clean rising edges are too few for an
edge time" (signoff sim on branch loopfix2, 4.0 CPU minutes).

The fit takes the counter's edge time from the rising edges of the captured
bits that the sweep deck writes, and those were bits 0 and 1 of the rising
capture and bit 0 of the falling one. The counter counts about 20 CKV edges
a reference cycle, which leaves bits 0 and 1 unchanged at every capture
where the count is exactly 20. In the ff sweep (63 ns, six captures at
-40 C) count_rise0 and count_rise1 never rose, and count_fall0 rose once. The
counter itself counted (xcnt.cnt0 rose on every second rising edge of ckv2), and
count_rise0 and count_rise1 showed only the 0.3 to 1.3 V evaluation glitches
of the dynamic capture flop, which the 10% to 90% rule leaves out. At tt the
same six captures gave enough edges by the chance of the count sequence.

Bit 2 toggles at nearly every capture of a count near 20, so the sweep deck
now also writes count_rise2 and count_fall2, and the capture delay and edge
time are read from all five bits.

In the rerun at ff the divider fit passed (capture delay 39.3 ps, edge time
19.2 ps) and so did the preset check (69.9 TDC steps a period). That run's
closed loop was ended by a SIGTERM from outside the bench (ngspice exit -15)
after 8.3 CPU minutes.
A third run reached 30 of its 40 tracking cycles (gear 3, no count-check
failure in the logic's log) after 32 CPU minutes of its closed loop, and was
stopped at the session's deadline, so settle at ff has no figures yet.
