* ============================================================================
*  dco_fit.sp             Fitted oscillator stand-in for the settling run
* ============================================================================
* Not a product block. It stands for the coil and the dco together, with
* 1/f^2 linear in the bank codes and the supply push, all fitted to the
* transistor oscillator at the corner by benches/settle.py.

.subckt dco_fit outp outn pvt4 pvt3 pvt2 pvt1 pvt0 acq5 acq4 acq3 acq2 acq1 acq0
+ trk15 trk14 trk13 trk12 trk11 trk10 trk9 trk8 trk7 trk6 trk5 trk4 trk3 trk2 trk1 trk0
+ vdd vss params: base=2.5e-19 per_pvt=1e-21 per_acq=1e-22 per_cell=2e-23 push=0 vdd_fit=1.8 swing=0.4 phase0=0

* ----------------------------------------------------------------------------
*  Bank codes, bits decided at vdd/2
* ----------------------------------------------------------------------------

bpvt pvt vss v = 16*u(v(pvt4,vss)-v(vdd,vss)/2) + 8*u(v(pvt3,vss)-v(vdd,vss)/2) + 4*u(v(pvt2,vss)-v(vdd,vss)/2)
+              + 2*u(v(pvt1,vss)-v(vdd,vss)/2) + u(v(pvt0,vss)-v(vdd,vss)/2)
bacq acq vss v = 32*u(v(acq5,vss)-v(vdd,vss)/2) + 16*u(v(acq4,vss)-v(vdd,vss)/2) + 8*u(v(acq3,vss)-v(vdd,vss)/2)
+              + 4*u(v(acq2,vss)-v(vdd,vss)/2) + 2*u(v(acq1,vss)-v(vdd,vss)/2) + u(v(acq0,vss)-v(vdd,vss)/2)
btrk trk vss v = u(v(trk15,vss)-v(vdd,vss)/2) + u(v(trk14,vss)-v(vdd,vss)/2) + u(v(trk13,vss)-v(vdd,vss)/2)
+              + u(v(trk12,vss)-v(vdd,vss)/2) + u(v(trk11,vss)-v(vdd,vss)/2) + u(v(trk10,vss)-v(vdd,vss)/2)
+              + u(v(trk9,vss)-v(vdd,vss)/2) + u(v(trk8,vss)-v(vdd,vss)/2) + u(v(trk7,vss)-v(vdd,vss)/2)
+              + u(v(trk6,vss)-v(vdd,vss)/2) + u(v(trk5,vss)-v(vdd,vss)/2) + u(v(trk4,vss)-v(vdd,vss)/2)
+              + u(v(trk3,vss)-v(vdd,vss)/2) + u(v(trk2,vss)-v(vdd,vss)/2) + u(v(trk1,vss)-v(vdd,vss)/2)
+              + u(v(trk0,vss)-v(vdd,vss)/2)

* ----------------------------------------------------------------------------
*  Phase integrator, one volt a period
* ----------------------------------------------------------------------------
* The frequency is held in GHz on its node, so that the solver's tolerances
* see it at a sensible scale.

bfreq freq vss v = 1e-9 / sqrt(base + per_pvt*v(pvt,vss) + per_acq*v(acq,vss) + per_cell*v(trk,vss))
+                + 1e-9 * push * (v(vdd,vss) - vdd_fit)
bphase vss phase i = 1e-3 * v(freq,vss) * (time > 0 ? 1 : 0)
cphase phase vss 1p
rphase phase vss 1e15

* ----------------------------------------------------------------------------
*  Tank outputs around vdd
* ----------------------------------------------------------------------------

bp swingp vss v = v(vdd,vss) + swing * sin(2 * pi * (v(phase,vss) + phase0))
bn swingn vss v = v(vdd,vss) - swing * sin(2 * pi * (v(phase,vss) + phase0))
rp swingp outp 10
rn swingn outn 10

.ends dco_fit
