TDC: step did not track over the corners
========================================

The step is set by the FREF stage delay tF and the CKV tap delay tC, so a
small change in their ratio moves the step a lot. With the first sizing, the
FREF stage (two inverters whose rising output is pulled up by a PMOS) and a
single CKV inverter (alternating pull-up and pull-down) scaled differently,
and the step came out 11.3 ps at ss but 4.4 ps at ff, a ratio of 2.6 against
the 1.9 of a plain delay. The span at ff missed 513 ps.

Raising the P to N ratio of the CKV inverter brought the two lines into step.
With the final coupled CKV pair, tF over tC is 1.140 at tt, 1.142 at ss and
1.136 at ff against the 8/7 that the grid needs (line delays of the full TDC
at each corner).
