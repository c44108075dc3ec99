.. ============================================================================
..  datasheet.rst          KNIPL clock generator datasheet
.. ============================================================================

KNIPL fractional-N all-digital PLL
==================================

1 Description
-------------

KNIPL generates the core clock of a SKY130 system on chip from a 100 MHz
crystal reference. An LC digitally controlled oscillator (DCO) runs at 1.95
to 2.05 GHz and a TSPC divide-by-two gives the 0.975 to 1.025 GHz core
clock. The loop works in the phase domain. A counter on the oscillator's CML
divide-by-two and a two-dimensional Vernier TDC measure the variable phase,
an accumulator of the frequency command word (FCW) gives the reference phase,
and the logic drives three capacitor banks from their difference.

Start-up is gear shifted. A proportional loop sets the PVT bank and then the
acquisition bank, and a proportional-integral loop then acts on the tracking
bank, which a second-order delta-sigma modulator dithers at the reference
rate. At each handoff the reference phase restarts on the measured phase and
the gain normaliser carries the frequency state into the next bank.

The design is in its second round. Every analog block is a schematic on kit
devices with estimated wire loads, and no block is drawn yet. The bank
switches are NMOS devices held at a follower bias in both states. FREF
reaches the TDC through a replica of the retimer's input path, so that the
TDC's zero lies on the retimer's decision. The loop logic is the pipelined
RTL, which closes timing at ss in synthesis (section 7). The figures below
come from schematic simulations in ngspice or from the edge-by-edge model,
each naming its bench and run. Rows that are not met, and parts that are not
built, are listed in signoff/pending.

2 Ports
-------

The analog top level (spice/knipl_top.sp) has the ports below. The logic
sits outside it and is co-simulated in the loop bench.

.. list-table:: Ports of knipl_top
   :header-rows: 1
   :widths: 24 10 66

   * - Port
     - Direction
     - Function
   * - fref
     - in
     - 100 MHz reference, CMOS
   * - pvt[4:0], acq[5:0]
     - in
     - PVT and acquisition bank codes, binary, a 1 adds capacitance
   * - trk[15:0]
     - in
     - tracking cells, each worth one step
   * - arm
     - in
     - TDC conversion enable
   * - en
     - in
     - core-clock enable, asynchronous to the core clock
   * - q[87:0]
     - out
     - TDC code, CKV level at FREF plus k steps
   * - count_rise[5:0], count_fall[5:0]
     - out
     - oscillator count modulo 64, captured after the rising and the falling
       CKV edge that follow FREF
   * - ckr
     - out
     - FREF retimed to CKV, the logic's clock
   * - ckv32
     - out
     - oscillator divided by 32
   * - clk_core
     - out
     - core clock into 0.5 pF
   * - vdd_dco, vdd_buf, vdd_div, vdd_tdc, vdd_cnt, vdd_out
     - supply
     - 1.8 V, split by block
   * - vss
     - supply
     - ground

3 Frequency plan
----------------

The bank steps below were measured with the dco bench at tt and 27 C
(schematic, signoff sim at d56fa5b). The logic's nominal constants in the
last column, which the loop uses after a preset start and after a failed
calibration, are set from the mean bank steps at 2.0 GHz of the model bench's
tt plant (benches/logic_plant_tt.json), so they differ a little from the
dco bench's steps at its base codes.

.. list-table:: Bank steps at tt, 27 C (bench dco, schematic)
   :header-rows: 1
   :widths: 28 18 18 36

   * - Bank
     - Step
     - Codes per FREF
     - Logic constant
   * - PVT, 5 bits binary
     - 10.35 MHz
     - 9.66
     - N_PVT = 614 (set for 10.42 MHz)
   * - Acquisition, 6 bits
     - 0.837 MHz
     - 119.5
     - N_ACQ = 7246 (set for 0.883 MHz)
   * - Tracking, 16 unit cells
     - 181.4 kHz
     - 551
     - N_TRK = 33302 (set for 192.2 kHz)
   * - Acquisition over tracking
     - 4.61
     -
     - STEP_RATIO = 294 (set for 4.60)

The tuning curves are in plots/dco_tuning.png (bench dco, schematic: ff at
-40 C after the merge of d56fa5b, tt at -40 and 125 C and ss at 125 C on
ef6bd0a).

.. figure:: plots/dco_tuning.png

   Oscillator tuning curves of every PVT code (bench dco, schematic).

4 Results
---------

The table gives every row that the sign-off measures on the main line, the
worst figure over the corners it ran at, and its run. Unless the row says
otherwise, the run is the clean-clone CI sign-off of 6800321, or of
6cbbb6b for the two TDC step rows, and the figure comes from schematics.
The model rows are in section 8. Rows whose bench runs outside CI
(phase_monotonic, runt_free, runt_events, section 10) and the flow's rows
stand in signoff/pending.

