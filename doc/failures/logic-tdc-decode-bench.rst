Loop logic: duty share in the TDC decoder bench
===============================================

The first decoder bench stepped the period from 52 to 74 steps while the phase
stood still with only the high time visible. The duty operation then took the
share of the high time from a fresh high average and a stale low average, and
the period ended 12 steps short. The rebuild rests on the share measured while
both times were visible, and a real period moves with temperature rather than
jumping, so the bench now walks the phase at the new period before it stands
still. The bench also compared the fraction with the jitter-free edge, which
cost up to half a step of its one-step tolerance; it now compares with the edge
that the code shows.
