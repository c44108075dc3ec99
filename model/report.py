# ============================================================================
#  report.py              Figures as signoff reads them
# ============================================================================

import math

from .waveform import ModelError


def figure(name, value):
    if value is None or not math.isfinite(value):
        raise ModelError(f"{name} has no finite value")
    print(f"{name} = {value:.6g}", flush=True)
