"""Lock figures of the closed loop, from waveforms that ngspice writes with wrdata."""

import numpy as np


class MeasureError(ValueError):
    pass


def read_wrdata(path, names):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames, by name."""
    try:
        with open(path) as handle:
            header = handle.readline().split()
            data = np.loadtxt(handle, ndmin=2)
    except (OSError, ValueError) as error:
        raise MeasureError(f"{path}: {error}") from None
    if not header or header[0] != "time":
        raise MeasureError(f"{path}: no header line naming the vectors")
    if data.shape[0] < 2 or data.shape[1] != len(header):
        raise MeasureError(f"{path}: {data.shape[0]} rows of {data.shape[1]} columns under {len(header)} names")
    lower = [name.lower() for name in header]
    columns = {}
    for name in ["time", *names]:
        if name.lower() not in lower:
            raise MeasureError(f"{path}: no vector {name}")
        columns[name] = data[:, lower.index(name.lower())]
    if np.any(np.diff(columns["time"]) < 0) or not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: time runs backwards or a value is not finite")
    return columns


def crossings(time, value, level, rising=True):
    """Times at which value crosses level in one direction, linearly interpolated."""
    time, value = np.asarray(time, float), np.asarray(value, float)
    if time.shape != value.shape or time.size < 2:
        raise MeasureError("crossings need two equal vectors of two points or more")
    above = value > level
    index = np.nonzero(above[1:] & ~above[:-1] if rising else ~above[1:] & above[:-1])[0]
    v0, v1 = value[index], value[index + 1]
    return time[index] + (level - v0) / (v1 - v0) * (time[index + 1] - time[index])


def phase_errors(ref_edges, fb_edges):
    """For each reference edge, the nearest feedback edge's lag behind it (positive when feedback is late)."""
    ref_edges, fb_edges = np.asarray(ref_edges, float), np.asarray(fb_edges, float)
    if ref_edges.size == 0 or fb_edges.size == 0:
        raise MeasureError("phase error needs edges on both inputs")
    place = np.clip(np.searchsorted(fb_edges, ref_edges), 1, fb_edges.size - 1) if fb_edges.size > 1 else np.zeros(ref_edges.size, int)
    before, after = fb_edges[place - 1] if fb_edges.size > 1 else fb_edges[place], fb_edges[place]
    nearest = np.where(np.abs(before - ref_edges) < np.abs(after - ref_edges), before, after)
    return nearest - ref_edges


def lock_figures(time, ref, fb, clk_p, clk_n, target_hz, ref_period, cycles=10, level=None):
    """Worst phase error (degrees of the reference) and mean output frequency error (ppm, magnitude)
    over the last `cycles` reference cycles of the run."""
    level = np.max(ref) / 2 if level is None else level
    ref_edges = crossings(time, ref, level)
    fb_edges = crossings(time, fb, level)
    if ref_edges.size < cycles + 1:
        raise MeasureError(f"only {ref_edges.size} reference edges, {cycles + 1} needed")
    window = ref_edges[-(cycles + 1):]
    errors = phase_errors(window, fb_edges)
    if np.any(np.abs(errors) > ref_period / 2):
        raise MeasureError("a reference edge has no feedback edge within half a period")
    out_edges = crossings(time, np.asarray(clk_p) - np.asarray(clk_n), 0.0)
    ppm = window_ppm(out_edges, window[:1], window[-1:], target_hz)[0]
    return {
        "lock_deg": float(np.max(np.abs(errors)) / ref_period * 360.0),
        "lock_ppm": float(ppm),
        "window_start_s": float(window[0]),
        "window_end_s": float(window[-1]),
    }


def window_ppm(out_edges, starts, ends, target_hz):
    """Mean frequency error in ppm (magnitude) of the output edges within each window."""
    first = np.searchsorted(out_edges, starts, side="left")
    last = np.searchsorted(out_edges, ends, side="right") - 1
    if np.any(last - first < 2):
        raise MeasureError("fewer than three output edges in a window")
    frequency = (last - first) / (out_edges[last] - out_edges[first])
    return np.abs(frequency / target_hz - 1.0) * 1e6


