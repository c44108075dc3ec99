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
switches are NMOS devices held at a follower bias in both states. The loop
logic on the main line is still the first RTL, whose pipeline does not close
timing at ss (section 7). The figures below come from schematic simulations
in ngspice or from the edge-by-edge model, each naming its bench and run.
Rows that are not met, and parts that are not built, are listed in
signoff/pending.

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
(schematic, signoff sim at d56fa5b). The logic constants in the last column
were set from the first oscillator, whose PVT switches were PMOS devices held
at vdd. The acquisition step is now 14 % larger and the step ratio 4.61, so
the acquisition gear's gain and the handoff to tracking are off by that much
until the gain calibration of the pipelined logic takes over.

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
     - N_PVT = 603 (set for 10.61 MHz)
   * - Acquisition, 6 bits
     - 0.837 MHz
     - 119.5
     - N_ACQ = 8678 (set for 0.737 MHz)
   * - Tracking, 16 unit cells
     - 181.4 kHz
     - 551
     - N_TRK = 34944 (set for 183 kHz)
   * - Acquisition over tracking
     - 4.61
     -
     - STEP_RATIO = 256 (set for 4.0)

The tuning curves are in plots/dco_tuning.png (bench dco, schematic: ff at
-40 C after the merge of d56fa5b, tt at -40 and 125 C and ss at 125 C on
ef6bd0a).

.. figure:: plots/dco_tuning.png

   Oscillator tuning curves of every PVT code (bench dco, schematic).

4 Results
---------

The table gives every row that the sign-off measures on the main line, the
worst figure over the corners it ran at, and its run. Unless the row says
otherwise, the run is the clean-clone CI sign-off of 4f182c9 and the figure
comes from schematics. The model rows are in section 8. Rows without a bench
yet (phase_monotonic, runt_free, runt_events, the logic bench and the flow)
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
     - 5.3 ps from the waveform (tt), bench failed its word check
     - at most 20 ps
     - not met
     - bench settle at tt
   * - loop_lock
     - 10.4 ps (ss); tt failed its word check; ff stopped in the preset search
     - at most 20 ps
     - not met
     - bench settle at tt, ss, ff
   * - loop_count
     - 0 cycles (tt); ss failed its word check; ff stopped in the preset search
     - 0
     - not met
     - bench loop at tt, ss, ff
   * - loop_correction
     - 1.05 (tt), 1.32 (ss, before the word check failed)
     - at least 0.5
     - not met
     - bench loop at tt, ss, ff
   * - model_agreement
     - not printed
     - at most 20 %
     - not met
     - bench loop
   * - power
     - 31.2 mW (tt): blocks 17.8 mW, FREF buffer 0.015 mW, code drivers 0.0001 mW, logic 13.4 mW
     - at most 50 mW
     - met
     - bench loop at tt, logic from make timing
   * - tdc_step
     - 14 ps (ss), measured on the first cut's 4 ps grid
     - at most 15 ps
     - met, bench not yet repaired
     - bench tdc, tt, ss, ff
   * - tdc_step_mismatch
     - 20 ps (tt sample 1)
     - at most 15 ps
     - not met
     - bench tdc, 8 samples at tt
   * - tdc_span
     - 620 ps (ff)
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
below is its run at tt (bench model in signoff sim after the TDC fit repair,
schematic blocks). Its lock
time from reset is at most 2.8 us at FCW 19.5 and 20.5 at every corner
(section 8).

.. figure:: plots/lock_model.png

   Lock from reset at tt, edge-by-edge model with the RTL in cocotb (bench
   model at tt after the TDC fit repair).

The loop was first closed on behavioural stand-ins of the analog blocks, with
the logic co-simulated (make behavioural, tt, FCW 20.25, first cut). The run
passes the PVT gear, enters the acquisition gear at 0.69 us and the tracking
gear at 1.97 us, and holds the phase error under 20 ps from 3.30 us. These
figures come from the behavioural run, not from transistors.

.. figure:: plots/lock_behavioural.png

   Lock from reset on behavioural blocks, gears marked (make behavioural,
   first cut).

6 Blocks
--------

The device counts and the power of each block are listed below. Power is the
supply power of each block's own domain in the closed transistor loop at tt
(bench loop, CI sign-off of 4f182c9). The oscillator's count is of device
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
     - 0.61 mW
     - one supply domain
   * - tdc
     - 2237
     - 3.86 mW
     - 88 levels, folded from CKV row 7 to row 0
   * - div_out, outstage
     - 11, 54
     - 2.44 mW
     - core clock into 0.5 pF, gate open
   * - FREF buffer, code drivers
     - standard cells
     - 0.015 mW, 0.0001 mW
     - the logic's code outputs held in lock
   * - logic
     - 12045 cells
     - 13.4 mW
     - synthesis estimate at tt in the tracking gear (make timing)

