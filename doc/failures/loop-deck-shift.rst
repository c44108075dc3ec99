Loop: preset codes off in the whole deck
========================================

The preset codes were first taken from a sweep of the oscillator with its
buffer and divider alone. In the whole transistor deck the tank then ran
about 1.07 MHz faster at the same codes, with a 10 ps maximum step, which is
five tracking steps and far outside the 50 kHz start window. The integration
error of the tank depends on the time steps that the other blocks' edges
force, so it differs between the two decks.

The loop bench now runs the whole deck for 25 ns with the codes held at the
presets, measures the shift, and chooses the acquisition code and tracking
cells again with it.

With the maximum step at 20 ps the first closed run at tt still started
366 kHz off. The check had held the core-clock enable low, and the output
stage's edges alone move the tank's frequency in the whole deck by 606 kHz
at that step. The check now runs with the core clock on, as the loop does.
