.. ============================================================================
..  noise.rst              Random jitter and spur estimates
.. ============================================================================

KNIPL random jitter and spurs
=============================

1 Method
--------

ngspice's devices are silent in transient and it has no periodic noise
analysis, so the random jitter of KNIPL is an estimate, built from simulated
sensitivities and device noise. Every figure of this note is such an
estimate and is labelled as one. The spurs are read from transient
waveforms. model/noise_decks.py runs four short decks at a corner through
the corner's models and the schematic netlists, and model/noise.py combines
what they measure with the closed loop. Bench noise (benches/noise.py)
runs both with the analytic tracking loop and prints every figure.

The oscillator's phase noise follows the impulse sensitivity function (ISF)
method. Charge kicks into each tank node give the ISF, and .noise with the
tank nodes held at 16 points of the cycle gives the noise currents into the
tank at each point. The white part of the phase noise is the mean over the
cycle of the ISF squared times the noise there, with the correlation of the
currents into outp and outn kept (cyclostationary noise, the mean of
Gamma_eff squared). Noise near dc, flicker and the bias network's own, moves
the frequency through the dc term of the ISF times the noise's amplitude at
each point, for the difference and the common-mode current apart. The kicks
resolve that dc term only to the ISF's rms over the square root of their
number, so it is counted at its fitted value plus two standard errors.

Each source is then shaped by the loop. The reference and the TDC pass
through the reference-to-output transfer H(f), and the oscillator, the
delta-sigma modulator and the supply through 1 - H(f). H(f) is either an
array measured on the RTL pipeline or the z-domain form of the tracking
loop: alpha = 11 * 2^-8, rho = 2^-12, the bank codes changing four
reference cycles after the phase is sampled, 0.2 of a period into that
cycle. The jitter is the core clock's time deviation integrated from 10 kHz
to 50 MHz.

2 Benches
---------

The four decks share the oscillator, its tank loads and the code drivers
(benches/noise_osc.sp). Codes are held at PVT 16, acquisition 32 and eight
tracking cells, and every code input is driven by a kit inverter. Each deck
writes the .spiceinit of signoff's own deck runs, whose HSPICE compatibility
mode expands the kit's device subcircuits about ten times faster.

.. list-table:: Noise decks
   :header-rows: 1
   :widths: 18 52 30

   * - Deck
     - Run
     - Gives
   * - dco_steps.sp
     - 47 ns at 200 steps a period: four tracking cells on at 14 ns and off
       at 19 ns, the oscillator's supply up by 50 mV at 25 ns
     - frequency, tracking step, bank-switch glitch, supply pushing, the
       tank's voltages at 16 points of a period
   * - isf.sp
     - 28 kicks at 200 steps a period, 12 into each tank node with
       alternating signs, 25 fC, and four of 50 fC that check linearity
     - ISF of outp and of outn, dc and four harmonics each
   * - dco_noise.sp
     - .noise with the tank held at each of the 16 points, on the current
       into outp, into outn and on their difference, at six frequencies
       from 1 kHz to 100 MHz and at the carrier
     - noise currents into the tank
   * - kickback.sp
     - oscillator, ckv_buf, div_cml, the TDC, the retimer and div_out on
       transistors, FREF through a kit buffer at 5 and 15 ns, 50 steps a
       period, every block on its own supply
     - phase steps at FREF's edges, the reference-rate supply current, the
       TDC's mean step from its second conversion

Phase steps are fitted to the tank's zero crossings: a drifting period
with a step at each event, crossings just after the event left out. The
simulator's trapezoidal rule lags an LC tank by (w h)^3 / 12 radians a step
of length h, and a step shortened at an event removes part of that lag,
which would read as a phase step. The crossings are corrected for the lag
that the run's own time points build up. Without this, a kick deck at 100
steps a period read the ISF up to 20% off (doc/failures/noise-isf-time-step.rst).

Every source of every .noise run is checked: a negative PSD, which ngspice
writes as NaN, fails the run, and so do sources that do not add up to the
output within 2%. The kit's nfet_g5v0d10v5 gives negative channel noise when
fully on; in a test of the device alone that happened at Vgs of 2.5 V and
more with Vds of 0.1 V or less, which the cross-coupled pair does not reach,
and no run at tt, ss or ff met it.

The TDC step is the oscillator's period over the levels of one period of
CKV that one conversion shows, so it is the mean step over a period,
which is what quantisation noise depends on. The TDC's code settles about
2 ns after FREF, so it is read 2.5 and 3 ns after the edge and must agree.

3 Assumptions
-------------

The estimate takes the figures below from outside the circuit.

.. list-table:: Assumed inputs
   :header-rows: 1
   :widths: 40 60

   * - Input
     - Value
   * - Reference
     - 100 MHz crystal oscillator, -150 dBc/Hz at 10 kHz falling as 1/f^2
       onto a -160 dBc/Hz floor (an assumption of the plan)
   * - Supply noise on the oscillator's supply pin
     - 100 nV/sqrt(Hz), white, no regulator
   * - Supply network
     - 1.8 V through 0.5 ohm and 1 nH, 200 pF on chip
   * - Logic's supply current
     - 3 mW at typical from the power budget, drawn in one pulse a
       reference period
   * - Bank switching
     - three tracking cells switched a reference period, the largest
       change of a MASH 1-1 output, all with the larger glitch
   * - Supply ripple of the stretch row
     - 20 mV peak at 10 MHz

