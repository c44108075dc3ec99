TDC: CKV line stalled at ss behind a weak input gate
====================================================

The NAND3 that gates CKV into the line had 1 um pull-ups and drove both
chain inputs. At ss its output rose in about 150 ps, the node after it never
fell below 0.27 V within a half period, and the coupled chains settled into a
latched state after three taps, so the TDC at ss saw no CKV at all.

The NAND3 now drives only one inverter, which feeds both chains, and its
transistors were widened to 2 um (3.5 um of gate on the CKV input). The line
runs at every corner with full swing.