.. list-table:: Measured rows
   :header-rows: 1
   :widths: 20 30 14 12 24

   * - Row
     - Figure
     - Limit
     - Status
     - Run
   * - loop_lock_typical
     - 13.7 ps from the waveform (tt), bench failed its word check (10.2 ps against an 8.6 ps step)
     - at most 20 ps
     - not met
     - bench settle at tt
   * - loop_lock
     - 7.2 ps (ss), failing the word check (12.7 ps against an 11.0 ps step); 21.6 ps (ff); tt as above
     - at most 20 ps
     - not met
     - bench settle at tt, ss, ff
   * - loop_count
     - 0 cycles at every corner; ff failed its word check (6.98 ps against a 6.96 ps step)
     - 0
     - not met at ff
     - bench loop at tt, ss, ff
   * - loop_correction
     - 1.07 (tt), 1.24 (ss), 0.82 (ff, bench failed)
     - at least 0.5
     - not met at ff
     - bench loop at tt, ss, ff
   * - model_agreement
     - 2.3 % (tt), 3.6 % (ss), 4.6 % printed at ff before the bench failed
     - at most 20 %
     - not met at ff
     - bench loop at tt, ss, ff, model on the same step
   * - power
     - 39.1 mW (tt): blocks 18.4 mW, FREF buffer 0.016 mW, code drivers under 0.001 mW, logic 20.64 mW
     - at most 50 mW
     - met
     - bench loop at tt, logic from make timing inside it
   * - logic_reset
     - 0 unknown outputs
     - 0
     - met
     - bench logic (Icarus reset test)
   * - logic_cases, logic_bench
     - 28 cases, no miss
     - at least 6, 0 misses
     - met
     - bench logic (cocotb on Icarus around the model)
   * - tdc_zero
     - 32.4 ps (ss, falling pipeline), 20.4 ps (tt), 17.7 ps (ff)
     - at most 50 ps
     - met
     - bench tdc_zero, tt, ss, ff
   * - tdc_step
     - fails at ss: each edge alone reads 16 ps on the 4 ps grid, against 15 ps (12 ps at tt and ff); the 1 ps measurement of the row is not yet built
     - at most 15 ps
     - not met
     - bench tdc, tt, ss, ff, CI sign-off of 6cbbb6b
   * - tdc_step_mismatch
     - 24 ps (tt samples 2 to 7), 8 samples from 20 to 24 ps, the larger edge on the 4 ps grid
     - at most 15 ps
     - not met
     - bench tdc, 8 samples at tt, CI sign-off of 6cbbb6b
   * - tdc_span
     - 614 ps (ff)
     - at least 513 ps
     - met
     - bench tdc, tt, ss, ff
   * - range_low
     - 1.924 GHz (ff, -40 C)
     - at most 1.95 GHz
     - met
     - bench dco, every corner at -40 and 125 C
   * - range_high
     - 2.069 GHz (ss, 125 C)
     - at least 2.05 GHz
     - met
     - bench dco, as above
   * - pvt_overlap
     - 412 % (ff, 125 C)
     - at least 1 %
     - met
     - bench dco, as above
   * - acq_overlap
     - 217 % (ff, -40 C)
     - at least 1 %
     - met
     - bench dco, as above
   * - acq_step_window
     - 5.06 steps (ff, -40 C)
     - at most 6
     - met
     - bench dco, as above
   * - dco_stress
     - 1.970 V (ff, -40 C)
     - at most 1.98 V
     - met
     - bench dco, as above
   * - dco_top
     - 2.279 GHz (ff, -40 C)
     - at most 2.3 GHz
     - met
     - bench dco, as above
   * - dco_junction
     - 0.00054 uA (ff, 125 C)
     - at most 1 uA
     - met
     - bench dco, as above
   * - dco_pushing
     - 11.9 MHz/V (tt, -40 C)
     - at most 15 MHz/V
     - met
     - bench dco, as above
   * - dco_settle
     - 7.5 ns (tt, 125 C)
     - at most 10 ns
     - met
     - bench dco, as above
   * - enable_pulse
     - 0.435 ns (ff, -40 C)
     - at least 0.4 ns
     - met
     - bench enable_sweep, every corner at -40 and 125 C
   * - enable_runts
     - 0
     - 0
     - met
     - bench enable_sweep, as above
   * - ckv_buf_ratio, ckv_buf_duty
     - 1 edge, 47.5 % (ss, -40 C)
     - 1, 45 to 55 %
     - met
     - bench ckv_buf, as above
   * - div_cml_ratio, div_cml_duty
     - 2 edges, 52.8 % (tt, -40 C)
     - 2, 45 to 55 %
     - met
     - bench div_cml, as above
   * - div_out_ratio, div_out_duty
     - 2 edges, 49.3 % (ss, -40 C)
     - 2, 45 to 55 %
     - met
     - bench div_out, as above
   * - counter_errors, counter_ckv32
     - 0, 32 edges
     - 0, 32
     - met
     - bench counter, as above
   * - counter_setup, counter_hold
     - 207.6 ps (ss, 125 C), 110.1 ps (ss, -40 C)
     - at least 20 ps
     - met
     - bench counter, as above
   * - retimer_strobes
     - 0
     - 0
     - met
     - bench retimer, as above
   * - retimer_setup, retimer_hold
     - 119.9 ps (ss, 125 C), 38.3 ps (ff, -40 C)
     - at least 20 ps
     - met
     - bench retimer, as above
   * - retimer_ckr_glitch
     - 0.0023 V (ss, 125 C)
     - at most 0.17 V
     - met
     - bench retimer, as above

