# ============================================================================
#  noise_plot.py          Core-clock phase noise by source
# ============================================================================

import json
import pathlib
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

SOURCES = (("dco", "oscillator"), ("tdc", "TDC quantisation"), ("dsm", "delta-sigma"),
           ("reference", "reference (assumed)"), ("supply", "supply (assumed 100 nV/rtHz)"))


def plot(run, output, title):
    data = json.loads(pathlib.Path(run).read_text())
    curves, figures = data["curves"], data["figures"]
    offset = np.asarray(curves["offset_hz"])
    figure, axes = plt.subplots(figsize=(6.4, 4.0), dpi=100)
    for key, label in SOURCES:
        axes.semilogx(offset, curves[key], lw=1.2, label=f"{label}, {figures[f'jitter_{key}_ps']:.2f} ps")
    axes.semilogx(offset, curves["total"], "k", lw=2, label=f"total, {figures['jitter_rms_ps']:.2f} ps rms")
    axes.set_xlim(offset[0], offset[-1])
    axes.set_ylim(-180, -80)
    axes.set_xlabel("offset from the core clock (Hz)")
    axes.set_ylabel("L(f) (dBc/Hz)")
    axes.set_title(title, fontsize=9)
    axes.grid(True, which="both", lw=0.3)
    axes.legend(fontsize=7, loc="lower left")
    figure.tight_layout()
    figure.savefig(output)


if __name__ == "__main__":
    if len(sys.argv) != 4:
        raise SystemExit("usage: python3 -m model.noise_plot RUN/noise.json OUTPUT.png 'title naming the run'")
    plot(*sys.argv[1:])
