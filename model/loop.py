import math
from typing import NamedTuple

import numpy as np
from scipy.linalg import expm
from scipy.optimize import brentq, minimize_scalar

GAUSS_X, GAUSS_W = np.polynomial.legendre.leggauss(6)


class LoopError(ValueError):
    pass


class Response(NamedTuple):
    phase_error_s: np.ndarray
    vctrl: np.ndarray
    vz: np.ndarray


# FILTER
def filter_path(params, mode, v, vz, current, times):
    """VCTRL and the Cz node after `times` with a constant pump current into VCTRL.

    Cp and the ring's gate capacitance (c1) hold VCTRL, and R (Rz, or Rz||Rs when wide) joins it
    to Cz. The total charge grows with the current and the difference v - vz relaxes with
    R c1 cz / (c1 + cz), so the two-state solution is exact for any step length."""
    c1, cz, r = params.c1_f, params.cz_f, params.resistance(mode)
    tau = r * c1 * cz / (c1 + cz)
    times = np.asarray(times, float)
    decay = np.exp(-times / tau)
    difference = (v - vz) * decay + current * tau / c1 * (1.0 - decay)
    charge = c1 * v + cz * vz + current * times
    vctrl = (charge + cz * difference) / (c1 + cz)
    return vctrl, vctrl - difference


def lagged_control(params, mode, v, vz, lagged, times):
    """The ring's slow state u after `times` with no pump current, where tau du/dt = VCTRL - u.

    Between edges VCTRL relaxes as v_end + (v - v_end) exp(-t / tau_f), so u has a closed form."""
    c1, cz, r = params.c1_f, params.cz_f, params.resistance(mode)
    tau_f = r * c1 * cz / (c1 + cz)
    tau = params.ring_slow_tau_s
    times = np.asarray(times, float)
    v_end = (c1 * v + cz * vz) / (c1 + cz)
    amplitude = v - v_end
    slow = np.exp(-times / tau)
    if abs(tau_f - tau) < 1e-6 * tau:
        forced = amplitude * times / tau * slow
    else:
        forced = amplitude * tau_f / (tau_f - tau) * (np.exp(-times / tau_f) - slow)
    return v_end + (lagged - v_end) * slow + forced


def ring_frequency(params, curve, vctrl, lagged):
    """Settled curve at VCTRL, less the slow share of the way from the lagged state u."""
    share = params.ring_slow_share
    if share == 0.0:
        return curve(vctrl)
    return (1.0 - share) * curve(vctrl) + share * curve(lagged)


def ring_cycles(curve, vctrl_at, length, pushing=None):
    """Ring cycles over [0, length], from f(VCTRL(t)) by Gauss-Legendre quadrature."""
    times = 0.5 * length * (GAUSS_X + 1.0)
    frequency = curve(vctrl_at(times))
    if pushing is not None:
        frequency = frequency + pushing(times)
    return 0.5 * length * float(np.dot(GAUSS_W, frequency))


def table_charge(errors, charges, error):
    """A charge table's charge at `error`, linear between its points and past its ends."""
    if error < errors[0]:
        return charges[0] + (error - errors[0]) * (charges[1] - charges[0]) / (errors[1] - errors[0])
    if error > errors[-1]:
        return charges[-1] + (error - errors[-1]) * (charges[-1] - charges[-2]) / (errors[-1] - errors[-2])
    return float(np.interp(error, errors, charges))


def pump_charge(params, mode, vctrl, error):
    """Charge of one PFD comparison. With measured tables it is each table's charge at that error,
    scaled from its VCTRL to `vctrl` by the side's current, taken linearly between the tables'
    VCTRLs and from the nearest table outside them. Without one, both pumps run for the reset
    pulse, so only their mismatch adds to the correction."""
    up, down = params.pump(mode, vctrl)
    tables = params.charge_tables(mode)
    if not tables:
        reset = params.pfd_reset_s
        return up * (max(error, 0.0) + reset) - down * (max(-error, 0.0) + reset)

    scaled = []
    for there, errors, charges in tables:
        up_there, down_there = params.pump(mode, there)
        charge = table_charge(errors, charges, error)
        scaled.append(charge * (up / up_there if error >= 0 else down / down_there))
    return float(np.interp(vctrl, [there for there, _, _ in tables], scaled))


