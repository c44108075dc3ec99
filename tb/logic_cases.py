# ============================================================================
#  logic_cases.py         Logic bench: runs and their checks
# ============================================================================

import numpy as np

from model import figures, ports
from model.cases import FIRST_EDGE_S, FREF_HZ
from model.waveform import ModelError

LOCK_LIMIT_S = 20e-12           # lock, from reset or after an event
LOSS_LIMIT_S = 100e-12          # the loss-of-lock threshold
LOCK_TIME_S = 10e-6
LOCK_COUNT = 64                 # cycles under the lock limit before the gate may open
HOLD_CYCLES = 200
OFFSET_CYCLES = 200
HOLDOVER_PPM = 500
FREEZE_PERIODS = 4
N_TRK_TOLERANCE = 0.10          # keeps the tracking bandwidth inside its row
RATIO_TOLERANCE = 0.25          # half of the window's hysteresis of two tracking steps
VDD = 1.8
TEMP = 27.0

# ----------------------------------------------------------------------------
#  Runs
# ----------------------------------------------------------------------------

LOCKED = 1000                   # every event comes after this cycle, well after lock
GAP_SPACING = 1200              # a return has 10 us to relock and 200 cycles to hold
GAPS = [(1, 0), (1, 1), (1, 2), (5, 3), (5, 1), (5, 2), (100, 0), (100, 3), (100, 1)]
PHASE_STEP_S = 200e-12          # a reference phase step that the loop can't follow inside the loss window
FCW_WRITES = [(1300, 20.5), (2800, 19.5), (4000, 21.0)]
SUPPLY_STEPS = [(LOCKED, 0.05), (2500, -0.05)]
RAMP_CYCLES = 60000             # 0.275 C/us, as in the model bench
RAMP_FROM_C, RAMP_TO_C = -40.0, 125.0
TDC_MISALIGNMENT = 0.1          # periods, the FREF replica path's tolerance
CALIBRATION_GAP = [260, 265]    # inside the calibration's first setting, with the tracking cells at 4
ACQUISITION_GAP = [150, 250]    # the acquisition gear
FRACTIONAL_FCW = 20.01


def at_cycle(n):
    return FIRST_EDGE_S + n / FREF_HZ


def gap_starts():
    """First missing cycle of each gap: one a spacing, moved by its phase against the watchdog's toggle,
    which flips every second reference edge and is sampled by CKV/32."""
    return [(LOCKED + GAP_SPACING * index + phase, length) for index, (length, phase) in enumerate(GAPS)]


def replica_shift(measured):
    """Time in seconds by which the plant moves the TDC's zero onto the retimer's rising-edge decision. A
    TDC whose measured zero already lies within the FREF replica's tolerance of the decision keeps its own
    thresholds, and one that lies further off has no replica, so the plant stands in for it."""
    offset = measured["retimer"]["decision_rise_s"] - measured["tdc"]["offset_rise_s"]
    if not np.isfinite(offset):
        raise ModelError("the measured TDC zero or retimer decision is not a number")
    return 0.0 if abs(offset) <= TDC_MISALIGNMENT * measured["retimer"]["period_s"] else offset


def plant(measured):
    """The measured plant, with both TDC thresholds moved by the replica's stand-in where the circuit has
    no replica."""
    shift = replica_shift(measured)
    tdc = dict(measured["tdc"])
    for key in ("offset_rise_s", "offset_fall_s"):
        tdc[key] += shift
    return dict(measured, tdc=tdc)


