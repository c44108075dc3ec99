dco: multiplier lost in nested subcircuits
==========================================

The acquisition and PVT bits were first instanced as unit cells with ``m=2^k``.
ngspice applied the multiplier to the MIM capacitors but not to the kit
transistors or resistors, which are subcircuits one level further down, and an
inner ``m`` replaced the outer one. The bank steps came out far from binary and
the PVT bank lost most of its Q, because its switches stayed at unit size.

The cells now take a ``mul`` parameter and pass ``m={mul}`` to every MOSFET and
MIM capacitor, and scale the width of their resistors. The AC sweep of each bit
at tt now gives steps within 0.4 % of 2^k units.
