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
        self.bits = np.asarray(oscillator["inverse_square_bits"], float)
        self.cell = oscillator["inverse_square_cell"]
        self.pushing = oscillator["pushing_per_v"]
        self.temperature_coefficient = oscillator["temperature_per_c"]
        self.vdd0 = oscillator["vdd"]
        self.temp0 = oscillator["temp"]
        self.environment = environment
        self.events = []
        self.start = (0.0, 0.0, dict(zip(BANKS, codes)))
        self.valid = 0
        self.times = np.zeros(0)
        self.phases = np.zeros(0)
        self.rates = np.zeros(0)
        self.states = []
        self.sequence = 0
        self._update()

    def frequency(self, codes, time):
        bits = [(codes["pvt"] >> bit) & 1 for bit in range(5)] + [(codes["acq"] >> bit) & 1 for bit in range(6)]
        inverse = self.constant + float(self.bits @ np.array(bits, float)) + self.cell * codes["cells"]
        if inverse <= 0:
            raise ModelError(f"codes {codes} give no oscillator frequency")
        vdd, temp = self.environment(time)
        return (1 + self.pushing * (vdd - self.vdd0) + self.temperature_coefficient * (temp - self.temp0)) \
            / math.sqrt(inverse)

    def add(self, time, bank, value=None):
        """A bank code that takes effect at a time, or with bank 'env' a fresh environment."""
        if time < self.start[0]:
            raise ModelError("an event lands before the oscillator's kept history")
        self.sequence += 1
        index = bisect.bisect_right([event[:2] for event in self.events], (time, self.sequence))
        self.events.insert(index, (time, self.sequence, bank, value))
        self.valid = min(self.valid, index)

    def _update(self):
        if self.valid == len(self.events) and len(self.states) == len(self.events) + 1:
            return
        if self.valid == 0:
            time, phase, codes = self.start
            times, phases, rates, states = [time], [phase], [self.frequency(codes, time)], [dict(codes)]
        else:
            keep = self.valid + 1
            times, phases = list(self.times[:keep]), list(self.phases[:keep])
            rates, states = list(self.rates[:keep]), self.states[:keep]
        for time, _, bank, value in self.events[self.valid:]:
            codes = dict(states[-1])
            if bank != "env":
                codes[bank] = value
            phases.append(phases[-1] + rates[-1] * (time - times[-1]))
            times.append(time)
            rates.append(self.frequency(codes, time))
            states.append(codes)
        self.times, self.phases, self.rates, self.states = np.array(times), np.array(phases), np.array(rates), states
        self.valid = len(self.events)

    def phase(self, time):
        """Tank phase in cycles at a time or an array of times."""
        self._update()
        index = np.maximum(np.searchsorted(self.times, time, side="right") - 1, 0)
        return self.phases[index] + self.rates[index] * (np.asarray(time) - self.times[index])

    def time_of(self, phase):
        """Time at which the tank reaches a phase, for a phase or an array of phases."""
        self._update()
        index = np.maximum(np.searchsorted(self.phases, phase, side="right") - 1, 0)
        return self.times[index] + (np.asarray(phase) - self.phases[index]) / self.rates[index]

    def rate(self, time):
        self._update()
        return float(self.rates[max(int(np.searchsorted(self.times, time, side="right")) - 1, 0)])

    def codes(self, time):
        self._update()
        return dict(self.states[max(int(np.searchsorted(self.times, time, side="right")) - 1, 0)])

    def forget(self, before):
        """Drop events before a time, keeping the state there, so that the searches stay short."""
        self._update()
        count = bisect.bisect_left([event[0] for event in self.events], before)
        if count < 64:
            return
        self.start = (float(self.times[count]), float(self.phases[count]), dict(self.states[count]))
        del self.events[:count]
        self.times, self.phases, self.rates = self.times[count:], self.phases[count:], self.rates[count:]
        self.states = self.states[count:]
        self.valid = len(self.events)


# ----------------------------------------------------------------------------
#  Clock paths, retimer, counter and TDC
# ----------------------------------------------------------------------------


class Blocks:
    """Edge times of CKV, CKV2, the strobes and CKR, the captured counts and the TDC code at one FREF edge."""

    def __init__(self, parameters, oscillator, environment):
        self.p = parameters
        self.osc = oscillator
        self.environment = environment
        self.levels = int(parameters["tdc"]["levels"])

    def delay(self, name, time):
        vdd = self.environment(time)[0]
        clocks = self.p["clocks"]
        return clocks[f"{name}_delay_s"] + clocks[f"{name}_delay_per_v"] * (vdd - self.p["oscillator"]["vdd"])

    # CKV edge k follows tank crossing k (rising) or k + 1/2 (falling)

    def ckv_rise(self, k):
        tank = self.osc.time_of(np.asarray(k, float))
        return tank + self.delay("ckv_rise", tank)

    def ckv_fall(self, k):
        tank = self.osc.time_of(np.asarray(k, float) + 0.5)
        return tank + self.delay("ckv_fall", tank)

    def first_ckv_rise_after(self, time):
        k = math.floor(float(self.osc.phase(time - self.delay("ckv_rise", time)))) + 1
        while self.ckv_rise(k) <= time:
            k += 1
        while k > 0 and self.ckv_rise(k - 1) > time:
            k -= 1
        return k

    def first_ckv_fall_after(self, time):
        k = math.floor(float(self.osc.phase(time - self.delay("ckv_fall", time))) - 0.5) + 1
        while self.ckv_fall(k) <= time:
            k += 1
        while self.ckv_fall(k - 1) > time:
            k -= 1
        return k

    def ckv_phase(self, time):
        """Phase of the CKV rising edges at a time, in periods, as read from the edges around it."""
        k = self.first_ckv_rise_after(time)
        before, after = float(self.ckv_rise(k - 1)), float(self.ckv_rise(k))
        return k - 1 + (time - before) / (after - before)

    def retime(self, fref):
        """Strobe and CKR times for a FREF edge, from the pipelines' decision points."""
        r = self.p["retimer"]
        k_rise = self.first_ckv_rise_after(fref + r["decision_rise_s"])
        launch_rise = float(self.ckv_fall(k_rise))
        k_fall = self.first_ckv_fall_after(fref + r["decision_fall_s"])
        launch_fall = float(self.ckv_fall(k_fall + 1))
        return {"cap_rise": launch_rise + r["cap_rise_delay_s"], "cap_fall": launch_fall + r["cap_fall_delay_s"],
                "ckr": launch_rise + r["ckr_delay_s"], "sample_rise": k_rise, "sample_fall": k_fall}

    def ckr_fall(self, fref_fall):
        r = self.p["retimer"]
        k = self.first_ckv_rise_after(fref_fall + r["decision_rise_s"])
        return float(self.ckv_rise(k)) + r["ckr_fall_delay_s"]

    def count(self, strobe):
        """Count word captured by a strobe: CKV2 toggles on every tank rising crossing, and the upper bits
        settle a count delay after a CKV2 rising edge, so a strobe inside that delay takes the old upper bits."""
        cml = self.delay("ckv2", strobe)
        toggles = math.floor(float(self.osc.phase(strobe - cml)))
        settled = math.floor(float(self.osc.phase(strobe - cml - self.p["counter"]["count_delay_s"])))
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
