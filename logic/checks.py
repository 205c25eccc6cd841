import dataclasses
import math
import re
import xml.etree.ElementTree as ElementTree

import numpy as np

from model.plant import Plant

FS = 1e-15
REF_PERIOD_FS = 10_000_000
FB200_PERIOD_FS = 5_000_000


class BenchError(RuntimeError):
    pass


def to_fs(seconds):
    return int(round(seconds / FS))


# CLR AFTER WPFD_RST
def clear_gaps(samples):
    """Time from every WPFD_RST fall to the next CLR fall, in fs.

    samples holds (t_fs, wpfd_rst, clr) in time order, one per change or per clock. A gap is
    negative when CLR was already low as WPFD_RST fell, and None when CLR never falls before
    WPFD_RST rises again or the run ends."""
    gaps = []
    open_fall = None
    last_t = None
    previous = None
    for t, wpfd_rst, clr in samples:
        if last_t is not None and t < last_t:
            raise BenchError("samples are not in time order")
        last_t = t
        if previous is not None:
            wpfd_before, clr_before = previous
            if wpfd_before and not wpfd_rst:
                if not clr:
                    gaps.append(-1)
                else:
                    open_fall = t
            if wpfd_rst and open_fall is not None:
                gaps.append(None)
                open_fall = None
            if clr_before and not clr and open_fall is not None:
                gaps.append(t - open_fall)
                open_fall = None
        previous = (wpfd_rst, clr)
    if open_fall is not None:
        gaps.append(None)
    return gaps


def order_violations(gaps, minimum_fs=50_000_000):
    """Gaps that break the rule: CLR falls at least minimum_fs after WPFD_RST falls."""
    return [gap for gap in gaps if gap is not None and gap < minimum_fs]


# ONE FB200 PULSE MORE OR LESS
def edit_pulse(rises, falls, edit, width_fs=500_000, gap_fs=500_000):
    """(rises, falls) with one pulse added ("add") or left out ("drop"), or None where this
    stretch of edges has no room for it. An added pulse starts gap_fs after a falling edge and
    must end gap_fs before the next rise; a dropped pulse is the first rise and the fall after it."""
    if edit not in ("add", "drop"):
        raise BenchError(f"unknown pulse edit {edit!r}")
    rises, falls = sorted(rises), sorted(falls)
    if edit == "add":
        for fall in falls:
            start, end = fall + gap_fs, fall + gap_fs + width_fs
            following = [rise for rise in rises if rise > fall]
            if following and following[0] - end >= gap_fs:
                return sorted(rises + [start]), sorted(falls + [end])
        return None
    for rise in rises:
        after = [fall for fall in falls if fall > rise]
        if after:
            return [x for x in rises if x != rise], [x for x in falls if x != after[0]]
    return None


# FB200 GRAY CODE
def from_gray(code):
    value = 0
    while code:
        value ^= code
        code >>= 1
    return value


def gray_step_error(before, after, cleared=False):
    """What is wrong with a change of the fb200 count's gray code, or None. A step must change
    exactly one bit and move the count up by one; while the counter is held the code may only
    clear to 0."""
    if cleared:
        return None if after == 0 else f"{before:#04x} to {after:#04x} while the counter is held"
    flipped = bin(before ^ after).count("1")
    if flipped != 1:
        return f"{before:#04x} to {after:#04x} changes {flipped} bits"
    if from_gray(after) != from_gray(before) + 1:
        return f"{before:#04x} to {after:#04x} counts {from_gray(before)} to {from_gray(after)}"
    return None


# PRESET BEFORE WPFD_RST
def preset_leads(changes):
    """For every fall of WPFD_RST, how long PRESET had been low, in fs, or None if PRESET was
    still high. changes holds (t_fs, pin, level) in time order, and a PRESET change counts
    before a WPFD_RST change at the same time."""
    if any(later[0] < earlier[0] for earlier, later in zip(changes, changes[1:])):
        raise BenchError("changes are not in time order")
    leads = []
    preset_fall = None
    for t, pin, level in sorted(changes, key=lambda change: (change[0], change[1] != "PRESET")):
        if pin == "PRESET":
            preset_fall = t if level == 0 else None
        elif pin == "WPFD_RST" and level == 0:
            leads.append(None if preset_fall is None else t - preset_fall)
    return leads


# BAND CHOICE
def expected_band(params, n, table="nominal", cycles=64):
    """Band that the final comparison must keep: the count at VMID nearest to its target, the
    lower band on a tie. Counts are taken as fb200 edges over `cycles` periods of ref100."""
    window_s = cycles / params.ref_hz
    target = 2 * cycles
    best, best_distance = None, None
    for band in range(params.bands):
        frequency = float(params.ring(band, table)(params.vmid_v))
        count = math.floor(frequency * 2 / n * window_s + 1e-9)
        distance = abs(count - target)
        if best is None or distance < best_distance:
            best, best_distance = band, distance
    return best


