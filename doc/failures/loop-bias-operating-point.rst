Loop: false bias point of the whole deck at ff
==============================================

In the clean-clone sign-off run of main (4f182c9) at ff, bench loop stopped
after its fine sweep with "the tracking bank moves the wrong way: 1.98898e+09
Hz at 4 cells, 2.01033e+09 at 12", and bench settle stopped on "a bank raises
the frequency as its code rises". The same message stood before the NMOS bank
switches. The sweep's tank started from 4.9 V of differential amplitude and
needed about 40 ns to reach its 1.06 V, while its frequency rose from 1.89
GHz to 2.022 GHz. Each sweep window read a later point of that rise, so the
12-cell window read higher than the 4-cell one.

The bank moves the right way. The rise came from the deck's operating point.
At ff, and only there, Newton's method fails on the whole deck and ngspice
falls back to true gmin stepping (the sweep logs at tt and ss show dynamic
gmin stepping completing). Gmin stepping ends on a point that is no
solution of the oscillator's bias: the threshold-referenced source sits with
mir at 0.95 V, tg at 1.14 V and vr at 1.86 V, and the tail mirror draws
about 250 mA. Released at t = 0, this state relaxes through the large mirror
gates on mir for about 40 ns, and the tank follows it. The 0.3 V initial
condition across the tank only adds a kick of about 4.4 V that decays within
about 4 ns. div_cml on the tank is enough to make Newton's method fail.

The short decks below separate the causes. All are at ff with PVT 21,
acquisition 36 and 8 tracking cells, the same 0.3 V initial condition across
the tank, a 10 ps maximum step, and windows read from the rising zero
crossings of the tank.

.. list-table:: Tank start-up at ff in short decks (build/probe)
   :header-rows: 1
   :widths: 40 22 18 20

   * - Deck
     - tg at t = 0
     - Amplitude, 4 to 8 ns
     - Within 0.1 MHz of final
   * - Coil and oscillator
     - 0.686 V
     - 1.27 V
     - from 12 ns
   * - With ckv_buf
     - 0.686 V
     - 1.28 V
     - from 14 ns
   * - With ckv_buf and div_cml
     - 1.144 V (gmin stepping)
     - 4.11 V
     - not by 38 ns
   * - Coil and oscillator, from the false bias
     - 1.144 V (held, released)
     - 4.11 V
     - not by 38 ns
   * - With ckv_buf and div_cml, source stepping
     - 0.686 V
     - 1.27 V
     - from 12 ns

The capacitively coupled loads do not change the oscillator's DC solution.
Newton's method started from the false bias on the oscillator alone returns
to tg at 0.686 V, so the false point is an artefact of the stepping and not a
second state of the circuit. Source stepping finds the right point in the
short deck but fails on the whole sweep deck, and ngspice's transient
operating point did not finish within 12 CPU minutes.

The loop and settle benches now run the coil and oscillator alone to their
operating point first (benches/loop_bias.sp, no stepping allowed), and hold
the six bias nodes of the reference (mir, fb, ref, tg, vr and vb) at those
voltages as initial conditions of the sweep, check and loop decks. They are
released at t = 0. In the fine sweep at ff the tank then settled within
14 ns, the two halves of every window agreed within 51 kHz, and the tracking
bank moved the frequency down by 154 kHz a cell (1.4 CPU minutes). The sweep
now also refuses a window whose halves differ by more than 200 kHz, which
catches a tank that is still starting up before it reads as a bank fault.
At tt and ss the oscillator's operating point is the one that the whole deck
already found, so the seed changes nothing there. The whole decks still need
true gmin stepping at ff, for their other blocks.

Bench loop at ff then ran to its end (31.0 CPU minutes). The first preset
check met its prediction within 14.1 kHz, and the closed run gave no count
error, a correction gain of 0.63 and a start 30.8 kHz off. It failed on the
logic's word, which strayed 13.5 ps against a 7.4 ps TDC step. After the
preset check's TDC period was mended the word strayed 9.8 ps against 6.9 ps
(see loop-word-scatter).

The slow relaxation itself belongs to the bias reference. A real power-up
does not pass through this state, and the start-up of the reference from a
supply ramp was not simulated here.
