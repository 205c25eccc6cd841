"""The model's ring curve on a fine grid, for XSPICE d_osc, which interpolates linearly."""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from lockmeas import MeasureError  # noqa: E402
from model.params import RingCurve  # noqa: E402

GRID_V = 0.01
OUTSIDE_V = (-2.0, 4.0)


def resampled(vctrl, frequency, grid_v=GRID_V):
    """The model's PCHIP curve through the tuning points, sampled every grid_v from the first
    point to the last, and flat from there out to OUTSIDE_V as the fitted table was."""
    vctrl, frequency = np.asarray(vctrl, float), np.asarray(frequency, float)
    if vctrl.ndim != 1 or vctrl.shape != frequency.shape or vctrl.size < 3:
        raise MeasureError("a ring curve needs three tuning points or more, one frequency each")
    if not np.all(np.isfinite(vctrl)) or not np.all(np.isfinite(frequency)):
        raise MeasureError("a tuning point is not a number")
    if np.any(np.diff(vctrl) <= 0) or np.any(np.diff(frequency) <= 0):
        raise MeasureError("the tuning points do not rise")
    if not grid_v > 0:
        raise MeasureError("the grid step must be positive")

    count = int(np.ceil((vctrl[-1] - vctrl[0]) / grid_v - 1e-9))
    grid = np.append(vctrl[0] + grid_v * np.arange(count), vctrl[-1])
    curve = RingCurve(vctrl, frequency)(grid)
    low, high = OUTSIDE_V
    return np.concatenate([[low], grid, [high]]), np.concatenate([[curve[0]], curve, [curve[-1]]])
