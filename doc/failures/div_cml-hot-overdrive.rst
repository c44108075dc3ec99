div_cml: divider follows the tank at ff and 125 C
==================================================

At ff and 125 C, with a 1.9 GHz tank of 0.35 V peak on each side, the
div_cml bench gave one CKV2 cycle for every tank cycle (ratio 1, 67% duty).
The counter bench at the same corner counted every other CKV edge (ckv32
ratio 16, 83 count errors). On the oscillator's own swing of 0.49 V at
2.23 GHz the divider still divided, and every other corner and temperature
passed.

The clock devices of both latches are mirrored from a diode-connected
device, and their AC-coupled gates rest at the diode's gate voltage. A clock
device turns off only while the tank pulls its gate below threshold, so the
swing must exceed the diode's overdrive. The 1 um diode ran at 40 uA/um. At
ff and 125 C the low threshold and the low resistance of the xhigh_po bias
resistor raised its overdrive above 0.35 V, both clock devices of each latch
conducted through the whole cycle, neither latch held, and ckv2 followed the
tank.

The diode is now 6 um wide (7 uA/um) and the clock devices 8 um, so each
clock device rests at about 55 uA with a smaller overdrive. The coupling
capacitors grew to 200 fF to stay six times the clock gates. A sweep of
five sizings on a sine tank (schematic) put the smallest swing that still
divides at ff and 125 C at 0.25 V at 2.3 GHz and 0.22 V at 1.9 GHz, where
the first divider needed more than 0.35 V, and at ss and 125 C below
0.22 V. The input load on each tank side rose from 14 to 24 fF, which
lowers the oscillator's frequency by about 0.15%.
