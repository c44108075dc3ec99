#!/usr/bin/env python3
# ============================================================================
#  plot_dco.py            Tuning curve from dco bench waveforms
# ============================================================================

"""Usage: plot_dco.py OUT.png VIEW CORNER LABEL=RUN_FOLDER [LABEL=RUN_FOLDER ...]

Each RUN_FOLDER holds the wave.txt of one run of the dco bench, for example
python3 benches/plot_dco.py doc/plots/dco_tuning.png schematic "tt, ss, ff" "ff -40 C=run_ff" "tt -40 C=run_cold" "tt 125 C=run_hot" "ss 125 C=run_ss"
"""

import pathlib
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import dco  # noqa: E402
from measure import MeasureError, read_wrdata  # noqa: E402

RANGE_GHZ = (1.95, 2.05)
TOP_GHZ = 2.3
COLOURS = ("tab:blue", "tab:red", "tab:green", "tab:purple")


def runs(arguments):
    for argument in arguments:
        label, _, folder = argument.partition("=")
        if not folder:
            raise MeasureError(f"'{argument}' is not LABEL=RUN_FOLDER")
        yield label, dco.code_frequencies(read_wrdata(pathlib.Path(folder) / "wave.txt"))


def main(argv):
    if len(argv) < 5:
        raise SystemExit(__doc__)
    out, view, corner, *pairs = argv[1:]
    figure, (pvt_axis, acq_axis) = plt.subplots(1, 2, figsize=(8, 3.6), dpi=90)
    labels = []
    for colour, (label, frequencies) in zip(COLOURS, runs(pairs)):
        labels.append(label)
        for axis, points in (
            (pvt_axis, [(code[0], f) for code, f in frequencies.items() if code[1:] in ((0, 0), (dco.ACQ_FULL, dco.TRK_FULL))]),
            (acq_axis, [(code[1], f) for code, f in frequencies.items() if code[0] == dco.PVT_MIDDLE and code[2] == 0]),
        ):
            for first_label, (code, hertz) in enumerate(sorted(points)):
                axis.plot(code, hertz / 1e9, "o", color=colour, markersize=3, label=label if not first_label else None)
        bands = sorted((code[0], code[1:]) for code in frequencies if code[1:] in ((0, 0), (dco.ACQ_FULL, dco.TRK_FULL)))
        for pvt in sorted({pvt for pvt, _ in bands}):
            ends = [frequencies.get(dco.high(pvt)), frequencies.get(dco.low(pvt))]
            if None not in ends:
                pvt_axis.plot([pvt, pvt], [ends[0] / 1e9, ends[1] / 1e9], color=colour, linewidth=1)
        for acq in sorted(code[1] for code in frequencies if code[0] == dco.PVT_MIDDLE and code[2] == dco.TRK_FULL):
            ends = [frequencies[dco.high(dco.PVT_MIDDLE, acq)], frequencies[dco.low(dco.PVT_MIDDLE, acq)]]
            acq_axis.plot([acq, acq], [ends[0] / 1e9, ends[1] / 1e9], color=colour, linewidth=1)
    pvt_axis.axhline(TOP_GHZ, color="grey", linewidth=0.6, linestyle=":")
    for axis in (pvt_axis, acq_axis):
        for edge in RANGE_GHZ:
            axis.axhline(edge, color="grey", linewidth=0.6, linestyle="--")
        axis.set_ylabel("frequency (GHz)")
        axis.grid(linewidth=0.3)
        axis.legend(fontsize=7)
    pvt_axis.set_xlabel("PVT code (bar: acquisition and tracking span)")
    acq_axis.set_xlabel(f"acquisition code at PVT {dco.PVT_MIDDLE} (bar: tracking span)")
    figure.suptitle(f"dco tuning, dco bench, {view}, {corner}, {' and '.join(labels)}", fontsize=9)
    figure.tight_layout()
    figure.savefig(out)


if __name__ == "__main__":
    main(sys.argv)
