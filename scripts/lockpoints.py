import math
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path
from typing import NamedTuple

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "scripts"))
import model_bench  # noqa: E402
from model import loop  # noqa: E402
from model.params import RingCurve  # noqa: E402

CHANNELS = model_bench.CHANNELS
TEMPS_C = (model_bench.COLD_C, model_bench.HOT_C)
WINDOW_V = (0.3, 0.9)
SEARCH_VCTRL_V = 0.6  # VMID, where the band search counts
MERGE_V = 1e-3


class LockPoint(NamedTuple):
    temp_c: float
    n: int
    band: int
    vctrl_v: float
    overflow: str
    kvco_hz_per_v: float = math.nan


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


def bench_points(points, window=WINDOW_V, merge_v=MERGE_V):
    """The VCTRL values a bench must hold: every lock point and the window's ends, in rising
    order, with points closer than `merge_v` held once."""
    values = sorted([p.vctrl_v for p in points] + list(window))
    kept = []
    for value in values:
        if not kept or value - kept[-1] >= merge_v:
            kept.append(value)
    return kept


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
                run_once(path, 1800)
                break
            except model_bench.BenchError as error:
                failures.append(str(error))
        else:
            raise model_bench.BenchError(f"band {band} at {temp_c:g} C failed in {len(failures)} runs: {failures[0]}")
        _, _, table, _ = model_bench.ring_result(context, job)
        return table

    return measure


def find(context, channels=CHANNELS, temps=TEMPS_C):
    """Lock points of every channel at both ends of the junction range, from ring runs at the
    corner of `context` (the model bench's context). The temperatures run side by side. Returns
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
