"""Turns the ring bench's waveforms into tuning figures."""

import os
import sys

import numpy as np

SWEEP_VCTRL = (0.3, 0.45, 0.6, 0.75, 0.9)
NOMINAL_VREG = 2.5
TOP_BAND = 7
TOP_VCTRL = 1.1
TARGET_HZ = 3.2e9
MIN_CYCLES = 5
MIN_DIVIDED_CYCLES = 2
MIN_SWING_V = 0.1

# START STATE
# A run that starts from the still operating point is read only after STILL_LEAD. Read from
# 19.5 ns, band 7 at 0.9 V was 277 ppm over its settled frequency at slow and -40 C.
HELD_START = 1.0
STILL_START = 0.0
STILL_LEAD = 19e-9

# VCTRL STEP
STEP_V = 0.025
STEP_SPAN = 200e-9  # record after the step
STEP_BEFORE = 20e-9  # settled frequency ahead of the step
STEP_FINAL = 40e-9  # settled frequency at the end of the record
STEP_FAST = (2e-9, 5e-9)  # the fast part is complete 2 ns after the step
STEP_WINDOW = 5e-9  # frequency windows for the settling time, sliding by STEP_STRIDE
STEP_STRIDE = 0.5e-9
STEP_TOLERANCE = 1e-3  # of the whole change
STEP_FIT = (2e-9, 80e-9, 2.5e-9)  # slow part's time constant from windows over this span
STEP_HOT_C = 100  # the deck steps VCTRL above this junction temperature only


class BenchError(Exception):
    pass


def read_blocks(path, columns):
    """Splits a wrdata file written with appendwrite into one array per run."""
    if not os.path.isfile(path):
        raise BenchError(f"missing {path}")
    blocks = []
    rows = []
    with open(path) as handle:
        for line in handle:
            words = line.split()
            if not words:
                continue
            if words[0] == "time":
                if len(words) != columns:
                    raise BenchError(f"{path}: unexpected header {line.strip()}")
                if rows:
                    blocks.append(np.array(rows))
                rows = []
                continue
            if len(words) != columns:
                raise BenchError(f"{path}: row with {len(words)} columns")
            try:
                rows.append([float(word) for word in words])
            except ValueError:
                raise BenchError(f"{path}: unreadable row {line.strip()}")
    if rows:
        blocks.append(np.array(rows))
    if not blocks:
        raise BenchError(f"{path}: no data")
    return blocks


def rising_crossings(time, signal):
    """Rising zero crossings, each the root of the cubic through the four samples around it.
    A straight line between two samples 5 ps apart misplaced the crossings of the cold fast
    ring by up to 0.06 ps, in a pattern that followed the time grid and moved 5 ns windows of
    the frequency by up to 8 ppm."""
    if np.ptp(signal) < MIN_SWING_V:
        raise BenchError("no oscillation")
    if len(signal) < 4:
        raise BenchError("fewer than four samples")
    index = np.nonzero((signal[:-1] < 0) & (signal[1:] >= 0))[0]
    first = np.clip(index - 1, 0, len(signal) - 4)
    nodes = np.stack([time[first + k] for k in range(4)], axis=1)
    values = np.stack([signal[first + k] for k in range(4)], axis=1)

    def cubic(at):
        total = np.zeros_like(at)
        for k in range(4):
            weight = np.ones_like(at)
            for j in range(4):
                if j != k:
                    weight *= (at - nodes[:, j]) / (nodes[:, k] - nodes[:, j])
            total += weight * values[:, k]
        return total

    # bisection inside the bracketing interval, where the samples change sign
    low, high = time[index].copy(), time[index + 1].copy()
    for _ in range(40):
        middle = 0.5 * (low + high)
        below = cubic(middle) < 0
        low = np.where(below, middle, low)
        high = np.where(below, high, middle)
    return 0.5 * (low + high)


