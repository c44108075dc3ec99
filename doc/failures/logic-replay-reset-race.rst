Activity replay: reset released on a clock edge
===============================================

The netlist replay of the logic bench's traffic disagreed with the RTL on 860
of 895 output samples, every one a cycle late. The bench released rst_n in
the same time step as a rising FREF, and the RTL synchronisers took the
release one edge earlier than the gate-level flip-flops did. The order of two
events in one time step is the simulator's choice, so neither answer is
wrong, and the replay cannot follow it.

The logic bench and the reset test now release rst_n 2 ns into a reference
cycle, clear of every FREF and CKR edge.
