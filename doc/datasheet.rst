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

The design is a first cut. Every analog block is a schematic
on kit devices with estimated wire loads, and no block is drawn yet. The
figures below come from schematic simulations in ngspice, each naming its
bench and run. Rows that are not met, and parts that are not built, are
listed in signoff/pending.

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
(schematic). The logic's gain normaliser uses them until the gain
calibration exists.

.. list-table:: Bank steps at tt, 27 C (bench dco, schematic)
   :header-rows: 1
   :widths: 28 18 18 36

   * - Bank
     - Step
     - Codes per FREF
     - Logic constant
   * - PVT, 5 bits binary
     - 10.61 MHz
     - 9.42
     - N_PVT = 603 (6.6 fixed point)
   * - Acquisition, 6 bits
     - 0.737 MHz
     - 135.6
     - N_ACQ = 8678
   * - Tracking, 16 unit cells
     - 183 kHz
     - 546
     - N_TRK = 34944
   * - Acquisition over tracking
     - 4.0
     -
     - STEP_RATIO = 256 (8 fraction bits)

The tuning curves of every PVT code at tt, ss and ff are in
plots/dco_tuning.png (bench dco, schematic).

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
RESULTS_ROWS

5 Lock from reset
-----------------

The loop was first closed on behavioural stand-ins of the analog blocks, with
the logic co-simulated (make behavioural, tt, FCW 20.25). The stand-ins are
fitted to the transistor benches at tt, including the retimer's decision
150 ps after the TDC's zero. The run passes the PVT gear, enters the
acquisition gear at 0.69 us and the tracking gear at 1.97 us, and holds the
phase error under 20 ps from 3.30 us. Over the last cycles of the 10 us run
the phase error is 3.0 ps rms and 4.8 ps at most. These figures come from
the behavioural run, not from transistors.

.. figure:: plots/lock_behavioural.png

   Lock from reset on behavioural blocks, gears marked (make behavioural).

6 Blocks
--------

The device counts and the power of each block are listed below. Power is the
supply power of each block's own domain in the closed transistor loop at tt,
LOOP_RUN.

.. list-table:: Blocks
   :header-rows: 1
   :widths: 14 14 14 58

   * - Block
     - Transistors
     - Power
     - Notes
BLOCK_ROWS

7 Loop logic
------------

The logic is synthesisable SystemVerilog in rtl/. The tracking gear uses
alpha = 3 2^-6 and rho = 2^-11 after normalisation, on a pipeline fixed at
two reference cycles. The PVT and acquisition gears use alpha = 2^-2 and
2^-4. The count check allows five periods in the PVT gear and one in the
later gears. The TDC period is averaged in every gear. The ΔΣ modulator keeps
the tracking integer within 5 to 11 and moves the acquisition bank one step
when it leaves that window.

The rule for a new FCW is part of the registers, which are not built yet.
Loading an FCW will restart the sequencer at the PVT gear with the output
gate left open, so the output stage must carry every gear change without a
runt pulse.

8 Bench times
-------------

Each bench was timed once on one core at tt. The loop bench was timed in the
runs named in section 4.

.. list-table:: Single-core bench times at tt
   :header-rows: 1
   :widths: 20 20 60

   * - Bench
     - Time
     - Contents
BENCH_ROWS
