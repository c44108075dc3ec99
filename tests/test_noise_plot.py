# ============================================================================
#  test_noise_plot.py     Phase-noise plot from a bench's output
# ============================================================================

import json
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))
from model import noise, noise_plot  # noqa: E402
from test_noise_estimate import FIRST_ORDER, measured  # noqa: E402


def test_plot_is_written_small(tmp_path):
    figures, curves = noise.estimate(measured(), FIRST_ORDER)
    run = tmp_path / "noise.json"
    run.write_text(json.dumps({"figures": figures, "curves": {k: getattr(v, "tolist", lambda: v)() for k, v in curves.items()}}))
    noise_plot.plot(run, tmp_path / "phase_noise.png", "synthetic inputs")
    size = (tmp_path / "phase_noise.png").stat().st_size
    assert 10_000 < size < 100_000