The supply step's response first overshoots and then relaxes over tens of
nanoseconds, so the larger of the change 2 to 5 ns after the step and 15 to
21 ns after it stands for the pushing at every frequency. Where a phase step
is not resolved (the kickback at FREF's edges and the bank-switch glitch),
its fitted value plus three standard errors is used, and the parts of the
reference spur are added in amplitude as if they lined up.

4 Results
---------

The figures below come from bench noise (`signoff sim signoff/knipl.toml
noise --corner CORNER`) on the schematics of the present blocks, with the
analytic tracking loop. They are model estimates. The tt and ff runs came
before the TDC step was read over whole periods of its code, which gives
the same step at those two corners. The oscillator's bank switches and the
TDC are being redesigned, so these figures will move.

.. list-table:: Jitter and spur estimates by corner
   :header-rows: 1
   :widths: 46 14 14 14 12

   * - Figure
     - tt
     - ss
     - ff
     - Limit
   * - Integrated random jitter, 10 kHz to 50 MHz (ps rms)
     - 0.56
     - 0.64
     - 0.41
     - 2.0
   * - Share of the oscillator (ps)
     - 0.14
     - 0.19
     - 0.10
     -
   * - Share of the TDC's quantisation (ps)
     - 0.43
     - 0.53
     - 0.35
     -
   * - Share of the delta-sigma modulator (ps)
     - 0.27
     - 0.27
     - 0.18
     -
   * - Share of the reference, assumed (ps)
     - 0.03
     - 0.03
     - 0.03
     -
   * - Share of the supply, assumed noise (ps)
     - 0.20
     - 0.14
     - 0.05
     -
   * - Reference spur on the core clock (dBc)
     - -68.8
     - -70.5
     - -68.7
     - -40
   * - TDC kickback, bound (dBc)
     - -80.1
     - -80.1
     - -73.0
     -
   * - Supply ripple from the TDC and the logic (dBc)
     - -75.6
     - -79.9
     - -86.4
     -
   * - Bank switching, bound (dBc)
     - -80.1
     - -80.0
     - -80.4
     -
   * - Spur from 20 mV of 10 MHz supply ripple, stretch (dBc)
     - -42.7
     - -46.5
     - -53.7
     - -40

The measurements behind them are below. The oscillator's phase noise is
that of the free-running oscillator at the held codes.

.. list-table:: Measured inputs of the estimate by corner
   :header-rows: 1
   :widths: 52 16 16 16

   * - Figure
     - tt
     - ss
     - ff
   * - Oscillator frequency at PVT 16, acquisition 32, 8 cells (GHz)
     - 1.967
     - 1.853
     - 2.081
   * - L(f) at 1 MHz, free running (dBc/Hz)
     - -123.0
     - -120.5
     - -125.2
   * - L(f) at 10 MHz, free running (dBc/Hz)
     - -143.1
     - -140.6
     - -145.3
   * - 1/f^3 corner (kHz)
     - 0.2
     - 0.2
     - 2.2
   * - TDC mean step (ps)
     - 8.62
     - 10.68
     - 6.97
   * - Tracking step (kHz)
     - 194
     - 188
     - 136
   * - Pushing 2 to 5 ns and 15 to 21 ns after the step (MHz/V)
     - 14.6, 12.7
     - 9.4, 7.5
     - 0.3, 4.1
   * - Reference-rate supply current of the TDC, retimer, div_out and
       ckv_buf (mA, amplitude at 100 MHz)
     - 1.92
     - 1.43
     - 2.17
   * - Kicks of twice the charge against the ISF (% of its rms)
     - 6.8
     - 7.5
     - 8.5

With the first cut's loop (alpha = 3 * 2^-6, rho = 2^-11, two cycles) the
same measurements give 0.57 ps at tt, 0.66 ps at ss and 0.42 ps at ff.
The phase-noise plot (doc/plots/phase_noise.png) shows each source on the
core clock at tt.

The ISF deck was run once more at tt with 400 steps a period. Its
coefficients moved by at most 5% of the ISF's rms, L(f) at 1 MHz by 0.2 dB,
the kicks of twice the charge came within 2.5% of the ISF, and the 1/f^3
corner moved from 0.23 to 0.14 kHz. 200 steps a period is kept.

The four decks took 103, 183, 10 and 257 s of one core at tt, 119, 242, 8 and
278 s at ss, and 106, 254, 96 and 435 s at ff, 9 to 15 minutes a corner with the
analysis, while the machine ran eight simulations at once. That is over the
4 minutes a corner planned for them, mostly in the kickback deck, whose TDC
costs about 140 ms a time point.

5 Limits of the estimate
------------------------

The noise at each point of the cycle is that of the circuit held there
(quasi-static), and the white part is read at the carrier only, so the tail
node's filtering between the carrier and its second harmonic is not
resolved. The TDC's quantisation uses its mean step, and its nonlinearity
and the comparators' own noise are left out. Reference and supply noise are
assumptions, not measurements. The kickback and bank-switch spurs are
bounds at the measurement's floor.
