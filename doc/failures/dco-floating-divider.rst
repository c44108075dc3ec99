dco: floating divider nodes in the fine banks
=============================================

The first acquisition and tracking cells had no DC path on the node between the
series capacitor and the switch other than the off switch itself. After a cell
turned off, charge injection left the node above vdd, where only junction
leakage could move it. The frequency then depended on the code history: the
acquisition code 32 read 0.9 MHz (one acquisition step) lower after a visit to
31 than before it, and drifted by about 10 kHz/ns.

Every switch node now has a kit resistor to vdd (60 kOhm per acquisition unit,
20 kOhm per tracking cell), so each node returns to vdd within 1 to 2 ns of a
code change. The resistors cost under 3 % of the tank's parallel conductance.

With the NMOS switches of dco-switch-junctions, the PVT and acquisition
resistors return their nodes to vb instead of vdd (40 kOhm per acquisition
unit). The tracking cells keep their PMOS switches and the return to vdd.
