Phase detector: reference advance and period from different updates
===================================================================

With the gain calibration at FCW 19.8, the two measurements at the same
tracking setting differed by 4 % of the tracking step, although the bench's
oscillator ran at exactly the same frequency in both. The logic's phase error
against the bench's own drifted by more than one TDC step within 20 words,
each time the period average moved.

The reference edge advances by frac(FCW) P steps a cycle and wraps at P. The
advance came from the normaliser, which commits its results eight cycles
after its inputs settle, but the wrap used the decoder's period at once. For
those eight cycles the reference ran frac(FCW) times the period change a
cycle too fast or too slow, and the phase it gained stayed. At 0.8 and a
move of 0.15 steps this is about one step, a phase hit of 7 ps in tracking
on every period update.

The normaliser now also outputs the period and reciprocal that its results
were formed with, and the phase detector takes both from there. A period
update moves the reference by at most the update itself, 1/8 step. The same
bench case now calibrates within 0.2 %.

A related race was found at the same time. The normaliser's ready flag was
registered, so in the cycle that requested a handoff it still showed the old
gear's terms as ready. The flag is now a compare of the committed alpha, N
and FCW fraction against those of the gear requested.
