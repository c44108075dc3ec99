div_cml: slow and skewed CML-to-CMOS stage
==========================================

The first CML-to-CMOS stage was a 1/2 um self-biased inverter behind 34 fF,
then a 2/4 um inverter. ckv2 moved 160 ps after the rising zero crossing of
the tank at tt, and its rising and falling edges differed by up to 36 ps
(53 to 54% duty). The latch output rises through its load resistor and falls
through the steered current, so it crosses its own mean late on one edge,
and the first inverter, driven with only 0.8 V of swing about its trip point,
added a slow pull-up on the same edge.

The first inverter was given a low-Vt NMOS, a pull-up 3.5 times wider and
100 fF of coupling, and the driver a low-Vt NMOS. At tt ckv2 now moves 116
and 122 ps after the crossing (50.7% duty), and 148 to 158 ps at ss.
