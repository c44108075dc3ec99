.. ============================================================================
..  logic_bench.rst        KNIPL logic bench around the model
.. ============================================================================

KNIPL logic bench
=================

1 Design
--------

The logic bench (``benches/logic.py``, bench ``logic`` in
``signoff/knipl.toml``) checks the loop logic's RTL with its loops closed
around the edge-by-edge model. cocotb drives ``rtl/knipl_logic.sv`` in Verilator
at the model's edge times (``model/testbench.py``): FREF, CKR with the TDC code
and both count captures, CKV/32 from the counter, and the register port on
FREF. The codes that the logic sets move the model's oscillator, whose edges
time everything that follows. Every run starts from reset, and all runs share
one Verilator simulation.

Each case is judged on what the circuit does in the model: the phase error of
the oscillator's CKV edges against the reference, its frequency from the same
edges, the output gate and the bank codes. The logic's status and calibration
registers are read through the register port and are checked beside these,
never in their place. The cases and their checks are in ``tb/logic_cases.py``.

Before the runs, the bench builds and runs the Icarus reset test
(``tb/knipl_reset_tb.sv``), which counts the output bits still unknown after
reset.

The bench prints the following figures.

=================== ========================================================
Figure              Meaning
=================== ========================================================
unknown_outputs     output bits unknown after reset, from the reset test
cases               cases judged
failures            cases missed, each listed by name with its reason
cpu_s               CPU time of the whole bench, the simulator included
=================== ========================================================

A missed case stays in the bench and is printed as
``logic: case NAME MISSED: reason``, and all misses are listed once more at the
end.

2 Plant
-------

The bench runs at one corner, because the RTL is untimed and the plant is
fixed. The plant is the model bench's own block measurement at tt
(``benches/knipl.py model``, 1.8 V and 27 C), kept in
``benches/logic_plant_tt.json``. The present file comes from the model
bench's run at tt on branch int2, with FREF reaching the TDC through the
retimer's replica. Its main figures are listed below.

====================== ============ ======================================
Figure                 Value        Source run
====================== ============ ======================================
Base frequency         1.958 GHz    model_dco.sp, PVT 16, acquisition 32
PVT step               9.68 MHz     model_dco.sp
Acquisition step       0.812 MHz    model_dco.sp
Tracking step          180.4 kHz    model_dco.sp
Supply pushing         16.0 MHz/V   model_dco.sp, supply 50 mV up
Temperature            -55.1 ppm/C  model_dco.sp at 27 and 125 C
TDC step               8.59 ps      model_tdc.sp
TDC zero               61.0 ps      model_tdc.sp, rising CKV edge
Retimer decision       74.8 ps      model_retimer.sp, rising pipeline
====================== ============ ======================================

The TDC has the 88 levels of the netlist, at the measured step, and the logic
reads the same number. FREF is meant to reach the TDC through a replica of the
retimer's input path, so that the TDC's zero lies on the retimer's rising-edge
decision. The bench takes both instants from the plant's figures. Where they
lie further apart than the replica's tolerance of 0.1 period, the circuit has
no replica, and the bench moves both TDC thresholds onto the decision in its
place (129.5 ps later in the plant measured before the replica). Within the
tolerance the measured thresholds are kept. The present plant's TDC zero lies
13.8 ps before the decision, so no shift is made. Two runs move the zero a further 0.1
period early and late, the replica path's tolerance. The calibration runs
scale the tracking cell's capacitance.

3 Checks
--------

The phase error is the CKV phase at each reference edge, read from the
model's edges, less FCW times the edge count, less the static offset of a
window of 200 cycles. The window is the end of the segment being judged, or
the 200 cycles before an event where the error after it is bounded. The relock
case reads CKV at the reference's own displaced edges. The limits are these.

=============================== ==========================================
Check                           Limit
=============================== ==========================================
Lock                            under 20 ps to the segment's end, held for
                                at least 200 cycles
Lock time                       10 us from reset release or the event
Gate on lock                    opens once, after 64 cycles all under the
                                100 ps loss threshold, and stays open
Tracking cells after lock       3 to 14
Held output in a gap            every cycle within 500 ppm of the mean of
                                the 200 locked cycles before
Codes in a gap                  last change within 4 periods of the last
                                reference edge
Calibrated tracking gain        within 10% of the plant's cells per
                                reference frequency
Calibrated step ratio           within 25% of the plant's acquisition over
                                tracking step at the code stepped
After a supply or temperature   under the 100 ps loss threshold, gate open,
event                           acquisition code off both ends, lock again
=============================== ==========================================

The gain tolerance keeps the tracking bandwidth inside its row of 0.8 to
1.25 MHz. The ratio tolerance is half of the two tracking steps of hysteresis
that the tracking window keeps.

4 Cases
-------

The cases are listed below. FCW 20.01 is used where a fractional word
matters. Events come 1000 cycles after reset, well after lock.

=================== ======================================================
Case                Run and checks
=================== ======================================================
cold_19p5,          from reset at FCW 19.5, 20.0 and 20.5: lock time, gate
cold_20p0,          on lock, tracking cells
cold_20p5
cold_tdc_early,     from reset at FCW 20.0 with the TDC's zero 0.1 period
cold_tdc_late       early or late: as above
cal_nominal,        calibration at the nominal tracking gain (the cold_20p0
cal_0p8, cal_1p25   run) and at 0.8 and 1.25 times it: success reported,
                    calibrated gain and ratio against the plant, lock
