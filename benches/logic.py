#!/usr/bin/env python3
# ============================================================================
#  logic.py               Logic bench: reset test and model cases
# ============================================================================

import json
import os
import pathlib
import re
import resource
import subprocess
import sys
import time

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path[:0] = [str(ROOT), str(ROOT / "tb")]

import logic_cases  # noqa: E402
from model import ports, report, run  # noqa: E402
from model.waveform import ModelError  # noqa: E402

PLANT = ROOT / "benches" / "logic_plant_tt.json"
RESET_BENCH = ROOT / "tb" / "knipl_reset_tb.sv"


def folder():
    path = pathlib.Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic"))
    path.mkdir(parents=True, exist_ok=True)
    return path


def reset_test(work):
    """The Icarus reset test, whose own count of unknown outputs is the figure."""
    image = work / "knipl_reset_tb.vvp"
    built = subprocess.run(["iverilog", "-g2012", "-o", str(image), *map(str, ports.SOURCES), str(RESET_BENCH)],
                           capture_output=True, text=True)
    if built.returncode != 0:
        raise ModelError(f"the reset test does not build: {built.stderr.strip()[:400]}")
    done = subprocess.run(["vvp", "-n", str(image)], cwd=work, capture_output=True, text=True)
    (work / "reset_test.log").write_text(done.stdout + done.stderr)
    found = re.findall(r"^logic\.unknown_outputs = (\d+)$", done.stdout, re.M)
    if len(found) != 1:
        raise ModelError(f"the reset test printed no count of unknown outputs (exit {done.returncode})")
    return int(found[0])


def describe(values):
    return ", ".join(f"{key} {value:.4g}" for key, value in values.items())


def main():
    work = folder()
    started = resource.getrusage(resource.RUSAGE_CHILDREN)
    clock = time.process_time()

    report.figure("unknown_outputs", reset_test(work))

    measured = json.loads(PLANT.read_text())
    offset = measured["retimer"]["decision_rise_s"] - measured["tdc"]["offset_rise_s"]
    shift = logic_cases.replica_shift(measured)
    print(f"logic: the retimer decides {offset * 1e12:.1f} ps after the TDC's zero in the plant's figures; "
          + ("the plant moves the zero onto the decision in place of the FREF replica" if shift else "no shift"))
    plant = logic_cases.plant(measured)
    results = run.simulate(work, plant, logic_cases.runs())
    outcomes = logic_cases.judge(results, plant)
    for name, passed, values in outcomes:
        if passed:
            print(f"logic: case {name} passed: {describe(values)}")
        else:
            print(f"logic: case {name} MISSED: {values}")
    failed = [name for name, passed, _ in outcomes if not passed]
    if failed:
        print(f"logic: listed misses: {' '.join(failed)}")

    ended = resource.getrusage(resource.RUSAGE_CHILDREN)
    report.figure("cases", len(outcomes))
    report.figure("failures", len(failed))
    report.figure("cpu_s", ended.ru_utime + ended.ru_stime - started.ru_utime - started.ru_stime
                  + time.process_time() - clock)


if __name__ == "__main__":
    try:
        main()
    except ModelError as error:
        print(f"logic: {error}", file=sys.stderr)
        sys.exit(1)
