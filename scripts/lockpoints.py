import math
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path
from typing import NamedTuple

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "scripts"))
import model_bench  # noqa: E402
from model import loop, measure  # noqa: E402
from model.params import RingCurve  # noqa: E402

CHANNELS = model_bench.CHANNELS
TEMPS_C = (model_bench.COLD_C, model_bench.HOT_C)
WINDOW_V = (0.3, 0.9)
SEARCH_VCTRL_V = 0.6  # VMID, where the band search counts
MERGE_V = 1e-3
REF_HZ = 100e6

# TUNING RUNS
# Each run holds one band, with the model bench's ring and loads, at one or more VCTRL steps.
# From its operating point the ring runs at its frequency to 1e-4 within 1 ns of the kick, and
# within 0.7 ns of a 50 mV step. A step is read over STEP_WINDOW, which holds a whole period down
# to 2 GHz.
START_LEAD = 1.2e-9
STEP_SETTLE = 0.7e-9
STEP_WINDOW = 1.0e-9
STEP_MAX = "5p"

# LOCK BRACKET
# A lock point is read between two steps of its band around a guess from the band's frequency at
# VMID. Kvco/f lies between 0.25 and 0.35 per volt over the corners, so the guess is within about
# 30 mV, and a point found more than BRACKET_V outside its bracket is bracketed again around itself.
GAIN_GUESS = 0.3  # Kvco/f, per volt
BRACKET_V = 0.025
BRACKET_PASSES = 3
GUESS_RANGE_V = (0.2, 1.2)


class LockPoint(NamedTuple):
    temp_c: float
    n: int
    band: int
    vctrl_v: float
    overflow: str
    kvco_hz_per_v: float = math.nan


# DECK
def step_ends(count, first_step=False):
    """When each step's read window ends. A retry that starts away from the first level adds one
    step's settling ahead of it."""
    ends = [START_LEAD + (STEP_SETTLE if first_step else 0.0) + STEP_WINDOW]
    for _ in range(count - 1):
        ends.append(ends[-1] + STEP_SETTLE + STEP_WINDOW)
    return ends


def vctrl_wave(levels, ends, first):
    """PWL for VCTRL: `first` at the operating point, then each level from the end of the step
    before, with 100 ps ramps."""
    starts = [START_LEAD if first != levels[0] else 0.0] + list(ends[:-1])
    points = [f"0 {first:.6f}"]
    held = first
    for start, level in zip(starts, levels):
        if start > 0:
            points.append(f"{start - 100e-12:.4e} {held:.6f} {start:.4e} {level:.6f}")
        held = level
    return "PWL(" + " ".join(points) + ")"


def tuning_deck(context, band, levels, header, data, first=None, gmin=None):
    """The ring in one band with its model-bench loads, VCTRL stepped through `levels`. Returns the
    deck's text and when each step's read window ends."""
    first = levels[0] if first is None else first
    ends = step_ends(len(levels), first != levels[0])
    body = model_bench.ring_body(band, vctrl_wave(levels, ends, first)) + f"""
.control
set wr_singlescale
set wr_vecnames
option numdgt=8
tran {STEP_MAX} {ends[-1]:.4e} 0 {STEP_MAX}
let d = v(ringp) - v(ringn)
wrdata {data} d
.endc"""
    text = model_bench.deck(f"Ring tuning, band {band} at VCTRL " + ", ".join(f"{v:.4f}" for v in levels),
                            context, body, header)
    return model_bench.with_gmin(text, gmin), ends


# MEASUREMENT
def step_frequencies(time_s, differential, ends, window=STEP_WINDOW):
    """Frequency of each step over the `window` before its end, from the rising zero crossings of
    the ring's output, or None for a step that holds under one whole period there."""
    time_s = list(time_s)
    if len(time_s) < 2 or time_s[-1] < ends[-1] - 1e-12:
        raise model_bench.BenchError(f"the tuning record stops before {ends[-1] * 1e9:.2f} ns")
    edges = measure.rising_crossings(time_s, differential, 0.0)
    found = []
    for end in ends:
        inside = edges[(edges > end - window) & (edges <= end)]
        found.append(float((inside.size - 1) / (inside[-1] - inside[0])) if inside.size >= 2 else None)
    return found


