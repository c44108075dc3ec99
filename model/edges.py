# ============================================================================
#  edges.py               Oscillator and the blocks that time its edges
# ============================================================================

import bisect
import math

import numpy as np

from .waveform import ModelError

COUNT_MODULUS = 64
BANKS = ("pvt", "acq", "cells")


# ----------------------------------------------------------------------------
#  Oscillator
# ----------------------------------------------------------------------------


class Oscillator:
    """Tank phase in cycles against time, linear between events.

    The tank's rising zero crossings lie at whole cycles and its falling ones
    half a cycle later. An event is a bank code taking effect or a fresh look
    at the supply and temperature, and 1/f^2 is linear in the switched
    capacitance of each bank bit and tracking cell."""

    def __init__(self, oscillator, environment, codes):
        self.constant = oscillator["inverse_square_constant"]
        self.bits = [float(value) for value in oscillator["inverse_square_bits"]]
        self.cell = oscillator["inverse_square_cell"]
        self.pushing = oscillator["pushing_per_v"]
        self.temperature_coefficient = oscillator["temperature_per_c"]
        self.vdd0 = oscillator["vdd"]
        self.temp0 = oscillator["temp"]
        self.environment = environment
        self.events = []
        self.keys = []
        self.start = (0.0, 0.0, dict(zip(BANKS, codes)))
        self.valid = 0
        self.times, self.phases, self.rates, self.states = [], [], [], []
        self.arrays = None
        self.sequence = 0
        self._update()

    def frequency(self, codes, time):
        pvt, acq = codes["pvt"], codes["acq"]
        inverse = self.constant + self.cell * codes["cells"]
        for bit in range(5):
            if (pvt >> bit) & 1:
                inverse += self.bits[bit]
        for bit in range(6):
            if (acq >> bit) & 1:
                inverse += self.bits[5 + bit]
        if inverse <= 0:
            raise ModelError(f"codes {codes} give no oscillator frequency")
        vdd, temp = self.environment(time)
        drift = 0.0
        if temp != self.temp0:
            if self.temperature_coefficient is None:
                raise ModelError(f"the case moves the temperature to {temp:g} C, and no temperature coefficient "
                                 "was measured")
            drift = self.temperature_coefficient * (temp - self.temp0)
        return (1 + self.pushing * (vdd - self.vdd0) + drift) / math.sqrt(inverse)

    def add(self, time, bank, value=None):
        """A bank code that takes effect at a time, or with bank 'env' a fresh environment."""
        if time < self.start[0]:
            raise ModelError("an event lands before the oscillator's kept history")
        self.sequence += 1
        key = (time, self.sequence)
        # Events mostly come in time order, and one that lands after every other extends the history at once.
        if not self.keys or key > self.keys[-1]:
            self.keys.append(key)
            self.events.append((time, self.sequence, bank, value))
            if self.valid == len(self.events) - 1 and len(self.states) == len(self.events):
                self._extend(time, bank, value)
                self.valid = len(self.events)
                self.arrays = None
            return
        index = bisect.bisect_right(self.keys, key)
        self.keys.insert(index, key)
        self.events.insert(index, (time, self.sequence, bank, value))
        self.valid = min(self.valid, index)

    def _extend(self, time, bank, value):
        codes = dict(self.states[-1])
        if bank != "env":
            codes[bank] = value
        self.phases.append(self.phases[-1] + self.rates[-1] * (time - self.times[-1]))
        self.times.append(time)
        self.rates.append(self.frequency(codes, time))
        self.states.append(codes)

    def _update(self):
        if self.valid == len(self.events) and len(self.states) == len(self.events) + 1:
            return
        if self.valid == 0:
            time, phase, codes = self.start
            self.times, self.phases = [time], [phase]
            self.rates, self.states = [self.frequency(codes, time)], [dict(codes)]
        else:
            keep = self.valid + 1
            del self.times[keep:], self.phases[keep:], self.rates[keep:], self.states[keep:]
        for time, _, bank, value in self.events[self.valid:]:
            self._extend(time, bank, value)
        self.valid = len(self.events)
        self.arrays = None

    def _as_arrays(self):
        if self.arrays is None:
            self.arrays = (np.array(self.times), np.array(self.phases), np.array(self.rates))
        return self.arrays

    def phase_at(self, time):
        """Tank phase in cycles at one time."""
        if self.valid != len(self.events):
            self._update()
        index = bisect.bisect_right(self.times, time) - 1
        if index < 0:
            index = 0
        return self.phases[index] + self.rates[index] * (time - self.times[index])

    def time_at(self, phase):
        """Time at which the tank reaches one phase."""
        if self.valid != len(self.events):
            self._update()
        index = bisect.bisect_right(self.phases, phase) - 1
        if index < 0:
            index = 0
        return self.times[index] + (phase - self.phases[index]) / self.rates[index]

    def phase(self, time):
        """Tank phase in cycles at a time or an array of times."""
        if isinstance(time, (float, int)):
            return self.phase_at(time)
        self._update()
        times, phases, rates = self._as_arrays()
        index = np.maximum(np.searchsorted(times, time, side="right") - 1, 0)
        return phases[index] + rates[index] * (np.asarray(time) - times[index])

    def time_of(self, phase):
        """Time at which the tank reaches a phase, for a phase or an array of phases."""
        if isinstance(phase, (float, int)):
            return self.time_at(phase)
        self._update()
        times, phases, rates = self._as_arrays()
        index = np.maximum(np.searchsorted(phases, phase, side="right") - 1, 0)
        return times[index] + (np.asarray(phase) - phases[index]) / rates[index]

    def rate(self, time):
        self._update()
        return self.rates[max(bisect.bisect_right(self.times, time) - 1, 0)]

    def codes(self, time):
        self._update()
        return dict(self.states[max(bisect.bisect_right(self.times, time) - 1, 0)])

    def forget(self, before):
        """Drop events before a time, keeping the state there, so that the searches stay short."""
        self._update()
        count = bisect.bisect_left(self.keys, (before, -1))
        if count < 64:
            return
        self.start = (self.times[count], self.phases[count], dict(self.states[count]))
        del self.events[:count], self.keys[:count]
        del self.times[:count], self.phases[:count], self.rates[:count], self.states[:count]
        self.valid = len(self.events)
        self.arrays = None


