"""The model's phase-step response against the loop bench's runs (figure model_err_pct)."""

import numpy as np

from lockmeas import MeasureError, crossings, phase_errors


def match_pct(model, measured, step):
    """Largest difference between two responses, in % of the step that opened them."""
    model, measured = np.asarray(model, float), np.asarray(measured, float)
    if model.size == 0 or model.shape != measured.shape:
        raise MeasureError(f"responses of {model.size} and {measured.size} cycles cannot be compared")
    if not np.all(np.isfinite(model)) or not np.all(np.isfinite(measured)):
        raise MeasureError("a response holds a value that is not a number")
    if not step or not np.isfinite(step):
        raise MeasureError("the opening step must be a nonzero number")
    return float(np.max(np.abs(model - measured)) / abs(step) * 100.0)


def mode_errors(time, reference, feedback, start, end, level):
    """Phase error at each reference edge inside (start, end], against the nearest feedback edge."""
    ref_edges = crossings(time, reference, level)
    ref_edges = ref_edges[(ref_edges > start) & (ref_edges <= end)]
    fb_edges = crossings(time, feedback, level)
    if ref_edges.size == 0:
        raise MeasureError("no reference edge between the mode's start and end")
    return phase_errors(ref_edges, fb_edges)