def guess(f_vmid_hz, target_hz):
    vctrl = SEARCH_VCTRL_V + (target_hz / f_vmid_hz - 1) / GAIN_GUESS
    return min(max(vctrl, GUESS_RANGE_V[0]), GUESS_RANGE_V[1])


def bracket_lock(low, high, target_hz):
    """Lock VCTRL and Kvco from two steps (VCTRL, frequency) of one band, on the line through
    them, extended past them where the target lies outside."""
    (v_low, f_low), (v_high, f_high) = sorted([low, high], key=lambda step: step[0])
    if f_low is None or f_high is None:
        raise model_bench.BenchError(f"the lock bracket {v_low:.3f} to {v_high:.3f} V gave no frequency")
    if not (v_high > v_low and f_high > f_low > 0):
        raise model_bench.BenchError(f"the frequency does not rise from {v_low:.3f} to {v_high:.3f} V")
    gain = (f_high - f_low) / (v_high - v_low)
    return v_low + (target_hz - f_low) / gain, gain


def held(vctrl, centre):
    """Whether a lock point lies within BRACKET_V of its bracket, or past a bracket at the end of
    the guess range, where the line is kept as the model keeps its table's end slope."""
    if abs(vctrl - centre) <= 2 * BRACKET_V:
        return True
    return centre in GUESS_RANGE_V and (vctrl - centre) * (centre - SEARCH_VCTRL_V) > 0


