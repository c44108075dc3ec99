# ============================================================================
#  top_bench.py           Block deck at the oscillator's top frequency
# ============================================================================

import argparse
import os
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
PROBE = ROOT / "benches" / "top_probe.sp"

# A drift under 0.1% between the probe's two windows moves a CKV half period
# by less than 0.3 ps.
LARGEST_DRIFT_PPM = 1000

FIGURE = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*) = (\S+)$")
CELL_INCLUDE = re.compile(r"^\s*\.include\s+\.\./spice/", re.IGNORECASE)


class BenchError(RuntimeError):
    pass


# ----------------------------------------------------------------------------
#  Decks
# ----------------------------------------------------------------------------

def deck_text(template, header, netlist, parameters):
    """A deck from its template: the corner's models and cells in place of the template's own cell
    includes, and the given parameters after them."""
    lines = template.split("\n")
    if not lines or not lines[0].strip():
        raise BenchError("a deck must start with its title line")
    body = [line for line in lines[1:] if not CELL_INCLUDE.match(line)]
    head = [lines[0], f".include {header}", f".include {netlist}"]
    head += [f".param {name} = {value:.9g}" for name, value in parameters.items()]
    return "\n".join(head + body)


def figures(log):
    """The 'name = number' lines that a deck echoes, in order."""
    found = {}
    for line in log.split("\n"):
        match = FIGURE.match(line.strip())
        if match:
            try:
                found[match.group(1)] = float(match.group(2))
            except ValueError:
                raise BenchError(f"figure {match.group(1)} is not a number: {match.group(2)}") from None
    return found


def failed_lines(log):
    return [line for line in log.split("\n")
            if re.match(r"\s*(Error|ERROR|Fatal|error:)", line) or "Timestep too small" in line or "aborted" in line]


def ngspice(deck, folder, name):
    """Run one deck in folder and return its log. Any error line voids the run."""
    path = folder / f"{name}.sp"
    path.write_text(deck)
    done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    bad = failed_lines(log)
    if done.returncode != 0 or bad:
        raise BenchError(f"ngspice run {name} failed (exit {done.returncode}): {bad[:2]}")
    return log


# ----------------------------------------------------------------------------
#  Top frequency
# ----------------------------------------------------------------------------

def top_frequency(probe_figures):
    """Frequency and swing of the oscillator with every code at 0, from the probe's figures."""
    for name in ("f_top_hz", "top_drift_ppm", "tank_swing_v"):
        if name not in probe_figures:
            raise BenchError(f"the probe printed no {name}")
    if not probe_figures["top_drift_ppm"] < LARGEST_DRIFT_PPM:
        raise BenchError(f"the oscillator drifted {probe_figures['top_drift_ppm']:.0f} ppm between the probe's windows")
    if not 1.5e9 < probe_figures["f_top_hz"] < 3e9:
        raise BenchError(f"the probe found {probe_figures['f_top_hz']:.4g} Hz, not an oscillator of this design")
    return probe_figures["f_top_hz"], probe_figures["tank_swing_v"]


# ----------------------------------------------------------------------------
#  Main
# ----------------------------------------------------------------------------

def main(arguments=None):
    parser = argparse.ArgumentParser(description="run a block deck at the oscillator's top frequency")
    parser.add_argument("deck", help="the block deck, which uses the parameters f_top and amp_top")
    parser.add_argument("post", nargs=argparse.REMAINDER, help="the measurement script and its arguments")
    options = parser.parse_args(arguments)
    try:
        folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    except KeyError as missing:
        raise BenchError(f"run under signoff: {missing} is not set") from None
    folder.mkdir(parents=True, exist_ok=True)

    # oscillator with every bank off
    probe = figures(ngspice(deck_text(PROBE.read_text(), header, netlist, {}), folder, "probe"))
    f_top, swing = top_frequency(probe)
    print(f"f_top_ghz = {1e-9 * f_top:.6g}")
    print(f"top_drift_ppm = {probe['top_drift_ppm']:.6g}")
    print(f"tank_swing_v_top = {swing:.6g}")

    # block runs
    template = (ROOT / options.deck).read_text()
    log = ngspice(deck_text(template, header, netlist, {"f_top": f_top, "amp_top": swing / 2}), folder, "block")
    for name, value in figures(log).items():
        print(f"{name} = {value:.6g}")
    sys.stdout.flush()

    if options.post:
        done = subprocess.run([sys.executable, *options.post], cwd=ROOT, capture_output=True, text=True,
                              env={**os.environ, "SIGNOFF_DIR": str(folder)})
        (folder / "post.log").write_text(done.stdout + done.stderr)
        if done.returncode != 0:
            raise BenchError(f"{' '.join(options.post)} failed: {done.stderr.strip().splitlines()[-1:]}")
        print(done.stdout, end="")


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        sys.exit(f"top_bench: {error}")
