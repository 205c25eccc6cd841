"""Edge counting and duty measurement on ngspice transient waveforms."""

import numpy as np


def read_wrdata(path, names):
    """Read an ngspice wrdata file into a time vector and a dict of named signals.

    Both layouts are accepted: one time column (wr_singlescale) or a time column before each
    signal. A header row of vector names (wr_vecnames) is skipped.
    """
    with open(path) as handle:
        text = handle.read()
    # a cut inside the last number can leave a shorter number that still reads
    if text and not text.endswith("\n"):
        raise ValueError(f"{path}: data cut short")
    rows = [line.split() for line in text.splitlines() if line.strip()]
    if rows and not _is_number(rows[0][0]):
        rows = rows[1:]
    if not rows:
        raise ValueError(f"{path}: no data")
    width = len(rows[0])
    if any(len(row) != width for row in rows):
        raise ValueError(f"{path}: ragged rows")
    data = np.array(rows, dtype=float)
    if width == len(names) + 1:
        time, columns = data[:, 0], [data[:, k + 1] for k in range(len(names))]
    elif width == 2 * len(names):
        time, columns = data[:, 0], [data[:, 2 * k + 1] for k in range(len(names))]
    else:
        raise ValueError(f"{path}: {width} columns for {len(names)} signals")
    if not np.all(np.isfinite(data)):
        raise ValueError(f"{path}: non-finite samples")
    if np.any(np.diff(time) < 0):
        raise ValueError(f"{path}: time runs backwards")
    return time, dict(zip(names, columns))


def _is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


def crossings(time, signal, level, rising=True):
    """Times at which signal crosses level, rising or falling, by linear interpolation."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if time.shape != signal.shape or time.size < 2:
        raise ValueError("time and signal must be equal vectors of two samples or more")
    above = signal >= level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    v0, v1 = signal[index], signal[index + 1]
    t0, t1 = time[index], time[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def edges_per_period(clock_edges, output_edges, skip=1):
    """Clock edges falling in each output period (t_k, t_k+1], after skipping the first periods."""
    clock_edges = np.asarray(clock_edges, dtype=float)
    output_edges = np.asarray(output_edges, dtype=float)[skip:]
    if output_edges.size < 2:
        raise ValueError("fewer than two output edges to count between")
    counts = [
        int(np.count_nonzero((clock_edges > start) & (clock_edges <= stop)))
        for start, stop in zip(output_edges[:-1], output_edges[1:])
    ]
    return counts


def edges_until(clock_edges, start, output_edges):
    """Clock edges after start up to and including the first output edge after start."""
    output_edges = np.asarray(output_edges, dtype=float)
    later = output_edges[output_edges > start]
    if later.size == 0:
        raise ValueError("no output edge after the start time")
    clock_edges = np.asarray(clock_edges, dtype=float)
    return int(np.count_nonzero((clock_edges > start) & (clock_edges <= later[0])))


def duty_cycles(time, signal, level, skip=1):
    """High time over period, in %, for each whole period after skipping the first ones."""
    rise = crossings(time, signal, level, rising=True)
    fall = crossings(time, signal, level, rising=False)
    duties = []
    for start, stop in zip(rise[skip:-1], rise[skip + 1:]):
        falls = fall[(fall > start) & (fall < stop)]
        if falls.size != 1:
            raise ValueError("not exactly one falling edge in a period")
        duties.append(100.0 * (falls[0] - start) / (stop - start))
    if not duties:
        raise ValueError("no whole period to measure")
    return duties



def first_miscount(clock_edges, output_edges, ratio, skip=1):
    """Clock frequency at the start of the first output period that does not hold `ratio` clock
    edges, or None when every period holds it. Meant for a clock whose frequency rises."""
    clock_edges = np.asarray(clock_edges, dtype=float)
    counts = edges_per_period(clock_edges, output_edges, skip)
    starts = np.asarray(output_edges, dtype=float)[skip:-1]
    for count, start in zip(counts, starts):
        if count != ratio:
            before = clock_edges[clock_edges <= start]
            if before.size < 2:
                raise ValueError("no clock period before the first miscount")
            return 1.0 / (before[-1] - before[-2])
    return None


def last_frequency(clock_edges, output_edges):
    """Clock frequency at the last output edge, the highest that a rising clock reached."""
    clock_edges = np.asarray(clock_edges, dtype=float)
    before = clock_edges[clock_edges <= np.asarray(output_edges, dtype=float)[-1]]
    if before.size < 2:
        raise ValueError("no clock period before the last output edge")
    return 1.0 / (before[-1] - before[-2])