def runs(period_s=0.5e-9):
    """Every run of the bench, from reset at the tt supply and temperature."""
    flat = {"vdd": [[0.0, VDD]], "temp": [[0.0, TEMP]]}
    found = [dict(flat, name=f"cold_{label}", fcw=fcw, cycles=1400)
             for label, fcw in (("19p5", 19.5), ("20p0", 20.0), ("20p5", 20.5))]
    found += [dict(flat, name=f"tdc_{label}", fcw=20.0, cycles=1400, tdc_shift_s=sign * TDC_MISALIGNMENT * period_s)
              for label, sign in (("early", -1), ("late", 1))]
    found += [dict(flat, name="gain_0p8", fcw=20.0, cycles=1400, cell_scale=0.8),
              dict(flat, name="gain_1p25", fcw=20.0, cycles=1400, cell_scale=1.25),
              dict(flat, name="gain_0p4", fcw=20.0, cycles=2400, cell_scale=0.4),
              dict(flat, name="gain_reversed", fcw=20.0, cycles=1400, cell_scale=-1.0),
              dict(flat, name="gain_gap", fcw=20.0, cycles=1400, missing=[CALIBRATION_GAP]),
              dict(flat, name="acquisition_gap", fcw=FRACTIONAL_FCW, cycles=1600, missing=[ACQUISITION_GAP])]

    starts = gap_starts()
    found.append(dict(flat, name="gaps", fcw=FRACTIONAL_FCW, cycles=starts[-1][0] + GAP_SPACING,
                      missing=[[start, start + length] for start, length in starts]))
    found.append(dict(flat, name="relock", fcw=FRACTIONAL_FCW, cycles=LOCKED + 1300,
                      phase_steps=[[LOCKED, PHASE_STEP_S]]))
    found.append(dict(flat, name="fcw_span", fcw=19.5, cycles=FCW_WRITES[-1][0] + 500,
                      writes=[[n, ports.ADDRESS_FCW, ports.fcw_word(fcw)] for n, fcw in FCW_WRITES]))

    supply = [[0.0, VDD]]
    level = VDD
    for n, step in SUPPLY_STEPS:
        supply += [[at_cycle(n + 0.25), level], [at_cycle(n + 0.25) + 1e-10, level + step]]
        level += step
    found.append({"name": "supply", "fcw": FRACTIONAL_FCW, "cycles": SUPPLY_STEPS[-1][0] + 1500, "vdd": supply,
                  "temp": [[0.0, TEMP]]})
    found.append({"name": "ramp", "fcw": FRACTIONAL_FCW, "cycles": LOCKED + RAMP_CYCLES + 500, "vdd": [[0.0, VDD]],
                  "temp": [[0.0, RAMP_FROM_C], [at_cycle(LOCKED), RAMP_FROM_C],
                           [at_cycle(LOCKED + RAMP_CYCLES), RAMP_TO_C]]})
    return found


# ----------------------------------------------------------------------------
#  Measurements from the model's edges
# ----------------------------------------------------------------------------


class Miss(Exception):
    """A check that the circuit did not meet."""


def error_s(record, start, stop, fcw, offset=None, phase="phase_nominal"):
    """Phase error in seconds of the CKV edges over cycles start to stop against FCW, less the static offset
    of the offset window (the segment's last cycles unless given). The phase is read at the nominal reference
    edges, or at the reference's own edges with phase_fref."""
    cycles = record["n"][start:stop]
    phase = record[phase][start:stop]
    if cycles.size < OFFSET_CYCLES:
        raise ModelError(f"cycles {start} to {stop} are too few for a phase error")
    if offset is None:
        offset = slice(-OFFSET_CYCLES, None)
    return figures.phase_error(phase, cycles, fcw, FREF_HZ, offset)


def settle_us(record, start, stop, fcw, event_s, phase="phase_nominal"):
    """Time from an event until the phase error stays under the lock limit to the segment's end."""
    error = error_s(record, start, stop, fcw, phase=phase)
    try:
        settled = figures.lock_time(record["nominal"][start:stop], error, LOCK_LIMIT_S, HOLD_CYCLES)
    except ModelError as failure:
        raise Miss(str(failure)) from None
    return (settled - event_s) * 1e6


def cycle_ppm(record, start, stop, fcw):
    """Frequency error of every reference cycle against FCW, in ppm."""
    phase = record["phase_nominal"][start:stop]
    if phase.size < 2:
        raise ModelError("a cycle frequency needs two cycles")
    return (np.diff(phase) / fcw - 1) * 1e6


def first_open(record):
    opened = np.nonzero(record["en"] == 1)[0]
    if opened.size == 0:
        raise Miss("the output gate never opened")
    return int(opened[0])


def gate_open(record, start, stop):
    """The gate is open at every present cycle from start to stop."""
    present = record["present"][start:stop].astype(bool)
    closed = np.nonzero(present & (record["en"][start:stop] != 1))[0]
    if closed.size:
        raise Miss(f"the output gate closed at cycle {start + int(closed[0])}")


def gate_on_lock(record, fcw):
    """The gate opens once, onto an oscillator that had been inside the loss threshold for the lock count."""
    opened = first_open(record)
    error = error_s(record, 0, record["n"].size, fcw)
    before = error[max(0, opened - LOCK_COUNT):opened]
    if before.size < LOCK_COUNT:
        raise Miss(f"the gate opened at cycle {opened}, fewer than the lock count of {LOCK_COUNT} cycles "
                   f"after the start")
    if np.max(np.abs(before)) >= LOSS_LIMIT_S:
        raise Miss(f"the gate opened at cycle {opened} with a phase error of up to "
                   f"{np.max(np.abs(before)) * 1e12:.0f} ps over the cycles before")
    gate_open(record, opened, record["n"].size)
    return opened


