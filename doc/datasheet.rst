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

The table gives each row that the present benches measure, the worst figure
over the corners it was run at, and the run that made it. All figures come
from schematics.

.. list-table:: Measured rows
   :header-rows: 1
   :widths: 20 18 14 12 36

   * - Row
     - Figure
     - Limit
     - Status
     - Run
   * - range_low
     - 1.930 GHz (ff temp=-40)
     - at most 1.95 GHz
     - met
     - bench dco, tt, ss, ff at -40 and 125 C, CI sign-off of d0cc8aa
   * - range_high
     - 2.073 GHz (ss temp=125)
     - at least 2.05 GHz
     - met
     - bench dco, as above, CI sign-off of d0cc8aa
   * - pvt_overlap
     - 334 % (ff temp=-40)
     - at least 1 %
     - met
     - bench dco, as above, CI sign-off of d0cc8aa
   * - acq_overlap
     - 238 % (ss temp=125)
     - at least 1 %
     - met
     - bench dco, as above, CI sign-off of d0cc8aa
   * - acq_step_window
     - 4.74 steps (ss temp=125)
     - at most 6
     - met
     - bench dco, as above, CI sign-off of d0cc8aa
   * - dco_stress
     - 1.954 V (ff temp=125)
     - at most 1.98 V
     - met
     - bench dco, as above, CI sign-off of d0cc8aa
   * - tdc_step
     - 14.0 ps (ss)
     - at most 15 ps
     - met
     - bench tdc, tt, ss, ff, CI sign-off of d0cc8aa
   * - tdc_span
     - 620 ps (ff)
     - at least 513 ps
     - met
     - bench tdc, tt, ss, ff, CI sign-off of d0cc8aa
   * - tdc_step_mismatch
     - 20.0 ps (tt sample 1)
     - at most 15 ps
     - not met
     - bench tdc, 8 mismatch samples at tt, CI sign-off of d0cc8aa
   * - phase_monotonic
     - 0 reversals (tt, ss)
     - 0
     - not run in CI
     - phase sweep at tt and ss by hand, as make phase runs it, ff not finished
   * - enable_pulse
     - 0.479 ns (ss)
     - at least 0.4 ns
     - met
     - bench enable_sweep, tt, ss, ff, CI sign-off of d0cc8aa
   * - loop_lock_typical
     - 8.7 ps (tt)
     - at most 20 ps
     - met
     - bench loop at tt, CI sign-off of d0cc8aa
   * - loop_lock
     - 8.7 ps (tt), 6.8 ps (ss), no value at ff
     - at most 20 ps
     - not met at ff
     - bench loop at tt, ss, ff, CI sign-off of d0cc8aa
   * - power
     - 18.4 mW (tt)
     - at most 50 mW
     - met
     - bench loop at tt, CI sign-off of d0cc8aa

5 Lock from reset
-----------------

The edge-by-edge model (model/, bench model) times every oscillator and
divider edge from the delays and supply sensitivities that its block runs
measure at the corner, and drives the RTL through cocotb. The lock transient
below is its run at tt (make model at 1bf6d2e, schematic blocks). Its lock
time from reset is under 1 us at FCW 19.5 and 20.5 at every corner (section
8).

.. figure:: plots/lock_model.png

   Lock from reset at tt, edge-by-edge model with the RTL in cocotb (make
   model at 1bf6d2e).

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
supply power of each block's own domain in the closed transistor loop at tt,
CI sign-off of d0cc8aa (start -8.6 kHz and 60.2 ps off).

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
     - 159
     - 6.84 mW
     - tail 3.6 mA (bench dco at tt), three MIM banks with their drivers
   * - ckv_buf
     - 14
     - 1.37 mW
     - 49.9 % duty, 38 and 34 ps edges (bench ckv_buf at tt, signoff sim)
   * - div_cml
     - 25
     - 2.57 mW
     - CKV2 follows the CKV rising edge through a four-inverter delay
   * - counter, retimer
     - 225, 58
     - 0.61 mW
     - counts settle in 89 ps (tt) and 118 ps (ss) (bench counter, signoff sim)
   * - tdc
     - 2237
     - 3.85 mW
     - 88 levels
   * - div_out, outstage
     - 11, 54
     - 3.12 mW
     - core clock into 0.5 pF, gate open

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

8 Bench times
-------------

Each bench was timed once on one core at tt, with other runs sharing the
machine, so the times are upper figures.

.. list-table:: Single-core bench times at tt
   :header-rows: 1
   :widths: 20 20 60

   * - Bench
     - Time
     - Contents
   * - ckv_buf
     - 55 s
     - tank source into the buffer and its loads
   * - div_cml
     - 6 s
     - divider on the tank with the counter load
   * - div_out
     - 9 s
     - TSPC divider on CKV
   * - counter
     - 22 s
     - count and captures from CKV2
   * - retimer
     - 81 s
     - strobes and CKR
   * - enable_sweep
     - 34 s
     - enable stepped across one clk1g period
   * - dco
     - 4 to 5 min a temperature
     - bank-edge codes, 200 steps a cycle
   * - tdc
     - 13 min
     - slow FREF ramp across one CKV period
   * - phase
     - 78 min (tt), 62 min (ss)
     - 200 FREF positions across two CKV periods, outside CI
   * - loop
     - 55 min
     - preset search, whole-deck check and 49 reference cycles
   * - behavioural
     - 22 min
     - loop from reset on behavioural stand-ins, outside CI