def hold_figures(time, ref, fb, clk_p, clk_n, target_hz, ref_period, start, end, cycles=10, level=None):
    """Worst phase error (degrees) and worst mean frequency error (ppm) over every run of `cycles`
    reference cycles within [start, end], and the mean phase error over every reference edge there."""
    level = np.max(ref) / 2 if level is None else level
    ref_edges = crossings(time, ref, level)
    ref_edges = ref_edges[(ref_edges >= start) & (ref_edges <= end)]
    if ref_edges.size < cycles + 1:
        raise MeasureError(f"only {ref_edges.size} reference edges in the hold, {cycles + 1} needed")
    errors = phase_errors(ref_edges, crossings(time, fb, level))
    if np.any(np.abs(errors) > ref_period / 2):
        raise MeasureError("a reference edge in the hold has no feedback edge within half a period")
    windows = ref_edges.size - cycles
    degrees = np.array([np.max(np.abs(errors[k:k + cycles + 1])) for k in range(windows)]) / ref_period * 360.0
    out_edges = crossings(time, np.asarray(clk_p) - np.asarray(clk_n), 0.0)
    ppm = window_ppm(out_edges, ref_edges[:windows], ref_edges[cycles:], target_hz)
    return {
        "lock_deg": float(np.max(degrees)),
        "lock_ppm": float(np.max(ppm)),
        "mean_error_s": float(np.mean(errors)),
        "worst_deg_at_s": float(ref_edges[np.argmax(degrees)]),
        "worst_ppm_at_s": float(ref_edges[np.argmax(ppm)]),
        "windows": int(windows),
        "start_s": float(ref_edges[0]),
        "end_s": float(ref_edges[-1]),
    }


def pull_in(ref_edges, fb_edges, start, end, ref_period):
    """Phase error at each reference edge within [start, end], each reference edge paired with the
    feedback edge as many edges on from the one nearest the first, so that the error grows past
    half a period instead of wrapping. Also the whole reference cycles by which the feedback ends
    behind (positive) or ahead of that pairing."""
    ref_edges, fb_edges = np.asarray(ref_edges, float), np.asarray(fb_edges, float)
    ref_edges = ref_edges[(ref_edges >= start) & (ref_edges <= end)]
    if ref_edges.size < 2 or fb_edges.size < 2:
        raise MeasureError(f"{ref_edges.size} reference and {fb_edges.size} feedback edges for the pull-in")
    first = int(np.argmin(np.abs(fb_edges - ref_edges[0])))
    if abs(fb_edges[first] - ref_edges[0]) > ref_period / 2:
        raise MeasureError("no feedback edge within half a period of the first reference edge")
    if fb_edges.size - first < ref_edges.size:
        raise MeasureError(f"the feedback gave {fb_edges.size - first} edges for {ref_edges.size} reference edges")
    errors = fb_edges[first:first + ref_edges.size] - ref_edges
    return errors, int(np.round(errors[-1] / ref_period))


def first_lock_time(time, ref, fb, ref_period, max_deg, cycles=10, level=None):
    """Earliest reference edge from which every later run of `cycles` cycles keeps the phase error
    within max_deg; None if the run never gets there."""
    level = np.max(ref) / 2 if level is None else level
    ref_edges = crossings(time, ref, level)
    fb_edges = crossings(time, fb, level)
    if ref_edges.size == 0 or fb_edges.size == 0:
        raise MeasureError("no edges")
    degrees = np.abs(phase_errors(ref_edges, fb_edges)) / ref_period * 360.0
    bad = np.nonzero(degrees > max_deg)[0]
    start = 0 if bad.size == 0 else bad[-1] + 1
    if ref_edges.size - start < cycles + 1:
        return None
    return float(ref_edges[start])


def mean_power(time, pairs, start, end):
    """Mean of the sum of volts times amps over [start, end]; pairs holds (volts, amps drawn)."""
    time = np.asarray(time, float)
    if not end > start:
        raise MeasureError("empty power window")
    inside = (time >= start) & (time <= end)
    if np.count_nonzero(inside) < 2:
        raise MeasureError("fewer than two points in the power window")
    total = np.zeros(np.count_nonzero(inside))
    for volts, amps in pairs:
        total += np.asarray(volts, float)[inside] * np.asarray(amps, float)[inside]
    return float(np.trapezoid(total, time[inside]) / (time[inside][-1] - time[inside][0]))
