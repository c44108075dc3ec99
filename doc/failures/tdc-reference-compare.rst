TDC: comparison against a mid-supply reference decided late
===========================================================

One version compared each CKV tap against a resistive mid-supply reference.
With the tap low, only the reference transistor of the NMOS input pair
conducted, at 0.9 V of gate drive, and the sense stage took over 150 ps to
decide. A CKV edge arriving in that time overrode the sample, and half the
levels read wrongly at tt.

Each tap is now a complementary pair from two coupled inverter chains, so one
input of every comparator is always at the full supply when the clock rises.
