Loop: phase step before the pipelined logic acts
================================================

The loop and settle benches placed the reference phase step two cycles after
the logic's expected restart, three FREF edges into the run, which fitted the
first RTL. With the pipelined logic the bench would have stepped the
reference while the loop was still open. An Icarus run of the preset start
(tb/knipl_logic_tb.sv with its preset case traced cycle by cycle) showed the
sequence from the reset's release:

.. list-table:: Preset start of the pipelined logic
   :header-rows: 1

   * - Reference cycles after release
     - Event
   * - 6
     - the FCW strap reaches the loop clock through the register synchroniser
   * - 6 to 17
     - the normaliser holds its inputs for 8 cycles, then commits the gains
   * - 14
     - the restart word is captured, and its stage 3, three cycles later,
       takes the restart and puts the sequencer in tracking
   * - 15 to 19
     - five stale words pass the integrator, so the codes hold
   * - 20
     - the first word that the loop acts on

A preset TDC period one step off the true one moved the decoder's average
once, early, and did not delay the restart. The logic of the logic branch's
commit fe1dd8a keeps the same sequence.

The benches now take the window from the first word that the loop acts on
(`WARMUP_CYCLES` = 20 after the release, at the CKR edge after FREF edge
1) and put the step two cycles after it. The logic's log carries the restart
flag of each word, so the analysis finds the restart and the first valid
word from the waveform's own edges, and a run whose loop acted late fails.
The phase reference is still anchored at the restart word, as in the logic.
The warm-up adds about 14 reference cycles to each transistor run, and the
six-row lag of the word adds four cycles of tail for the count checks of the
window's last cycles.
