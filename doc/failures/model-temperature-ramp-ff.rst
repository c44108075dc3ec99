model: acquisition bank runs out in a temperature ramp at ff
============================================================

The model's temperature ramp locks at -40 C with FCW 20.01 and then warms the
oscillator to 125 C over 60 us. The oscillator's frequency falls by 77 (tt),
61 (ss) and 93 ppm/C (ff), from the model bench's two oscillator runs at each
corner, so the loop must shed about 31 MHz of capacitance at ff. The tracking
window moves the acquisition code one step at a time, and at ff it walked from
39 down to 0 by about 81 C. The tracking bank then railed and the phase ran
away by 99 ns by the end of the ramp (model bench, signoff sim, schematic). At tt the code reached 2 of its 63 and
at ss 12, so both held lock.

The cause is the range left on the falling side after the gears: the PVT gear
leaves the acquisition code near its middle, and the acquisition bank spans
about 45 MHz, so half of it is less than the drift over the full temperature
range. A fix needs either more acquisition range on the side that warming
uses, a PVT step in tracking when the acquisition code reaches an end, or a
PVT choice that accounts for the temperature at lock. None is made here.

The ramp itself runs at 2.75 C/us, far faster than any package, so its phase
error during the ramp (55 ps at tt, 28 ps at ss) is mostly the loop's lag
behind a frequency ramp. The loss of lock at ff does not depend on the rate.
