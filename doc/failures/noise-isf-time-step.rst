Noise: ISF kicks at 100 steps a period
======================================

The first ISF decks kicked the tank 2.5 ns apart at 100 steps a period. Two
things went wrong. The kick times were aimed at phases with a spacing of a
whole number of periods near 2.5 ns, so two kicks could land 2.0 ns apart and
the window that measured one kick held the settling of the next; a kick of
twice the charge then missed the fitted ISF by 129% of its rms. With the
windows fixed, the same deck at 100 and at 200 steps a period gave ISF
coefficients up to 20% of the ISF's rms apart, and the doubled kicks missed by
22% at 100 steps against 7% at 200.

The kicks are now six or seven periods apart and each window ends at the next
kick. The deck runs at 200 steps a period, and the tank's zero crossings are
corrected for the lag that trapezoidal integration builds up at each of the
run's own time steps, because a kick's breakpoints shorten the steps and
remove part of that lag, which reads as a phase step that does not change
sign with the charge. The kicks alternate in sign and the fit keeps one
constant apart from the ISF for what is left of it.