def last_read(record, address, before=None):
    reads = np.nonzero(record["reg_address"][:before] == address)[0]
    if reads.size == 0:
        raise ModelError(f"register {address} was never read")
    return int(record["reg_data"][reads[-1]])


def step_hz(coefficient, frequency):
    """Frequency step of a capacitance step in 1/f^2, from d f = -f^3 / 2 d(1/f^2)."""
    return 0.5 * frequency ** 3 * coefficient


def calibrated_steps(record, oscillator, scale):
    """True tracking cells per reference frequency, and the acquisition over the tracking step at the code
    that the calibration stepped, from the plant."""
    frequency = float(record["fcw"]) * FREF_HZ
    cell = oscillator["inverse_square_cell"] * scale
    tracking = np.nonzero(record["gear"] == 3)[0]
    if tracking.size == 0:
        raise Miss("the loop never reached the tracking gear")
    calibration = slice(0, int(tracking[0]))
    acq = record["acq"][calibration]
    gear = record["gear"][calibration]
    raised = np.nonzero((np.diff(acq) == 1) & (gear[1:] == 2))[0]
    if raised.size == 0:
        raise Miss("the calibration never stepped the acquisition code")
    code = int(acq[raised[-1]])

    def inverse(value):
        return sum(oscillator["inverse_square_bits"][5 + bit] for bit in range(6) if (value >> bit) & 1)

    return FREF_HZ / step_hz(cell, frequency), (inverse(code + 1) - inverse(code)) / cell


# ----------------------------------------------------------------------------
#  Checks, one function a case
# ----------------------------------------------------------------------------


def cold_start(record, _plant):
    fcw = float(record["fcw"])
    size = record["n"].size
    lock = settle_us(record, 0, size, fcw, float(record["release_s"]))
    if lock > LOCK_TIME_S * 1e6:
        raise Miss(f"lock took {lock:.2f} us")
    opened = gate_on_lock(record, fcw)
    cells = record["cells"][opened:]
    if np.min(cells) < 3 or np.max(cells) > 14:
        raise Miss(f"tracking cells reached {np.min(cells)} to {np.max(cells)} after lock, outside 3 to 14")
    return {"lock_us": lock, "gate_open_us": (float(record["nominal"][opened]) - float(record["release_s"])) * 1e6}


def calibration(scale):
    def check(record, plant):
        found = cold_start(record, plant)
        fields = ports.status_fields(last_read(record, ports.ADDRESS_STATUS))
        measured = ports.cal_fields(last_read(record, ports.ADDRESS_CAL))
        n_trk, ratio = calibrated_steps(record, plant["oscillator"], scale)
        found.update(n_trk=measured["n_trk"], n_trk_true=n_trk, step_ratio=measured["step_ratio"],
                     step_ratio_true=ratio)
        if not fields["cal_ok"] or fields["cal_failed"]:
            raise Miss("the calibration reported a failure")
        if abs(measured["n_trk"] / n_trk - 1) > N_TRK_TOLERANCE:
            raise Miss(f"calibrated {measured['n_trk']:.1f} cells per reference frequency against "
                       f"{n_trk:.1f} in the oscillator")
        if abs(measured["step_ratio"] / ratio - 1) > RATIO_TOLERANCE:
            raise Miss(f"calibrated a step ratio of {measured['step_ratio']:.2f} against {ratio:.2f}")
        return found
    return check


def calibration_disturbed(record, plant):
    """A calibration disturbed by a missing reference may fail and keep the nominal gains, or succeed with
    gains true to the plant, and the loop locks either way."""
    fields = ports.status_fields(last_read(record, ports.ADDRESS_STATUS))
    if fields["cal_failed"]:
        return calibration_fails(True)(record, plant)
    return calibration(1.0)(record, plant)


def acquisition_gap(record, _plant):
    """A reference lost before lock: the gate stays shut until lock, and the loop locks within the lock time
    of the return."""
    fcw = float(record["fcw"])
    back = ACQUISITION_GAP[1]
    if np.any(record["en"][:back] == 1):
        raise Miss(f"the gate opened at cycle {first_open(record)}, before the reference returned")
    lock = settle_us(record, 0, record["n"].size, fcw, float(record["fref"][back]))
    if lock > LOCK_TIME_S * 1e6:
        raise Miss(f"lock took {lock:.2f} us after the return")
    opened = gate_on_lock(record, fcw)
    return {"lock_us": lock, "gate_open_us": (float(record["nominal"][opened]) - float(record["fref"][back])) * 1e6}


