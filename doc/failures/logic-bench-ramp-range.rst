Logic bench: acquisition code runs out in the temperature ramp at tt
====================================================================

With the logic and the model on the 88-level TDC (branch int2, RTL in
Verilator around the model's tt plant, signoff sim logic), the ramp case lost
lock. The PVT gear ended on code 14 after dithering between 13 and 14, and
its remainder put the acquisition code at 26, from which the acquisition gear
walked to 21. During the ramp from -40 to 125 C the tracking window stepped
the acquisition code down once the integrator crossed its bound, and the code
reached 0 near 70 C, at cycle 41400. The tracking bank then railed and the
phase ran away by about 420 ns before the end of the ramp.

The logic did what it was built to do. The cause is the acquisition range
left on the falling side after the gears, as at ff in
model-temperature-ramp-ff.rst. The warming needs about 31 acquisition steps at
tt, and the PVT gear's rounding places the acquisition code anywhere within
half a PVT step (about 5 acquisition steps) of its centre, plus the error of
the nominal step ratio. The bench's earlier run with 96 TDC levels passed the
ramp (largest error 32.6 ps, doc/logic_bench.rst), and the model bench at tt
had already shown no margin (its code went from 32 to 0 and the tracking bank
held the rest). Here the PVT search ended on the upper of the two codes it
dithered between, which leaves the acquisition code 11 steps lower.

No fix is made here. The case stays in as a listed miss. A fix needs more
acquisition range on the side that warming uses, a PVT step in tracking when
the acquisition code reaches an end, or a PVT choice that accounts for the
temperature at lock.