# ----------------------------------------------------------------------------
#  Clock paths, retimer, counter and TDC
# ----------------------------------------------------------------------------


class Blocks:
    """Edge times of CKV, CKV2, the strobes and CKR, the captured counts and the TDC code at one FREF edge."""

    def __init__(self, parameters, oscillator, environment):
        self.p = parameters
        self.osc = oscillator
        self.environment = environment
        self.supply = getattr(environment, "supply", lambda time: environment(time)[0])
        self.levels = int(parameters["tdc"]["levels"])
        self.vdd0 = parameters["oscillator"]["vdd"]
        clocks = parameters["clocks"]
        self.paths = {name: (clocks[f"{name}_delay_s"], clocks[f"{name}_delay_per_v"])
                      for name in ("ckv_rise", "ckv_fall", "ckv2", "clk1g")}

    def delay(self, name, time):
        nominal, per_v = self.paths[name]
        if isinstance(time, (float, int)):
            return nominal + per_v * (self.supply(time) - self.vdd0)
        vdd = np.array([self.supply(float(moment)) for moment in np.ravel(time)]).reshape(np.shape(time))
        return nominal + per_v * (vdd - self.vdd0)

    # CKV edge k follows tank crossing k (rising) or k + 1/2 (falling)

    def _rise(self, k):
        tank = self.osc.time_at(float(k))
        nominal, per_v = self.paths["ckv_rise"]
        return tank + nominal + per_v * (self.supply(tank) - self.vdd0)

    def _fall(self, k):
        tank = self.osc.time_at(k + 0.5)
        nominal, per_v = self.paths["ckv_fall"]
        return tank + nominal + per_v * (self.supply(tank) - self.vdd0)

    def ckv_rise(self, k):
        if np.isscalar(k):
            return self._rise(k)
        tank = self.osc.time_of(np.asarray(k, float))
        return tank + self.delay("ckv_rise", tank)

    def ckv_fall(self, k):
        if np.isscalar(k):
            return self._fall(k)
        tank = self.osc.time_of(np.asarray(k, float) + 0.5)
        return tank + self.delay("ckv_fall", tank)

    def first_ckv_rise_after(self, time):
        k = math.floor(self.osc.phase_at(time - self.delay("ckv_rise", time))) + 1
        while self._rise(k) <= time:
            k += 1
        while k > 0 and self._rise(k - 1) > time:
            k -= 1
        return k

    def first_ckv_fall_after(self, time):
        k = math.floor(self.osc.phase_at(time - self.delay("ckv_fall", time)) - 0.5) + 1
        while self._fall(k) <= time:
            k += 1
        while self._fall(k - 1) > time:
            k -= 1
        return k

    def ckv_phase(self, time):
        """Phase of the CKV rising edges at a time, in periods, as read from the edges around it."""
        k = self.first_ckv_rise_after(time)
        before, after = self._rise(k - 1), self._rise(k)
        return k - 1 + (time - before) / (after - before)

    def retime(self, fref):
        """Strobe and CKR times for a FREF edge, from the pipelines' decision points."""
        r = self.p["retimer"]
        k_rise = self.first_ckv_rise_after(fref + r["decision_rise_s"])
        launch_rise = self._fall(k_rise)
        k_fall = self.first_ckv_fall_after(fref + r["decision_fall_s"])
        launch_fall = self._fall(k_fall + 1)
        return {"cap_rise": launch_rise + r["cap_rise_delay_s"], "cap_fall": launch_fall + r["cap_fall_delay_s"],
                "ckr": launch_rise + r["ckr_delay_s"], "sample_rise": k_rise, "sample_fall": k_fall}

    def ckr_fall(self, fref_fall):
        r = self.p["retimer"]
        k = self.first_ckv_rise_after(fref_fall + r["decision_rise_s"])
        return self._rise(k) + r["ckr_fall_delay_s"]

    def count(self, strobe):
        """Count word captured by a strobe: CKV2 toggles on every tank rising crossing, and the upper bits
        settle a count delay after a CKV2 rising edge, so a strobe inside that delay takes the old upper bits."""
        cml = self.delay("ckv2", strobe)
        toggles = math.floor(self.osc.phase_at(strobe - cml))
        settled = math.floor(self.osc.phase_at(strobe - cml - self.p["counter"]["count_delay_s"]))
        return (2 * (settled // 2) + (toggles % 2)) % COUNT_MODULUS

    def tdc_code(self, fref):
        """Level k reads CKV at FREF + offset + k steps, with the rising and falling thresholds apart."""
        t = self.p["tdc"]
        when = fref + t["step_s"] * np.arange(self.levels)
        rising = self.osc.phase(when + t["offset_rise_s"] - self.delay("ckv_rise", fref))
        falling = self.osc.phase(when + t["offset_fall_s"] - self.delay("ckv_fall", fref)) - 0.5
        return (np.floor(rising) > np.floor(falling)).astype(int)

    def ckv32_edges(self, start, stop):
        """Edges of the counter's bit that divides CKV by 32, which moves on every sixteenth CKV2 toggle."""
        delay = self.delay("ckv2", start) + self.p["counter"]["count_delay_s"]
        first = math.ceil(float(self.osc.phase(start - delay)) / 16)
        last = math.floor(float(self.osc.phase(stop - delay)) / 16)
        return self.osc.time_of(16.0 * np.arange(first, last + 1)) + delay

    def clk1g_edges(self, start, stop):
        """Core clock edges, one for every CKV rising edge, a divider delay later."""
        first = self.first_ckv_rise_after(start)
        last = self.first_ckv_rise_after(stop)
        ckv = self.ckv_rise(np.arange(first, last))
        return ckv + self.delay("clk1g", ckv)