class SearchRing:
    """The ring as the band search sees it: a band is run at VMID only when the search first asks
    for it. `measure(band)` returns its frequency, or None where it could not be read."""

    def __init__(self, measure_band, bands=model_bench.BANDS, vmid_v=SEARCH_VCTRL_V, ref_hz=REF_HZ):
        self.measure_band, self.bands, self.vmid_v, self.ref_hz = measure_band, bands, vmid_v, ref_hz
        self.at_vmid = {}

    def ring(self, band, which="nominal"):
        if not 0 <= band < self.bands:
            raise model_bench.BenchError(f"band {band} is outside 0 to {self.bands - 1}")
        if band not in self.at_vmid:
            frequency = self.measure_band(band)
            if frequency is None or not frequency > 0:
                raise model_bench.BenchError(f"band {band} gave no frequency at {self.vmid_v:g} V")
            self.at_vmid[band] = frequency

        def at(vctrl):
            if abs(vctrl - self.vmid_v) > 1e-9:
                raise model_bench.BenchError(f"the search asked for band {band} at {vctrl:g} V")
            return self.at_vmid[band]
        return at

    def pick(self, n):
        """(band, overflow) for N as the relock search finds it, from the middle band as
        loop.channel starts."""
        return loop.band_search(loop.ideal_count(self, n), self.bands // 2, self.bands)


# RUNS
def run_steps(context, header, name, band, levels, run_once=model_bench.run_once, restart=None):
    """Frequencies of one tuning run. A failed run is tried again from each of the model bench's
    ring restarts (RING_RETRIES), since the ring's operating point can stall in its reference HBT.
    `restart`, a one-item list shared by the runs at one temperature, holds the start that last
    passed, which is tried first: in one mismatch sample every ring deck at 125 C passed only
    from its fifth or sixth start."""
    folder = context["folder"]
    data = folder / f"{name}.dat"
    starts = [(None, None)] + list(model_bench.RING_RETRIES)
    restart = [0] if restart is None else restart
    order = [restart[0]] + [k for k in range(len(starts)) if k != restart[0]]
    failures = []
    for attempt in order:
        first, gmin = starts[attempt]
        text, ends = tuning_deck(context, band, levels, header, data.name, first, gmin)
        path = folder / (f"{name}.cir" if attempt == 0 else f"{name}_retry{attempt}.cir")
        path.write_text(text)
        data.unlink(missing_ok=True)
        try:
            run_once(path, 600)
            restart[0] = attempt
            break
        except model_bench.BenchError as error:
            failures.append(str(error))
    else:
        raise model_bench.BenchError(f"{name} failed in {len(failures)} runs: {failures[0]}")
    columns = model_bench.read_columns(data, ["d"])
    return step_frequencies(columns["scale"], columns["d"], ends)


def find_at(context, temp_c, channels=CHANNELS, run_once=model_bench.run_once):
    """Lock points of every channel at one temperature, and the bands run for the search."""
    header = model_bench.temperature_header(context, temp_c)
    tag = f"{temp_c:+.0f}"
    restart = [0]

    # BAND SEARCH
    ring = SearchRing(lambda band: run_steps(context, header, f"tuning_{tag}_band{band}", band,
                                             [SEARCH_VCTRL_V], run_once, restart)[0])
    picked = {n: ring.pick(n) for n in channels}

    # LOCK POINTS
    centres = {n: guess(ring.at_vmid[picked[n][0]], n * REF_HZ) for n in channels}
    found = {}
    for attempt in range(BRACKET_PASSES):
        for band in sorted({picked[n][0] for n in channels if n not in found}):
            open_channels = [n for n in channels if n not in found and picked[n][0] == band]
            levels = [round(centres[n] + side * BRACKET_V, 6) for n in open_channels for side in (-1, 1)]
            frequencies = run_steps(context, header, f"tuning_{tag}_lock{band}_{attempt}", band, levels, run_once,
                                    restart)
            for k, n in enumerate(open_channels):
                vctrl, gain = bracket_lock((levels[2 * k], frequencies[2 * k]),
                                           (levels[2 * k + 1], frequencies[2 * k + 1]), n * REF_HZ)
                if held(vctrl, centres[n]):
                    found[n] = LockPoint(temp_c, n, band, vctrl, picked[n][1], gain)
                else:
                    centres[n] = min(max(vctrl, GUESS_RANGE_V[0]), GUESS_RANGE_V[1])
        if len(found) == len(channels):
            return [found[n] for n in channels], sorted(ring.at_vmid)
    missing = ", ".join(f"N = {n}" for n in channels if n not in found)
    raise model_bench.BenchError(f"no lock bracket held {missing} at {temp_c:g} C in {BRACKET_PASSES} passes")


def find(context, channels=CHANNELS, temps=TEMPS_C, run_once=model_bench.run_once):
    """Lock points of every channel at both ends of the junction range, from tuning runs of the
    ring at the corner of `context`. The temperatures run side by side. Returns the points and the
    bands run for the search at each temperature."""
    with ThreadPoolExecutor(len(temps)) as pool:
        runs = {temp_c: pool.submit(find_at, context, temp_c, channels, run_once) for temp_c in temps}
        results = {temp_c: run.result() for temp_c, run in runs.items()}
    points = [point for temp_c in temps for point in results[temp_c][0]]
    return points, {temp_c: results[temp_c][1] for temp_c in temps}


def bench_points(points, window=WINDOW_V, merge_v=MERGE_V):
    """The VCTRL values a bench must hold: every lock point and the window's ends, in rising
    order, with points closer than `merge_v` held once."""
    values = sorted([p.vctrl_v for p in points] + list(window))
    kept = []
    for value in values:
        if not kept or value - kept[-1] >= merge_v:
            kept.append(value)
    return kept


# STAIRCASE SEARCH
# The spur bench keeps the former search. Its point at tt, -40 C and 2.8 GHz, whose ripple wanders
# by 1 to 2 dB from cycle to cycle, failed the deck's settled check at the bracket's 0.4682 V
# where it had passed at the staircase's 0.4686 V.
class BandRing:
    """The ring at one temperature, each band measured only when the band search or the lock
    point first asks for it. `measure(band)` returns the frequencies at `levels`."""

    def __init__(self, measure, levels, bands, vmid_v=SEARCH_VCTRL_V, ref_hz=100e6):
        self.measure, self.levels = measure, np.asarray(levels, float)
        self.bands, self.vmid_v, self.ref_hz = bands, vmid_v, ref_hz
        self.curves = {}

    def ring(self, band, which="nominal"):
        if which != "nominal":
            raise model_bench.BenchError(f"a BandRing holds one temperature, not the {which} table")
        band = int(band)
        if not 0 <= band < self.bands:
            raise model_bench.BenchError(f"band {band} is outside 0 to {self.bands - 1}")
        if band not in self.curves:
            frequencies = np.asarray(self.measure(band), float)
            if frequencies.shape != self.levels.shape:
                raise model_bench.BenchError(f"band {band}: {frequencies.size} frequencies for {self.levels.size} levels")
            if not np.all(np.isfinite(frequencies)) or np.any(frequencies <= 0) or np.any(np.diff(frequencies) <= 0):
                raise model_bench.BenchError(f"band {band}: the frequencies do not rise with VCTRL")
            self.curves[band] = RingCurve(self.levels, frequencies)
        return self.curves[band]

    @property
    def measured(self):
        return sorted(self.curves)


def search(rings, channels=CHANNELS):
    """Band and lock VCTRL of every channel on each temperature's ring, as the relock search
    finds them. `rings` maps the temperature to its BandRing."""
    points = []
    for temp_c, ring in rings.items():
        for n in channels:
            band, vctrl, gain, overflow = loop.channel(ring, n)
            if not math.isfinite(vctrl):
                raise model_bench.BenchError(f"no lock point for N = {n} at {temp_c:g} C")
            points.append(LockPoint(temp_c, n, band, float(vctrl), overflow, float(gain)))
    return points


def ring_measure(context, temp_c, jobs, run_once=model_bench.run_once):
    """measure(band) for a BandRing, by the model bench's own ring deck at `temp_c`.

    A mismatch sample can stall the ring's operating point in ways other than a failed op (a NaN
    in an HBT's self-heating, a singular matrix), so any failed run is tried again from each of
    the deck's restarts (RING_RETRIES) before the band fails."""
    by_band = {job[1]: job for job in jobs if job[0] == temp_c}

    def measure(band):
        job = by_band[band]
        path, variants = job[3], job[6]
        failures = []
        for attempt, text in enumerate([None, *variants]):
            if text is not None:
                path = job[3].with_name(f"{job[3].stem}_retry{attempt}.cir")
                path.write_text(text)
            try:
                run_once(path, model_bench.RUN_GUARD_S)
                break
            except model_bench.BenchError as error:
                failures.append(str(error))
        else:
            raise model_bench.BenchError(f"band {band} at {temp_c:g} C failed in {len(failures)} runs: {failures[0]}")
        _, _, table, _ = model_bench.ring_result(context, job)
        return table

    return measure


def find_staircase(context, channels=CHANNELS, temps=TEMPS_C):
    """The former search, which the spur bench keeps: lock points of every channel at both ends
    of the junction range, from the model bench's seven-level ring staircase at the corner of
    `context`. The temperatures run side by side. Returns
    the points and the bands measured at each temperature."""
    # The pushing steps that measure_ring adds at the corner's own temperature are not wanted here
    quiet = dict(context, temp=None)
    jobs = model_bench.measure_ring(quiet, list(temps))
    rings = {temp_c: BandRing(ring_measure(quiet, temp_c, jobs), model_bench.RING_LEVELS, model_bench.BANDS)
             for temp_c in temps}
    with ThreadPoolExecutor(len(temps)) as pool:
        found = {temp_c: pool.submit(search, {temp_c: ring}, channels) for temp_c, ring in rings.items()}
        points = [point for temp_c in temps for point in found[temp_c].result()]
    return points, {temp_c: ring.measured for temp_c, ring in rings.items()}


# BENCH OPENING
def bench_context(bench):
    """signoff's context for a command bench, with the corner's core supply as vdd."""
    try:
        context = dict(header=Path(os.environ["SIGNOFF_HEADER"]), netlist=Path(os.environ["SIGNOFF_NETLIST"]),
                       folder=Path(os.environ["SIGNOFF_DIR"]), corner=os.environ["SIGNOFF_CORNER"])
        context["header_text"] = context["header"].read_text()
        context["netlist"].read_text()
    except (KeyError, OSError) as error:
        sys.exit(f"{bench} bench: no signoff context ({error})")
    found = re.search(r"(?im)^\.param\s+vdd\s*=\s*(\S+)", context["header_text"])
    try:
        context["vdd"] = float(found.group(1))
    except (AttributeError, ValueError):
        sys.exit(f"{bench} bench: the corner's header sets no number for vdd")
    context["folder"].mkdir(parents=True, exist_ok=True)
    return context


def open_bench(bench, finder=None, channels=CHANNELS, temps=TEMPS_C):
    """The context and lock points of a command bench, each point logged to stderr. `finder` is
    find (the default) or find_staircase. Returns the context, the points and the bands run for
    the search at each temperature."""
    context = bench_context(bench)
    points, searched = (finder or find)(context, channels, temps)
    for p in points:
        print(f"{bench} bench: N = {p.n} at {p.temp_c:g} C locks in band {p.band}{' ' + p.overflow if p.overflow else ''}"
              f" at {p.vctrl_v:.4f} V, Kvco {p.kvco_hz_per_v / 1e6:.1f} MHz/V", file=sys.stderr)
    return context, points, searched
