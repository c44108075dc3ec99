Phase bench: a 2 ns position period stops the TDC's CKV line mid-conversion
=========================================================================

An attempt to cut bench phase to about 15 minutes of one core drove only the
retimer, counter and TDC, with CKV from the kit's clkbuf_16 and CKV2 from a
buf_4, and put the FREF positions 4 CKV periods plus 5 ps apart (2.005 ns)
with FREF high for 0.7 ns. A tt run of 24 positions took 449 CPU seconds,
9.2 s a simulated nanosecond, about what the TDC bench and the model's
kickback run cost with the oscillator. The TDC, not the tank, sets the cost,
so the full 204 positions would have taken about 63 minutes.

Every code of that run held one falling CKV edge and then only zeros. In a
3-position run at tt the FREF line took 1.19 ns from tap 0 to tap 17, so the
previous pulse still held the end of the line when the next conversion
started. The hold node fell 0.6 ns after tap 17 rose and stopped the CKV line
190 ps after the next FREF edge had reached tap 0, while the comparators were
still sampling. FREF must be high for more than a CKV period plus the
retimer's decision time (about 0.6 ns), which is longer than the stop's
0.5 ns at ff, so a short FREF pulse is not an option either.

The position period therefore stays at 8 CKV periods plus 5 ps (4.005 ns), as
on the main line, where the line restarts before the next edge. The replica
adds about 0.1 ns (tt) to 0.2 ns (ss) to FREF's path into the line, which
leaves about 0.2 ns of that margin at ss by estimate. That sweep was not run
with the replica. It costs one to two hours of one core a corner, so bench
phase stays out of signoff/knipl.toml and row phase_monotonic stays pending.
