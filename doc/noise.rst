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
waveforms. The model bench (``benches/knipl.py``, bench model) makes the
estimate after its own block runs and cases: ``model/noise.py`` runs two
decks of its own, takes everything else from the runs that the loop model
already makes, and combines them with the loop that the model measured on
the RTL.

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
delta-sigma modulator and the supply through 1 - H(f). The jitter is the core
clock's time deviation integrated from 10 kHz to 50 MHz.

2 Runs
------

The oscillator, ckv_buf and div_cml come from one core
(``benches/noise_osc.sp``) with the codes held at PVT 16, acquisition 32 and
eight tracking cells, every code input driven by a kit inverter on its own
supply, and div_out and the clock loads of the loop model's oscillator run.
Each run is measured once and serves both the model and the estimate.

.. list-table:: Runs behind the estimate
   :header-rows: 1
   :widths: 18 52 30

   * - Deck
     - Run
     - Gives the estimate
   * - model_dco.sp
     - the loop model's oscillator run, 50 steps a period: the codes step
       through their settings 10 ns apart, eight tracking cells switch on,
       then sixteen off, then eight on, and the supply steps by 50 mV for
       20 ns
     - frequency, the tank's voltages at 16 points of a period, the
       tracking step, each cell's phase step, the pushing
   * - kickback.sp
     - oscillator, ckv_buf, div_cml, the TDC, the retimer and div_out on
       transistors, FREF through a kit buffer rising at 5 ns and falling at
       10 ns, 50 steps a period, every block on its own supply
     - phase steps at FREF's edges, the reference-rate supply current, and
       the TDC step of the loop model
   * - isf.sp
     - 28 Gaussian kicks of current (2.5 ps sigma) six periods apart
       from 15 ns, at 200 steps a period, 12 into each tank node with
       alternating signs, 25 fC, and four of 50 fC that check linearity
     - ISF of outp and of outn, dc and four harmonics each
   * - dco_noise.sp
     - .noise with the tank held at each of the 16 points, on the current
       into outp, into outn and on their difference, at six frequencies
       from 1 kHz to 100 MHz and at the carrier
     - noise currents into the tank

Phase steps are fitted to the tank's zero crossings: a drifting period
with a step at each event, crossings just after the event left out. The
simulator's trapezoidal rule lags an LC tank by (w h)^3 / 12 radians a step
of length h, and a step shortened at an event removes part of that lag,
which would read as a phase step. The crossings are corrected for the lag
that the run's own time points build up. Without this, a kick deck at 100
steps a period read the ISF up to 20% off (doc/failures/noise-isf-time-step.rst).
With the correction, the kicks at 100 and at 150 steps a period still miss
their linearity check (15% against 11% at 200), and kicks five periods apart
in place of six miss it by 63%, so neither cut is taken.

Every source of every .noise run is checked: a negative PSD, which ngspice
writes as NaN, fails the run, and so do sources that do not add up to the
output within 2%. The kit's nfet_g5v0d10v5 gives negative channel noise when
fully on; in a test of the device alone that happened at Vgs of 2.5 V and
more with Vds of 0.1 V or less, which the cross-coupled pair does not reach.

The TDC step is the loop model's own: the least-squares step over the like
CKV edges that one conversion shows, which is the mean step over a period,
as quantisation noise needs. The tracking step is the model's cell
coefficient at the base codes (0 and 16 cells). A cell's phase step is
fitted at each change of the tracking cells in the oscillator run, from the
driver's input edge, and divided by the cells switched, so it includes the
bank's effective delay and bounds the glitch.

3 Loop transfer
---------------

The model measures the closed loop on the RTL at nineteen tones from 98 kHz
to 2.54 MHz (``model/README.rst``). The estimate needs H(f) from 10 kHz to
50 MHz, so the sampled proportional-integral loop is fitted to the tones and
evaluated over that band. The loop is the form of the tracking gear: the
phase error sampled at FREF edge n moves the banks after a latency of L
reference cycles, a fraction of the way into that cycle, through gains kp
and ki on the proportional and integral paths. For each latency from 1 to 8
and each landing fraction from 0 to 0.95 the open loop H / (1 - H) is linear
in kp and ki, which are found by least squares weighted to the error of H,
and the candidate whose largest miss of a tone is least is kept. The bench
fails when that miss exceeds 0.1 of |H| = 1. Below 98 kHz the fitted loop
follows H = 1, as a type-II loop must, and above 2.54 MHz it is the fitted
loop's own roll-off. The bench prints the fit (loop_fit_*) beside the
bandwidth and peaking that the tones give directly.

4 Assumptions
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
       change of a MASH 1-1 output, all with the larger phase step
   * - Supply ripple of the stretch row
     - 20 mV peak at 10 MHz

