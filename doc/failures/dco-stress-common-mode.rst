dco: switch stress from common-mode ripple
==========================================

At ff, -40 C the tank carries a common-mode ripple at twice the oscillation
frequency of about +-0.11 V. It reaches the PVT switch nodes through the bank
capacitors, so an on switch (gate at 0 V, channel near vdd) saw 1.97 V between
gate and drain, against a limit of 1.98 V. A series resistor in the tail cut
the ripple by only 6 mV and was dropped.

The PVT gate drivers now pull down through a weak NMOS (0.42/0.3 um), so the
on-state gate follows most of the ripple. The largest voltage on any thin-oxide
device in the dco bench is now 1.949 V at ff, -40 C and 1.954 V at ff, 125 C,
set by the overshoot of the tracking drivers at their code edges.

With the NMOS switches of dco-switch-junctions the on-state gate sits at vdd.
The weak PVT pull-down was kept in a two-stage driver, where it now sets the
turn-off slope (see dco-driver-feedthrough).
