Loop logic: PVT code on the start cycle
=======================================

Once the restart was taken off the filter's path, the filter received the phase
error as if the reference phase had run on. On the first processed edge after
reset the reference phase was still zero, and the PVT code jumped to 5 for one
cycle. The closed-loop bench recovered and passed, so the bench now checks that
the first PVT code is the centre code and that no gear change moves the
oscillator by more than one step of the bank that hands over. The start cycle
now leaves the codes at their centre values, as the handoffs already did.