def expected_bands(params, n, table="nominal", cycles=64):
    """Bands that the final comparison may keep. A window reads one count more or less by its
    phase against fb200, so any band whose count at VMID lies within one count of the nearest
    band's may win."""
    window_s = cycles / params.ref_hz
    target = 2 * cycles
    distances = []
    for band in range(params.bands):
        frequency = float(params.ring(band, table)(params.vmid_v))
        distances.append(abs(frequency * 2 / n * window_s - target))
    nearest = min(distances)
    return {band for band, distance in enumerate(distances) if distance <= nearest + 1.0}


def scaled_table(params, factors):
    """A copy of params whose nominal ring table has each band multiplied by its factor."""
    factors = np.asarray(factors, float)
    if factors.shape != (params.bands,) or np.any(factors <= 0):
        raise BenchError("one positive factor per band is needed")
    table = params.ring_hz * factors[:, None]
    return dataclasses.replace(params, ring_hz=table, ring_hz_cold=None, ring_hz_hot=None,
                               _tables={})


class BiasStartPlant(Plant):
    """The model's plant with the ring slowed by a bias line that starts at the plant's time 0:
    every band runs at (1 - exp(-t / bias_tau_s)) of its table frequency."""

    def __init__(self, params, bias_tau_s, **options):
        if not bias_tau_s > 0:
            raise BenchError("the bias line needs a positive time constant")
        super().__init__(params, **options)
        self.bias_tau_s = float(bias_tau_s)

    def _paths(self, current):
        vctrl_at, pushing = super()._paths(current)
        curve, start, tau = self.curve, self.t, self.bias_tau_s

        def settling(times):
            times = np.asarray(times, float)
            deficit = np.asarray(curve(vctrl_at(times)), float) * np.exp(-(start + times) / tau)
            return pushing(times) - deficit

        return vctrl_at, settling


# DIRECT FB200 DRIVE
class AlignedFeedback:
    """fb200 and fb100 edges placed on the ref200 grid, each rising edge moved by a uniform
    jitter of up to +-jitter_fs and each falling edge high_fs later with its own jitter."""

    def __init__(self, high_fs, jitter_fs, seed, period_fs=FB200_PERIOD_FS):
        if not 0 < high_fs < period_fs or jitter_fs < 0 or 2 * jitter_fs >= high_fs:
            raise BenchError("the high time and jitter do not fit the period")
        self.high_fs = high_fs
        self.jitter_fs = jitter_fs
        self.period_fs = period_fs
        self.rng = np.random.default_rng(seed)
        self.index = 1
        self.pending = []

    def _jitter(self):
        return int(self.rng.integers(-self.jitter_fs, self.jitter_fs + 1)) if self.jitter_fs else 0

    def edges(self, t0_fs, t1_fs):
        """Rises, falls and fb100 rises in (t0_fs, t1_fs]."""
        while self.index * self.period_fs - self.jitter_fs <= t1_fs:
            rise = self.index * self.period_fs + self._jitter()
            fall = rise + self.high_fs + self._jitter()
            self.pending.append(("rise", rise, self.index % 2 == 0))
            self.pending.append(("fall", fall, False))
            self.index += 1
        rises, falls, fb100 = [], [], []
        keep = []
        for kind, t, even in self.pending:
            if t > t1_fs:
                keep.append((kind, t, even))
            elif t > t0_fs:
                (rises if kind == "rise" else falls).append(t)
                if kind == "rise" and even:
                    fb100.append(t)
        self.pending = keep
        return sorted(rises), sorted(falls), sorted(fb100)


# RESULTS
def read_results(path):
    """(case, passed) for every test case in a cocotb JUnit results file."""
    try:
        root = ElementTree.parse(path).getroot()
    except (OSError, ElementTree.ParseError) as error:
        raise BenchError(f"no readable results in {path}: {error}") from error
    cases = []
    for case in root.iter("testcase"):
        name = case.get("name")
        if not name:
            raise BenchError(f"{path}: a test case has no name")
        failed = case.find("failure") is not None or case.find("error") is not None
        skipped = case.find("skipped") is not None
        cases.append((name, not failed and not skipped))
    if not cases:
        raise BenchError(f"{path}: no test cases")
    return cases


RESET_LINE = re.compile(r"^reset_unknowns = (\d+)\s*$")


def read_reset_count(text):
    """The one count that the Icarus reset test prints."""
    counts = [int(match.group(1)) for match in map(RESET_LINE.match, text.splitlines()) if match]
    if len(counts) != 1:
        raise BenchError(f"expected one reset_unknowns line, found {len(counts)}")
    return counts[0]
