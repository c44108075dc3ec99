retimer: sense-amplifier first stage stalled at mid-supply
==========================================================

The first retimer sampled FREF against its complement in a sense amplifier
with a set-reset latch. When FREF moved during the evaluation, the input
device of the losing side turned off and both outputs stayed near 0.9 V for
more than 100 ps at tt, because the cross-coupled PMOS barely conduct there.
The first stages are now ratioed latches. NMOS write stacks jam a
cross-coupled pair while the latch is open, and the pair regenerates with its
full gain once it closes. With FREF 1 ps from the decision point, the R stage
now resolves 210 ps after its CKV edge at tt, with a 20 ps time constant.