def clamp(params, before, after, charge):
    """The pumps stop at their compliance, so a charge never pushes VCTRL past it."""
    if charge > 0 and after > params.vctrl_high_v:
        return max(params.vctrl_high_v, before)
    if charge < 0 and after < params.vctrl_low_v:
        return min(params.vctrl_low_v, before)
    return after


def divide_ratio(n, mode):
    if n not in (24, 28, 32):
        raise LoopError(f"N must be 24, 28 or 32, not {n}")
    return n if mode == "narrow" else n // 2


# SAMPLED LOOP
def response(params, *, n, band, mode, vctrl, vz, phase_error_s, cycles, table="nominal"):
    """Phase error at the PFD (positive when the feedback lags), VCTRL and the Cz node at every
    reference edge, each taken before that edge's pump charge.

    The pump charge lands on VCTRL as an impulse at the reference edge, the filter carries its
    state exactly to the next edge, and the ring's phase is integrated from its table and its
    slow part, which starts settled at VCTRL."""
    ratio = divide_ratio(n, mode)
    period = params.period(mode)
    curve = params.ring(band, table)
    if cycles < 1:
        raise LoopError("cycles must be at least 1")

    # Cycles still to run, at each reference edge, before the feedback edge of that edge
    lag = phase_error_s * float(curve(vctrl))
    v, z, u = float(vctrl), float(vz), float(vctrl)
    errors, controls, cz_node = np.empty(cycles), np.empty(cycles), np.empty(cycles)
    for k in range(cycles):
        error = lag / float(ring_frequency(params, curve, v, u))
        errors[k], controls[k], cz_node[k] = error, v, z

        charge = pump_charge(params, mode, v, error)
        v = clamp(params, v, v + charge / params.c1_f, charge)

        start_v, start_z, start_u = v, z, u
        times = 0.5 * period * (GAUSS_X + 1.0)
        frequency = ring_frequency(params, curve, filter_path(params, mode, start_v, start_z, 0.0, times)[0],
                                   lagged_control(params, mode, start_v, start_z, start_u, times))
        lag += ratio - 0.5 * period * float(np.dot(GAUSS_W, frequency))
        v, z = (float(x) for x in filter_path(params, mode, start_v, start_z, 0.0, period))
        u = float(lagged_control(params, mode, start_v, start_z, start_u, period))
    return Response(errors, controls, cz_node)


# LINEAR LOOP
def lock_point(params, n, band, table="nominal"):
    """VCTRL where the band gives N times the reference, extended linearly past the table."""
    return params.ring(band, table).control_for(n * params.ref_hz)


def loop_matrices(params, *, n, band, mode, vctrl=None, table="nominal"):
    """State x = (VCTRL, Cz node, output time advance, the ring's slow state) just before a
    reference edge.

    The PFD sees e = reference advance - output advance, and x[k+1] = M x[k] + G e_in[k]. The
    ring's gain is (1 - s) Kvco on VCTRL and s Kvco on the slow state, which follows VCTRL
    with ring_slow_tau_s, so that its settled gain is Kvco."""
    divide_ratio(n, mode)
    if vctrl is None:
        vctrl = lock_point(params, n, band, table)
    curve = params.ring(band, table)
    kvco_f = curve.gain(vctrl) / (n * params.ref_hz)
    c1, cz, r = params.c1_f, params.cz_f, params.resistance(mode)
    up, down = params.pump(mode, vctrl)
    current = 0.5 * (up + down)

    share, tau = params.ring_slow_share, params.ring_slow_tau_s

    a = np.array([[-1 / (r * c1), 1 / (r * c1), 0.0, 0.0],
                  [1 / (r * cz), -1 / (r * cz), 0.0, 0.0],
                  [(1 - share) * kvco_f, 0.0, 0.0, share * kvco_f],
                  [1 / tau, 0.0, 0.0, -1 / tau]])
    phi = expm(a * params.period(mode))
    b = np.array([current / c1, 0.0, 0.0, 0.0])
    c = np.array([0.0, 0.0, 1.0, 0.0])
    m = phi @ (np.eye(4) - np.outer(b, c))
    return m, phi @ b, c


