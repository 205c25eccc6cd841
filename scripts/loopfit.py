"""Figures that the loop bench takes from its fitting run and its ten-cycle transistor run."""

import numpy as np

from lockmeas import MeasureError, crossings

MIN_CYCLES = 5


def window_frequency(edges, start, end, cycles=MIN_CYCLES):
    """Mean frequency of the rising edges inside [start, end]; nan when fewer than `cycles` periods."""
    edges = np.asarray(edges, float)
    inside = edges[(edges >= start) & (edges <= end)]
    if inside.size < cycles + 1:
        return float("nan")
    return float((inside.size - 1) / (inside[-1] - inside[0]))


def cause_delays(causes, effects):
    """For every effect edge, the time since the latest cause edge before it."""
    causes, effects = np.sort(np.asarray(causes, float)), np.asarray(effects, float)
    if causes.size == 0 or effects.size == 0:
        raise MeasureError("delays need edges on both sides")
    place = np.searchsorted(causes, effects) - 1
    kept = place >= 0
    if not np.any(kept):
        raise MeasureError("no effect edge follows a cause edge")
    return effects[kept] - causes[place[kept]]


def reference_offsets(edges, start, period):
    """Each edge's place in the period of a clock that started at `start`, from 0 to one period."""
    edges = np.asarray(edges, float)
    if edges.size == 0 or not period > 0 or np.any(edges < start):
        raise MeasureError("reference offsets need edges after the clock's start and a positive period")
    return np.mod(edges - start, period)


def rise_times(time, value, low, high):
    """Times from `low` to `high` of every full rising edge."""
    starts = crossings(time, value, low)
    ends = crossings(time, value, high)
    if starts.size == 0 or ends.size == 0:
        raise MeasureError("no full rising edge")
    place = np.searchsorted(starts, ends) - 1
    kept = place >= 0
    return ends[kept] - starts[place[kept]]


def step_capacitance(time, current, step_times, levels):
    """Capacitance that a staircase source charges, from the charge it delivers between steps.

    current is the current that the source delivers into the node; step_times[k] is when the
    source moves to levels[k + 1] from levels[k], and each charge is taken up to the next step."""
    time, current = np.asarray(time, float), np.asarray(current, float)
    if len(levels) != len(step_times) + 1 or len(step_times) < 1:
        raise MeasureError("a staircase needs one more level than steps")
    bounds = list(step_times) + [time[-1]]
    found = []
    for k, start in enumerate(step_times):
        inside = (time >= start) & (time <= bounds[k + 1])
        if np.count_nonzero(inside) < 2:
            raise MeasureError("a step holds fewer than two points")
        charge = np.trapezoid(current[inside], time[inside])
        found.append(charge / (levels[k + 1] - levels[k]))
    return np.asarray(found)


def edge_counts(fast_edges, slow_edges):
    """Fast rising edges within each period of the slow clock."""
    fast_edges, slow_edges = np.asarray(fast_edges, float), np.asarray(slow_edges, float)
    if slow_edges.size < 2:
        raise MeasureError("counting needs two slow edges")
    if fast_edges.size == 0 or fast_edges[0] > slow_edges[0] or fast_edges[-1] < slow_edges[-1]:
        raise MeasureError("the fast clock does not span the slow edges")
    return np.diff(np.searchsorted(fast_edges, slow_edges))


def correction(errors, control_start, control_end):
    """Signed movement of the control voltage against the opening phase error.

    Positive when the control voltage moves the way that removes the error: up when the feedback
    lags the reference (positive error), since the ring speeds up with VCTRL."""
    errors = np.asarray(errors, float)
    if errors.size == 0 or not np.isfinite(errors[0]) or errors[0] == 0:
        raise MeasureError("the run has no opening phase error to correct")
    return float(np.sign(errors[0]) * (control_end - control_start))


def tuning_table(vctrl, frequency):
    """The rising part of a tuning curve, from its lowest point that oscillated, flat beyond both
    ends, for XSPICE d_osc."""
    vctrl, frequency = np.asarray(vctrl, float), np.asarray(frequency, float)
    if vctrl.shape != frequency.shape or np.any(np.diff(vctrl) <= 0):
        raise MeasureError("tuning points out of order")
    kept = np.isfinite(frequency)
    vctrl, frequency = vctrl[kept], frequency[kept]
    end = 1
    while end < frequency.size and frequency[end] > frequency[end - 1]:
        end += 1
    if end < 3:
        raise MeasureError("fewer than three rising tuning points")
    vctrl, frequency = vctrl[:end], frequency[:end]
    return np.concatenate([[-2.0], vctrl, [4.0]]), np.concatenate([[frequency[0]], frequency, [frequency[-1]]])


def control_for(frequency_hz, vctrl, frequency):
    """VCTRL at which a rising tuning curve gives frequency_hz, by linear interpolation."""
    vctrl, frequency = np.asarray(vctrl, float), np.asarray(frequency, float)
    kept = np.isfinite(frequency)
    vctrl, frequency = vctrl[kept], frequency[kept]
    if frequency.size < 2 or np.any(np.diff(frequency) <= 0):
        raise MeasureError("the tuning curve does not rise")
    if not frequency[0] <= frequency_hz <= frequency[-1]:
        raise MeasureError(f"{frequency_hz / 1e9:.3f} GHz lies outside the fitted {frequency[0] / 1e9:.3f} to "
                           f"{frequency[-1] / 1e9:.3f} GHz")
    return float(np.interp(frequency_hz, frequency, vctrl))


def staircase_readings(settled, order, hold, window, share, tau):
    """Mean frequency over `window` of each held level of a staircase that starts settled at
    order[0] and then holds order[1:] for `hold` each, for a ring whose slow part is `share` of
    every change and lags with `tau`. settled holds each level's settled frequency, order the
    level index of each hold."""
    first, last = window
    mean_decay = tau / (last - first) * (np.exp(-first / tau) - np.exp(-last / tau))
    lagged = settled[order[0]]
    found = []
    for index in order[1:]:
        target = settled[index]
        found.append(target + share * (lagged - target) * mean_decay)
        lagged = target + (lagged - target) * np.exp(-hold / tau)
    return np.array(found)


def settled_levels(readings, order, hold, window, share, tau):
    """Settled frequencies of a staircase's levels from its readings. The readings are linear in
    the settled frequencies, so the staircase's own map is inverted column by column."""
    readings = np.asarray(readings, float)
    count = readings.size
    if len(order) != count + 1 or sorted(set(order[1:])) != list(range(count)) or order[0] not in order[1:]:
        raise MeasureError("every level must be held once, and the start must be one of them")
    if not (np.all(np.isfinite(readings)) and np.isfinite(share) and tau > 0):
        raise MeasureError("a staircase reading or the slow part is not a number")
    columns = [staircase_readings(np.eye(count)[:, k], order, hold, window, share, tau) for k in range(count)]
    return np.linalg.solve(np.column_stack(columns), readings)