def frequency(time, signal, cycles=MIN_CYCLES):
    """Mean frequency over the rising zero crossings of a differential signal."""
    crossings = rising_crossings(time, signal)
    if len(crossings) < cycles + 1:
        raise BenchError(f"only {len(crossings)} rising crossings")
    return (len(crossings) - 1) / (crossings[-1] - crossings[0])


def window_frequency(crossings, start, stop):
    inside = crossings[(crossings >= start) & (crossings <= stop)]
    if len(inside) < MIN_CYCLES + 1:
        raise BenchError(f"only {len(inside)} rising crossings from {start * 1e9:.1f} to {stop * 1e9:.1f} ns")
    return (len(inside) - 1) / (inside[-1] - inside[0])


def step_time(time, vctrl):
    """Where VCTRL passes the middle of its one step, and the step's size."""
    before, after = vctrl[0], vctrl[-1]
    size = after - before
    if abs(size - STEP_V) > 0.2 * STEP_V:
        raise BenchError(f"VCTRL moved by {size * 1e3:.1f} mV, not by {STEP_V * 1e3:.0f} mV")
    middle = before + 0.5 * size
    index = np.nonzero((vctrl[:-1] < middle) & (vctrl[1:] >= middle))[0]
    if len(index) != 1:
        raise BenchError(f"VCTRL crosses the middle of its step {len(index)} times")
    k = index[0]
    return time[k] + (middle - vctrl[k]) / (vctrl[k + 1] - vctrl[k]) * (time[k + 1] - time[k]), size


def step_record(time, vctrl, signal):
    """Step time, rising crossings, and the frequency before the step and at the record's end."""
    at, _ = step_time(time, vctrl)
    if at - time[0] < STEP_BEFORE:
        raise BenchError(f"the record starts {(at - time[0]) * 1e9:.1f} ns before the step")
    if time[-1] - at < STEP_SPAN:
        raise BenchError(f"the record ends {(time[-1] - at) * 1e9:.1f} ns after the step")
    crossings = rising_crossings(time, signal)
    before = window_frequency(crossings, at - STEP_BEFORE, at)
    final = window_frequency(crossings, time[-1] - STEP_FINAL, time[-1])
    if final - before <= 1e-4 * final:
        raise BenchError(f"the ring moved by {(final - before) / 1e6:.3f} MHz after the step")
    return at, crossings, before, final


def step_response(time, vctrl, signal):
    """Settling time (s) after a VCTRL step to within STEP_TOLERANCE of the whole change, and the
    slow part's share of that change in % (negative when the ring gives part of it back)."""
    at, crossings, before, final = step_record(time, vctrl, signal)
    change = final - before
    fast = window_frequency(crossings, at + STEP_FAST[0], at + STEP_FAST[1])

    settled = at + STEP_WINDOW
    starts = np.arange(at, time[-1] - STEP_FINAL - STEP_WINDOW, STEP_STRIDE)
    for start in starts:
        if abs(window_frequency(crossings, start, start + STEP_WINDOW) - final) > STEP_TOLERANCE * change:
            settled = start + STEP_WINDOW
    return settled - at, 100 * (final - fast) / change


def slow_time_constant(time, vctrl, signal):
    """Time constant (s) of a single exponential fitted by least squares to the frequency's
    departure from its final value, over windows from 2 to 80 ns after the step."""
    at, crossings, _, final = step_record(time, vctrl, signal)
    first, last, width = STEP_FIT
    starts = at + np.arange(first, last - width, 0.5 * width)
    centres = starts + 0.5 * width - at - first
    departure = np.array([window_frequency(crossings, start, start + width) - final for start in starts])
    best = None
    for tau in np.geomspace(0.5e-9, 200e-9, 600):
        shape = np.exp(-centres / tau)
        amplitude = np.dot(departure, shape) / np.dot(shape, shape)
        residual = np.sum((departure - amplitude * shape) ** 2)
        if best is None or residual < best[0]:
            best = (residual, tau)
    return best[1]


def step_figures(path):
    blocks = read_blocks(path, 3)
    if len(blocks) != 1:
        raise BenchError(f"{path}: {len(blocks)} step runs, not one")
    block = blocks[0]
    settle, slow = step_response(block[:, 0], block[:, 1], block[:, 2])
    return {"step_settle_ns": 1e9 * settle, "step_slow_pct": slow}


