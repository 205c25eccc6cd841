import math
from dataclasses import dataclass, field

import numpy as np

from model.loop import band_search
from model.plant import Plant

PRESET_CYCLES = 15
SETTLE_CYCLES = 6
CLEAR_HOLD_CYCLES = 8  # CLR outlasts WPFD_RST by 80 ns, as in the logic
LOCK_CYCLES = 10
LOCK_DEG = 10.0
LOCK_PPM = 100.0


class RelockError(RuntimeError):
    pass


@dataclass
class Relock:
    start_s: float
    band: int
    overflow: str
    search_end_s: float
    narrow_s: float = math.nan
    lock_s: float = math.nan
    counts: list = field(default_factory=list)

    @property
    def relock_s(self):
        return self.lock_s - self.start_s


class Sequencer:
    """The plan's relock sequence, clocked by ref100 like the logic, driving a Plant."""

    def __init__(self, plant):
        self.plant = plant
        self.period = 1.0 / plant.params.ref_hz

    def clock(self, cycles=1):
        """Run to the ref100 edge `cycles` from now; returns the fb200 and fb100 edges met."""
        end = (round(self.plant.t / self.period) + cycles) * self.period
        return self.plant.advance(end)

    def count(self, band, cycles):
        if band != self.plant.band:
            self.plant.set(band=band)
        self.clock(SETTLE_CYCLES)
        edges = self.clock(cycles)
        return len(edges.fb200)

    def relock(self, n, limit_s=30e-6):
        plant = self.plant
        self.clock()
        start = plant.t

        # FORCE WIDE, PUMPS OFF, PRESET
        plant.set(n=n, force_w=True, force_n=False, wpfd_rst=True, clr=True, preset=True)
        self.clock(PRESET_CYCLES)

        # BAND SEARCH
        counts = []

        def count(band, cycles):
            counts.append((band, cycles, self.count(band, cycles)))
            return counts[-1][2]

        band, overflow = band_search(count, plant.band, plant.params.bands)
        plant.set(band=band)
        search_end = plant.t
        result = Relock(start, band, overflow, search_end, counts=counts)

        # RELEASE INTO WIDE MODE
        plant.set(divrst=True)
        self.clock()
        plant.set(divrst=False, wpfd_rst=False, preset=False, force_w=False)
        self.clock(CLEAR_HOLD_CYCLES)
        plant.set(clr=False)

        # SETTLE
        ref, fb = [], []
        target = n * plant.params.ref_hz
        while plant.t < start + limit_s:
            edges = self.clock()
            if not plant.narrow:
                ref.clear()
                fb.clear()
                continue
            if math.isnan(result.narrow_s):
                result.narrow_s = plant.t
            ref.extend(edges.ref100)
            fb.extend(edges.fb100)
            if settled(ref, fb, target, self.period):
                result.lock_s = plant.t
                break
        return result


def settled(ref, fb, target_hz, period):
    """The last ten reference cycles are within 10 degrees and 100 ppm."""
    if len(ref) < LOCK_CYCLES + 1 or len(fb) < LOCK_CYCLES + 1:
        return False
    ref_edges = np.asarray(ref)
    fb_edges = np.asarray(fb[-(LOCK_CYCLES + 1):])
    errors = pair_errors(ref_edges, fb_edges, period)
    frequency = LOCK_CYCLES * target_hz * period / (fb_edges[-1] - fb_edges[0])
    degrees = np.max(np.abs(errors)) / period * 360
    ppm = abs(frequency / target_hz - 1) * 1e6
    return degrees <= LOCK_DEG and ppm <= LOCK_PPM


def pair_errors(ref_edges, fb_edges, period):
    """Feedback edge less the nearest reference edge, positive when the feedback lags."""
    ref_edges = np.asarray(ref_edges, float)
    errors = []
    for edge in fb_edges:
        nearest = ref_edges[np.argmin(np.abs(ref_edges - edge))]
        errors.append(edge - nearest)
    errors = np.asarray(errors)
    if np.any(np.abs(errors) > period / 2):
        return np.full(errors.shape, period / 2)
    return errors


def relock_time(params, n_from=24, n_to=32, table="nominal"):
    """Relock from N = n_from to n_to, both found by the same sequence from VMID in the middle
    band, and the first lock's result."""
    plant = Plant(params, n=n_from, band=params.bands // 2, table=table,
                  force_w=True, wpfd_rst=True, clr=True, preset=True)
    sequencer = Sequencer(plant)
    first = sequencer.relock(n_from)
    if math.isnan(first.lock_s):
        raise RelockError(f"no first lock at N = {n_from}")
    sequencer.clock(20)
    return sequencer.relock(n_to), first
