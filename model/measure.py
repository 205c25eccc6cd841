import math

import numpy as np
from scipy.optimize import least_squares


class MeasureError(ValueError):
    pass


def read_table(path, names):
    """Columns of an ngspice wrdata file (wr_singlescale, wr_vecnames) by name; the first column,
    time, sweep or frequency, comes back as "scale"."""
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise MeasureError(f"{path}: {error}") from None
    if not text.endswith("\n"):
        raise MeasureError(f"{path}: cut short")
    lines = text.splitlines()
    header = lines[0].split() if lines else []
    try:
        data = np.array([[float(x) for x in line.split()] for line in lines[1:] if line.strip()])
    except ValueError:
        raise MeasureError(f"{path}: a value that is not a number") from None
    if len(header) < 2 or data.ndim != 2 or data.shape[0] < 2 or data.shape[1] != len(header):
        raise MeasureError(f"{path}: no table of {len(header)} named columns")
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: a value that is not finite")
    lower = [name.lower() for name in header]
    columns = {"scale": data[:, 0]}
    for name in names:
        if name.lower() not in lower[1:]:
            raise MeasureError(f"{path}: no column {name}")
        columns[name] = data[:, lower.index(name.lower())]
    return columns


def rising_crossings(time, value, level):
    time, value = np.asarray(time, float), np.asarray(value, float)
    if time.shape != value.shape or time.size < 2:
        raise MeasureError("crossings need two equal vectors of two points or more")
    above = value > level
    index = np.nonzero(above[1:] & ~above[:-1])[0]
    v0, v1 = value[index], value[index + 1]
    return time[index] + (level - v0) / (v1 - v0) * (time[index + 1] - time[index])


def falling_crossings(time, value, level):
    return rising_crossings(time, -np.asarray(value, float), -level)


# RING
def staircase_frequencies(time, differential, ends, window, cycles=2):
    """Frequency of the differential ring output over the last `window` of every step, from its
    rising zero crossings. ends[k] is when step k ends; a step without `cycles` full periods fails."""
    edges = rising_crossings(time, differential, 0.0)
    found = []
    for end in ends:
        inside = edges[(edges > end - window) & (edges <= end)]
        if inside.size < cycles + 1:
            raise MeasureError(f"the ring ran under {cycles} cycles before {end * 1e9:.1f} ns")
        found.append((inside.size - 1) / (inside[-1] - inside[0]))
    return np.asarray(found)


def gate_capacitance(f_hz, current_imag):
    """Capacitance that draws `current_imag` (imaginary part of the current into the node, 1 V ac)."""
    if f_hz <= 0 or not math.isfinite(current_imag):
        raise MeasureError("no ac current to read")
    capacitance = current_imag / (2 * math.pi * f_hz)
    if capacitance <= 0:
        raise MeasureError("the VCTRL load is not capacitive")
    return capacitance


# PUMPS
def pump_points(vout, current, points):
    """Current magnitude at each of `points` (linear interpolation of a DC sweep)."""
    vout, current = np.asarray(vout, float), np.abs(np.asarray(current, float))
    if vout.size < 2 or np.any(np.diff(vout) <= 0) or not np.all(np.isfinite(current)):
        raise MeasureError("the pump sweep is garbled")
    if points[0] < vout[0] or points[-1] > vout[-1]:
        raise MeasureError("the pump sweep does not span the VCTRL points")
    return np.interp(points, vout, current)


def compliance(vout, current, middle, rising):
    """Where the pump's current falls under half its value at `middle`, searching upward for the
    up current (rising=True) and downward for the down current. The sweep's end when it never does."""
    vout, current = np.asarray(vout, float), np.abs(np.asarray(current, float))
    half = 0.5 * float(np.interp(middle, vout, current))
    order = vout >= middle if rising else vout <= middle
    side_v, side_i = vout[order], current[order]
    if not rising:
        side_v, side_i = side_v[::-1], side_i[::-1]
    below = np.nonzero(side_i < half)[0]
    if below.size == 0:
        return float(side_v[-1])
    k = below[0]
    if k == 0:
        raise MeasureError("the pump is under half its current at the middle of the window")
    return float(np.interp(half, [side_i[k], side_i[k - 1]], [side_v[k], side_v[k - 1]]))


