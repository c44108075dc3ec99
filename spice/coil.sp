* ============================================================================
*  coil.sp                Tank coil pi model
* ============================================================================

* The kit has no inductor model, so this pi model holds the only ideal R, L
* and C of the product. It stays outside the drawn oscillator cell.

.subckt coil outp outn vdd

* series halves, 3 nH differential, Q of 10 at 2 GHz
l1   outp  mid_p  1.5n
r1   mid_p vdd    1.885
l2   outn  mid_n  1.5n
r2   mid_n vdd    1.885

* winding capacitance at each end
c1   outp  vdd    75f
c2   outn  vdd    75f

.ends coil
