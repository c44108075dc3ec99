# ============================================================================
#  divider.py             Division ratio and duty of a clock block
# ============================================================================

import argparse
import os
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
from clocks import cycle_counts, edges, logic_edges, worst_count, worst_duty, worst_from_half  # noqa: E402
from measure import MeasureError, print_figure, read_wrdata  # noqa: E402

# A tank swings at least 0.7 V across its two sides, so its edges are taken
# where the difference passes 0.1 V either way of zero.
TANK_THRESHOLD = 0.1

# At least this many output cycles must be counted.
FEWEST_CYCLES = 8


def column(waves, name):
    if name not in waves:
        raise MeasureError(f"the waveform file has no column {name}")
    return waves[name]


def figures(waves, nominal):
    """Ratio, duty and input frequency of one run, from its waveform columns."""
    time = column(waves, "time")
    vdd = float(np.median(column(waves, "supply")))
    if not 1.0 < vdd < 2.5:
        raise MeasureError(f"supply of {vdd} V is not a SKY130 core supply")
    if "tank" in waves:
        input_rises, _ = edges(time, waves["tank"], -TANK_THRESHOLD, TANK_THRESHOLD)
    else:
        input_rises, _ = logic_edges(time, column(waves, "clock_in"), vdd)
    output_rises, output_falls = logic_edges(time, column(waves, "clock_out"), vdd)
    counts = cycle_counts(input_rises, output_rises)
    if counts.size < FEWEST_CYCLES:
        raise MeasureError(f"{counts.size} output cycles are too few")
    inside = input_rises[(input_rises > output_rises[0]) & (input_rises <= output_rises[-1])]
    result = {
        "ratio": worst_count(counts, nominal),
        "duty_pct": worst_duty(output_rises, output_falls),
        "f_in_ghz": 1e-9 * (inside.size - 1) / (inside[-1] - inside[0]),
        "cycles": counts.size,
    }
    if "core" in waves:
        core_rises, core_falls = logic_edges(time, waves["core"], vdd)
        result["core_duty_pct"] = worst_duty(core_rises, core_falls)
    return result


def main(arguments=None):
    parser = argparse.ArgumentParser(description="ratio and duty from clock_TAG.txt in $SIGNOFF_DIR")
    parser.add_argument("nominal", type=int, help="input edges in each output cycle")
    parser.add_argument("tags", nargs="+", help="one run for each tag")
    options = parser.parse_args(arguments)
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasureError("SIGNOFF_DIR is not set")

    every = {tag: figures(read_wrdata(pathlib.Path(folder) / f"clock_{tag}.txt"), options.nominal)
             for tag in options.tags}
    for tag, result in every.items():
        for name, value in result.items():
            print_figure(f"{name}_{tag}", value)

    # worst of every run
    print_figure("ratio", worst_count([result["ratio"] for result in every.values()], options.nominal))
    print_figure("duty_pct", worst_from_half([result["duty_pct"] for result in every.values()]))
    if all("core_duty_pct" in result for result in every.values()):
        print_figure("core_duty_pct", worst_from_half([result["core_duty_pct"] for result in every.values()]))


if __name__ == "__main__":
    main()
