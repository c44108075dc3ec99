Model: TDC code still moving at its read at ss with the FREF replica
====================================================================

With the FREF replica in the TDC, the kickback run of bench tdc_zero at ss
stopped with "the TDC code still moved within 300 ps of its read". The fit
reads each code 2.5 ns after FREF and requires it unchanged over the 300 ps
before. Without the replica the last levels (q77, q78 and q84 to q86, on
FREF taps 13 to 16) already settled 1.8 to 2.0 ns after FREF at ss, and the
replica adds about 0.17 ns. The last level then moved 2.25 ns after FREF. The
run with the 0.6 um trim had passed by 15 ps.

The model bench and bench tdc_zero now read the codes 3 ns after FREF
(TDC_READ_AFTER_S in model/noise_decks.py). The logic captures the code on
the falling CKR edge, half a reference period after FREF, so the latency
itself is no fault.
