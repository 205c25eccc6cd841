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
    out_edges = out_edges[(out_edges >= window[0]) & (out_edges <= window[-1])]
    if out_edges.size < 3:
        raise MeasureError("fewer than three output edges in the window")
    frequency = (out_edges.size - 1) / (out_edges[-1] - out_edges[0])
    return {
        "lock_deg": float(np.max(np.abs(errors)) / ref_period * 360.0),
        "lock_ppm": float(abs(frequency / target_hz - 1.0) * 1e6),
        "window_start_s": float(window[0]),
        "window_end_s": float(window[-1]),
    }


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
