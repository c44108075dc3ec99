dco: slow settling of the PVT bank
==================================

The PVT switch nodes were first moved between vdd (switch on) and a mid level
near 0.9 V (switch off) through 140 kOhm per unit, from a shared mid level
that could source but hardly sink current. After a PVT carry the frequency was
still moving by several MHz 20 ns later, and the mid level was pushed up by the
switched charge.

The switch nodes are now held at vdd in both states through 30 kOhm per unit.
The off-state swing of about 0.6 V above vdd forward-biases the drain junctions
only briefly at each peak, and no switch terminal pair exceeds the stress limit.
A PVT carry now settles to within 0.1 MHz in about 10 ns.

The PMOS switches and their vdd bias were later replaced by NMOS switches
whose nodes sit at vb (see dco-switch-junctions), and the settling of that
bias is described in dco-bias-settling.
