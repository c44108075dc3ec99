dco: bank-switch junctions forward-biased by the swing
======================================================

The first PVT and acquisition cells used PMOS switches whose nodes were held
at vdd in both states. Off, a switch node swings about 0.6 V above vdd, so
the drain junction conducts at every peak of the tank. The dco bench now
reads every switch junction from the kit's own junction model. On the first
netlist it gave 66.7 uA at ff, 125 C and 43.0 uA at tt, 125 C, both when a
PVT switch turned off and kicked its nodes further up. In steady state the
junctions conducted about 0.3 uA at tt, 125 C with every bank off (a short
run of that code alone). The conduction also clipped the swing: at ff, 125 C
with every bank off the differential peak was 0.98 V, against 1.19 V once no
junction conducts.

The cause was holding the switch nodes at the switch's own body rail. The
PVT and acquisition switches are now lvt NMOS between the two nodes of each
cell, with both nodes held at vb through poly resistors in both states. A
code change moves no DC level, and vb sits low enough for the switch to turn
on hard at 1.71 V and high enough that the off-state swing stays above
ground. The plan's alternative, nodes pulled to ground when on and biased at
vdd/2 when off, was not used because every code change would then move the
node bias.

The dco bench now reads at most 0.5 nA of forward junction current at tt,
ss and ff at both -40 and 125 C (0.46 nA at tt, 125 C), against 1 uA.