The supply step's response first overshoots and then relaxes over tens of
nanoseconds, so the larger of the change 2 to 5 ns after the step and 14 to
20 ns after it stands for the pushing at every frequency. Where a phase step
is not resolved (the kickback at FREF's edges and the cells' steps), its
fitted value plus three standard errors is used, and the parts of the
reference spur are added in amplitude as if they lined up.

5 Results
---------

These runs predate the NMOS bank switches of the oscillator. The figures of
the present design, from the same bench after the repair of its TDC fit, are
in the datasheet, section 8.

The figures below come from bench model (``signoff sim signoff/knipl.toml
model --corner CORNER``) on the schematics of the present blocks, with the
estimate made on the loop fitted to the model's own tones. Every jitter and
spur figure is a model estimate. The tt run was made after the merge of
main, whose div_cml has a new bias, and the ss and ff runs on the branch
just before it, with the same model and decks.

The estimates are below.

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
     - 0.73
     - 0.41
     - 2.0
   * - Share of the oscillator (ps)
     - 0.13
     - 0.17
     - 0.11
     -
   * - Share of the TDC's quantisation (ps)
     - 0.45
     - 0.64
     - 0.32
     -
   * - Share of the delta-sigma modulator (ps)
     - 0.25
     - 0.27
     - 0.21
     -
   * - Share of the reference, assumed (ps)
     - 0.03
     - 0.03
     - 0.03
     -
   * - Share of the supply, assumed noise (ps)
     - 0.15
     - 0.15
     - 0.08
     -
   * - Reference spur on the core clock (dBc)
     - -70.1
     - -71.3
     - -71.1
     - -40
   * - TDC kickback, bound (dBc)
     - -78.2
     - -83.3
     - -74.8
     -
   * - Supply ripple from the TDC and the logic (dBc)
     - -77.0
     - -77.6
     - -82.7
     -
   * - Bank switching, bound (dBc)
     - -86.6
     - -83.0
     - -92.8
     -
   * - Spur from 20 mV of 10 MHz supply ripple, stretch (dBc)
     - -43.4
     - -43.5
     - -49.5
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
     - 1.962
     - 1.851
     - 2.078
   * - L(f) at 1 MHz, free running (dBc/Hz)
     - -122.7
     - -120.2
     - -124.6
   * - L(f) at 10 MHz, free running (dBc/Hz)
     - -142.7
     - -140.3
     - -144.7
   * - 1/f^3 corner (kHz)
     - 0.1
     - 0.4
     - 1.0
   * - TDC mean step (ps)
     - 8.50
     - 10.80
     - 6.98
   * - Tracking step (kHz)
     - 183
     - 187
     - 158
   * - Pushing 2 to 5 ns and 14 to 20 ns after the step (MHz/V)
     - 12.4, 8.6
     - 9.8, 12.3
     - 0.7, 6.3
   * - Reference-rate supply current of the TDC, retimer, div_out and ckv_buf (mA, amplitude at 100 MHz)
     - 1.89
     - 1.43
     - 2.17
   * - Kicks of twice the charge against the ISF (% of its rms)
     - 5.6
     - 5.8
     - 7.9
   * - Loop fitted to the tones: bandwidth (MHz)
     - 1.11
     - 1.39
     - 0.81
   * - Loop fitted to the tones: largest miss of a tone (of abs(H) = 1)
     - 0.030
     - 0.034
     - 0.012

The tracking bandwidth at ss is over its limit because the logic has no gain
calibration yet (doc/failures/model-bandwidth-ss.rst), and the estimate
there uses the loop as measured. At ff the temperature ramp loses lock
(doc/failures/model-temperature-ramp-ff.rst). The phase-noise plot
(doc/plots/phase_noise.png) shows each source on the core clock at tt.

The whole bench took 10.7, 10.0 and 13.3 minutes of one core at tt, ss and
ff (cpu_total_s), of which the ISF deck took 4.3, 2.8 and 3.7 minutes and the
kickback deck 1.9, 2.0 and 3.1, while other simulations shared the machine.

6 Limits of the estimate
------------------------

The noise at each point of the cycle is that of the circuit held there
(quasi-static), and the white part is read at the carrier only, so the tail
node's filtering between the carrier and its second harmonic is not
resolved. The TDC's quantisation uses its mean step, and its nonlinearity
and the comparators' own noise are left out. The loop outside the tones is
the fitted form, not a measurement. The ISF's dc term, which sets the 1/f^3
corner and the bias network's share, comes from the same 12 kicks a node as
the harmonics, so one poor kick moves it
(doc/failures/noise-isf-first-kick.rst). Reference and supply noise are
assumptions, not measurements. The kickback and cell-step spurs are bounds at
the measurement's floor.
