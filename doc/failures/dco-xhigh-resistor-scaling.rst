dco: bias resistors that broke binary weighting
===============================================

The acquisition bias resistors were first xhigh_po devices whose width scaled
with the bit weight. The model's width and voltage terms made the most
significant bit 1.5 % smaller per unit than the others in the AC sweep, and
lowered every acquisition step by about 3 %. res_high_po scales linearly with
width, and the bits now match within 0.4 %.
