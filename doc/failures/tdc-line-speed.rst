TDC: delay stages too slow for a 4 D and 5 D grid
=================================================

The grid was first sized for a FREF stage of 5 D and a CKV stage of 4 D
(42.5 ps and 34 ps at tt). Two-inverter stages loaded with a row of comparators
measured 127 ps and 147 ps, and a minimum inverter alone takes 25 ps, so the
target was out of reach.

The grid now uses 8 D and 7 D (69 ps and 61 ps at tt). The CKV line uses one
inverter a tap, with both polarities from two coupled chains, and the FREF
line uses two inverters a stage at equal effort. The FREF line spans 17
stages, so the latency stays within 2 ns at ss.
