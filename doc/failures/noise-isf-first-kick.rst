Noise: the first ISF kick lands in the oscillator's start-up
============================================================

After the kick deck was given the oscillator run's start, so that the kicks
land at the phases they aim at, the model bench at ss stopped with "kicks of
twice the charge miss the ISF by 22% of its rms" (6% in the run before). At
tt the same change moved the fitted dc term of the ISF into outp from -0.9e9
to -9.3e9 rad/C (the fundamental is about 2.8e11), the 1/f^3 corner from 0.9
to 20.5 kHz, L(f) at 1 MHz from -122.9 to -119.1 dBc/Hz, and the doubled
kicks' miss from 11% to 14%. Triangles and Gaussian kicks at the same
moments agreed within 0.3% of the ISF's rms, so the kick's shape was not
the cause.

The first kick came at 8 ns, and its fit window opened at 5.9 ns, while the
tank's amplitude was still growing. The drifting period of the step fit
can't follow that, so the first kick read 1.5e11 rad/C where its neighbours
in phase read about 3.6e11, with ten times the residual of the later kicks.
Each node has 12 kicks for nine coefficients and a constant, so one bad kick
moves every coefficient, and the dc term most.

The first kick now comes at 15 ns. The kick deck alone at ss, with every
kick moved 11 periods later, gave a miss of 4.9% and dc terms of 1.7e9 and
1.0e9 rad/C into outp and outn. The deck runs about 7% longer.