5 Lock from reset
-----------------

The edge-by-edge model (model/, bench model) times every oscillator and
divider edge from the delays and supply sensitivities that its block runs
measure at the corner, and drives the RTL through cocotb. The lock transient
below is its run at tt in the CI sign-off of 6800321 (schematic blocks). The
PVT and acquisition gears take about 1 us, and the gain calibration of the
tracking step and of the acquisition-to-tracking ratio takes most of the
time before tracking. Lock from reset takes at most 6.11 us at FCW 19.5 and
20.5 at every corner (section 8).

.. figure:: plots/lock_model.png

   Lock from reset at tt, edge-by-edge model with the RTL in cocotb (bench
   model at tt, CI sign-off of 6800321).

The loop was also closed on behavioural stand-ins of the analog blocks, with
the logic co-simulated and the behavioural TDC and retimer carrying the FREF
replica's delays (make behavioural at 25af598, tt, FCW 20.25). It enters the
acquisition gear at 0.97 us and the tracking gear at 5.95 us, and holds the
logic's phase word under 20 ps from 6.86 us. These figures come from the
behavioural run and the logic's own word, not from transistors.

.. figure:: plots/lock_behavioural.png

   Lock from reset on behavioural blocks, gears marked (make behavioural at
   25af598).

6 Blocks
--------

The device counts and the power of each block are listed below. Power is the
supply power of each block's own domain in the closed transistor loop at tt
(bench loop, CI sign-off of 32116f0). The oscillator's count is of device
lines, since a bank cell's binary weight is its m factor.

.. list-table:: Blocks
   :header-rows: 1
   :widths: 14 14 14 58

   * - Block
     - Transistors
     - Power
     - Notes
   * - coil
     - 0
     -
     - pi model, 3 nH, Q of 10 at 2 GHz, the only ideal RLC
   * - dco
     - 115
     - 6.84 mW
     - tail 3.6 mA, three MIM banks with NMOS switches at a follower bias
       and two-stage drivers
   * - ckv_buf
     - 14
     - 1.37 mW
     - self-biased inverters with weak cross-coupling
   * - div_cml
     - 25
     - 2.62 mW
     - CKV2 follows the CKV rising edge through a four-inverter delay
   * - counter, retimer
     - 225, 58
     - 0.62 mW
     - one supply domain
   * - tdc
     - 2253 (the first cut's 2237 and the replica's 16)
     - 3.84 mW
     - 88 levels, folded from CKV row 7 to row 0, FREF through a replica of
       the retimer's input path
   * - div_out, outstage
     - 11, 54
     - 3.15 mW
     - core clock into 0.5 pF, gate open
   * - FREF buffer, code drivers
     - standard cells
     - 0.016 mW, under 0.001 mW
     - the logic's code outputs held in lock
   * - logic
     - 26060 cells
     - 18.64 mW
     - synthesis estimate at tt in the tracking gear (make timing, run by
       bench loop)

7 Loop logic
------------

The logic is synthesisable SystemVerilog in rtl/. It runs on the falling CKR
edge, half a reference period after FREF, where the TDC code and both count
captures are stable. The pipeline was cut to about one adder a stage, with a
proportional latency of four reference cycles and an integral latency of
nine, and the tracking gear uses alpha = 11 2^-8 and rho = alpha 2^-8 after
normalisation. Beside the gears and the normaliser it holds the lock and
loss-of-lock detectors, the watchdog on CKV/32, the gain calibration of the
tracking step and of the acquisition-to-tracking ratio, and the register
file on FREF. The TDC decoder reads the 88 levels as four interleaved rows of
22, and the count choice uses the quarter-period rule, which rests on the
FREF replica at the TDC's input (section 4, row tdc_zero).

The PVT gear steps on settled codes. A word reaches the PVT code register
seven reference cycles after its FREF edge, so every word of the first
cycles after a restart was measured on the code that the gear started from.
The gear therefore takes one step a restart, from the eighth word after it,
whose phase error is eight cycles of the frequency error. With the gear's
alpha of 2^-3 that step is the whole error at the nominal gain. Once the
step has reached the oscillator, the reference is restarted on the ninth
word after the step word, so a step takes 17 reference cycles. After its
dwell the gear hands over once a step has moved the code by at most one,
or when the dwell count saturates at 255 cycles. The default dwell of 64
cycles holds four steps. The first step is off by the ratio of the true PVT
step to the nominal one, about a sixth at the slow start of the outstage
bench, and the next steps take that up. A PVT dwell of at least nine cycles
is needed for a step. The step restart takes the path of a reference
gap in the phase detector.

