# ============================================================================
#  decks.py               ngspice runs of the block decks at one corner
# ============================================================================

import os
import pathlib
import re
import resource
import shutil
import subprocess

from .waveform import ModelError

ROOT = pathlib.Path(__file__).resolve().parents[1]
BENCHES = ROOT / "benches"

KIT_CELLS = ("sky130_fd_sc_hd__buf_4", "sky130_fd_sc_hd__clkbuf_16", "sky130_fd_sc_hd__inv_1")
INCLUDES = ("noise_osc.sp",)
CODE_NAMES = [f"pvt{bit}" for bit in range(5)] + [f"acq{bit}" for bit in range(6)] + [f"trk{bit}" for bit in range(16)]


def kit_cells():
    library = pathlib.Path(os.environ["PDK_ROOT"], "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice")
    if not library.is_file():
        raise ModelError(f"{library}: the kit's standard-cell netlist is missing")
    text = library.read_text()
    parts = []
    for cell in KIT_CELLS:
        match = re.search(rf"(?ms)^\.subckt {cell} .*?^\.ends", text)
        if not match:
            raise ModelError(f"the kit has no {cell}")
        parts.append(match[0])
    return "\n\n".join(parts) + "\n"


# ----------------------------------------------------------------------------
#  Code driver inputs
# ----------------------------------------------------------------------------

def code_level(setting, name):
    """Driver input for one code bit, the complement of the bit, as a fraction of the supply."""
    pvt, acq, cells = setting[:3]
    if name.startswith("pvt"):
        bit = (pvt >> int(name[3:])) & 1
    elif name.startswith("acq"):
        bit = (acq >> int(name[3:])) & 1
    else:
        bit = int(int(name[3:]) < cells)
    return 1 - bit


def held_codes(setting):
    """model_codes.sp for codes held through the run."""
    return "".join(f"vl_{name} l_{name} 0 {{{code_level(setting, name)}*vdd}}\n" for name in CODE_NAMES)


def stepped_codes(schedule, starts, edge):
    """model_codes.sp for a run that steps through settings, setting k from starts[k] on, with edges of
    2 * edge at each change."""
    if len(starts) != len(schedule) or starts[0] != 0:
        raise ModelError("every setting needs a start, and the first starts at zero")
    lines = []
    for name in CODE_NAMES:
        points = [f"0 {{{code_level(schedule[0], name)}*vdd}}"]
        for index in range(1, len(schedule)):
            points += [f"{starts[index]:.6g} {{{code_level(schedule[index - 1], name)}*vdd}}",
                       f"{starts[index] + 2 * edge:.6g} {{{code_level(schedule[index], name)}*vdd}}"]
        lines.append(f"vl_{name} l_{name} 0 pwl({' '.join(points)})")
    return "\n".join(lines) + "\n"


# ----------------------------------------------------------------------------
#  Runs
# ----------------------------------------------------------------------------

class Runner:
    """Runs decks of benches/ at one corner, each in its own folder, and keeps each run's CPU seconds.

    Each deck includes model_setup.sp, which holds the corner's models and netlists, the kit cells, the
    temperature and the run's .param and .csparam values. ngspice finds signoff's start-up file (HSPICE
    compatibility, which expands the kit's device subcircuits about ten times faster) through
    SPICE_USERINIT_DIR, which signoff sets."""

    def __init__(self, folder, header, netlist, vdd, temp):
        self.folder = pathlib.Path(folder)
        self.header, self.netlist = header, netlist
        self.vdd, self.temp = vdd, temp
        self.cpu_s = {}
        self.cells = None

    def run(self, deck, name, parameters=None, control=None, files=None, temp=None):
        folder = self.folder / name
        folder.mkdir(parents=True, exist_ok=True)
        for file_name in (deck, *INCLUDES):
            shutil.copy(BENCHES / file_name, folder / file_name)
        lines = [f".include {self.header}", f".temp {self.temp if temp is None else temp:g}",
                 f".include {self.netlist}", ".include kit_cells.sp"]
        lines += [f".param {key} = {value:.9g}" for key, value in (parameters or {}).items()]
        lines += [f".csparam {key} = {value:.9g}" for key, value in (control or {}).items()]
        (folder / "model_setup.sp").write_text("\n".join(lines) + "\n")
        if self.cells is None:
            self.cells = kit_cells()
        (folder / "kit_cells.sp").write_text(self.cells)
        for file_name, text in (files or {}).items():
            (folder / file_name).write_text(text)

        before = resource.getrusage(resource.RUSAGE_CHILDREN)
        done = subprocess.run(["ngspice", "-b", str(folder / deck)], cwd=folder, capture_output=True, text=True)
        after = resource.getrusage(resource.RUSAGE_CHILDREN)
        log = done.stdout + done.stderr
        (folder / "ngspice.log").write_text(log)
        bad = [line for line in log.split("\n")
               if re.match(r"\s*(Error|ERROR|Fatal|error:)", line) or "Timestep too small" in line
               or "aborted" in line]
        if done.returncode != 0 or bad:
            raise ModelError(f"ngspice run {name} failed (exit {done.returncode}): {bad[:2]}")
        self.cpu_s[name] = after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime
        return folder
