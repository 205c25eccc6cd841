#!/usr/bin/env python3
"""Figures of the ldo_step bench: VREG excursions and recoveries after load steps."""

import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import edges  # noqa: E402

SIGNALS = ["vreg", "g6", "g4", "g3", "gband", "pgood_n", "i_vdd33"]
GATES = ["g6", "g4", "g3", "gband"]
SAME_EVENT = 1e-9  # gate edges closer than this are one load step
BEFORE = (50e-9, 2e-9)  # mean of VREG from 50 to 2 ns before a step
SETTLED = (100e-9, 10e-9)  # mean of VREG from 100 to 10 ns before the next step
TOLERANCE = 0.01  # of the settled VREG, for the large steps
BAND_TOLERANCE = 0.002  # of the settled VREG, for band steps, well inside their dip
HYSTERESIS = 0.02  # of the first excursion, for the turning points of a ring


def load_events(time, wave):
    """Load steps as (time, kind, up): kind is band, step or other, up is True when the load rises."""
    level = 0.5 * max(np.max(wave[name]) for name in GATES)
    found = []
    for name in GATES:
        for rising in (True, False):
            for at in edges.crossings(time, wave[name], level, rising=rising):
                found.append((at, name, rising))
    found.sort()
    groups = []
    for at, name, rising in found:
        if groups and at - groups[-1][0][0] < SAME_EVENT:
            groups[-1].append((at, name, rising))
        else:
            groups.append([(at, name, rising)])
    events = []
    for group in groups:
        names = {name for _, name, _ in group}
        directions = {rising for _, _, rising in group}
        if len(directions) != 1 or len(names) != len(group):
            raise ValueError(f"gates switch both ways at {group[0][0]:.3e} s")
        up = directions.pop()
        if names == {"gband"}:
            kind = "band"
        elif names == set(GATES):
            kind = "step"
        else:
            kind = "other"
        events.append((group[0][0], kind, up))
    return events


def window_mean(time, signal, start, stop):
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 2:
        raise ValueError(f"no samples from {start:.3e} to {stop:.3e} s")
    return float(np.mean(signal[inside]))


def response(time, vreg, start, stop, up, tolerance):
    """Excursion, extreme value, recovery into tolerance of the settled VREG, and ringing of VREG
    after a step at start."""
    before = window_mean(time, vreg, start - BEFORE[0], start - BEFORE[1])
    settled = window_mean(time, vreg, stop - SETTLED[0], stop - SETTLED[1])
    earlier = window_mean(time, vreg, stop - 3 * SETTLED[0], stop - 2 * SETTLED[0])
    if abs(settled - earlier) > 0.1 * tolerance * settled:
        raise ValueError(f"VREG still drifts before {stop:.3e} s")
    inside = (time >= start) & (time < stop)
    seg_time, seg = time[inside], vreg[inside]
    error = seg - settled
    sign = -1.0 if up else 1.0
    first = int(np.argmax(sign * error))
    extreme = float(seg[first])
    excursion = sign * (extreme - before)
    away = np.abs(error) > tolerance * settled
    if not np.any(away):
        recovery = 0.0
    else:
        last = int(np.nonzero(away)[0][-1])
        if last + 1 >= seg.size or seg_time[last] > stop - 2 * SETTLED[0]:
            raise ValueError(f"VREG has not settled before {stop:.3e} s")
        # where the error crosses back into the band, by linear interpolation
        bound = tolerance * settled * np.sign(error[last])
        t0, t1 = seg_time[last], seg_time[last + 1]
        e0, e1 = error[last], error[last + 1]
        recovery = t0 + (bound - e0) * (t1 - t0) / (e1 - e0) - start
    turns = turning_points(seg[first:], HYSTERESIS * abs(excursion))
    ring = 0.0
    if len(turns) >= 2:
        ring = abs(turns[1] - turns[0]) / abs(turns[0] - extreme)
    return {
        "excursion": excursion,
        "extreme": extreme,
        "recovery": recovery,
        "ring_pct": 100.0 * ring,
    }


def turning_points(signal, hysteresis):
    """Values at which signal turns after its first sample, each reversal larger than hysteresis.

    The first sample is the first excursion, so the first turn is the rebound from it.
    """
    turns = []
    rising = None
    held = signal[0]
    for value in signal[1:]:
        if rising is None:
            if abs(value - held) > hysteresis:
                rising = value > held
                held = value
            continue
        if (value > held) == rising:
            held = value
        elif abs(value - held) > hysteresis:
            turns.append(held)
            rising = not rising
            held = value
    return turns


def measure(time, wave):
    events = load_events(time, wave)
    results = {("band", True): [], ("band", False): [], ("step", True): [], ("step", False): []}
    for index, (start, kind, up) in enumerate(events):
        stop = events[index + 1][0] if index + 1 < len(events) else time[-1]
        load_ma = -1e3 * window_mean(time, wave["i_vdd33"], start - BEFORE[0], start - BEFORE[1])
        print(f"step at {start * 1e6:.3f} us, {kind}, {'up' if up else 'down'}, "
              f"VDD33 current before {load_ma:.2f} mA", file=sys.stderr)
        if kind != "other":
            tolerance = BAND_TOLERANCE if kind == "band" else TOLERANCE
            results[(kind, up)].append(response(time, wave["vreg"], start, stop, up, tolerance))
    for key, found in results.items():
        if not found:
            raise ValueError(f"no {key[0]} step {'up' if key[1] else 'down'} in the run")
    if len(results[("step", True)]) != 1 or len(results[("step", False)]) != 1:
        raise ValueError("the run must hold exactly one large step each way")
    (step_up,), (step_down,) = results[("step", True)], results[("step", False)]
    band = results[("band", True)] + results[("band", False)]
    return {
        "band_dip_mv": 1e3 * max(item["excursion"] for item in results[("band", True)]),
        "band_rise_mv": 1e3 * max(item["excursion"] for item in results[("band", False)]),
        "band_recovery_ns": 1e9 * max(item["recovery"] for item in band),
        "band_ring_pct": max(item["ring_pct"] for item in band),
        "step_up_min_v": step_up["extreme"],
        "step_up_recovery_ns": 1e9 * step_up["recovery"],
        "step_down_peak_v": step_down["extreme"],
        "step_down_recovery_ns": 1e9 * step_down["recovery"],
        "pgood_n_step_max_v": float(np.max(wave["pgood_n"])),
    }


def main():
    run = os.environ.get("SIGNOFF_DIR", ".")
    time, wave = edges.read_wrdata(os.path.join(run, "ldo_step_wave.txt"), SIGNALS)
    for name, value in measure(time, wave).items():
        print(f"{name} = {value:.4g}")


if __name__ == "__main__":
    main()
