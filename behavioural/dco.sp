* ============================================================================
*  dco.sp                 Behavioural oscillator, phase integrator stand-in
* ============================================================================
* Not a product block. It stands for the coil and the dco together, so a
* deck that swaps in the transistor dco adds the coil beside it.

.subckt dco outp outn pvt4 pvt3 pvt2 pvt1 pvt0 acq5 acq4 acq3 acq2 acq1 acq0
+ trk15 trk14 trk13 trk12 trk11 trk10 trk9 trk8 trk7 trk6 trk5 trk4 trk3 trk2 trk1 trk0
+ vdd vss params: phase0=0

* ----------------------------------------------------------------------------
*  Tank at typical, f = f_top / sqrt(1 + bank capacitance / fixed capacitance)
* ----------------------------------------------------------------------------
* PVT 1.83 to 2.17 GHz, acquisition step 1.02 MHz and tracking step 203 kHz
* at 2.025 GHz with acquisition 32 and tracking 8.

.param f_top    = 2.2133g
.param unit_pvt = 13.4m
.param unit_acq = 1.2m
.param unit_trk = 0.24m
.param swing    = 0.4

* bank load over the fixed capacitance, code bits decided at vdd/2
bload load vss v = unit_pvt * (16*u(v(pvt4,vss)-v(vdd,vss)/2) + 8*u(v(pvt3,vss)-v(vdd,vss)/2)
+                 + 4*u(v(pvt2,vss)-v(vdd,vss)/2) + 2*u(v(pvt1,vss)-v(vdd,vss)/2) + u(v(pvt0,vss)-v(vdd,vss)/2))
+ + unit_acq * (32*u(v(acq5,vss)-v(vdd,vss)/2) + 16*u(v(acq4,vss)-v(vdd,vss)/2) + 8*u(v(acq3,vss)-v(vdd,vss)/2)
+                 + 4*u(v(acq2,vss)-v(vdd,vss)/2) + 2*u(v(acq1,vss)-v(vdd,vss)/2) + u(v(acq0,vss)-v(vdd,vss)/2))
+ + unit_trk * (u(v(trk15,vss)-v(vdd,vss)/2) + u(v(trk14,vss)-v(vdd,vss)/2) + u(v(trk13,vss)-v(vdd,vss)/2)
+                 + u(v(trk12,vss)-v(vdd,vss)/2) + u(v(trk11,vss)-v(vdd,vss)/2) + u(v(trk10,vss)-v(vdd,vss)/2)
+                 + u(v(trk9,vss)-v(vdd,vss)/2) + u(v(trk8,vss)-v(vdd,vss)/2) + u(v(trk7,vss)-v(vdd,vss)/2)
+                 + u(v(trk6,vss)-v(vdd,vss)/2) + u(v(trk5,vss)-v(vdd,vss)/2) + u(v(trk4,vss)-v(vdd,vss)/2)
+                 + u(v(trk3,vss)-v(vdd,vss)/2) + u(v(trk2,vss)-v(vdd,vss)/2) + u(v(trk1,vss)-v(vdd,vss)/2)
+                 + u(v(trk0,vss)-v(vdd,vss)/2))

* ----------------------------------------------------------------------------
*  Phase integrator, one volt per period
* ----------------------------------------------------------------------------
* The current is held at zero in the operating point, which leaves the phase
* at zero. The leak gives the node a DC path and costs 1e-8 of the frequency.

bphase vss phase i = 1p * f_top / sqrt(1 + v(load,vss)) * (time > 0 ? 1 : 0)
cphase phase vss 1p
rphase phase vss 1e15

* ----------------------------------------------------------------------------
*  Tank outputs around vdd
* ----------------------------------------------------------------------------

bp swingp vss v = v(vdd,vss) + swing * sin(2 * pi * (v(phase,vss) + phase0))
bn swingn vss v = v(vdd,vss) - swing * sin(2 * pi * (v(phase,vss) + phase0))
rp swingp outp 10
rn swingn outn 10

.ends dco
