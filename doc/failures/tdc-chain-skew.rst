TDC: skew between the two CKV chains gave alternating steps
===========================================================

The first coupled CKV line took its complementary input from one inverter
after the true one, so chain B started 16 ps behind chain A and the coupling
removed only part of that by tap 6. Where a tap's rising member lagged, both
members were high at the crossing, and where it led, both were low. The NMOS
sense stage samples later at a low common mode, so the rows alternated in
offset. The ramp bench read steps of -8 to 28 ps at tt, in a pattern that
repeated every seven levels.

Chain B now starts through a pass gate from the same node that feeds chain
A's first inverter, sized to match that inverter's delay. The skew between the
chains is 2 to 3 ps at tap 0 and under 1 ps from tap 2 on, at every corner.
A skew between rising and falling members that is the same on every tap is
harmless, since every row then sees the same common mode.
