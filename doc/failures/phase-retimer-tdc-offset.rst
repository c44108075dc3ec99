phase: retimer decisions too late against the TDC zero
======================================================

The count choice assumes that the retimer's R pipeline decides within a
quarter period of the CKV rising edge that the TDC places at eps = 0, and the
F pipeline within a quarter period of eps = 0.5. In the 4.005 ns bench each
capture steps by one count at a single fraction, and the capture is one
period high between the rule's threshold and that step. Each such window
gives two reversals a CKV period. The captured words are otherwise correct at
both CKV2 phases.

The table below gives the fraction at which each capture steps, the FREF lead
over the CKV edge that each pipeline needs, and the reversals found.

====== ============== ============== ========== ========== =========
Corner count_rise     count_fall     R lead     F lead     reversals
====== ============== ============== ========== ========== =========
tt     eps = 0.286    eps = 0.685    78 ps      28 ps      4
ss     eps = 0.384    eps = 0.78     111 ps     59 ps      8
====== ============== ============== ========== ========== =========

The TDC's level 0 samples CKV 65 ps (tt) and 81 ps (ss) before the FREF
edge. In the first tt run, which gave 0 reversals, it sampled 3 ps after it,
but the retimer has also changed since that run. A 6-position ss probe at
100 MHz (5 ns high) gives the same TDC zero as the bench within 1 ps, so the
bench timing does not cause the offset. Both decisions sit about a quarter
(tt) to a third (ss) of a period after the TDC's reference. The ff run was
not finished when this was written.

The capture rule in rtl/tdc_decode.sv, rtl/phase_detect.sv and the phase
bench's post script now splits at half a period. Below it the falling-edge
capture serves (less one count), above it the rising-edge capture. Both steps
then lie at least 0.1 period outside the window of their capture at tt and
ss, and the same tt and ss waveforms give 0 reversals. The rule no longer
holds if the retimer decides at the TDC's zero, so the behavioural retimer
now delays FREF by 150 ps to match the transistors at tt.

Delaying FREF into the TDC by about 140 ps would centre the decisions for
the original rule and is the better fix, since it tracks the corners. It is
not made yet, and the ff sweep has not finished with either rule.

Fix
---

FREF now reaches the TDC through a replica of the retimer's input path
(subcircuit tdc_fref_replica in spice/tdc.sp): the retimer's FREF inverter,
a device-for-device copy of its master latch held open, the loads of the
second master and of the slave, and an inverter from qb into the TDC's FREF
gate and arm latch. A gate load on qb (0.3 um long NMOS) trims the delay at
ss. The replica delays FREF's rising edge into the TDC by about 116 ps (tt),
171 ps (ss) and 77 ps (ff), and tracks the retimer's write time, which sets
its decisions.

Bench tdc_zero runs the model bench's TDC conversion and retimer decks and
gives each pipeline's decision less the TDC zero for the same CKV edge. The
table below gives the three designs that were run (schematic, ss at 1.71 V and
125 C, ff at 1.89 V and -40 C).

============================== ============== ============== ==============
Design                         tt (R / F)     ss (R / F)     ff (R / F)
============================== ============== ============== ==============
no replica (bench model)       +137 / +98 ps  +190 / +125 ps +95 / +76 ps
replica, 0.6 um trim           +13.9 / -24.5  +22.5 / -41.8  +11.6 / -13.9
replica, 0.3 um trim           +20.7 / -17.9  +19.1 / -32.4  +17.7 / -11.7
============================== ============== ============== ==============

The falling pipeline's decision lies 37 ps (ff) to 53 ps (ss) before the
rising one's, so the TDC zero cannot meet both, and the trim centres it
between them. Without a trim the residues at ss were estimated at +28 to
+39 ps (R) and -24 ps (F), from the two trimmed runs and a small deck of the
TDC's FREF gate with and without the trim, and that design was not run in
bench tdc_zero. The single conversion fit moves each zero by a few ps from
run to run, which is why the two trimmed runs at ss differ in both
directions.
