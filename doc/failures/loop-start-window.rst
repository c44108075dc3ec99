Loop: start frequency read before the bias settled
==================================================

The whole-deck check of the presets first held the codes for only 18 ns. The
tail mirror and the AC-coupling biases of ckv_buf and div_cml settle for
about 15 to 20 ns after start-up, so the check read a frequency that the loop
no longer saw, and the first closed run started 209 kHz off.

The check now holds the codes for 27 ns and reads the frequency from 15 ns.
