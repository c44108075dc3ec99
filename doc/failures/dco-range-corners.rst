dco: output range lost at the corners
=====================================

With a 200 um pair and most of the tank in MIM capacitance, the top frequency
moved 11 % between ss, 125 C and ff, -40 C, and the lowest frequency at ff,
-40 C was 1.956 GHz, above the 1.95 GHz that the range row allows. Only 12 %
separates the 2.05 GHz floor at ss from the 2.3 GHz ceiling at ff.

The pair is now 400 um wide, which puts more of the tank in transistor
capacitance and brings the MIM share down to 59 % of the tank at the top and
78 % at the bottom. The spread fell to 9.8 %, and the typical range was set to
1.81 to 2.18 GHz so that each corner edge keeps 20 to 23 MHz of margin.