# INDICATOR
def pulse_width(time, value, level, after):
    """Median width of the high pulses that start after `after`."""
    starts = rising_crossings(time, value, level)
    ends = falling_crossings(time, value, level)
    starts = starts[starts > after]
    widths = []
    for start in starts:
        later = ends[ends > start]
        if later.size:
            widths.append(later[0] - start)
    if len(widths) < 3:
        raise MeasureError("fewer than three pulses to measure")
    return float(np.median(widths))


def first_rise(time, value, level, after):
    edges = rising_crossings(time, value, level)
    edges = edges[edges > after]
    if edges.size == 0:
        raise MeasureError("the signal never rose")
    return float(edges[0])


def indicator_threshold(period, reset, error, delay_quiet, delay_error):
    """Pulse width at which the indicator's capacitor holds still, from its delay at two errors.

    Va falls at a rate proportional to T - (1 + k) w, where w is the pulse width and k the ratio
    of its pull-up to its pull-down, so two delays give k and the threshold T / (1 + k)."""
    if not 0 < delay_quiet < delay_error:
        raise MeasureError("the delay must grow with the error")
    ratio = delay_quiet / delay_error
    quiet, late = reset, reset + error
    threshold = (late - ratio * quiet) / (1 - ratio)
    if not quiet < threshold < period:
        raise MeasureError("the delays give no threshold inside the period")
    return threshold


# REGULATOR
def recovery(time, vreg, step_time, fraction=0.05):
    """Dip of VREG after a load step, and the time from the step until VREG stays within
    `fraction` of the dip from its final value."""
    time, vreg = np.asarray(time, float), np.asarray(vreg, float)
    before = vreg[time < step_time]
    after = time >= step_time
    if before.size < 2 or np.count_nonzero(after) < 10:
        raise MeasureError("the step is not inside the run")
    final = float(np.mean(vreg[time >= time[-1] - 0.1 * (time[-1] - step_time)]))
    deviation = vreg[after] - final
    peak = int(np.argmax(np.abs(deviation)))
    dip = float(deviation[peak])
    if abs(dip) < 1e-4:
        raise MeasureError("VREG did not move at the step")
    outside = np.nonzero(np.abs(deviation) > fraction * abs(dip))[0]
    settled = time[after][min(outside[-1] + 1, deviation.size - 1)]
    if outside[-1] + 1 >= deviation.size:
        raise MeasureError("VREG had not recovered by the end of the run")
    return float(before[-1] - vreg[after][peak]), float(settled - step_time)


# FILTER
def fit_filter(f_hz, admittance):
    """Cp, R and Cz of Y = s Cp + 1 / (R + 1 / (s Cz)), fitted to an ac sweep of the filter."""
    f_hz, admittance = np.asarray(f_hz, float), np.asarray(admittance, complex)
    if f_hz.size < 6 or not np.all(np.isfinite(admittance)):
        raise MeasureError("the filter sweep is garbled")
    s = 2j * math.pi * f_hz

    def model(x):
        cp, r, cz = np.exp(x)
        return s * cp + 1 / (r + 1 / (s * cz))

    def misfit(x):
        ratio = model(x) / admittance
        return np.concatenate([np.log(np.abs(ratio)), np.angle(ratio)])

    low = admittance[0].imag / (2 * math.pi * f_hz[0])
    high = admittance[-1].imag / (2 * math.pi * f_hz[-1])
    start = np.log([max(high, 1e-15), 1e4, max(low, 1e-13)])
    fit = least_squares(misfit, start)
    if np.max(np.abs(fit.fun)) > 0.05:
        raise MeasureError("the filter is not a series R and C beside a capacitor")
    return tuple(float(x) for x in np.exp(fit.x))


# WORST FIGURES
def farthest_from_window(values, low, high):
    """Of the values, the one farthest outside [low, high], or else the one nearest an edge."""
    values = [float(v) for v in values]
    if not values or not all(math.isfinite(v) for v in values):
        raise MeasureError("no finite value to judge")

    def margin(v):
        return min(v - low, high - v)

    return min(values, key=margin)
