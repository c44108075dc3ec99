#!/usr/bin/env python3
# ============================================================================
#  tdc_zero.py            TDC zero against the retimer's decision points
# ============================================================================

import math
import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from knipl import (DRIVER_EDGE_S, HOLD_S, LEAD_S, MEASURE_S, Clock, measure_retimer,  # noqa: E402
                   measure_tdc, setting_starts, setup_from_environment)
from model import decks, fit, report  # noqa: E402
from model.waveform import ModelError, read_wrdata  # noqa: E402


def wrap(value, period):
    """Value folded into (-period/2, period/2]."""
    return value - period * math.ceil(value / period - 0.5)


def residues(tdc, retimer):
    """Each pipeline's decision point less the TDC's zero for the same CKV edge, in ps.

    Level 0 reads CKV offset after FREF, and the retimer samples FREF on the
    first CKV edge later than its decision point after FREF. A positive
    residue puts the decision after the TDC's zero."""
    period = retimer.get("period_s", math.nan)
    if not period > 0:
        raise ModelError("the retimer run gives no CKV period")
    found = {}
    for edge in ("rise", "fall"):
        zero = tdc.get(f"offset_{edge}_s", math.nan)
        decision = retimer.get(f"decision_{edge}_s", math.nan)
        if not (math.isfinite(zero) and math.isfinite(decision)):
            raise ModelError(f"the {edge} zero or decision is missing")
        found[f"tdc_zero_{edge}_ps"] = zero * 1e12
        found[f"decision_{edge}_ps"] = decision * 1e12
        found[f"residue_{edge}_ps"] = wrap(decision - zero, period) * 1e12
    found["residue_ps"] = max(abs(found["residue_rise_ps"]), abs(found["residue_fall_ps"]))
    return found


def base_frequency(runner):
    """Oscillator frequency at the base codes, which places the TDC run's second conversion."""
    schedule = fit.temperature_schedule()
    parameters = {"lead": LEAD_S, "hold": HOLD_S, "settings": len(schedule), "dvdd": 0.0, "push_time": 1.0,
                  "push_hold": HOLD_S}
    files = {"model_codes.sp": decks.stepped_codes(schedule, setting_starts(schedule), DRIVER_EDGE_S)}
    folder = runner.run("model_dco.sp", "dco_base", parameters, files=files)
    return fit.temperature(read_wrdata(folder / "dco.txt"), schedule, LEAD_S, HOLD_S, MEASURE_S)["frequency_base_hz"]


def main():
    clock = Clock()
    started = clock.now()
    setup = setup_from_environment()
    runner = decks.Runner(setup["folder"], setup["header"], setup["netlist"], setup["vdd"], setup["temp"])
    tdc, _ = measure_tdc(runner, setup, base_frequency(runner))
    retimer = measure_retimer(runner)
    for name, value in residues(tdc, retimer).items():
        report.figure(name, value)
    report.figure("tdc_step_ps", tdc["step_s"] * 1e12)
    report.figure("cpu_total_s", clock.now() - started)


if __name__ == "__main__":
    try:
        main()
    except ModelError as error:
        print(f"tdc_zero: {error}", file=sys.stderr)
        sys.exit(1)
