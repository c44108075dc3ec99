Loop: phase error drifting away from the logic's word
=====================================================

In the clean-clone sign-off run at ss, the logic's phase-error word over the
last ten of 40 cycles stayed within about 7 ps of zero, while the tank's
edges, read against their phase just before the 50 ps step, stood 13 to 18
ps away and still moved about 1 ps a cycle.

The same 40-cycle run was repeated at ss with the first cut's bench, saving
CKV beside the tank and logging the TDC decoder's averages, its reciprocal
and its fraction every cycle (56 CPU minutes). The table below gives the
findings. Errors are read from the waveforms against the logic's own restart,
the edge on which its reference phase starts.

.. list-table:: First-cut loop at ss, read from the waveforms
   :header-rows: 1
   :widths: 50 50

   * - Quantity
     - Result
   * - Logic's variable phase against CKV's phase
     - constant within 8 ps (under one 10.8 ps step), no trend
   * - Logic's fraction against CKV's first edge after FREF
     - 73 to 92 ps offset, trend -0.05 ps a cycle
   * - Decoder period (high plus low time)
     - 46.0 steps, 46.09 after its one refresh, 42 cycles in
   * - Logic's word against CKV's error
     - within 8.6 ps in 45 cycles, 11.5 ps once
   * - CKV's delay from the tank at FREF edges 0, 1, 2
     - 345 ps, 315 ps, 305 ps, then 304.5 ps within 0.5 ps
   * - CKV's error over the last ten cycles
     - -1.5 to 4.2 ps, rising about 0.5 ps a cycle
   * - Tank's error over the last ten cycles
     - 9.1 to 14.9 ps (11.7 to 17.5 ps against the phase before the step)

The measurement chain does not drift against the circuit. Two effects made
the first reading look like it did.

The logic came out of reset on the FREF edge at 13 ns, while the self-bias of
ckv_buf was still settling. CKV's delay from the tank fell by 10 ps over the
next reference cycle. The loop holds CKV on its reference, so the tank moved
10 ps against the phase that it had at the restart, and the error read
against the phase just before the step carries that offset to the end of the
run.

The rest is the loop's own tail. The step is integrated while the
proportional path removes it (alpha 3/64, so about 21 cycles), which leaves
the integrator about 100 kHz low. With rho 2^-11 the integrator returns over
about alpha/rho, 96 cycles. The oscillator therefore runs 100 to 200 kHz
below its target at the end of 40 cycles, and the logic's word and the
waveform show the same slow movement. The TDC decoder's averaging, its count
choice and the retimer-TDC offset stayed constant over the run.

The loop and settle benches now release the logic from reset on the third
CKR edge, so that it restarts on the FREF edge at 23 ns, after ckv_buf has
settled. They read the phase error from the tank's edges against the
reference phase from that restart, hold the logic's word to CKV's phase,
which the TDC measures, within one TDC step, and fail a run in which CKV's
delay from the tank at the restart lies more than 2 ps, and more than twice
its later scatter, from its later median. In the new loop bench at tt that
delay moved 0.3 ps after the restart, and the tank's and CKV's errors agreed
within 0.4 ps. The 11.5 ps reading came from a CKV edge
one step before the TDC's level 0 that the line read at level 1. It exceeds
the 10.8 ps step at ss, so the word check fails on it until the TDC is mended.
