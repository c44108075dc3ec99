div_cml: no headroom for a tail current source
===============================================

The first divider had a tail current source under each latch, regular-Vt
pairs and a 2 by 0.3 um mirror diode. At tt the diode needed 0.96 V for
78 uA, the tails sat in triode at 0.29 V, and the latches never toggled
ckv2. The kit's regular NMOS
passes only about 70 uA/um at 1.0 V of gate drive, so a clock pair, a data
pair and a tail do not fit under 1.71 V with 0.5 V of swing.

The tails were removed. The latches use low-Vt pairs, and each clock device
is mirrored from a diode-connected copy through the bias resistor of its
AC-coupled gate, so it steers its own current. The divider now divides at ss
and ff with 0.25 to 0.9 V peak on each tank side, drawing 1.7 to 3.1 mW at
0.35 V and up to 4.2 mW at 0.9 V. At 0.2 V peak at ss it still divides,
but ckv2 falls to 21% duty, because the swing of a latch without a tail
follows the clock amplitude.
