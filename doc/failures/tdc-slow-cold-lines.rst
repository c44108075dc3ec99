TDC: no conversion at the slow and cold crossing
================================================

In make crossings at c228ca9 (schematic), bench tdc at ss, 1.71 V, -40 C
with high passives gave no figure. Nearly every level read 1 in every
conversion, and the post script stopped on 142 missing thresholds (19.3
minutes of one core). The same bench met both rows at the other three
crossings (section 10 of the datasheet).

Two short decks of the same netlist at the same crossing, with the TDC's
inner nodes saved, showed the cause.

The first repeats the ramp's stimulus for 14 ns (3.6 CPU minutes). The FREF
line lengthens every pulse as it travels, because its stages pass a rising
edge faster than a falling one. The table below gives the high time of the
first FREF pulse at each point of the path.

======================== ============
Node                     High time
======================== ============
FREF at the TDC          318 ps
replica output (frefd)   474 ps
tap 0                    565 ps
tap 8                    847 ps
tap 17                   never falls
======================== ============

That is about 35 ps a stage. At the ramp's spacing of 1.004 ns the pulses
merge before tap 17, the end-of-line detector sees FREF held high and stops
the CKV line at 3.18 ns for good, and every later conversion reads the
stopped line.

The second deck gives FREF 2 ns high pulses every 4.02 ns, as the loop's
long FREF pulses let the line stop fire and release in every conversion
(4.0 CPU minutes, 14 ns). Tap 17 stays high 2.9 ns for a 2.07 ns pulse, and
the CKV line starts again 2.75 ns after FREF falls. It then runs at row 0
but not at row 7, which changes once after each start. The bench's CKV comes
from a buf_4, which at this crossing gives a low time of 182 ps and a high
time of 315 ps at the TDC's input. The low pulses shrink along the CKV rows
(154 ps at row 0) and vanish before row 7. A 110 ns ramp of such
conversions read 0 on every level from the second conversion on (10.9 CPU
minutes).

The cause is that both lines are slower for falling than for rising edges
at ss and -40 C, so that pulses are lengthened on the FREF line and shortened
on the CKV rows. Part of the CKV duty error comes from the bench's driver.
The loop's ckv_buf holds its duty within 47.5 to 50.7 % at the crossings, and
whether the TDC converts at this crossing with that CKV is not yet shown.

No mend was made, since each one moves the TDC's figures at the sign-off
corners. On the bench side, CKV should come from a driver whose duty holds at
this crossing, such as ckv_buf on a sine tank as in the loop, and the
ramp's spacing should leave room for the FREF line's lengthening. In the
circuit, the line stages' P to N ratios would be set for equal rising and
falling delays at this crossing, and tdc_step, tdc_span and tdc_zero would
then be rerun at every corner.
