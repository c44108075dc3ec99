KNIPL oscillator bias operating point, coil and oscillator alone

* ============================================================================
*  loop_bias.sp           Bias of the oscillator for the loop decks
* ============================================================================
* benches/loop.py reads the printed voltages and holds them as initial
* conditions of the sweep and loop decks.

.include loop_corner.sp

vdd    vdd  0  {vdd}
xcoil  outp outn vdd  coil
xdco   outp outn 0 0 0 0 0 0 0 0 0 0 0
+      0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 vdd 0  dco

.options klu

.control
set num_threads=1
op
print v(xdco.mir) v(xdco.fb) v(xdco.ref) v(xdco.tg) v(xdco.vr) v(xdco.vb)
.endc

.end
