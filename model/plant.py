import math
from dataclasses import dataclass, field

import numpy as np

from model.loop import filter_path, ring_cycles

LEVELS = ("preset", "wpfd_rst", "divrst", "clr", "force_w", "force_n")
LONGEST_STEP_S = 2.5e-9
TIME_GRAIN_S = 1e-15

# Indicator voltage, scaled so that CLR leaves it at 1 and S rises where it crosses 0. Va can
# swing on down to ground, and S falls again once Va climbs back past the Schmitt's other edge.
VA_FLOOR = -0.6
VA_RELEASE = 0.4


@dataclass
class Edges:
    fb200: list = field(default_factory=list)
    fb200_fall: list = field(default_factory=list)
    fb100: list = field(default_factory=list)
    ref100: list = field(default_factory=list)


class Detector:
    """Three-state PFD: a reference edge sets UP, a feedback edge sets DN, and both together
    reset it after the reset delay."""

    def __init__(self):
        self.clear()
        self.error_s = 0.0

    def clear(self):
        self.up = self.down = False
        self.up_at = self.down_at = None
        self.reset_at = None

    def edge(self, t, side, reset_delay):
        if self.reset_at is not None:
            return
        if side == "ref" and not self.up:
            self.up, self.up_at = True, t
        elif side == "fb" and not self.down:
            self.down, self.down_at = True, t
        if self.up and self.down:
            self.error_s = self.down_at - self.up_at
            self.reset_at = t + reset_delay

    @property
    def pulse(self):
        return self.up or self.down