The nominal gains that the logic uses before and after a failed calibration
are the mean bank steps of the model bench's tt plant at 2.0 GHz, listed
below. After a failed calibration the tracking window does not move the
acquisition code, because the true step ratio is then unknown, and the
integrator keeps the whole tracking bank.

.. list-table:: Nominal gains (model bench plant at tt, 2.0 GHz)
   :header-rows: 1
   :widths: 22 26 26 26

   * - Constant
     - Value
     - Step
     - Module
   * - N_PVT
     - 614 (9.60 codes a FREF)
     - 10.42 MHz
     - normaliser, loop_filter
   * - N_ACQ
     - 7246 (113.2)
     - 0.883 MHz
     - normaliser, loop_filter
   * - N_TRK
     - 33302 (520.3)
     - 192.2 kHz
     - gain_cal
   * - STEP_RATIO
     - 294 (4.60)
     - acquisition over tracking
     - gain_cal

make timing synthesises the logic with Yosys onto sky130_fd_sc_hd, places
and sizes it in OpenROAD without routing, and times it with OpenSTA at ss
with a 5 % derate (flow/README.rst). Bench loop runs the same script for the
logic's share of the power row. The table gives the estimate of the present
RTL beside the two that it replaced.

.. list-table:: Logic timing and power estimate (make timing)
   :header-rows: 1
   :widths: 22 19 19 19 21

   * - Figure
     - First RTL
     - Pipelined logic
     - PVT steps
     - Note
   * - setup slack at ss
     - -35.3 ns
     - 0.002 ns
     - 0.001 ns
     - 10 ns CKR period, 5 % derate
   * - hold slack at ss
     - 0.62 ns
     - 0.263 ns
     - 0.293 ns
     -
   * - cells, area
     - 12045, 89357 um2
     - 26060, 220470 um2
     - 26381, 222485 um2
     -
   * - power at tt, tracking
     - 13.4 mW
     - 18.64 mW
     - 20.64 mW
     - zero-delay activity of the tracking gear
   * - run
     - 5d89f75, 3.2 CPU min
     - branch int2 at 4c4e16c, 5.0 CPU min
     - branch gear at 1e79ef9, 3.4 CPU min
     - synthesis estimate, not routed

The sizing lands within a few tenths of a nanosecond of zero slack, and
which path is worst moves with any change of the netlist. With the PVT step
restart as a combinational request the same logic gave -0.201 ns on a
decoder path that the change does not touch, and with the request
registered and masked inside the filter -0.101 ns on the window's
step-ratio path. The request is therefore registered in the filter and
masked on a handoff's word at the top level. The power estimate rose by
2.0 mW against the pipelined logic, in the sequential and the combinational
cells alike, with the record run's activity; its cause was not traced. The
power row's total would rise from 37.1 to about 39.1 mW.

The self-checking logic bench (bench logic, doc/logic_bench.rst) closes the
logic's loops around the edge-by-edge model at its tt plant in cocotb, and
first runs the Icarus reset test. On branch gear the reset test left no
output unknown and all 28 cases passed: cold starts at FCW 19.5, 20.0 and
20.5, the calibration at 0.8, 1.0 and 1.25 times the nominal tracking gain,
a tracking gain the calibration refuses (cal_out_of_range, lock at 9.32 us
on the nominal gains), missing references of 1, 5 and 100 periods and their
return, loss of lock, FCW writes across the span, a supply step and a
temperature ramp. In the CI sign-off of 32116f0, before the nominal gains
were set from the present oscillator and the window held, cal_out_of_range
lost lock twice at the tracking window's handover
(doc/failures/logic-bench-window-low-gain.rst).

Bench outstage (make outstage) now runs to FREF edge 340, to leave room for
the further PVT steps of a slow corner, and passed at ss and tt on branch
gear, as given in the table below. At ss the FCW write to 20.5 took the PVT
code to 0, the end of its bank, and acquisition ended at codes 9 to 11. ff
was not run again.

.. list-table:: Bench outstage with the PVT gear stepping on settled codes (schematic)
   :header-rows: 1
   :widths: 10 16 14 14 46

   * - Corner
     - Gate open
     - Events
     - Shortest pulse
     - PVT codes, run
   * - ss
     - 1.730 us
     - 5
     - 0.482 ns
     - 16, 5, 6 from reset, then 0; 589bfdb, 28.7 CPU minutes
   * - tt
     - 1.530 us
     - 5
     - 0.486 ns
     - 16, 17 from reset, then 8, 7; 2b1c916, 30.0 CPU minutes

8 Model and noise estimate
--------------------------