def junction_temperature():
    text = os.environ.get("SIGNOFF_TEMP")
    if text is None:
        raise BenchError("SIGNOFF_TEMP is not set")
    try:
        return float(text)
    except ValueError:
        raise BenchError(f"SIGNOFF_TEMP {text!r} is not a temperature")


def label(block):
    band = block[0, 1]
    if not np.all(block[:, 1:4] == block[0, 1:4]):
        raise BenchError("labels change inside one run")
    if band != round(band):
        raise BenchError(f"band {band} is not an integer")
    return int(round(band)), round(float(block[0, 2]), 3), round(float(block[0, 3]), 3)


def settled_start(block):
    """Refuses a run read soon after a start from the still operating point, or with a start
    column that is not one of the two kinds."""
    kind = block[0, 5]
    if not np.all(block[:, 5] == kind) or kind not in (HELD_START, STILL_START):
        raise BenchError(f"run {label(block)}: start column {kind} is not 0 or 1 throughout")
    if kind == STILL_START and block[0, 0] < STILL_LEAD:
        raise BenchError(f"run {label(block)} started still and was read from {block[0, 0] * 1e9:.1f} ns, "
                         f"before {STILL_LEAD * 1e9:.0f} ns")


def ring_runs(blocks):
    runs = {}
    for block in blocks:
        key = label(block)
        if key in runs:
            raise BenchError(f"run {key} appears twice")
        runs[key] = frequency(block[:, 0], block[:, 4])
    return runs


def tuning_table(runs):
    """Frequency of every band at every sweep point, bands in order."""
    bands = sorted({key[0] for key in runs if key[2] == NOMINAL_VREG})
    if bands != list(range(8)):
        raise BenchError(f"bands swept: {bands}")
    table = np.zeros((8, len(SWEEP_VCTRL)))
    for band in bands:
        for column, vctrl in enumerate(SWEEP_VCTRL):
            key = (band, vctrl, NOMINAL_VREG)
            if key not in runs:
                raise BenchError(f"missing run {key}")
            table[band, column] = runs[key]
    return table


def covered_range(table):
    """Continuous range covered by the bands together, around the middle of the channels."""
    spans = sorted((row.min(), row.max()) for row in table)
    pieces = []
    for low, high in spans:
        if pieces and low <= pieces[-1][1]:
            pieces[-1][1] = max(pieces[-1][1], high)
        else:
            pieces.append([low, high])
    centre = 2.8e9
    for low, high in pieces:
        if low <= centre <= high:
            return low, high
    return max(pieces, key=lambda piece: piece[1] - piece[0])


def least_overlap(table):
    """Least overlap of adjacent bands, in % of the narrower one."""
    worst = None
    for band in range(len(table) - 1):
        low_a, high_a = table[band].min(), table[band].max()
        low_b, high_b = table[band + 1].min(), table[band + 1].max()
        overlap = min(high_a, high_b) - max(low_a, low_b)
        narrower = min(high_a - low_a, high_b - low_b)
        if narrower <= 0:
            raise BenchError(f"band {band} or {band + 1} does not tune")
        percent = 100 * overlap / narrower
        worst = percent if worst is None else min(worst, percent)
    return worst


def gain_per_volt(table):
    """Kvco/f at 0.3, 0.6 and 0.9 V for every band, from the sweep's neighbours."""
    f30, f45, f60, f75, f90 = (table[:, column] for column in range(5))
    return np.stack([
        (f45 - f30) / 0.15 / f30,
        (f75 - f45) / 0.30 / f60,
        (f90 - f75) / 0.15 / f90,
    ], axis=1)


def half_windows(table):
    """Frequency change from VCTRL 0.6 V to 0.3 V and to 0.9 V, in %, the smaller side."""
    f30, f60, f90 = table[:, 0], table[:, 2], table[:, 4]
    return 100 * np.minimum((f60 - f30) / f60, (f90 - f60) / f60)


