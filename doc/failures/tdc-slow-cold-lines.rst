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

Further decks give FREF long pulses, as the loop does, so that the line stop
fires and releases in every conversion. With FREF 2 ns high every 4.02 ns,
tap 17 stays high 2.9 ns for a 2.07 ns pulse, and the line stop releases the
CKV line 2.75 ns after FREF falls. That is after the next conversion's taps
have fired, so a 110 ns ramp of such conversions read 0 on every level from
the second conversion on (10.9 CPU minutes). The loop's FREF, low for 5 ns,
leaves the line 2.25 ns to start before the next edge.

The same decks show a second fault of the bench. Its CKV comes from a
buf_4, which at this crossing gives a low time of 182 ps and a high time of
315 ps at the TDC's input. While the line runs, the low pulses shrink along
the CKV rows (154 ps at row 0) and vanish before row 7, which changes only
once after each start. With CKV from an ideal source of equal high and low
times, every row through row 7 follows CKV (3.6 CPU minutes, 14 ns).

A last ramp gave FREF 1 ns high every 6.02 ns, so that the line runs for 2.2
ns before each conversion, with the ideal CKV and a ramp step of 20 ps (26
conversions, 12.8 CPU minutes). Every conversion then gave a code with two
clean transitions about 56 levels apart, and 3 of 25 had bubbles over up to
eight levels. The transitions did not move smoothly with the ramp, however.
They stayed on one level for two or three 20 ps steps and then jumped by about
8 levels, one CKV row, so that some steps at this crossing span at least 40 ps
against the 15 ps limit. Whether this comes from the grid's ratio of FREF
stage to CKV row delays at -40 C or from the CKV line not having settled since
its start is not known. This ramp is too coarse to give tdc_step.

The cause of the lost conversions is that both lines are slower for falling
than for rising edges at ss and -40 C, so that pulses are lengthened on the
FREF line and shortened on the CKV rows, and the bench's short FREF pulses and
its CKV driver leave no room for either. The loop's ckv_buf holds its duty
within 47.5 to 50.7 % at the crossings.

No mend was made, since each one moves the TDC's figures at the sign-off
corners, and the coarse steps above may need the grid itself to change. On the
bench side, CKV should come from a driver whose duty holds at this crossing,
such as ckv_buf on a sine tank as in the loop, and the ramp's spacing should
leave room for the FREF line's lengthening. In the circuit, the line stages' P
to N ratios would be set for equal rising and falling delays at this crossing,
and tdc_step, tdc_span and tdc_zero would then be rerun at every corner.
