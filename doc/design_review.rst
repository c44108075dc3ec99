.. ============================================================================
..  design_review.rst      Review findings and where they are covered
.. ============================================================================

KNIPL design review
===================

1 Plan review
-------------

The plan was reviewed before design by reviewers who had only the
specification and the plan. Each finding below names its failing case, how
serious it is, the fix taken into the plan and the test or run that covers
it. Where the part that covers it is not built yet, the entry says which
part of the work brings it, and the row or case stands in signoff/pending.

.. list-table:: Findings of the plan review
   :header-rows: 1
   :widths: 6 34 9 30 21

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A CKR toggle sampled every 16 ns by CKV/32 freezes the codes 6 to 10
       periods after the last edge, and the first returning edge after a
       five-period gap sees a phase error of -100 periods.
     - serious
     - The codes are CKR registers and stop with the reference. Every CKR
       edge checks that the count advanced by the FCW within one period
       (five in the PVT gear, case C3); a failing edge restarts the
       reference phase and holds the filter and modulator for that cycle.
     - The count check is in rtl/phase_detect.sv with its unit bench
       tb/phase_detect_tb.sv. Rows freeze_latency and holdover (model) and
       the logic bench's gap cases come with the watchdog and the model.
   * - R2
     - The integer count and the TDC fraction come from different circuits,
       so the variable phase jumps by one period for some FREF positions.
     - serious
     - TSPC capture registers beside the counter take the count on two CKV
       edges half a period apart. The retimer decides 0.29 (tt) to 0.38 (ss)
       of a period after the TDC's zero, so the falling-edge capture serves
       below half a period of the fraction and the rising-edge capture above.
     - Row phase_monotonic (phase bench), FREF swept across two CKV periods
       in 5 ps steps (case C5). The sweep runs outside CI (make phase).
   * - R3
     - alpha = 2^-4 with rho = 2^-11 gives 1.34 MHz of bandwidth once two
       cycles of latency are counted.
     - serious
     - The pipeline from FREF to the tracking cells is fixed at two
       reference cycles, and alpha = 3 2^-6 with rho = 2^-11.
     - The pipeline is in rtl/knipl_logic.sv. Rows track_bandwidth and
       track_peaking come with the model.
   * - R4
     - A TDC sized for 12 ps at tt misses its step at ss and its span at ff.
     - serious
     - Sized for about 12 ps at ss, 8.5 ps at tt and 6.4 ps at ff, with 88
       levels.
     - Rows tdc_step, tdc_step_mismatch and tdc_span (tdc bench).
   * - R5
     - Tuning 1.85 to 2.15 GHz just misses the range at the capacitor
       corners, and 50 steps a cycle read an LC tank 0.13% slow.
     - serious
     - Tuning 1.83 to 2.17 GHz at tt with MIM at most 80% of the tank, range
       edges measured at 200 steps a cycle.
     - Rows range_low, range_high, pvt_overlap and acq_overlap (dco bench)
       at both temperature ends of every corner.
   * - R6
     - The tracking bank has no headroom for drift after lock, so a 35 mV
       supply move rails it.
     - serious
     - When the tracking integer leaves 5 to 11 the acquisition code moves
       one step and the integrator drops the measured equivalent.
     - The window is in rtl/loop_filter.sv with its unit bench. The model
       case with a supply step and a temperature ramp comes with the model.
   * - R7
     - An enable that arrives near a clk1g edge cuts the first high time to
       0.34 ns.
     - major
     - The enable passes two flops on the falling edge of clk1g inside
       outstage before a latch-based gate.
     - Bench enable_sweep (enable stepped across one clk1g period). Rows
       runt_free and runt_events come with the output-stage bench with the
       logic co-simulated.
   * - R8
     - The benches add up to about 64 minutes of CI on 8 cores.
     - major
     - Each temperature's bank-edge codes in one transient, short block
       measurements, the transistor loop kept short with trtol kept at 7
       beside the logic's XSPICE bridges, and the phase sweep moved out of
       CI to a make target.
     - The single-core bench times in the datasheet.
   * - R9
     - 20 mV of 10 MHz ripple at 20 MHz/V of pushing gives -40.0 dBc.
     - minor
     - Pushing is held to 15 MHz/V.
     - Stretch row ripple_spur, with the model.

2 Second review of the plan
---------------------------

A second reading of the plan and the specification, with nothing simulated,
raised six cases. Each was checked against the design with the shortest run
that shows it. The table gives the outcome of each case and where it is
covered.

.. list-table:: Cases of the second review
   :header-rows: 1
   :widths: 6 30 12 30 22

   * - Id
     - Case
     - Outcome
     - Change
     - Covered by
   * - C1
     - The high and low times that normalise the TDC fraction were averaged
       only in the PVT and acquisition gears, so a temperature drift after
       lock scales every fraction and the phase jumps at each wrap.
     - fixed
     - rtl/tdc_decode.sv averages both times in every gear. When only one
       is visible, the period is rebuilt from it and the last measured
       share of the high time.
     - tb/tdc_decode_tb.sv drifts the period from 74 to 78 steps with only
       the high time visible, then to 72 steps with only the low time. The model case with a temperature ramp after
       lock stands in signoff/pending.
   * - C2
     - A new FCW written after lock can need more than the acquisition
       bank, and nothing returned the sequencer to the PVT gear.
     - not built yet
     - Loading an FCW will restart the sequencer at the PVT gear with the
       gate left open, so the output stage must pass gear changes without a
       runt.
     - The registers and the output-stage bench with the logic and one
       relock across the FCW span stand in signoff/pending.
   * - C3
     - A count check of one period blocks the PVT gear when the oscillator
       starts more than 100 MHz off.
     - fixed
     - rtl/phase_detect.sv allows five periods in the PVT gear and one in
       the later gears.
     - tb/phase_detect_tb.sv checks both widths. The lock-time case at FCW
       19.5 and 20.5 at every corner comes with the model.
   * - C4
     - The watchdog's integer override moved the tracking code up to 5.4
       periods after the last reference edge.
     - not built yet
     - The watchdog will hold the last modulator output, which lies within
       two tracking steps of the mean, and force no integer.
     - The watchdog and rows freeze_latency and holdover stand in
       signoff/pending.
   * - C5
     - A sweep across one CKV period captures each FREF position with only
       one value of the CML bit.
     - fixed
     - The phase bench sweeps two CKV periods, so every position is
       captured with CKV2 at 0 and at 1.
     - Row phase_monotonic, from make phase.
   * - C6
     - An acquisition step wider than the tracking window of 5 to 11 lets
       the banks cycle for ever.
     - fixed
     - The dco bench reports the largest acquisition step, binary carries
       included, in tracking steps at both temperature ends of each corner.
       It is 3.99 to 4.74 steps.
     - Project row acq_step_window (at most 6 steps).
