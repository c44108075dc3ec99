# ============================================================================
#  ports.py               Model to RTL port map
# ============================================================================

import pathlib

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]

TOPLEVEL = "knipl_logic"
MODULES = ("synchroniser", "tdc_decode", "phase_detect", "normaliser", "loop_filter", "dsm2", "sequencer",
           "gain_cal", "lock_detect", "watchdog", "regs", "knipl_logic")
SOURCES = [ROOT / "rtl" / f"{name}.sv" for name in MODULES]
FCW_FRACTION_BITS = 16
CELLS = 16

# register map
ADDRESS_CONTROL = 0x0
ADDRESS_FCW     = 0x1
ADDRESS_STATUS  = 0x6
ADDRESS_CAL     = 0x7
ADDRESS_OUTAGE  = 0x8
ADDRESS_CODES   = 0x9
READ_CYCLE      = (ADDRESS_STATUS, ADDRESS_CAL, ADDRESS_OUTAGE, ADDRESS_CODES)

# nominal calibration words, 10.6
N_TRK_NOMINAL      = 33302
STEP_RATIO_NOMINAL = 294


def unsigned(handle):
    value = handle.value
    return int(value.to_unsigned()) if hasattr(value, "to_unsigned") else int(value)


def fcw_word(fcw):
    """The FCW register word for a frequency command word, 16 fraction bits."""
    return round(fcw * (1 << FCW_FRACTION_BITS))


def fcw_value(fcw):
    """The frequency command word that the logic really holds, after its word's rounding."""
    return fcw_word(fcw) / (1 << FCW_FRACTION_BITS)


def status_fields(word):
    """Fields of the status register."""
    return {"mode": word & 7, "locked": (word >> 3) & 1, "en": (word >> 4) & 1, "cal_ok": (word >> 5) & 1,
            "cal_failed": (word >> 6) & 1, "manual": (word >> 7) & 1, "fcw_refused": (word >> 8) & 1,
            "missing": (word >> 9) & 1, "long_outage": (word >> 10) & 1}


def cal_fields(word):
    """Calibrated tracking cells per reference frequency and acquisition over tracking step."""
    return {"n_trk": (word & 0xFFFF) / 64, "step_ratio": (word >> 16) / 64}


class LogicPorts:
    """The only place that names the logic's ports.

    The model calls these methods at the times of its own edges: start and
    release around reset, fref and ckr on their edges, ckv32 on the counter's
    divide-by-32 edges, words once the TDC code and both count captures are
    stable, codes after each falling CKR edge (the loop clock), and the
    register port around the FREF edges."""

    def __init__(self, dut):
        self.dut = dut
        self.levels = len(dut.q)

    def start(self, fcw):
        dut = self.dut
        dut.rst_n.value = 1
        dut.ckr.value = 0
        dut.fref.value = 0
        dut.ckv32.value = 0
        dut.fcw.value = fcw_word(fcw)
        dut.q.value = 0
        dut.count_rise.value = 0
        dut.count_fall.value = 0
        dut.preset_en.value = 0
        dut.preset_pvt.value = 0
        dut.preset_acq.value = 0
        dut.preset_trk.value = 0
        dut.reg_write.value = 0
        dut.reg_address.value = 0
        dut.reg_write_data.value = 0

    def reset(self):
        """Asserts the asynchronous reset with a falling edge, which a two-state simulator needs to see it."""
        self.dut.rst_n.value = 0

    def release(self):
        self.dut.rst_n.value = 1

    def ckr(self, level):
        self.dut.ckr.value = level

    def fref(self, level):
        self.dut.fref.value = level

    def ckv32(self, level):
        self.dut.ckv32.value = level

    def words(self, code, count_rise, count_fall):
        if len(code) != self.levels:
            raise ValueError(f"the logic takes {self.levels} TDC levels, the model gave {len(code)}")
        bits = np.asarray(code, np.uint8)[::-1]
        packed = np.packbits(bits)
        self.dut.q.value = int.from_bytes(packed.tobytes(), "big") >> (8 * packed.size - bits.size)
        self.dut.count_rise.value = int(count_rise)
        self.dut.count_fall.value = int(count_fall)

    def write(self, address, data):
        """Present a register write for the next rising FREF edge."""
        self.dut.reg_write.value = 1
        self.dut.reg_address.value = address
        self.dut.reg_write_data.value = data

    def address(self, address):
        """Present a read address, whose data follows the next rising FREF edge."""
        self.dut.reg_write.value = 0
        self.dut.reg_address.value = address

    def read(self):
        return unsigned(self.dut.reg_read_data)

    def codes(self):
        """PVT code, acquisition code and the number of tracking cells switched in."""
        dut = self.dut
        return {"pvt": unsigned(dut.pvt), "acq": unsigned(dut.acq), "cells": bin(unsigned(dut.trk)).count("1")}

    def status(self):
        """Gear, output gate, lock flag and the logic's own phase error word (2^-10 periods). The gate is an
        output of the circuit; the rest serves the log and diagnosis, and no figure is read from it."""
        found = {}
        for key, name in (("gear", "gear"), ("en", "en"), ("locked", "locked"), ("logic_error", "phase_error")):
            handle = getattr(self.dut, name, None)
            found[key] = -1 if handle is None else unsigned(handle)
        if found["logic_error"] >= 1 << 15:
            found["logic_error"] -= 1 << 16
        return found

    def probe(self, path):
        """An inner signal by its dotted path below the logic, unsigned, for diagnosis only."""
        handle = self.dut
        for name in path.split("."):
            handle = getattr(handle, name)
        return unsigned(handle)
