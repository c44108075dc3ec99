outstage: duty of the clock driver
==================================

The first clock driver used pull-ups twice the width of the pull-downs. The
kit's PMOS needs nearer 2.5 to 3 times, so with 2.05 GHz on CKV the core clock
was high for 510 ps and low for 465 ps at tt. The first clock-phase inverter
also drives five latches, and a change of 0.5 um in its NMOS moved the high
time by 20 to 30 ps.

Every stage from clk1g to clk_core now has pull-ups about 2.5 times the
pull-downs, and the clock-phase inverters were widened to 2/5 um so that the
latch load no longer sets the duty. The high and low times are 485 and
490 ps at tt and 479 and 496 ps at ss.

The first bench measurement also found a 466 ps pulse at ss. It came from
the power-up state of the gate latch, before the enable had ever moved, so
the measurement now starts at the first enable edge.
