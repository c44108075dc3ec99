dco: code-edge feedthrough on the switch drivers
================================================

With the NMOS switches, the largest voltage on a thin-oxide device in the
dco bench reached 1.995 V at ff, -40 C, over the 1.98 V bound. A 50 ps code
edge coupled through the first driver stage and lifted codeb to 1.96 V
while the switch gate sat 20 mV below ground, and at other cells the gate
overshot vdd when codeb moved. Making the first stage slower made the
codeb bump larger.

Both driver stages now scale with the cell, and an 8 fF MIM capacitor a
unit on codeb absorbs the feedthrough. In the PVT cells a weak pull-down
lets the gate fall over about 1 ns, so that the turn-off kick on the switch
nodes recovers while it happens, and a 30 fF MIM capacitor a unit holds the
off gate against the tank ripple. The full dco bench on the schematic now
gives 1.970 V at ff, -40 C and 1.963 V at ff, 125 C, with at most 0.5 nA of
junction forward current at any corner.
