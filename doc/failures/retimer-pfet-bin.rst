retimer: clock inverter and strobe drivers in a weak model bin
==============================================================

The model bench's retimer run (benches/model_retimer.sp, tt) gave no
cap_rise, cap_fall or CKR edge for any of 125 FREF edges. ckvb, the local
complement of CKV, rose to only 0.8 to 1.05 V during each CKV low phase, so
the master latch of pipeline R was never written and its output mr stayed at
0 V. The same run with FREF high for 4.9 ns of every 10 ns did no better, and
the retimer bench (benches/retimer.sp) shows the same ckvb swing, with no
cap_rise edge after its start-up transient.

The clock inverter's PMOS (xpck) and the strobe drivers' PMOS (xpcr, xpcf)
are drawn w=6 nf=3, so each finger is 2 um wide. For pfet_01v8 at l=0.15 and
three fingers of about 1.8 to 2.1 um, the kit's models give about an eighth
of the current of the neighbouring sizes. The table gives the drain current
at Vgs = -1.8 V and Vds = -0.9 V (tt, 27 C, one operating point each).

======================= =========
Device                  Current
======================= =========
w=2   nf=1              289 uA
w=4   nf=2              546 uA
w=6   nf=2              843 uA
w=6   nf=3              114 uA
w=6.6 nf=3              544 uA
w=4.98 nf=3 (TDC line)  643 uA
======================= =========

The retimer belongs to the block design and was not changed here. Drawing the
three devices as w=6 nf=2 (3 um fingers) in a scratch copy restored the
strobes: at tt the retimer then decides 77 ps after FREF on the CKV rising
edge and 31 ps after FREF on the falling edge, with cap_rise 147 ps and CKR
185 ps after the launching CKV falling edge. Until the block is mended, the
model bench stops at the retimer measurement with an error at every corner.
