ckv_buf: slow edges and duty error at ss, -40 C
================================================

The first buffer squared the tank signal with two self-biased inverters held in
antiphase by cross-coupled inverters of 0.5 um length, and drove ckv through two
stages. The long cross-coupled gates loaded the first stage, whose edges took
170 ps, and ckv rose in 76 ps. With the cross-coupling removed and three tapered
inverters after the inp side, ckv rose in 38 ps and fell in 34 ps at tt.

That version read 43 % duty at ss, -40 C. Each tank side carries even harmonics
of the NMOS-only oscillator (outp alone spends 56 % of the period above its
mean there), and a self-biased inverter on one side passes that asymmetry on.
Weak cross-coupling (0.42/0.84 um at 0.3 um length) makes the two input
inverters switch on the difference of the sides. The duty is now 47.3 % at
ss, -40 C and within 48.6 to 50.4 % at the other corners, with the same edges.
