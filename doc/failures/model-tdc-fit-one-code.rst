Model: the TDC fit reads one code, which can miss its second like edge
======================================================================

In the CI sign-off of 4f182c9, the first with the NMOS bank switches, bench
model stopped at tt and ff with "no TDC code shows two like CKV edges, so
the step can't be found". The ss run passed. The fit takes the TDC step
from two rising or two falling CKV edges in one code, and the kickback run
gave it a single conversion at 5 ns. At tt that code read 28 ones, 31 zeros
and 29 ones: the period is about 62 levels, so a code of 88 levels shows a
second like edge only when its first edge lies within the first 26 levels,
and here it lay at level 28. The oscillator's new frequency at the base codes
moved the conversion's phase into that gap.

A second FREF rise, 10.2 ns after the first and past the kickback window,
gave the fit a second code but at first no new phase, because 10 ns is close
to a whole number of half periods. The second rise is now placed from the
oscillator's measured frequency so that it lands a quarter of a period off
the first, and one of the two codes always shows two like edges. The second
code at tt then held a two-level bubble near its first edge ("like CKV edges
lie 2 to 59 levels apart"), which the fit took for a step. The fit now reads
each code after the logic's own five-level majority, which is what the logic
decodes.
