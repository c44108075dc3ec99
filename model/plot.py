#!/usr/bin/env python3
# ============================================================================
#  plot.py                Lock plot from the model's results
# ============================================================================

import argparse
import pathlib
import sys

import numpy as np

from . import figures, run
from .waveform import ModelError

GEAR_NAMES = {1: "PVT", 2: "acquisition", 3: "tracking"}


def lock_plot(results, path, title):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(2, 1, figsize=(8, 6), sharex=True)
    for label, colour in (("low", "tab:blue"), ("high", "tab:red")):
        record = run.case(results, f"lock_{label}")
        error = run.locked_error(record, slice(-figures.OFFSET_CYCLES, None))
        time_us = (record["nominal"] - float(record["release_s"])) * 1e6
        lock_us = (figures.lock_time(record["nominal"], error) - float(record["release_s"])) * 1e6
        fcw = float(record["fcw"])
        axes[0].plot(time_us, error * 1e12, colour, linewidth=0.8, label=f"FCW {fcw:g}, lock at {lock_us:.2f} us")
        axes[0].axvline(lock_us, color=colour, linestyle=":")
        axes[1].plot(time_us, record["gear"], colour, linewidth=0.8)
    axes[0].axhline(20, color="grey", linestyle="--", linewidth=0.6)
    axes[0].axhline(-20, color="grey", linestyle="--", linewidth=0.6)
    axes[0].set_yscale("symlog", linthresh=20)
    axes[0].set_ylabel("CKV phase error (ps)")
    axes[0].legend(loc="upper right")
    axes[0].set_title(title)
    axes[1].set_yticks(list(GEAR_NAMES), list(GEAR_NAMES.values()))
    axes[1].set_xlabel("time from reset release (us)")
    axes[1].set_xlim(left=0)
    figure.tight_layout()
    figure.savefig(path, dpi=110)
    plt.close(figure)


def main():
    parser = argparse.ArgumentParser(description="Lock plot from the model's results file")
    parser.add_argument("results")
    parser.add_argument("plot")
    parser.add_argument("--title", default="Lock from reset, edge-by-edge model with the RTL (cocotb)")
    arguments = parser.parse_args()
    try:
        lock_plot(run.load(arguments.results), pathlib.Path(arguments.plot), arguments.title)
    except ModelError as error:
        print(f"plot: {error}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