Bench model measures every block at the corner through the sign-off's
netlists, fits the edge-by-edge model, runs its cases with the pipelined RTL
in cocotb and makes the jitter and spur estimate (doc/noise.rst). The figures
below come from the CI sign-off of 6800321. Jitter is an estimate from .noise
and the impulse sensitivity function, not a transient measurement.

The table gives the model rows at each corner. Lock time is the worse of
FCW 19.5 and 20.5 from reset, and bandwidth and peaking follow the gain
calibration. Every row is met.

.. list-table:: Model rows (bench model, schematic blocks, CI sign-off of 6800321)
   :header-rows: 1
   :widths: 28 16 16 16 24

   * - Row
     - tt
     - ss
     - ff
     - Limit
   * - lock_time
     - 6.09 us
     - 6.11 us
     - 6.02 us
     - at most 10 us
   * - track_bandwidth
     - 0.967 MHz
     - 0.954 MHz
     - 0.959 MHz
     - 0.8 to 1.25 MHz
   * - track_peaking
     - 0.73 dB
     - 1.22 dB
     - 0.69 dB
     - at most 2 dB
   * - random_jitter (estimate)
     - 0.56 ps
     - 0.63 ps
     - 0.42 ps
     - at most 2 ps
   * - reference_spur
     - -67.9 dBc
     - -71.1 dBc
     - -72.1 dBc
     - at most -40 dBc
   * - freeze_latency
     - 0.62
     - 0.61
     - 0.54
     - at most 4 periods
   * - holdover
     - 112.5 ppm
     - 29.3 ppm
     - 58.8 ppm
     - at most 500 ppm
   * - ripple_spur (stretch)
     - -40.9 dBc
     - -44.1 dBc
     - -47.3 dBc
     - at most -40 dBc
   * - CPU minutes
     - 7.0
     - 7.1
     - 8.8
     - 

With the calibration the bandwidth stays within 0.95 to 0.97 MHz over the
corners, where the first RTL's fixed gains gave 0.81 to 1.31 MHz. The
temperature ramp from -40 to 125 C after lock at FCW 20.01 keeps lock at
every corner, with a largest error of 13.0 ps (tt), 22.7 ps (ss) and 17.7 ps
(ff).

.. figure:: plots/phase_noise.png

   Core-clock phase noise by source at tt, estimate on the model's fitted
   loop (bench model at tt, CI sign-off of 6800321, schematic).

Bench loop checks the model against the transistors on its own phase step
(row model_agreement). In the same run it measures the oscillator, TDC,
retimer and counter at the bench's corner with the model bench's decks. The
noise decks and the oscillator run at the far temperature are left out,
since a step at a held supply and temperature uses neither, and the model
then refuses any case that moves the temperature. The model locks from reset
at FCW 20 + 6554/65536 with the RTL in Verilator, and after 1000 cycles FREF
steps later by the bench's step. Its phase error is read from the model's
CKV edges at each FREF edge and placed on the bench's window of ten
reference cycles by the step. step_mismatch_pct is the largest difference of
the two changes since the edge before the step, as a share of the
transistors' largest change.

The table gives the figure at each corner run. At tt and ss both responses
first move on edge 8, six cycles after the step, so the latency agrees. The
bench reads the transistors' correction at 1.18 (tt) and 1.37 (ss) times the
designed one, since they start in tracking from preset codes without the
gain calibration that the model runs from reset. At ss the transistors win
back 11.8 ps over the last three cycles against the model's 8.3 ps, which
gives the largest difference, on the window's last edge. At ff the bench
printed 5.55 % and then failed on the word check of row loop_count (7.2 ps
against a 7.0 ps step), so sign-off takes no figure there. The table's
figures come from branch agree, before the stepping PVT gear and the new
nominal gains. The CI sign-off of 6800321, with both, printed 2.32 % at tt,
3.60 % at ss and 4.55 % at ff, with corrections of 1.07, 1.24 and 0.82, and
its bench at ff again failed its word check (6.98 ps against a 6.96 ps
step). The model took 3.7 to 4.8 CPU minutes a corner there.

.. list-table:: Model against transistors on the phase step (bench loop, schematic, branch agree at d75f0b3)
   :header-rows: 1
   :widths: 24 16 16 16 28

   * - Figure
     - tt
     - ss
     - ff
     - Note
   * - phase step
     - 52 ps
     - 65 ps
     - 42 ps
     - six TDC steps at the corner, FREF later
   * - step_mismatch_pct
     - 1.97 %
     - 6.50 %
     - 5.55 %
     - at most 20 %
   * - largest difference
     - 1.03 ps, edge 8
     - 4.23 ps, edge 10
     - 2.32 ps, edge 7
     - window edges 0 to 10, step on edge 2 (edge 3 at ff)
   * - TDC step, model and bench
     - 8.50, 8.58 ps
     - 10.68, 10.77 ps
     - 6.94, 6.96 ps
     - model's block run, bench's preset check
   * - model CPU minutes
     - 4.6
     - 4.6
     - 4.6
     - 3.9 to 4.1 of ngspice decks, the rest the Verilator build and the case
   * - bench CPU minutes
     - 52.0
     - 46.9
     - 49.1
     - the whole bench, the model included

