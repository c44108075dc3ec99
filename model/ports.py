# ============================================================================
#  ports.py               Model to RTL port map
# ============================================================================

import pathlib

ROOT = pathlib.Path(__file__).resolve().parents[1]

TOPLEVEL = "knipl_logic"
SOURCES = [ROOT / "rtl" / f"{name}.sv"
           for name in ("tdc_decode", "phase_detect", "loop_filter", "dsm2", "sequencer", "knipl_logic")]
FCW_FRACTION_BITS = 16
CELLS = 16


def unsigned(handle):
    value = handle.value
    return int(value.to_unsigned()) if hasattr(value, "to_unsigned") else int(value)


def fcw_word(fcw):
    """The FCW register word for a frequency command word, 16 fraction bits."""
    return round(fcw * (1 << FCW_FRACTION_BITS))


def fcw_value(fcw):
    """The frequency command word that the logic really holds, after its word's rounding."""
    return fcw_word(fcw) / (1 << FCW_FRACTION_BITS)


class LogicPorts:
    """The only place that names the logic's ports.

    The model calls these methods at the times of its own edges: start and
    release around reset, ckr on every CKR edge, words once the TDC code and
    both count captures are stable, and codes after each rising CKR edge.
    A register port on FREF or the watchdog's CKV/32 clock gets a method here
    that the testbench calls at the FREF edges or at Blocks.ckv32_edges."""

    def __init__(self, dut):
        self.dut = dut

    def start(self, fcw):
        dut = self.dut
        dut.rst_n.value = 0
        dut.ckr.value = 0
        dut.fcw.value = fcw_word(fcw)
        dut.q.value = 0
        dut.count_rise.value = 0
        dut.count_fall.value = 0
        dut.preset_en.value = 0
        dut.preset_pvt.value = 0
        dut.preset_acq.value = 0
        dut.preset_trk.value = 0

    def release(self):
        self.dut.rst_n.value = 1

    def ckr(self, level):
        self.dut.ckr.value = level

    def words(self, code, count_rise, count_fall):
        value = 0
        for level, bit in enumerate(code):
            value |= int(bit) << level
        self.dut.q.value = value
        self.dut.count_rise.value = int(count_rise)
        self.dut.count_fall.value = int(count_fall)

    def codes(self):
        """PVT code, acquisition code and the number of tracking cells switched in."""
        dut = self.dut
        return {"pvt": unsigned(dut.pvt), "acq": unsigned(dut.acq), "cells": bin(unsigned(dut.trk)).count("1")}

    def status(self):
        """Gear, enable and the logic's own phase error word (2^-10 periods), for the log and diagnosis only;
        no figure is read from the logic."""
        found = {}
        for key, name in (("gear", "gear"), ("en", "en"), ("logic_error", "phase_error")):
            handle = getattr(self.dut, name, None)
            found[key] = -1 if handle is None else unsigned(handle)
        if found["logic_error"] >= 1 << 15:
            found["logic_error"] -= 1 << 16
        return found
