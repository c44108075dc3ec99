#!/usr/bin/env python3
# ============================================================================
#  plot_lock.py           Lock plot and lock time from a cosim log
# ============================================================================

import argparse
import pathlib
import sys

import numpy as np

COLUMNS = ["time_ps", "gear", "phase_error", "pvt", "acq", "integrator", "trk",
           "check_fail", "held", "restart", "locked"]
GEAR_NAMES = {1: "PVT", 2: "acquisition", 3: "tracking"}
LOCK_PS = 20.0
LOCK_CYCLES = 64


class LogError(RuntimeError):
    pass


# ----------------------------------------------------------------------------
#  Log reading
# ----------------------------------------------------------------------------

def read_log(path):
    """Columns of a knipl_cosim log as integer arrays, without the rows that reset leaves unknown."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise LogError(f"{path}: no such log")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if not lines or lines[0].split() != COLUMNS:
        raise LogError(f"{path}: header must be '{' '.join(COLUMNS)}'")

    # Icarus writes x for registers that reset has not reached yet
    body = lines[1:]
    while body and any(word in ("x", "z") for word in body[0].split()):
        body = body[1:]
    try:
        rows = np.array([[int(word) for word in line.split()] for line in body], dtype=np.int64)
    except ValueError as error:
        raise LogError(f"{path}: {error}") from None
    if rows.ndim != 2 or rows.shape[0] < 2 or rows.shape[1] != len(COLUMNS):
        raise LogError(f"{path}: need at least two rows of {len(COLUMNS)} integers")
    return {name: rows[:, index] for index, name in enumerate(COLUMNS)}


def reference_period_ps(log):
    """Median spacing of the logged CKR edges."""
    return float(np.median(np.diff(log["time_ps"])))


def phase_error_ps(log, fcw):
    """The logic's phase word in ps, with no value where the word was held."""
    period_ps = reference_period_ps(log) / fcw
    return np.where(log["held"] != 0, np.nan, log["phase_error"] / 1024.0 * period_ps)


def lock_index(error_ps, gear):
    """Index of the cycle that completes the first 64 tracking cycles under 20 ps, or None."""
    clean = 0
    for index, (error, now) in enumerate(zip(error_ps, gear)):
        clean = clean + 1 if (now == 3 and abs(error) < LOCK_PS) else 0
        if clean == LOCK_CYCLES:
            return index
    return None


def gear_changes(log):
    changes = np.nonzero(np.diff(log["gear"]))[0] + 1
    return [(int(log["time_ps"][index]), int(log["gear"][index])) for index in changes]


# ----------------------------------------------------------------------------
#  Plot
# ----------------------------------------------------------------------------

def plot(log, error_ps, lock_at, title, output):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    time_us = log["time_ps"] * 1e-6
    figure, (full, zoom) = plt.subplots(2, 1, figsize=(7.0, 5.0), sharex=True)
    for axis in (full, zoom):
        axis.plot(time_us, error_ps, lw=0.7, color="tab:blue")
        for change_ps, gear in gear_changes(log):
            axis.axvline(change_ps * 1e-6, color="grey", lw=0.8, ls="--")
        axis.grid(alpha=0.3)
    for change_ps, gear in gear_changes(log):
        full.text(change_ps * 1e-6, 1.02, GEAR_NAMES.get(gear, str(gear)),
                  transform=full.get_xaxis_transform(), fontsize=8, ha="left")
    zoom.axhspan(-LOCK_PS, LOCK_PS, color="tab:green", alpha=0.12, lw=0)
    zoom.set_ylim(-4 * LOCK_PS, 4 * LOCK_PS)
    if lock_at is not None:
        zoom.axvline(lock_at * 1e-6, color="tab:green", lw=1.0)
        zoom.text(lock_at * 1e-6, 3.2 * LOCK_PS, f" lock {lock_at * 1e-6:.2f} us", fontsize=8, color="tab:green")
    full.set_ylabel("phase error (ps)")
    zoom.set_ylabel("phase error (ps)")
    zoom.set_xlabel("time (us)")
    figure.suptitle(title, fontsize=10)
    figure.tight_layout()
    figure.savefig(output, dpi=90)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Lock plot and lock time from a knipl_cosim log")
    parser.add_argument("log")
    parser.add_argument("output")
    parser.add_argument("--fcw", type=float, required=True)
    parser.add_argument("--run", default="behavioural blocks, RTL in d_cosim, tt")
    arguments = parser.parse_args(argv)

    log = read_log(arguments.log)
    fcw = arguments.fcw
    error_ps = phase_error_ps(log, fcw)
    index = lock_index(error_ps, log["gear"])
    lock_at = None if index is None else int(log["time_ps"][index])
    tail = error_ps[-LOCK_CYCLES:]

    title = f"Lock from reset: {arguments.run}, FCW {fcw:.4f}"
    plot(log, error_ps, lock_at, title, arguments.output)

    for change_ps, gear in gear_changes(log):
        print(f"gear_{GEAR_NAMES.get(gear, gear)}_us = {change_ps * 1e-6:.4f}")
    print(f"fcw = {fcw:.6f}")
    print(f"cycles = {len(log['time_ps'])}")
    print(f"lock_us = {lock_at * 1e-6:.4f}" if lock_at is not None else "lock_us = nan")
    flagged = np.nonzero(log["locked"])[0]
    print(f"locked_flag_us = {log['time_ps'][flagged[0]] * 1e-6:.4f}" if flagged.size else "locked_flag_us = nan")
    print(f"final_phase_error_rms_ps = {np.sqrt(np.nanmean(tail ** 2)):.2f}")
    print(f"final_phase_error_max_ps = {np.nanmax(np.abs(tail)):.2f}")
    return 0 if lock_at is not None else 1


if __name__ == "__main__":
    sys.exit(main())
