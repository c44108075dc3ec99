#!/usr/bin/env python3
# ============================================================================
#  noise.py               Jitter and spur estimates at one corner
# ============================================================================

import json
import os
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))
from model import noise_decks  # noqa: E402
from model.isf import NoiseError  # noqa: E402
from model.noise import estimate, print_figures  # noqa: E402
from model.noise_loop import FIRST_CUT, TRACKING  # noqa: E402


def main():
    try:
        folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
        corner, vdd, temp = os.environ["SIGNOFF_CORNER"], float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_TEMP"])
        measured = noise_decks.measure(folder, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], corner, vdd, temp)
        figures, curves = estimate(measured, TRACKING)
        first_cut, _ = estimate(measured, FIRST_CUT)
    except KeyError as missing:
        raise SystemExit(f"noise: the environment names no {missing}")
    except NoiseError as error:
        raise SystemExit(f"noise: {error}")

    measured_figures = {
        "dco_frequency_ghz": measured["frequency_hz"] / 1e9,
        "trk_step_khz": measured["trk_step_hz"] / 1e3,
        "tdc_step_ps": measured["tdc_step_s"] * 1e12,
        "isf_linearity_pct": 100 * measured["isf_linearity"],
        "reference_current_ma": measured["reference_current_a"] * 1e3,
        "jitter_first_cut_loop_ps": first_cut["jitter_rms_ps"],
        **{f"cpu_{name}_s": seconds for name, seconds in measured["cpu_s"].items()},
    }
    print_figures({**figures, **measured_figures})
    (folder / "noise.json").write_text(json.dumps(
        {"measured": measured, "figures": figures,
         "curves": {name: np.asarray(value).tolist() for name, value in curves.items()}}, indent=1))


if __name__ == "__main__":
    main()