def pushing(runs, table):
    """Pushing in the band the deck picked; it picks from a crossing count, so it may be the
    neighbour of the band nearest 3.2 GHz, but never further away."""
    pushed = sorted({key[0] for key in runs if key[2] != NOMINAL_VREG})
    if len(pushed) != 1:
        raise BenchError(f"pushing runs in bands {pushed}")
    band = pushed[0]
    nearest = int(np.argmin(abs(table[:, 2] - TARGET_HZ)))
    if abs(band - nearest) > 1:
        raise BenchError(f"pushing ran in band {band}, but band {nearest} is nearest 3.2 GHz")
    low = runs.get((band, 0.6, 2.45))
    high = runs.get((band, 0.6, 2.55))
    if low is None or high is None:
        raise BenchError(f"pushing runs missing for band {band}")
    return abs(high - low) / 0.1


def divider_error(blocks, runs):
    """Worst departure of the divider's output from half the ring's frequency, in %."""
    worst = 0.0
    for block in blocks:
        key = label(block)
        ring = runs.get(key)
        if ring is None:
            raise BenchError(f"divider run {key} has no ring run")
        try:
            divided = frequency(block[:, 0], block[:, 5], MIN_DIVIDED_CYCLES)
        except BenchError:
            return 100.0
        worst = max(worst, 100 * abs(2 * divided / ring - 1))
    return worst


def buffer_swing(blocks, runs):
    """Buffer output swing at the sweep point nearest 3.2 GHz."""
    best = None
    for block in blocks:
        key = label(block)
        if key[2] != NOMINAL_VREG:
            continue
        error = abs(runs[key] - TARGET_HZ)
        if best is None or error < best[0]:
            best = (error, block[0, 4])
    return best[1]


def ratings(path):
    rows = read_blocks(path, 3)
    first = rows[0][0]
    return first[1], first[2]


def figures(folder):
    wave_blocks = read_blocks(os.path.join(folder, "ring_waves.txt"), 6)
    for block in wave_blocks:
        settled_start(block)
    runs = ring_runs(wave_blocks)
    table = tuning_table(runs)
    low, high = covered_range(table)
    gains = gain_per_volt(table)
    top = runs.get((TOP_BAND, TOP_VCTRL, NOMINAL_VREG))
    if top is None:
        raise BenchError("top band run missing")
    divider_blocks = read_blocks(os.path.join(folder, "ring_divider.txt"), 6)
    lv_max, hbt_max = ratings(os.path.join(folder, "ring_ratings.txt"))
    step = {}
    if junction_temperature() > STEP_HOT_C:
        step = step_figures(os.path.join(folder, "ring_step.txt"))
    return {
        "cover_lo_ghz": low / 1e9,
        "cover_hi_ghz": high / 1e9,
        "overlap_pct": least_overlap(table),
        "kvco_f_min": gains.min(),
        "kvco_f_max": gains.max(),
        "top_ghz": top / 1e9,
        "pushing_mhz_per_v": pushing(runs, table) / 1e6,
        "half_window_min_pct": half_windows(table).min(),
        "divider_error_pct": divider_error(divider_blocks, runs),
        "buf_swing_mv": 1e3 * buffer_swing(divider_blocks, runs),
        "lv_vmax_v": lv_max,
        "hbt_vce_max_v": hbt_max,
        **step,
    }, table


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    return report(folder, figures, SWEEP_VCTRL, "ring_post")


def report(folder, read, vctrls, tag):
    """Writes the tuning table beside the run and prints its figures; 1 when the run can't be read."""
    try:
        values, table = read(folder)
    except BenchError as error:
        print(f"{tag}: {error}", file=sys.stderr)
        return 1
    np.savetxt(os.path.join(folder, "ring_tuning.txt"), table / 1e9, fmt="%.4f",
               header="GHz; rows are bands 0 to 7, columns VCTRL " + " ".join(map(str, vctrls)))
    for name, value in values.items():
        print(f"{name} = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
