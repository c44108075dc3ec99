Loop logic: half-cycle path after the TDC capture
=================================================

The first RTL registered the loop filter on the rising CKR edge after the
falling-edge capture, as the plan places it, so the edge search, the
reciprocal multiply, the phase detector and the filter all sat in half a
reference period. Yosys with the flow's speed script, timed by OpenSTA against
sky130_fd_sc_hd ss_100C_1v60 without placement or sizing, gave about 70 ns on
that path against 5 ns.

Only the edge search, the quadrant choice and the count choice now fill the
half cycle. The fraction, the phase error, the filter, the bank codes and the
modulator share the next full cycle, so the latency from FREF to the banks is
still exactly two reference cycles and the phase error sequence is unchanged.
The count-step check and the restart no longer lie on the filter's path, the
averages are updated one cycle after the edge search, and the prefix OR of the
edge search is built in log depth.

The same estimate still gives about 18 ns for the half cycle and 35 ns for the
full cycle at ss (9 ns and 18 ns at tt, 5 ns and 11 ns at ff), so timing
remains open for the flow work. Sizing in the flow will recover part of it, but
not a factor of two at ss.