def calibration_fails(must_lock):
    """A tracking bank out of range must be flagged, the nominal gains kept, and the gate kept shut unless
    the oscillator locks on them."""
    def check(record, plant):
        fields = ports.status_fields(last_read(record, ports.ADDRESS_STATUS))
        measured = ports.cal_fields(last_read(record, ports.ADDRESS_CAL))
        if not fields["cal_failed"] or fields["cal_ok"]:
            raise Miss("the calibration did not report its failure")
        if (measured["n_trk"], measured["step_ratio"]) != (ports.N_TRK_NOMINAL / 64,
                                                           ports.STEP_RATIO_NOMINAL / 64):
            raise Miss(f"the gains left nominal after a failure: {measured}")
        fcw = float(record["fcw"])
        if must_lock:
            found = {"lock_us": settle_us(record, 0, record["n"].size, fcw, float(record["release_s"]))}
            found["gate_open_us"] = (float(record["nominal"][gate_on_lock(record, fcw)])
                                     - float(record["release_s"])) * 1e6
            return found
        if np.any(record["en"] == 1):
            raise Miss(f"the gate opened at cycle {first_open(record)} on an oscillator that cannot lock")
        error = error_s(record, 0, record["n"].size, fcw)
        return {"largest_error_ps": float(np.max(np.abs(error[-HOLD_CYCLES:]))) * 1e12}
    return check


def gap(index):
    starts = gap_starts()
    start, length = starts[index]

    def check(record, plant):
        fcw = float(record["fcw"])
        stop = starts[index + 1][0] if index + 1 < len(starts) else record["n"].size
        back = start + length
        present = record["present"].astype(bool)
        if stop > record["n"].size or present[start:back].any() or not present[start - 1] or not present[back]:
            raise ModelError(f"the record does not hold the gap at cycle {start}")
        found = {}

        # the codes freeze within four periods of the last edge
        changes = []
        for n in range(start - OFFSET_CYCLES, back):
            moved = [bank for bank in ("pvt", "acq", "cells") if record[bank][n] != record[bank][n - 1]]
            if moved and present[n]:
                changes.append(float(record["ckr_fall"][n]) + max(plant["code_delays"][bank] for bank in moved))
        found["freeze_periods"] = figures.freeze_periods(changes, float(record["fref"][start - 1]), 1 / FREF_HZ)
        if found["freeze_periods"] > FREEZE_PERIODS:
            raise Miss(f"the codes moved {found['freeze_periods']:.1f} periods after the last edge")

        # the held output against its locked frequency, every cycle up to the return
        window = slice(start - OFFSET_CYCLES, start)
        locked = figures.mean_frequency(record["phase_nominal"][window], record["nominal"][window])
        held = (np.diff(record["phase_nominal"][start - 1:back + 1]) * FREF_HZ / locked - 1) * 1e6
        found["holdover_ppm"] = float(np.max(np.abs(held)))
        if found["holdover_ppm"] > HOLDOVER_PPM:
            raise Miss(f"the held output moved {found['holdover_ppm']:.0f} ppm from its locked frequency")
        after = (np.diff(record["phase_nominal"][back:stop]) * FREF_HZ / locked - 1) * 1e6
        found["return_ppm"] = float(np.max(np.abs(after)))

        gate_open(record, start - OFFSET_CYCLES, stop)
        found["relock_us"] = settle_us(record, back, stop, fcw, float(record["fref"][back]))
        if found["relock_us"] > LOCK_TIME_S * 1e6:
            raise Miss(f"relock took {found['relock_us']:.2f} us after the return")
        return found
    return check


def relock(record, _plant):
    fcw = float(record["fcw"])
    size = record["n"].size
    before = error_s(record, 0, size, fcw, slice(LOCKED - OFFSET_CYCLES, LOCKED), "phase_fref")
    outside = np.abs(before[LOCKED:]) > LOSS_LIMIT_S
    run = np.convolve(outside.astype(int), np.ones(4, int), "valid")
    if not np.any(run == 4):
        raise Miss("the phase step never held the oscillator outside the loss threshold for four cycles")
    gears = record["gear"][LOCKED:]
    if not np.any(gears == 2):
        raise Miss("the loop did not re-acquire after the phase error left the loss threshold")
    if np.any(record["pvt"][LOCKED:] != record["pvt"][LOCKED - 1]):
        raise Miss("re-acquisition moved the PVT code")
    gate_open(record, first_open(record), size)
    found = {"relock_us": settle_us(record, LOCKED, size, fcw, at_cycle(LOCKED), "phase_fref")}
    if found["relock_us"] > LOCK_TIME_S * 1e6:
        raise Miss(f"relock took {found['relock_us']:.2f} us")
    return found


