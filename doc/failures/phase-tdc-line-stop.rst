phase: TDC line stopped through the next conversion
===================================================

The phase bench ran FREF at four CKV periods plus 5 ps (2.005 ns) with a 50%
duty. The TDC stops its CKV line once FREF has been high at the end of its
FREF line (tap 17) for a fixed time, and restarts it when FREF falls there. At
ff the stop fired 1.65 ns after each FREF edge and the line restarted 0.38 ns
after the next one, so the next conversion sampled a stopped line. The codes
held one static edge or none, and the post script stopped at the first code
without a rising edge. A 10-position probe with the present TDC shows the same
fault at tt, where the line is stopped from 0.19 to 0.66 ns after each FREF
edge. At ss the stop just missed firing (en fell to 1.31 V), so that corner
still gave codes.

The probes measured the times below. FREF reaches tap 17 at the time given
from its edge at the TDC input, and the stop and restart times count from
the rising and falling edge at tap 17.

====== ========== ============== ================ ===================
Corner FREF high  FREF at tap 17 stop after rise  restart after fall
====== ========== ============== ================ ===================
tt     1.0 ns     1.42 ns        0.78 ns          0.18 ns
ss     1.3 ns     1.80 ns        1.22 ns          0.20 ns
ff     1.0 ns     1.15 ns        0.50 ns          0.15 ns
====== ========== ============== ================ ===================

A FREF high time short enough to keep the line running at ff (under about
0.45 ns) is shorter than the CKV period that the retimer needs to see, so the
bench now lets the stop fire as it does at 100 MHz. FREF runs at eight CKV
periods plus 5 ps (4.005 ns) and is high for 1.3 ns. Six-position probes show
the stop firing after every conversion and the line running again 0.63 ns
(ss) and 1.03 ns (tt) before the next FREF edge, with clean two-edge codes.
The narrowest margin is the stop at ss, where tap 17 stays high 0.14 ns longer
than the stop time. The run is about twice as long as before, 62 minutes of
one core at ss against 29.