cal_out_of_range    tracking gain 0.4 times nominal, under the calibration's
                    0.53: failure reported, nominal gains kept, lock on
                    them and gate on lock
cal_reversed        tracking cells that raise the frequency: failure
                    reported, nominal gains kept, gate never opens
cal_gap             5 reference periods missing inside the calibration's
                    first setting: either a reported failure with the
                    nominal gains, or gains true to the plant, and lock
gap_acquiring       100 periods missing in the acquisition gear at FCW
                    20.01: gate shut until lock, lock within 10 us of the
                    return
gap_L_at_N          1, 5 and 100 periods missing from cycle N, three phases
                    each against the watchdog's toggle: codes frozen, held
                    output, gate, relock within 10 us of the return
relock              reference phase step of 200 ps: the error stays over
                    the loss threshold for 4 cycles, the loop re-acquires
                    without moving the PVT code, gate stays open, lock
                    within 10 us
fcw_up, fcw_down    FCW written while locked, 19.5 to 20.5 and back: gate
                    stays open, lock at the new FCW within 10 us
fcw_refused         FCW 21.0 written while locked: the phase stays within
                    20 ps, the refusal is flagged, gate stays open
supply_up,          supply 50 mV up, then down again 1500 cycles later:
supply_down         event checks
ramp                locked at -40 C, then a ramp to 125 C over 600 us
                    (0.275 C/us, the model bench's ramp): event checks
=================== ======================================================

5 Results
---------

The table gives the figures of the bench's run at tt on branch int2, with the
logic on the 88-level TDC and the plant measured with the FREF replica
(``signoff sim signoff/knipl.toml logic --corner tt``). Every figure comes
from the model with the RTL in Verilator.

=================== ==================================================
Case                Figures
=================== ==================================================
cold_19p5           lock 6.05 us, gate open at 6.71 us
cold_20p0           lock 5.72 us, gate open at 6.64 us
cold_20p5           lock 6.06 us, gate open at 6.79 us
cold_tdc_early      lock 6.10 us
cold_tdc_late       lock 6.11 us
cal_nominal         520 cells per reference frequency (plant 520),
                    ratio 4.48 (plant 4.50)
cal_0p8             650 (plant 650), ratio 5.59 (plant 5.63)
cal_1p25            418 (plant 416), ratio 3.66 (plant 3.68)
cal_out_of_range    missed: failure reported, lock lost twice after
                    the tracking window moved the acquisition code
cal_reversed        failure reported, gate closed
cal_gap             521 (plant 520), ratio 4.50 (plant 4.50), lock
                    6.14 us
gap_acquiring       lock 4.55 us after the return, gate open at 5.26 us
gap cases           held output within 81 ppm, codes last moved 0.6
                    periods after the last edge, no error over 20 ps
                    after any return
relock              lock 2.98 us after the step
fcw_up, fcw_down    lock 6.06 and 6.03 us after the write
fcw_refused         phase moved 1.1 ps
supply_up           largest error 86.6 ps, settled after 4.0 us
supply_down         largest error 86.2 ps, settled after 4.0 us
ramp                largest error 15.7 ps
=================== ==================================================

27 of the 28 cases passed, and the reset test found no unknown output. The
case cal_out_of_range is a listed miss
(``doc/failures/logic-bench-window-low-gain.rst``). The bench took 140 s of
one core, the reset test included. A rerun with the calibration's bound on
restarted settings gave the same figures (151 s).

With the nominal gains set from the present oscillator, the tracking window
held after a failed calibration and the PVT gear stepping on settled codes
(branch gear at 589bfdb, and again at 1e79ef9 with the same figures), all
28 cases passed and the reset test found no
unknown output. Case cal_out_of_range locked at 9.32 us on the nominal gains
and opened the gate at 10.17 us, and cal_nominal calibrated 521.3 cells per
reference frequency (plant 520.3) and a ratio of 4.61 (plant 4.60). The
other figures moved by under 0.6 us of lock time and 1 ps of error from the
table above. The bench took 117.5 and 104.5 s of one core.

On the plant measured before the replica, with the stand-in shift, the ramp
was the only miss (``doc/failures/logic-bench-ramp-range.rst``) and
cal_out_of_range passed. The calibration's restart of a setting after a word
that is not valid (``doc/failures/logic-calibration-gap.rst``) is in the RTL
of both runs.

After the relock case's loss of lock the logic restarts its reference phase,
so the loop settles at a new static phase rather than pulling back the phase
step. The codes cannot move in a gap in the model, because the logic's clock
is CKR, which stops with the reference.

6 Running it
------------

``signoff sim signoff/knipl.toml logic --corner tt`` runs the bench as CI
does. ``python3 benches/logic.py`` runs it outside signoff and leaves the
results in ``build/logic``. The results file ``model_results.npz`` holds every
run's record, one entry a cycle.

7 Limits
--------

The plant does not move with the corner, and the TDC and retimer do not move
with the supply or temperature. The RTL is untimed, so the logic's own delays
are left out. The TDC alignment is that of the repair, not of the present TDC.
On the present TDC's zero, 0.26 period ahead of the retimer's decision, the
calibration at 1.25 times the tracking gain failed (see
``doc/failures/logic-bench-tdc-offset.rst``). A temperature ramp ten times as
fast, 2.75 C/us, loses lock (``doc/failures/logic-bench-fast-ramp.rst``).