class Plant:
    def __init__(self, params, n=32, band=4, *, vctrl=None, table="nominal", **levels):
        self.params = params
        self.table = table
        self.n = n
        self.band = band
        self.levels = dict.fromkeys(LEVELS, False)
        unknown = set(levels) - set(LEVELS)
        if unknown:
            raise ValueError(f"unknown levels {sorted(unknown)}")
        self.levels.update(levels)

        self.t = 0.0
        self.vctrl = params.vmid_v if vctrl is None else float(vctrl)
        self.vz = self.vctrl
        self.cycles = 0.0
        self.vreg_dip_v = 0.0
        self.reference_on = True
        self.ref_index = 1  # next quarter of the ref100 period with an edge

        # DIVIDERS
        self.fb200_high = False
        self.fb100_high = False
        self.last_rise_cycles = 0.0
        self.next_rise_cycles = None if self.levels["divrst"] else n / 2
        self.next_fall_cycles = None

        # DETECTORS, INDICATOR, MODE
        self.wide_pfd = Detector()
        self.narrow_pfd = Detector()
        self.va = 1.0
        self.s = False
        self.s_seen = self.s_sync = self.latched = False
        self.narrow = False

    # OUTPUTS
    @property
    def curve(self):
        return self.params.ring(self.band, self.table)

    @property
    def f_ring_hz(self):
        return float(self.curve(self.vctrl)) + self.params.pushing_hz_per_v * self.vreg_dip_v

    @property
    def phase_error_s(self):
        return self.narrow_pfd.error_s if self.narrow else self.wide_pfd.error_s

    @property
    def mode(self):
        return "narrow" if self.narrow else "wide"

    # INPUTS
    def set(self, **levels):
        for name, value in levels.items():
            if name == "n":
                if value not in (24, 28, 32):
                    raise ValueError(f"N must be 24, 28 or 32, not {value}")
                self.n = value
                if self.next_rise_cycles is not None:
                    self.next_rise_cycles = max(self.last_rise_cycles + value / 2, self.cycles)
            elif name == "band":
                if not 0 <= value < self.params.bands:
                    raise ValueError(f"band {value} outside 0 to {self.params.bands - 1}")
                self.vreg_dip_v -= self.params.ldo_dip_v * (value - self.band)
                self.band = value
            elif name in LEVELS:
                self._level(name, bool(value))
            else:
                raise ValueError(f"the plant has no input {name!r}")

    def reference(self, on):
        on = bool(on)
        if on and not self.reference_on:
            self.ref_index = math.floor(self.t / self._quarter + 1e-6) + 1
        self.reference_on = on

    def _level(self, name, value):
        before = self.levels[name]
        self.levels[name] = value
        if name == "divrst" and value and not before:
            self.next_rise_cycles = self.next_fall_cycles = None
            self.fb200_high = False
        elif name == "divrst" and before and not value:
            # The divider restarts on the next ring edge and first rises N/2 ring cycles later
            start = math.ceil(self.cycles - 1e-9)
            self.last_rise_cycles = start
            self.next_rise_cycles = start + self.n / 2
        elif name == "wpfd_rst" and value:
            self.wide_pfd.clear()
        elif name == "clr" and value:
            self.va, self.s = 1.0, False
            self.s_seen = False
        self._update_mode()

    # MODE
    def _update_mode(self):
        """FORCE_W, or CLR while FORCE_N is low, clears the synchroniser and with it NARROW, at once."""
        levels = self.levels
        if levels["force_w"] or (levels["clr"] and not levels["force_n"]):
            self.s_sync = False
        narrow = self.latched and self.s_sync
        self.latched = narrow
        if narrow == self.narrow:
            return
        self.narrow = narrow
        if not narrow:
            self.fb100_high = False
            self.narrow_pfd.clear()

    # TIME
    @property
    def _quarter(self):
        return 0.25 / self.params.ref_hz

    def _pump_current(self):
        params = self.params
        pfd = self.narrow_pfd if self.narrow else self.wide_pfd
        up, down = params.pump(self.mode, self.vctrl)
        current = up * pfd.up - down * pfd.down
        if current > 0 and self.vctrl >= params.vctrl_high_v:
            return 0.0
        if current < 0 and self.vctrl <= params.vctrl_low_v:
            return 0.0
        return current

    def _va_rates(self):
        params = self.params
        period = 0.5 / params.ref_hz
        ratio = (period - params.lsi_threshold_s) / params.lsi_threshold_s
        quiet_share = 1.0 - (1.0 + ratio) * params.pfd_reset_s / period
        down = 1.0 / (params.lsi_delay_s * quiet_share)
        return ratio * down, down

    def _va_event(self):
        if self.levels["clr"]:
            return None
        up, down = self._va_rates()
        if self.wide_pfd.pulse and self.s:
            return self.t + max(VA_RELEASE - self.va, 0.0) / up
        if not self.wide_pfd.pulse and not self.s:
            return self.t + max(self.va, 0.0) / down
        return None

    def _paths(self, current):
        params, mode, t0 = self.params, self.mode, self.t
        v0, z0, preset = self.vctrl, self.vz, self.levels["preset"]
        tau = params.ldo_recovery_s / 3
        dip, push = self.vreg_dip_v, params.pushing_hz_per_v

        def vctrl_at(times):
            v, _ = filter_path(params, mode, v0, z0, current, times)
            if preset:
                v = params.vmid_v + (v - params.vmid_v) * np.exp(-np.asarray(times) / params.preset_tau_s)
            return np.clip(v, params.vctrl_low_v - 0.2, params.vctrl_high_v + 0.2)

        def pushing(times):
            return push * dip * np.exp(-np.asarray(times) / tau)

        return vctrl_at, pushing

    def _step(self, length, current):
        params = self.params
        vctrl_at, pushing = self._paths(current)
        self.cycles += ring_cycles(self.curve, vctrl_at, length, pushing)

        v, z = filter_path(params, self.mode, self.vctrl, self.vz, current, length)
        v, z = float(v), float(z)
        if self.levels["preset"]:
            decay = math.exp(-length / params.preset_tau_s)
            v = params.vmid_v + (v - params.vmid_v) * decay
            z = params.vmid_v + (z - params.vmid_v) * decay
        if current > 0 and v > params.vctrl_high_v:
            v = max(params.vctrl_high_v, self.vctrl)
        elif current < 0 and v < params.vctrl_low_v:
            v = min(params.vctrl_low_v, self.vctrl)
        self.vctrl, self.vz = v, z

        self.vreg_dip_v *= math.exp(-length / (params.ldo_recovery_s / 3))
        if not self.levels["clr"]:
            up, down = self._va_rates()
            rate = up if self.wide_pfd.pulse else -down
            self.va = min(max(self.va + rate * length, VA_FLOOR), 1.0)
        self.t += length

    def _crossing(self, target, length, current):
        """Time within `length` at which the ring has run `target` more cycles."""
        vctrl_at, pushing = self._paths(current)
        frequency = lambda h: float(self.curve(vctrl_at(h))) + float(pushing(h))
        h = min(target / frequency(0.0), length)
        for _ in range(8):
            miss = ring_cycles(self.curve, vctrl_at, h, pushing) - target
            h = min(max(h - miss / frequency(h), 0.0), length)
            if abs(miss) < 1e-7:
                break
        return h

    def advance(self, t_s):
        edges = Edges()
        if t_s < self.t:
            raise ValueError(f"cannot run back to {t_s} from {self.t}")
        while self.t < t_s - TIME_GRAIN_S:
            candidates = [t_s, self.t + LONGEST_STEP_S]
            if self.reference_on:
                candidates.append(self.ref_index * self._quarter)
            for pfd in (self.wide_pfd, self.narrow_pfd):
                if pfd.reset_at is not None:
                    candidates.append(pfd.reset_at)
            va_at = self._va_event()
            if va_at is not None:
                candidates.append(va_at)
            t_next = max(min(candidates), self.t)
            length = t_next - self.t
            current = self._pump_current()

            # Feedback edges inside the step
            thresholds = [c for c in (self.next_rise_cycles, self.next_fall_cycles) if c is not None]
            fb_event = False
            if thresholds:
                target = min(thresholds) - self.cycles
                vctrl_at, pushing = self._paths(current)
                if target <= ring_cycles(self.curve, vctrl_at, length, pushing):
                    length = self._crossing(max(target, 0.0), length, current)
                    fb_event = True

            self._step(length, current)
            if fb_event:
                self._feedback_edges(edges)
            self._timed_events(edges)
        return edges

    # EVENTS
    def _feedback_edges(self, edges):
        t, params = self.t, self.params
        if self.next_fall_cycles is not None and self.cycles >= self.next_fall_cycles - 1e-6:
            self.fb200_high = False
            self.next_fall_cycles = None
            edges.fb200_fall.append(t)
        if self.next_rise_cycles is not None and self.cycles >= self.next_rise_cycles - 1e-6:
            rise = self.next_rise_cycles
            self.fb200_high = True
            self.last_rise_cycles = rise
            self.next_rise_cycles = rise + self.n / 2
            self.next_fall_cycles = rise + 2 * ((self.n // 4) // 2)
            edges.fb200.append(t)
            if not self.levels["wpfd_rst"]:
                self.wide_pfd.edge(t, "fb", params.pfd_reset_s)
            if self.narrow:
                self.fb100_high = not self.fb100_high
                if self.fb100_high:
                    edges.fb100.append(t)
                    self.narrow_pfd.edge(t, "fb", params.pfd_reset_s)

    def _timed_events(self, edges):
        t, params = self.t, self.params

        # PFD resets
        for pfd in (self.wide_pfd, self.narrow_pfd):
            if pfd.reset_at is not None and pfd.reset_at <= t + TIME_GRAIN_S:
                pfd.clear()

        # Reference edges
        if self.reference_on and self.ref_index * self._quarter <= t + TIME_GRAIN_S:
            phase = self.ref_index % 4
            self.ref_index += 1
            if phase in (0, 2):
                if not self.levels["wpfd_rst"]:
                    self.wide_pfd.edge(t, "ref", params.pfd_reset_s)
            if phase == 0:
                edges.ref100.append(t)
                if self.narrow:
                    self.narrow_pfd.edge(t, "ref", params.pfd_reset_s)
            if phase in (1, 3):
                # Falling ref200: the request is resynchronised, and NARROW sets only while ref100 is low
                self.latched = self.s_sync and (phase == 3 or self.latched)
                self.s_sync = self.s_seen or self.levels["force_n"]
                self._update_mode()

        # Indicator
        if not self.levels["clr"]:
            if not self.s and self.va <= 1e-9:
                self.s = True
            elif self.s and self.va >= VA_RELEASE - 1e-9:
                self.s = False
            if self.s:
                self.s_seen = True
