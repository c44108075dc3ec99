TDC: ratioed output latch did not flip
======================================

The first comparator held its result in a six-transistor latch that was set
and reset by pull-up transistors on the sense-stage outputs, to save two
devices a comparator. At tt a reset pulled the latch's low node only to about
1.1 V against the latch's long pull-down, so the latch stayed in its old state
and the code showed levels stuck at their start-up value.

The latch was replaced by a NAND RS latch. Its set and reset inputs break the
path that they fight, so it needs no ratio and flips at every corner. The TDC
gained 176 devices.
