# ============================================================================
#  outstage.py            Core clock pulse widths under a swept enable
# ============================================================================

import argparse
import os
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
from measure import MeasureError, crossings, print_figure, pulse_widths, read_wrdata  # noqa: E402

# The enable passes two flops and a latch, so it reaches clk_core at most
# two and a half clk1g periods after it changes. Three periods are allowed.
LATENCY_PERIODS = 3.0


def column(waves, name):
    if name not in waves:
        raise MeasureError(f"the waveform file has no column {name}")
    return waves[name]


def runt_pulses(time, value, vdd):
    """Excursions of clk_core that cross 10% of vdd or 90% of vdd but not both."""
    low, high = 0.1 * vdd, 0.9 * vdd
    count = 0
    rises, falls = crossings(time, value, low, "rise"), crossings(time, value, low, "fall")
    # An excursion that the end of the record cuts short is not judged.
    for start in rises:
        later = falls[falls > start]
        if not later.size:
            continue
        inside = (time > start) & (time < later[0])
        if np.count_nonzero(inside) and value[inside].max() < high:
            count += 1
    falls, rises = crossings(time, value, high, "fall"), crossings(time, value, high, "rise")
    for start in falls:
        later = rises[rises > start]
        if not later.size:
            continue
        inside = (time > start) & (time < later[0])
        if np.count_nonzero(inside) and value[inside].min() > low:
            count += 1
    return count


def figures(waves):
    """Figures of one run, from the columns of its waveform file."""
    time = column(waves, "time")
    clock = column(waves, "v(clk_core)")
    enable = column(waves, "v(en)")
    source = column(waves, "v(clk1g)")
    vdd = float(np.median(column(waves, "v(vsrc)")))
    if not 1.0 < vdd < 2.5:
        raise MeasureError(f"supply of {vdd} V is not a SKY130 core supply")
    level = vdd / 2

    periods = np.diff(crossings(time, source, level, "rise"))
    if periods.size < 8:
        raise MeasureError("clk1g has too few periods")
    period = float(np.median(periods))

    en_rises = crossings(time, enable, level, "rise")
    en_falls = crossings(time, enable, level, "fall")
    if en_rises.size == 0 or en_falls.size == 0:
        raise MeasureError("the enable never rises and falls")

    # The gate state at power-up is arbitrary, so clk_core counts from the
    # first enable edge, by when the enable has been low for some periods.
    start = min(en_rises[0], en_falls[0])
    window = time >= start
    time, clock = time[window], clock[window]
    high, low = pulse_widths(time, clock, level)
    if high.size < 2 or low.size < 2:
        raise MeasureError("clk_core has no complete pulses")
    clock_rises = crossings(time, clock, level, "rise")
    latency = LATENCY_PERIODS * period

    # clk_core must rise while the enable is high and be still once it is low
    silent = 0
    for rise in en_rises[en_rises + latency < time[-1]]:
        fall = en_falls[en_falls > rise]
        stop = (fall[0] if fall.size else time[-1]) + latency
        if not np.any((clock_rises > rise) & (clock_rises <= stop)):
            silent += 1
    stray = 0
    for fall in en_falls:
        rise = en_rises[en_rises > fall]
        stop = rise[0] if rise.size else time[-1]
        stray += int(np.count_nonzero((clock_rises > fall + latency) & (clock_rises < stop)))

    return {
        "min_pulse_ns": 1e9 * min(high.min(), low.min()),
        "min_high_ns": 1e9 * high.min(),
        "min_low_ns": 1e9 * low.min(),
        "en_changes": en_rises.size + en_falls.size,
        "clk_core_pulses": high.size,
        "runt_pulses": runt_pulses(time, clock, vdd),
        "silent_windows": silent,
        "stray_pulses": stray,
    }


def main(arguments=None):
    parser = argparse.ArgumentParser(description="pulse widths from outstage_TAG.txt in $SIGNOFF_DIR")
    parser.add_argument("tags", nargs="+", help="one run for each tag")
    options = parser.parse_args(arguments)
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasureError("SIGNOFF_DIR is not set")

    every = {tag: figures(read_wrdata(pathlib.Path(folder) / f"outstage_{tag}.txt")) for tag in options.tags}
    for tag, result in every.items():
        for name, value in result.items():
            print_figure(f"{name}_{tag}", value)

    # worst of every run
    for name in ("min_pulse_ns", "min_high_ns", "min_low_ns"):
        print_figure(name, min(result[name] for result in every.values()))
    for name in ("runt_pulses", "silent_windows", "stray_pulses"):
        print_figure(name, sum(result[name] for result in every.values()))


if __name__ == "__main__":
    main()