The next table gives both changes since the edge before the step at tt, in
ps.

.. list-table:: Step response at tt (bench loop, schematic, branch agree at d75f0b3)
   :header-rows: 1
   :widths: 16 28 28 28

   * - Edge
     - Transistors
     - Model
     - Difference
   * - 2
     - -51.99
     - -52.29
     - -0.30
   * - 3
     - -51.58
     - -52.21
     - -0.63
   * - 4
     - -51.73
     - -51.89
     - -0.16
   * - 5
     - -51.37
     - -51.80
     - -0.43
   * - 6
     - -51.24
     - -51.86
     - -0.62
   * - 7
     - -51.63
     - -51.61
     - 0.02
   * - 8
     - -47.95
     - -48.98
     - -1.03
   * - 9
     - -45.87
     - -46.35
     - -0.48
   * - 10
     - -43.46
     - -44.07
     - -0.61

9 Power budget
--------------

The power row holds the supply power of the locked loop at tt with the
reference and code drivers and the logic's estimate added. The total is
39.1 mW against 50 mW (bench loop at tt, CI sign-off of 6800321): 18.4 mW
in the analog blocks, 0.016 mW in the FREF buffer, under 0.001 mW in the
code drivers and 20.64 mW in the logic. The logic's share comes from its
synthesised, placed and sized netlist at tt with the tracking gear's
activity, and it is half the total, against the 3 mW that the architecture
planned for it. The register file, the calibration and the pipeline
registers that closed timing account for most of it, and clock gating is
applied where eight or more flip-flops share an enable (flow/README.rst).

10 Runs outside CI
------------------

make crossings runs each block's shortest bench once at the crossings of
the specification's ranges that the sign-off corners leave out: ss at 1.71 V
and -40 C with high passives (slow and cold), ff at 1.71 V and 125 C with low
passives (fast and hot), and tt at 1.8 V and 27 C with high and with low
passives. Each bench runs at the crossing's own temperature and is judged on
the block rows of the sign-off with their limits. tdc_step_mismatch is left
out, since its mismatch samples belong to the typical corner of the sign-off.

The last run was made at commit c228ca9 on schematics, with the NMOS bank
switches and the TDC's FREF replica (SIGNOFF FAIL, 51 minutes of wall time
with three runs at once, about 152 minutes of one core). 26 of 28 rows were
met, and tdc_step and tdc_span were not. The TDC bench gave no value at slow
and cold, and at fast and hot the falling step alone reads 16 ps against
15 ps, so tdc_step fails there too. That run judged tdc_step on the mean of
the two edges (14 ps), and its 16 ps is the same run's falling figure, which
the bench now reports as the row. The table below gives the worst figure of
each row over the crossings that gave one.

.. list-table:: Worst figure over the four crossings (make crossings at c228ca9)
   :header-rows: 1
   :widths: 20 20 36 24

   * - Row
     - Limit
     - Worst
     - Where
   * - range_low
     - at most 1.95 GHz
     - 1.921 GHz
     - low passives
   * - range_high
     - at least 2.05 GHz
     - 2.083 GHz
     - high passives
   * - pvt_overlap
     - at least 1 %
     - 412 %
     - fast and hot
   * - acq_overlap
     - at least 1 %
     - 219 %
     - slow and cold
   * - acq_step_window
     - at most 6 steps
     - 5.02 steps
     - slow and cold
   * - dco_stress
     - at most 1.98 V
     - 1.878 V
     - low passives
   * - dco_top
     - at most 2.3 GHz
     - 2.265 GHz
     - low passives
   * - dco_junction
     - at most 1 uA
     - 0.00024 uA
     - fast and hot
   * - dco_pushing
     - at most 15 MHz/V
     - 11.3 MHz/V
     - slow and cold
   * - dco_settle
     - at most 10 ns
     - 7.60 ns
     - high passives
   * - tdc_step
     - at most 15 ps
     - 16 ps falling, not met (rising 12 ps, 22 bubbles); no value slow and cold
     - fast and hot
   * - tdc_span
     - at least 513 ps
     - 754 ps; no value slow and cold
     - high and low passives
   * - ckv_buf_ratio
     - 1 edge
     - 1
     - every crossing
   * - ckv_buf_duty
     - 45 to 55 %
     - 47.55 %
     - slow and cold
   * - div_cml_ratio
     - 2 edges
     - 2
     - every crossing
   * - div_cml_duty
     - 45 to 55 %
     - 53.56 %
     - fast and hot
   * - div_out_ratio
     - 2 edges
     - 2
     - every crossing
   * - div_out_duty
     - 45 to 55 %
     - 49.33 %
     - slow and cold
   * - counter_errors
     - 0
     - 0
     - every crossing
   * - counter_ckv32
     - 32 edges
     - 32
     - every crossing
   * - counter_setup
     - at least 20 ps
     - 219.3 ps
     - fast and hot
   * - counter_hold
     - at least 20 ps
     - 110.1 ps
     - slow and cold
   * - retimer_strobes
     - 0
     - 0
     - every crossing
   * - retimer_setup
     - at least 20 ps
     - 151.9 ps
     - low passives
   * - retimer_hold
     - at least 20 ps
     - 51.1 ps
     - fast and hot
   * - retimer_ckr_glitch
     - at most 0.17 V
     - 0.0053 V
     - fast and hot
   * - enable_pulse
     - at least 0.4 ns
     - 0.438 ns
     - low passives
   * - enable_runts
     - 0
     - 0
     - every crossing

