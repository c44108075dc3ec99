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

At ff the first cut's whole deck ran about 10 MHz below its sweep, and the
loop started several MHz off. Two causes were separated with the loop bench's
own decks.

The sweep deck now holds every block of the loop but the TDC, whose inputs
it replaces by their estimated load, and drives the codes through the same
standard-cell inverters as the logic does. At tt the whole deck then ran
9 kHz from the frequency that this sweep predicted, and one check confirmed
the presets (bench loop at tt). The 1.07 MHz of the first cut came from the
sweep deck's ideal code sources and lumped loads, not from the time steps.

At ff the tank starts up for about 40 ns, far longer than at tt and ss. In
the sweep deck at PVT 23, acquisition 35 and 4 tracking cells, its
differential amplitude falls from 3.7 V at 1 ns to 1.53 V at 15 ns and
1.07 V at 43 ns, while its frequency rises from 1.881 GHz to 1.990 GHz at
15 ns, 2.0097 GHz at 27 ns and 2.0111 GHz from 39 ns on (ffshift probe, 2 ns
windows). The first cut's check read 15 to 27 ns and its sweep windows read
other stages of the same start-up, so the shift was a start-up read at
different times, not a load or drive difference. The same probe's fine sweep
saw the tracking bank move the wrong way, 6.9 MHz up from 4 to 12 cells,
because its first window still rode on the start-up.

The preset check now measures from 19 to 31 ns and stops the bench when the
two halves of that window differ by more than 50 kHz, so an oscillator still
starting up can't set the presets, and the checks repeat until the whole
deck's frequency at the chosen codes is the predicted one within 50 kHz.
In the probe's sweep the two halves differ by about 3 MHz at ff, so the
bench will stop there until the start-up settles within 19 ns. The loop
bench itself was not run at ff, and the slow start-up, which belongs to the
oscillator, was not traced further here.

The 40 ns start-up at ff was later traced to the whole deck's operating
point, which left the oscillator's bias reference in a false state that
relaxes over about 40 ns (see loop-bias-operating-point).
