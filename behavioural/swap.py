# ============================================================================
#  swap.py                Transistor loop with chosen behavioural stand-ins
# ============================================================================
# Development runs only: the signoff bench `loop` never takes a stand-in.

import argparse
import os
import pathlib
import sys
import time

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import loop  # noqa: E402

CORNERS = {"tt": ("tt", 1.8, 27, "typ"), "ss": ("ss", 1.71, 125, "high"), "ff": ("ff", 1.89, -40, "low")}
CELLS = ["coil", "dco", "ckv_buf", "div_cml", "div_out", "counter", "retimer", "tdc", "outstage"]


def prepare(folder, corner, stand_ins):
    process, vdd, temp, passives = CORNERS[corner]
    library = pathlib.Path(os.environ["PDK_ROOT"], "sky130A/libs.tech/combined/sky130.lib.spice")
    header = [f".lib {library} {process}", ".option seed=1", f".temp {temp}", f".param vdd={vdd}"]
    if passives != "typ":
        raise SystemExit("swap runs at ss and ff need signoff's passive corners: use signoff sim for those")
    (folder / "header.spice").write_text("\n".join(header) + "\n")
    cells = [cell for cell in CELLS if cell not in stand_ins]
    (folder / "cells.spice").write_text("\n".join((ROOT / "spice" / f"{cell}.sp").read_text() for cell in cells))
    (folder / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\n")
    os.environ["SPICE_USERINIT_DIR"] = str(folder)
    return {"folder": folder, "header": str(folder / "header.spice"), "netlist": str(folder / "cells.spice"),
            "corner": corner, "vdd": vdd, "stand_ins": [str(ROOT / "behavioural" / f"{cell}.sp") for cell in stand_ins]}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder")
    parser.add_argument("--stand-ins", default="", help="blocks taken from behavioural/, with commas between them")
    parser.add_argument("--corner", default="tt", choices=["tt"])
    parser.add_argument("--cycles", type=int, default=loop.TRACK_CYCLES, help="tracking cycles after the phase step")
    arguments = parser.parse_args()
    stand_ins = [name for name in arguments.stand_ins.split(",") if name]
    if unknown := [name for name in stand_ins if name not in CELLS or name == "coil"]:
        raise SystemExit(f"no stand-in for {unknown}")
    folder = pathlib.Path(arguments.folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    setup = prepare(folder, arguments.corner, stand_ins)
    os.environ["SIGNOFF_DIR"] = str(folder)
    loop.TRACK_CYCLES = arguments.cycles
    started = time.time()
    loop.run(setup)
    print(f"swap run with stand-ins {stand_ins or 'none'}: {time.time() - started:.0f} s")


if __name__ == "__main__":
    main()