The TDC's runs are listed below. The two passive crossings give the same
figures, because the TDC holds no kit resistor or capacitor.

.. list-table:: Bench tdc at the crossings (make crossings at c228ca9)
   :header-rows: 1
   :widths: 18 14 14 14 12 28

   * - Crossing
     - Step (mean)
     - Rising, falling
     - Span
     - Bubbles
     - Note
   * - slow and cold
     -
     -
     -
     -
     - no value; 142 thresholds missing, 19.3 CPU minutes
   * - fast and hot
     - 14 ps
     - 12 ps, 16 ps
     - 760 ps
     - 22
     - smallest step -10 ps, 20.6 CPU minutes
   * - high passives
     - 12 ps
     - 12 ps, 12 ps
     - 754 ps
     - 7
     - 22.6 CPU minutes
   * - low passives
     - 12 ps
     - 12 ps, 12 ps
     - 754 ps
     - 7
     - 25.2 CPU minutes

At slow and cold both delay lines of the TDC pass rising edges faster than
falling ones. The FREF line lengthens each pulse by about 35 ps a stage, so
the ramp's pulses, 1.004 ns apart, merge before tap 17 and the line stop
holds the CKV line for the rest of the run. The CKV rows also shorten the
low pulses of the bench's buf_4 driver (182 ps at the TDC's input) until row
7 stops. With long FREF pulses 6.02 ns apart and an ideal CKV, short decks
outside make crossings gave clean codes, but their transitions jumped about
one CKV row at a time on a 20 ps ramp, so some steps span at least 40 ps at
this crossing. No mend was made, since each moves the TDC's figures at the
sign-off corners (doc/failures/tdc-slow-cold-lines.rst).

The oscillator met every row at every crossing. Slow and cold gives the
highest pushing and the largest acquisition step, and low passives the
highest frequency with every bank off (2.265 GHz against 2.3 GHz). The
previous run at 5baf209, before the NMOS bank switches, met the rows of the
dividers, counter, retimer and output stage as this run does. Their worst
figures moved by at most 14.3 ps (retimer_setup, from 137.6 ps) and 0.4 %
of duty (ckv_buf_duty, from 47.18 %).

make outstage runs bench outstage: the oscillator, ckv_buf, div_out, the
retimer and the output stage on transistors with the logic co-simulated,
shortened dwells written through the register port, and a bench-side sampler
in place of the TDC, through first lock, every gear change, a missing
reference of 10 periods, its return and an FCW write from 19.5 to 20.5. It
takes 29 to 40 CPU minutes a corner, over the 15 planned, so it stays out of
CI. The runs below are of the stepping PVT gear with the 88-level sampler:
ff on the main line's logic (4444845), tt and ss on branch gear (2b1c916 and
589bfdb), whose logic behaves cycle for cycle as the main line's.

.. list-table:: Bench outstage (schematic)
   :header-rows: 1
   :widths: 16 16 20 48

   * - Corner
     - Events
     - Shortest pulse
     - Note
   * - tt
     - 5
     - 0.486 ns
     - 30.0 CPU minutes; gate open at 1.530 us; PVT 16 to 17 from reset, 17 to 8 to 7 after the FCW write
   * - ss
     - 5
     - 0.482 ns
     - 28.7 CPU minutes; gate open at 1.730 us; PVT 16 to 5 to 6 from reset, 6 to 0 after the FCW write, acquisition ending at 9 to 11
   * - ff
     - 5
     - 0.486 ns
     - 24.8 CPU minutes; gate open at 1.860 us, never closed

The earlier PVT gear took six words that were measured before its first new
code reached the oscillator, and ran several codes past its target, so at
ss the gate never opened. The stepping gear acts once on the eighth word
after each restart and waits for the code to settle
(doc/failures/outstage-pvt-overshoot.rst). After the FCW write at ss the PVT
code reaches the end of its bank, with the acquisition code near the bottom
of its range.