def fcw_write(index):
    n, fcw = FCW_WRITES[index]
    stop = FCW_WRITES[index + 1][0]

    def check(record, _plant):
        gate_open(record, first_open(record), stop)
        settled = settle_us(record, n, stop, ports.fcw_value(fcw), float(record["fref"][n]))
        if settled > LOCK_TIME_S * 1e6:
            raise Miss(f"lock at FCW {fcw} took {settled:.2f} us after the write")
        return {"relock_us": settled}
    return check


def fcw_refused(record, _plant):
    n, fcw = FCW_WRITES[-1]
    held = FCW_WRITES[-2][1]
    size = record["n"].size
    gate_open(record, first_open(record), size)
    error = error_s(record, FCW_WRITES[-2][0], size, ports.fcw_value(held),
                    slice(n - FCW_WRITES[-2][0] - OFFSET_CYCLES, n - FCW_WRITES[-2][0]))
    largest = float(np.max(np.abs(error[n - FCW_WRITES[-2][0]:])))
    if largest >= LOCK_LIMIT_S:
        raise Miss(f"a refused FCW of {fcw} moved the phase by {largest * 1e12:.1f} ps")
    if not ports.status_fields(last_read(record, ports.ADDRESS_STATUS))["fcw_refused"]:
        raise Miss("the refusal was not flagged")
    return {"largest_error_ps": largest * 1e12}


def event_held(start, stop):
    """After a supply or temperature event the loop keeps lock and the gate, and settles again."""
    def check(record, _plant):
        fcw = float(record["fcw"])
        stop_at = min(stop, record["n"].size)
        error = error_s(record, start - OFFSET_CYCLES, stop_at, fcw, slice(0, OFFSET_CYCLES))
        largest = float(np.max(np.abs(error[OFFSET_CYCLES:])))
        gate_open(record, start - OFFSET_CYCLES, stop_at)
        if largest >= LOSS_LIMIT_S:
            raise Miss(f"the phase error reached {largest * 1e12:.0f} ps")
        acq = record["acq"][start:stop_at]
        if np.min(acq) == 0 or np.max(acq) == 63:
            raise Miss("the acquisition code reached an end of its range")
        settled = settle_us(record, start, stop_at, fcw, at_cycle(start))
        return {"largest_error_ps": largest * 1e12, "settle_us": settled}
    return check


def cases():
    """Case name, run and check, in the order printed."""
    found = [(f"cold_{label}", f"cold_{label}", cold_start) for label in ("19p5", "20p0", "20p5")]
    found += [(f"cold_tdc_{label}", f"tdc_{label}", cold_start) for label in ("early", "late")]
    found += [("cal_nominal", "cold_20p0", calibration(1.0)), ("cal_0p8", "gain_0p8", calibration(0.8)),
              ("cal_1p25", "gain_1p25", calibration(1.25)),
              ("cal_out_of_range", "gain_0p4", calibration_fails(True)),
              ("cal_reversed", "gain_reversed", calibration_fails(False)),
              ("cal_gap", "gain_gap", calibration_disturbed), ("gap_acquiring", "acquisition_gap", acquisition_gap)]
    found += [(f"gap_{length}_at_{start}", "gaps", gap(index)) for index, (start, length) in enumerate(gap_starts())]
    found += [("relock", "relock", relock), ("fcw_up", "fcw_span", fcw_write(0)),
              ("fcw_down", "fcw_span", fcw_write(1)), ("fcw_refused", "fcw_span", fcw_refused),
              ("supply_up", "supply", event_held(SUPPLY_STEPS[0][0], SUPPLY_STEPS[1][0])),
              ("supply_down", "supply", event_held(SUPPLY_STEPS[1][0], SUPPLY_STEPS[1][0] + 1500)),
              ("ramp", "ramp", event_held(LOCKED, LOCKED + RAMP_CYCLES + 500))]
    return found


def judge(results, plant):
    """Each case's outcome: (name, passed, figures or the reason of its miss)."""
    outcomes = []
    for name, run_name, check in cases():
        if run_name not in results:
            raise ModelError(f"the results hold no run {run_name}")
        try:
            outcomes.append((name, True, check(results[run_name], plant)))
        except Miss as miss:
            outcomes.append((name, False, str(miss)))
    return outcomes
