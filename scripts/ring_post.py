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


def frequency(time, signal, cycles=MIN_CYCLES):
    """Mean frequency over the rising zero crossings of a differential signal."""
    if np.ptp(signal) < MIN_SWING_V:
        raise BenchError("no oscillation")
    below = signal[:-1] < 0
    above = signal[1:] >= 0
    index = np.nonzero(below & above)[0]
    if len(index) < cycles + 1:
        raise BenchError(f"only {len(index)} rising crossings")
    fraction = -signal[index] / (signal[index + 1] - signal[index])
    crossings = time[index] + fraction * (time[index + 1] - time[index])
    return (len(crossings) - 1) / (crossings[-1] - crossings[0])


def label(block):
    band = block[0, 1]
    if not np.all(block[:, 1:4] == block[0, 1:4]):
        raise BenchError("labels change inside one run")
    if band != round(band):
        raise BenchError(f"band {band} is not an integer")
    return int(round(band)), round(float(block[0, 2]), 3), round(float(block[0, 3]), 3)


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
    wave_blocks = read_blocks(os.path.join(folder, "ring_waves.txt"), 5)
    runs = ring_runs(wave_blocks)
    table = tuning_table(runs)
    low, high = covered_range(table)
    gains = gain_per_volt(table)
    top = runs.get((TOP_BAND, TOP_VCTRL, NOMINAL_VREG))
    if top is None:
        raise BenchError("top band run missing")
    divider_blocks = read_blocks(os.path.join(folder, "ring_divider.txt"), 6)
    lv_max, hbt_max = ratings(os.path.join(folder, "ring_ratings.txt"))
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
    }, table


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    try:
        values, table = figures(folder)
    except BenchError as error:
        print(f"ring_post: {error}", file=sys.stderr)
        return 1
    np.savetxt(os.path.join(folder, "ring_tuning.txt"), table / 1e9, fmt="%.4f",
               header="GHz; rows are bands 0 to 7, columns VCTRL " + " ".join(map(str, SWEEP_VCTRL)))
    for name, value in values.items():
        print(f"{name} = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