7 Loop logic
------------

The logic is synthesisable SystemVerilog in rtl/. The tracking gear uses
alpha = 3 2^-6 and rho = 2^-11 after normalisation, on a pipeline fixed at
two reference cycles. The PVT and acquisition gears use alpha = 2^-2 and
2^-4. The count check allows five periods in the PVT gear and one in the
later gears. The ΔΣ modulator keeps the tracking integer within 5 to 11 and
moves the acquisition bank one step when it leaves that window.

make timing synthesises the logic with Yosys onto sky130_fd_sc_hd and times
it with OpenSTA at ss with a 5 % derate (flow/README.rst). For the pipelined
logic the script also places and sizes the netlist in OpenROAD before timing
it. The table gives the estimate for the RTL on the main
line and for the pipelined logic that replaces it. The pipelined logic adds
the lock detectors, the watchdog, the gain calibration and the register file,
and has a proportional latency of four cycles and an integral latency of
nine (alpha = 11 2^-8, rho = alpha 2^-8). It is not yet in the transistor
benches, because it decodes the 96-level TDC that is still being finished.

.. list-table:: Logic timing and power estimate (make timing)
   :header-rows: 1
   :widths: 28 24 24 24

   * - Figure
     - Main line RTL
     - Pipelined logic
     - Note
   * - setup slack at ss
     - -35.3 ns
     - 0.001 ns
     - 10 ns CKR period, 5 % derate
   * - hold slack at ss
     - 0.62 ns
     - 0.277 ns
     -
   * - cells, area
     - 12045, 89357 um2
     - 26134, 220780 um2
     -
   * - power at tt, tracking
     - 13.4 mW
     - 21.0 mW
     - zero-delay activity of the tracking gear
   * - run
     - 5d89f75, 3.2 CPU min
     - 3b17bdf, 4.0 CPU min
     - synthesis estimate, not routed

8 Model and noise estimate
--------------------------

Bench model measures every block at the corner through the sign-off's
netlists, fits the edge-by-edge model, runs its cases with the RTL in cocotb
and makes the jitter and spur estimate (doc/noise.rst). The figures below
come from signoff sim of bench model at each corner on the commit that
repaired its TDC fit (doc/failures/model-tdc-fit-one-code.rst), after the
CI sign-off of 4f182c9, in which the model stopped at tt and ff. Jitter is an estimate from .noise and the impulse
sensitivity function, not a transient measurement.

The table gives the model rows at each corner. Lock time is the worse of
FCW 19.5 and 20.5 from reset. track_bandwidth misses at ss.

.. list-table:: Model rows (bench model, schematic blocks)
   :header-rows: 1
   :widths: 28 16 16 16 24

   * - Row
     - tt
     - ss
     - ff
     - Limit
   * - lock_time
     - 2.73 us
     - 0.70 us
     - 2.80 us
     - at most 10 us
   * - track_bandwidth
     - 1.12 MHz
     - 1.31 MHz
     - 0.81 MHz
     - 0.8 to 1.25 MHz
   * - track_peaking
     - 1.20 dB
     - 1.20 dB
     - 1.58 dB
     - at most 2 dB
   * - random_jitter (estimate)
     - 0.58 ps
     - 0.72 ps
     - 0.41 ps
     - at most 2 ps
   * - reference_spur
     - -67.9 dBc
     - -70.9 dBc
     - -72.1 dBc
     - at most -40 dBc
   * - freeze_latency
     - 0.09
     - 0.10
     - 0.10
     - at most 4 periods
   * - holdover
     - 80.7 ppm
     - 86.8 ppm
     - 58.5 ppm
     - at most 500 ppm
   * - ripple_spur (stretch)
     - -40.2 dBc
     - -43.6 dBc
     - -46.7 dBc
     - at most -40 dBc
   * - CPU minutes
     - 12.0
     - 13.0
     - 18.4
     - 

The main-line logic has no gain calibration, so the tracking gain follows
the oscillator's gain at the corner and the bandwidth at ss is too high
(doc/failures/model-bandwidth-ss.rst). The temperature ramp from -40 to 125 C
after lock at FCW 20.01 loses lock at ff, where the acquisition range is
22.7 MHz against 31.3 MHz needed (doc/failures/model-temperature-ramp-ff.rst).

.. figure:: plots/phase_noise.png

   Core-clock phase noise by source at tt, estimate on the model's fitted
   loop (bench model at tt after the TDC fit repair, schematic).

