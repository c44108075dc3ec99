dco: tail current spread over corners
=====================================

A resistor reference from vdd to the mirror diode gave 3.0 mA at ss and 5.3 mA
at ff, because supply, threshold and the resistor corner all moved the current
the same way, and it raised the supply pushing from 5 to 12 MHz/V. A
constant-gm reference spread even more (2.5 to 6.5 mA), since its current rises
with temperature and falls with the high-resistance corner. The amplitude ran
from 0.31 V (ss, 125 C, all banks on) to 1.58 V (ff, -40 C, all off).

The reference now forces Vgs of a low-threshold NMOS across an xhigh_po
resistor, whose negative temperature coefficient cancels that of Vgs. The tail
current stays flat over temperature and within -15 % and +20 % over process.
Its first version mirrored the tail from the reference node itself, and the
tail gate capacitance made the loop ring for 60 ns after start-up. The tail now
mirrors from its own diode, fed by a third branch of the reference.
