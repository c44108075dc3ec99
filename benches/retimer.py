# ============================================================================
#  retimer.py             Strobe counts, delays and latch margins
# ============================================================================

import argparse
import os
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
from clocks import logic_edges  # noqa: E402
from counter import used_pipeline  # noqa: E402
from measure import MeasureError, crossings, print_figure, read_wrdata  # noqa: E402

FEWEST_FREF_EDGES = 4

# Each pipeline's strobe latch is clocked by ckvb and fed by its slave,
# sr for cap_rise and yf for cap_fall.
DATA = {"rise": "sr", "fall": "yf"}


def column(waves, name):
    if name not in waves:
        raise MeasureError(f"the waveform file has no column {name}")
    return waves[name]


def latch_margins(data_rise, clock_rises, clock_falls):
    """Setup and hold of one strobe latch for a data edge that arms it.

    The latch fires while the clock is high and the data is high. The data
    must rise after the clock has fallen (hold), so that the strobe does not
    fire half a period early, and before the clock rises again (setup), so
    that the clock and not the data times the strobe.
    """
    before = clock_falls[clock_falls < data_rise]
    after = clock_rises[clock_rises > data_rise]
    if before.size == 0 or after.size == 0:
        raise MeasureError(f"the data edge at {data_rise:.4g} s has no clock edge on one side")
    return after[0] - data_rise, data_rise - before[-1]


def figures(waves):
    """Strobe errors, strobe delays and latch margins of one run."""
    time = column(waves, "time")
    vdd = float(np.median(column(waves, "supply")))
    if not 1.0 < vdd < 2.5:
        raise MeasureError(f"supply of {vdd} V is not a SKY130 core supply")
    level = 0.5 * vdd

    fref_rises, _ = logic_edges(time, column(waves, "v(fref)"), vdd)
    if fref_rises.size < FEWEST_FREF_EDGES:
        raise MeasureError(f"{fref_rises.size} FREF edges are too few")
    ckv_rises, ckv_falls = logic_edges(time, column(waves, "v(ckv)"), vdd)
    period = float(np.median(np.diff(ckv_rises)))
    clock = column(waves, "ckvb")
    clock_rises, clock_falls = crossings(time, clock, level, "rise"), crossings(time, clock, level, "fall")
    decisions = {"rise": clock_falls, "fall": crossings(time, column(waves, "ckvd"), level, "fall")}
    strobes = {name: logic_edges(time, column(waves, f"v({name})"), vdd)[0] for name in ("cap_rise", "cap_fall", "ckr")}
    data = {kind: logic_edges(time, column(waves, name), vdd)[0] for kind, name in DATA.items()}

    # one edge of each strobe for every FREF edge
    errors = 0
    for start, stop in zip(fref_rises[:-1], fref_rises[1:]):
        for rises in strobes.values():
            errors += abs(int(np.count_nonzero((rises > start) & (rises <= stop))) - 1)

    # Margins and delays come from the pipeline that the FREF edge is used on.
    setup, hold = [], []
    delays = {"cap_rise": [], "cap_fall": [], "ckr": []}
    for fref_rise in fref_rises[:-1]:
        kind, _ = used_pipeline(fref_rise, decisions["rise"], decisions["fall"])
        armed = data[kind][(data[kind] > fref_rise) & (data[kind] < fref_rise + 4 * period)]
        if armed.size == 0:
            errors += 1
            continue
        latch_setup, latch_hold = latch_margins(armed[0], clock_rises, clock_falls)
        setup.append(latch_setup)
        hold.append(latch_hold)
        names = ("cap_rise", "ckr") if kind == "rise" else ("cap_fall",)
        for name in names:
            later = strobes[name][strobes[name] > armed[0]]
            launch = ckv_falls[ckv_falls < later[0]] if later.size else np.array([])
            if launch.size == 0:
                errors += 1
                continue
            delays[name].append(later[0] - launch[-1])

    if not setup:
        raise MeasureError("no FREF edge armed a strobe latch")
    result = {
        "strobe_errors": errors,
        "setup_margin_ps": 1e12 * min(setup),
        "hold_margin_ps": 1e12 * min(hold),
    }
    for name, values in delays.items():
        if values:
            result[f"{name}_delay_ps"] = 1e12 * max(values)
    result["f_ckv_ghz"] = 1e-9 / period
    return result


def main(arguments=None):
    parser = argparse.ArgumentParser(description="retimer figures from retimer_TAG.txt in $SIGNOFF_DIR")
    parser.add_argument("tags", nargs="+", help="one run for each tag")
    options = parser.parse_args(arguments)
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasureError("SIGNOFF_DIR is not set")

    every = {tag: figures(read_wrdata(pathlib.Path(folder) / f"retimer_{tag}.txt")) for tag in options.tags}
    for tag, result in every.items():
        for name, value in result.items():
            print_figure(f"{name}_{tag}", value)

    # worst of every run
    print_figure("strobe_errors", sum(result["strobe_errors"] for result in every.values()))
    print_figure("setup_margin_ps", min(result["setup_margin_ps"] for result in every.values()))
    print_figure("hold_margin_ps", min(result["hold_margin_ps"] for result in every.values()))


if __name__ == "__main__":
    main()