9 Power budget
--------------

The power row holds the supply power of the locked loop at tt with the
reference and code drivers and the logic's estimate added. The total is
31.2 mW against 50 mW (bench loop at tt, CI sign-off of 4f182c9). The
logic's share comes from the synthesised netlist of the main-line RTL at tt
with the tracking gear's activity (make timing). The pipelined logic is
estimated at 21.0 mW, and the 96-level TDC drew 12.1 mW in the loop deck on
branch integrate, so the next round's total would be near 48 mW, with little
margin. Both blocks must come down before they replace the present ones.

10 Runs outside CI
------------------

make crossings runs each block's shortest bench at the crossings of the
specification's ranges that the sign-off corners leave out: ss at 1.71 V and
-40 C with high passives, ff at 1.71 V and 125 C with low passives, and tt at
1.8 V and 27 C with high and with low passives. Every row was met (commit
5baf209, before the NMOS bank switches, schematic, 38.5 CPU minutes). The
dco and tdc benches have not been run at the crossings.

.. list-table:: Worst figure over the four crossings (make crossings at 5baf209)
   :header-rows: 1
   :widths: 24 24 20 32

   * - Row
     - Limit
     - Worst
     - Where
   * - ckv_buf_ratio
     - 1 edge
     - 1
     - every crossing
   * - ckv_buf_duty
     - 45 to 55 %
     - 47.18 %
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
     - 49.31 %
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
     - 215.6 ps
     - low passives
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
     - 137.6 ps
     - slow and cold
   * - retimer_hold
     - at least 20 ps
     - 51.0 ps
     - high passives
   * - enable_pulse
     - at least 0.4 ns
     - 0.439 ns
     - low passives
   * - enable_runts
     - 0
     - 0
     - every crossing

make loop, the 40-cycle transistor loop from 50 ps off, has not been run at
every corner on the present design. make phase, the variable-phase sweep,
was last run on the first cut at tt and ss (0 reversals under the half-period
capture rule, which the review of the first loop found to hide the retimer's
offset), and not at ff.

11 Bench times
-------------

Each run of the CI sign-off of 4f182c9 is single-threaded. The times are
wall minutes of each run on the 8-core machine with the other runs beside it,
which bounds its CPU time from above. The whole CI took 71 minutes of wall
time and 458 CPU minutes, over the 60 minutes and 400 CPU minutes aimed at.
The TDC bench with its mismatch samples is the largest share, and settle at
tt is over its 25 minutes.

.. list-table:: Bench times in the CI sign-off of 4f182c9
   :header-rows: 1
   :widths: 18 38 12 32

   * - Bench
     - Minutes a run
     - Total
     - Runs
   * - settle
     - 47.0 (tt), 39.2 (ss), 4.0 (ff, stopped in the preset search)
     - 90.3
     - behavioural oscillator and dividers, 40 tracking cycles
   * - loop
     - 37.7 (tt), 31.6 (ss), 3.3 (ff, stopped in the preset search)
     - 72.6
     - presets, whole-deck check, ten cycles on transistors
   * - model
     - 6.2 (tt, stopped at the TDC fit), 13.7 (ss), 7.5 (ff, stopped at the TDC fit); after the repair 12.0 (tt), 13.0 (ss), 18.4 (ff) CPU minutes in signoff sim
     - 27.4
     - block decks, cases with the RTL, noise estimate
   * - tdc
     - 15.2 to 18.0 a run
     - 183.6
     - three corners and 8 mismatch samples at tt
   * - dco
     - 10.8 to 12.3 a run
     - 70.5
     - every corner at -40 and 125 C
   * - retimer
     - 3.4 to 5.8 a run
     - 27.2
     - as dco
   * - counter
     - 2.8 to 3.0 a run
     - 17.3
     - as dco
   * - enable_sweep
     - 2.0 to 2.5 a run
     - 13.5
     - as dco
   * - div_cml
     - 1.4 to 1.5 a run
     - 8.5
     - as dco
   * - ckv_buf
     - 0.8 to 1.1 a run
     - 5.8
     - as dco
   * - div_out
     - 0.8 to 0.9 a run
     - 4.9
     - as dco
   * - fault ckv_buf_pmos_copied
     - 
     - 1.2
     - row ckv_buf_duty at every corner, patched copy

The clean-clone CI run of e6da275 printed its own CPU minutes for the closed
loop benches before this datasheet was committed: loop 28.7 (tt) and 23.6
(ss, failed its word check), settle 34.7 (tt, failed its word check) and 28.7
(ss). Its other runs had not ended, so the table above stays that of 4f182c9.
