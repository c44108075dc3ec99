div_cml: CKV2 ahead of the CKV rising edge
===========================================

With the present ckv_buf and the counter as its load, ckv2 moved 118 ps (tt),
100 to 140 ps (ss) and 100 to 113 ps (ff) ahead of the CKV rising edge. The
counter's lsb input then changed 6 ps before cap_rise at ss, and 20 ps after
it at tt, so the captured word was one count off at some FREF phases and the
phase bench showed reversals. At tt ckv_buf takes about 240 ps from the tank
zero crossing to CKV, while the divider took only about 120 ps to ckv2.

Four near-minimum inverters were put between the self-biased inverter and the
driver. They add about 155 ps at tt, 210 ps at ss and 125 ps at ff. A
clock-only run with ckv_buf, div_cml, retimer and counter puts ckv2 35 to 45 ps
(tt), 85 ps (ss) and 13 to 28 ps (ff) after the CKV rising edge. Both strobes
now land at least 175 ps (tt), 198 ps (ss) and 175 ps (ff) from the nearest
change of the captured word, at both CKV2 phases.

In the closed transistor loop at tt the same fault showed as the logic's
phase word straying 496 ps, one oscillator period, from the waveform's phase
at some reference cycles, and the loop bench failed.