def closed_loop(params, *, n, band, mode, f_hz, vctrl=None, table="nominal"):
    """(h_ref, h_vco) over f_hz: output phase over N times the reference phase, and output phase
    over the free-running ring's phase, of the sampled loop."""
    m, g, c = loop_matrices(params, n=n, band=band, mode=mode, vctrl=vctrl, table=table)
    period = params.period(mode)
    f_hz = np.atleast_1d(np.asarray(f_hz, float))
    h_ref = np.empty(f_hz.size, complex)
    for k, f in enumerate(f_hz):
        z = np.exp(2j * math.pi * f * period)
        h_ref[k] = c @ np.linalg.solve(z * np.eye(len(g)) - m, g)
    return h_ref, 1.0 - h_ref


def bandwidth(params, *, n, band, mode, vctrl=None, table="nominal"):
    """-3 dB bandwidth (Hz) and peaking (dB) of |h_ref|, searched up to half the PFD rate."""
    m, g, c = loop_matrices(params, n=n, band=band, mode=mode, vctrl=vctrl, table=table)
    period = params.period(mode)

    def gain(f):
        z = np.exp(2j * math.pi * f * period)
        return abs(c @ np.linalg.solve(z * np.eye(len(g)) - m, g))

    nyquist = 0.5 / period
    grid = np.geomspace(1e3, nyquist, 600)
    values = np.array([gain(f) for f in grid])
    below = np.nonzero(values < 1 / math.sqrt(2))[0]
    if below.size == 0 or below[0] == 0:
        raise LoopError(f"|h_ref| does not fall 3 dB below {nyquist / 1e6:.1f} MHz")
    k = below[0]
    bw = brentq(lambda f: gain(f) - 1 / math.sqrt(2), grid[k - 1], grid[k], xtol=1.0)

    top = int(np.argmax(values[:k + 1]))
    low, high = grid[max(top - 1, 0)], grid[min(top + 1, grid.size - 1)]
    best = minimize_scalar(lambda f: -gain(f), bounds=(low, high), method="bounded",
                           options={"xatol": 1.0})
    peak = max(values[top], -best.fun, 1.0)
    return float(bw), float(20 * math.log10(peak))


# BAND SEARCH
def band_search(count, start, bands, short=16, long=64):
    """The plan's search: step one band toward the target until the count's error changes sign,
    then count the last two bands again over `long` cycles and keep the nearer (a tie keeps the
    lower). An end band reached with the same sign is kept and flagged.

    count(band, cycles) is the number of fb200 edges in `cycles` ref100 cycles, 2 a cycle on
    target. Returns (band, overflow) with overflow "low", "high" or ""."""
    if not 0 <= start < bands:
        raise LoopError(f"the search cannot start at band {start} of {bands}")
    band = start
    error = count(band, short) - 2 * short
    if error == 0:
        return band, ""
    step = -1 if error > 0 else 1
    while True:
        following = band + step
        if not 0 <= following < bands:
            return band, "low" if step < 0 else "high"
        following_error = count(following, short) - 2 * short
        if following_error == 0:
            return following, ""
        if (following_error > 0) != (error > 0):
            break
        band, error = following, following_error

    near = abs(count(band, long) - 2 * long)
    far = abs(count(following, long) - 2 * long)
    if near == far:
        return min(band, following), ""
    return (band if near < far else following), ""


def ideal_count(params, n, table="nominal"):
    """fb200 edges that an ideal counter sees with VCTRL at VMID, from the ring table."""
    def count(band, cycles):
        f200 = float(params.ring(band, table)(params.vmid_v)) / (n / 2)
        return int(math.floor(f200 * cycles / params.ref_hz + 1e-9))
    return count


def channel(params, n, table="nominal", start=None):
    """Band the search picks for N, the VCTRL where it locks, and Kvco there (Hz/V)."""
    bands = params.bands
    if start is None:
        start = bands // 2
    band, overflow = band_search(ideal_count(params, n, table), start, bands)
    vctrl = lock_point(params, n, band, table)
    return band, vctrl, params.ring(band, table).gain(vctrl), overflow