make loop runs the whole loop on transistors with the logic co-simulated,
from preset codes in tracking, with a 50 ps reference step after two cycles
and 42 cycles after the loop's first word (benches/loop_long.toml, schematic,
at 52cef3f, the design of 1ffdda8). The loop settled at every corner with no
count error. The phase error is the largest over the last ten cycles, read
from the tank's edges.

.. list-table:: make loop at 52cef3f (schematic, 50 ps step)
   :header-rows: 1
   :widths: 10 14 14 16 20 10 16

   * - Corner
     - Phase error
     - Correction
     - Count errors
     - Word against waveform
     - Result
     - CPU minutes
   * - tt
     - 5.6 ps
     - 1.17
     - 0
     - 8.9 ps, step 8.6 ps
     - fail
     - 77.0
   * - ss
     - 2.7 ps
     - 1.28
     - 0
     - 9.9 ps, step 10.8 ps
     - pass
     - 68.6
   * - ff
     - 8.2 ps
     - 0.82
     - 0
     - 6.5 ps, step 7.0 ps
     - pass
     - 78.3

The error falls from 50 ps to under 20 ps within 18 to 20 cycles of the
step, and under 10 ps within 24 to 29. The run at tt fails
only its word check, by 0.3 ps, on the TDC's row sawtooth
(doc/failures/loop-word-tdc-levels.rst). A 40-cycle run costs 69 to 78 CPU
minutes, of which 8.5 to 9 are the preset search, which is about what the
settling and ten-cycle benches cost together at one corner.

make phase, the variable-phase sweep, keeps its 4 ns
position period and 1 to 2 hours a corner, and has not been run with the
FREF replica and the quarter-period rule (doc/failures/phase-bench-short-period.rst).

make behavioural runs the loop from reset on the behavioural stand-ins with
the logic co-simulated (tt, FCW 20.25). Its TDC and retimer now take the
FREF replica's delays from the model bench at tt (61.0 ps to the TDC's zero,
74.8 and 29.7 ps to the retimer's decisions). The run at commit 25af598 took
23 minutes of one core. It entered the acquisition gear at 0.97 us and the
tracking gear at 5.95 us, and by the logic's phase word it held 64 tracking
cycles under 20 ps from 6.86 us, with no count-step failure after reset
(doc/failures/logic-behavioural-tdc-zero.rst). The lock plot of section 5
is now drawn from this run. Before the delays were added, the run never left
the acquisition gear.

11 Bench times
--------------

Each run of the CI sign-off of 6cbbb6b is single-threaded. The times are
wall minutes of each run on the 8-core machine with the other runs beside it,
which bounds its CPU time from above. The whole CI took 51 minutes of wall
time (under 2 for the environment, build, unit tests and the dco
configuration, 50 for knipl) and about 385 minutes of runs, within the
60 minutes and 400 CPU minutes aimed at. The sign-off of 6800321 ran the
same benches in 71 minutes and about 540 minutes of runs, and the one of
32116f0 in 100 minutes, so the margin to CI's 120-minute limit depends on
the host. The closed-loop benches take 23 to 37 CPU
minutes a corner against 25, and the TDC bench with its mismatch samples is
the largest share.

.. list-table:: Bench times in the CI sign-off of 6cbbb6b
   :header-rows: 1
   :widths: 18 38 12 32

   * - Bench
     - Minutes a run
     - Total
     - Runs
   * - settle
     - 27.1 (tt), 22.6 (ss), 37.1 (ff); CPU minutes printed by the bench 27.0, 22.6, 36.9
     - 87
     - behavioural oscillator and dividers, 40 tracking cycles
   * - loop
     - 34.4 (tt), 31.0 (ss), 34.4 (ff); CPU minutes printed by the bench 34.5, 31.1, 34.4, of which the model's step 2.7, 2.7, 3.4
     - 100
     - presets, whole-deck check, ten cycles on transistors, the model on the same step, logic synthesis for the power row
   * - tdc
     - 10.4 to 12.0 a run
     - 124
     - three corners and 8 mismatch samples at tt
   * - model
     - 5.5 (tt), 5.1 (ss), 6.5 (ff); CPU seconds printed by the bench 335, 320, 401
     - 17
     - block decks, cases with the RTL, noise estimate
   * - dco
     - 3.2 to 4.1 a run
     - 22
     - every corner at -40 and 125 C
   * - retimer
     - 1.5 to 2.1 a run
     - 10
     - as dco
   * - counter
     - 0.8 to 1.0 a run
     - 6
     - as dco
   * - enable_sweep
     - 0.8 to 1.0 a run
     - 5
     - as dco
   * - tdc_zero
     - 1.6 to 2.3 a run
     - 6
     - tt, ss, ff
   * - div_cml, ckv_buf, div_out
     - 0.2 to 0.5 a run
     - 6
     - as dco
   * - logic
     - 1.1 (1.4 CPU minutes printed by the bench)
     - 1
     - reset test and 28 cases, once
   * - faults
     -
     - 1.0
     - ckv_buf_duty at every corner and logic_reset, patched copies
