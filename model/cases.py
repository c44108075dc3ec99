# ============================================================================
#  cases.py               Model cases: reference, supply and temperature
# ============================================================================

import bisect

import numpy as np

FREF_HZ = 100e6
FIRST_EDGE_S = 5e-9
RESET_CYCLES = 4


def profile(points, time):
    """Piecewise-linear value of [[time, value], ...] at a time, held beyond both ends."""
    points = np.asarray(points, float)
    return float(np.interp(time, points[:, 0], points[:, 1]))


class Environment:
    """Supply and temperature of a case against time."""

    def __init__(self, case):
        self.vdd = case["vdd"]
        self.temp = case["temp"]
        self.lines = [self._line(self.vdd), self._line(self.temp)]

    @staticmethod
    def _line(points):
        points = sorted((float(time), float(value)) for time, value in points)
        if not points:
            raise ValueError("a profile needs at least one point")
        return [time for time, _ in points], [value for _, value in points]

    @staticmethod
    def _at(line, time):
        times, values = line
        if len(times) == 1 or time <= times[0]:
            return values[0]
        if time >= times[-1]:
            return values[-1]
        index = bisect.bisect_right(times, time) - 1
        slope = (values[index + 1] - values[index]) / (times[index + 1] - times[index])
        return slope * (time - times[index]) + values[index]

    def __call__(self, time):
        return self._at(self.lines[0], time), self._at(self.lines[1], time)

    def supply(self, time):
        return self._at(self.lines[0], time)

    def breakpoints(self):
        return sorted({float(point[0]) for point in self.vdd + self.temp})


class Reference:
    """FREF edge times of a case: present or missing, and displaced by phase modulation."""

    def __init__(self, case):
        self.missing = case.get("missing", [])
        self.tones = case.get("tones", [])
        self.modulate_from = case.get("modulate_from", 0)
        self.records = case.get("record_cycles", 0)
        self.steps = case.get("phase_steps", [])

    def nominal(self, n):
        return FIRST_EDGE_S + n / FREF_HZ

    def present(self, n):
        return not any(start <= n < stop for start, stop in self.missing)

    def displacement(self, n):
        """Reference edge displacement in seconds, later positive: steps from their cycle on, and tones."""
        stepped = sum(size for start, size in self.steps if n >= start)
        if n < self.modulate_from:
            return stepped
        m = n - self.modulate_from
        return stepped + sum(amplitude * np.sin(2 * np.pi * bin_ * m / self.records + phase)
                             for amplitude, bin_, phase in self.tones)

    def edge(self, n):
        return self.nominal(n) + self.displacement(n)


# ----------------------------------------------------------------------------
#  The bench's cases
# ----------------------------------------------------------------------------

LOCK_CYCLES = 1500
SETTLED_CYCLES = 1000        # tracking has settled well before this at every corner
TONE_RECORD = 4096
TONE_SKIP = 512             # the loop's response to the tones' start has died out
TONE_BINS = (4, 6, 8, 10, 12, 16, 20, 24, 28, 32, 36, 40, 44, 48, 52, 58, 66, 80, 104)
TONE_AMPLITUDE_S = 6e-12
TONE_CORNER_HZ = 0.5e6      # above it the amplitudes fall as 1/f, so that the frequency deviation stays small
OUTAGE_START = SETTLED_CYCLES
OUTAGE_CYCLES = 200
STEP_CYCLES = 600
# A die warms over milliseconds. Over 60000 cycles (0.28 C/us) the loop's lag behind the ramp stays a few
# picoseconds, which the bench prints beside the ramp's largest error.
RAMP_FROM_C = -40.0
RAMP_TO_C = 125.0
SLOW_RAMP_CYCLES = 60000
RAMP_TAIL_CYCLES = 300


def tones(seed=7):
    """Phase-modulation tones: (amplitude, bin, phase), fixed phases from a seeded generator, from 98 kHz
    to 2.5 MHz in one record of 4096 cycles."""
    phases = np.random.default_rng(seed).uniform(0, 2 * np.pi, len(TONE_BINS))
    found = []
    for bin_, phase in zip(TONE_BINS, phases):
        frequency = bin_ * FREF_HZ / TONE_RECORD
        found.append((TONE_AMPLITUDE_S * min(1.0, TONE_CORNER_HZ / frequency), bin_, float(phase)))
    return found


def plan(vdd, temp, fcw_low=19.5, fcw_high=20.5, fcw_mid=20.01):
    """Cases run by the model bench at a corner's supply and temperature."""
    flat_vdd = [[0.0, vdd]]
    flat_temp = [[0.0, temp]]
    settle_s = FIRST_EDGE_S + SETTLED_CYCLES / FREF_HZ
    step_s = settle_s + 0.25 / FREF_HZ
    ramp_end_s = settle_s + SLOW_RAMP_CYCLES / FREF_HZ
    return [
        {"name": "lock_low", "fcw": fcw_low, "cycles": LOCK_CYCLES, "vdd": flat_vdd, "temp": flat_temp},
        {"name": "lock_high", "fcw": fcw_high, "cycles": LOCK_CYCLES, "vdd": flat_vdd, "temp": flat_temp},
        {"name": "tones", "fcw": fcw_mid, "cycles": SETTLED_CYCLES + TONE_SKIP + TONE_RECORD, "vdd": flat_vdd,
         "temp": flat_temp, "tones": tones(), "modulate_from": SETTLED_CYCLES, "record_cycles": TONE_RECORD},
        {"name": "outage", "fcw": fcw_mid, "cycles": OUTAGE_START + OUTAGE_CYCLES + 300, "vdd": flat_vdd,
         "temp": flat_temp, "missing": [[OUTAGE_START, OUTAGE_START + OUTAGE_CYCLES]]},
        {"name": "supply_step", "fcw": fcw_mid, "cycles": SETTLED_CYCLES + STEP_CYCLES, "temp": flat_temp,
         "vdd": [[0.0, vdd], [step_s, vdd], [step_s + 1e-10, vdd + 0.05]], "event_s": step_s},
        {"name": "temperature_ramp", "fcw": fcw_mid, "cycles": SETTLED_CYCLES + SLOW_RAMP_CYCLES + RAMP_TAIL_CYCLES,
         "vdd": flat_vdd, "temp": [[0.0, RAMP_FROM_C], [settle_s, RAMP_FROM_C], [ramp_end_s, RAMP_TO_C]],
         "event_s": settle_s},
    ]
