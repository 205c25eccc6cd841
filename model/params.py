import dataclasses
import math
import tomllib
from dataclasses import dataclass, field

import numpy as np
from scipy.interpolate import PchipInterpolator


class ParamsError(ValueError):
    pass


ARRAY_FIELDS = ("vctrl_points_v", "icp_narrow_up_a", "icp_narrow_dn_a", "icp_wide_up_a",
                "icp_wide_dn_a", "ring_vctrl_v", "ring_hz", "ring_hz_cold", "ring_hz_hot",
                "charge_narrow_error_s", "charge_narrow_c", "charge_wide_error_s", "charge_wide_c",
                "charge_narrow_vctrl_v")
OPTIONAL_FIELDS = ("ring_hz_cold", "ring_hz_hot", "charge_narrow_error_s", "charge_narrow_c",
                   "charge_wide_error_s", "charge_wide_c", "charge_narrow_vctrl_v")
CHARGE_VCTRL_V = 0.6  # where the charge per comparison is measured
SLOW_FIELDS = ("ring_slow_share", "ring_slow_tau_s")  # files from before the step run carry no slow part


@dataclass
class LoopParams:
    corner: str = "tt"
    ref_hz: float = 100e6

    # PUMPS
    vctrl_points_v: np.ndarray = None
    icp_narrow_up_a: np.ndarray = None
    icp_narrow_dn_a: np.ndarray = None
    icp_wide_up_a: np.ndarray = None
    icp_wide_dn_a: np.ndarray = None
    pfd_reset_s: float = 213e-12
    # net charge of one comparison against its error, VCTRL at CHARGE_VCTRL_V, or one row for
    # each VCTRL of charge_narrow_vctrl_v
    charge_narrow_error_s: np.ndarray = None
    charge_narrow_c: np.ndarray = None
    charge_narrow_vctrl_v: np.ndarray = None
    charge_wide_error_s: np.ndarray = None
    charge_wide_c: np.ndarray = None

    # FILTER
    rz_ohm: float = 9e3
    rs_ohm: float = 4.0e3
    rs_switch_ohm: float = 0.0  # in series with Rs in wide mode
    cz_f: float = 50e-12
    cp_f: float = 1.25e-12
    c_ring_f: float = 0.30e-12
    vmid_v: float = 0.6
    vctrl_low_v: float = 0.1
    vctrl_high_v: float = 1.1
    preset_tau_s: float = 30e-9

    # RING
    temp_c: float = 27.0
    temp_cold_c: float = -40.0
    temp_hot_c: float = 125.0
    ring_vctrl_v: np.ndarray = None
    ring_hz: np.ndarray = None  # bands x points at temp_c
    ring_hz_cold: np.ndarray = None
    ring_hz_hot: np.ndarray = None
    pushing_hz_per_v: float = 61e6  # on VREG
    # Share of a VCTRL step's whole change that arrives with ring_slow_tau_s, negative when the
    # ring first overshoots and gives it back. The tables hold the settled frequency.
    ring_slow_share: float = 0.0
    ring_slow_tau_s: float = 10e-9

    # INDICATOR AND REGULATOR
    lsi_delay_s: float = 0.48e-6
    lsi_threshold_s: float = 1.0e-9
    ldo_recovery_s: float = 0.25e-6
    ldo_dip_v: float = 0.087  # VREG dip for one band up

    source: str = ""
    _tables: dict = field(default_factory=dict, repr=False, compare=False)

    def __post_init__(self):
        for name in ARRAY_FIELDS:
            value = getattr(self, name)
            if value is not None:
                setattr(self, name, np.asarray(value, float))
        self.check()

    # CHECKS
    def check(self):
        for name in ARRAY_FIELDS:
            if getattr(self, name) is None and name not in OPTIONAL_FIELDS:
                raise ParamsError(f"{name} is missing")
        points = self.vctrl_points_v
        if points.ndim != 1 or points.size < 1 or np.any(np.diff(points) <= 0):
            raise ParamsError("vctrl_points_v must rise")
        for name in ARRAY_FIELDS[1:5]:
            current = getattr(self, name)
            if current.shape != points.shape:
                raise ParamsError(f"{name} needs one current per VCTRL point")
            if not np.all(np.isfinite(current)) or np.any(current <= 0):
                raise ParamsError(f"{name} must be positive")
        ring_v = self.ring_vctrl_v
        if ring_v.ndim != 1 or ring_v.size < 3 or np.any(np.diff(ring_v) <= 0):
            raise ParamsError("ring_vctrl_v must rise, with three points at least")
        for name in ("ring_hz", "ring_hz_cold", "ring_hz_hot"):
            table = getattr(self, name)
            if table is None:
                continue
            if table.ndim != 2 or table.shape[1] != ring_v.size:
                raise ParamsError(f"{name} must be bands x {ring_v.size} points")
            if table.shape[0] != self.ring_hz.shape[0]:
                raise ParamsError(f"{name} has {table.shape[0]} bands, ring_hz {self.ring_hz.shape[0]}")
            if not np.all(np.isfinite(table)) or np.any(table <= 0):
                raise ParamsError(f"{name} holds a point that did not oscillate")
            if np.any(np.diff(table, axis=1) <= 0):
                raise ParamsError(f"{name} does not rise with VCTRL in every band")
        for name in ("ref_hz", "rz_ohm", "rs_ohm", "cz_f", "cp_f", "c_ring_f", "lsi_delay_s",
                     "lsi_threshold_s", "ldo_recovery_s", "preset_tau_s", "pfd_reset_s"):
            value = getattr(self, name)
            if not (isinstance(value, (int, float)) and math.isfinite(value) and value > 0):
                raise ParamsError(f"{name} must be a positive number, not {value!r}")
        if not self.vctrl_low_v < self.vmid_v < self.vctrl_high_v:
            raise ParamsError("VMID must lie inside the pump compliance")
        for mode in ("narrow", "wide"):
            errors, charges = getattr(self, f"charge_{mode}_error_s"), getattr(self, f"charge_{mode}_c")
            if (errors is None) != (charges is None):
                raise ParamsError(f"the {mode} charge table needs both its errors and its charges")
            if errors is None:
                continue
            vctrl = self.charge_narrow_vctrl_v if mode == "narrow" else None
            rows = 1 if vctrl is None else vctrl.size
            if vctrl is not None and (vctrl.ndim != 1 or vctrl.size < 1 or np.any(np.diff(vctrl) <= 0)):
                raise ParamsError("charge_narrow_vctrl_v must rise")
            if (errors.ndim != (1 if vctrl is None else 2) or errors.shape != charges.shape
                    or errors.shape[-1] < 3 or np.atleast_2d(errors).shape[0] != rows):
                raise ParamsError(f"the {mode} charge table needs one charge per error, three at least, "
                                  "and one row for each of its VCTRLs")
            if np.any(np.diff(errors, axis=-1) <= 0) or np.any(np.diff(charges, axis=-1) <= 0):
                raise ParamsError(f"the {mode} charge must rise with the error")
        if self.rs_switch_ohm < 0:
            raise ParamsError("rs_switch_ohm cannot be negative")
        if not (math.isfinite(self.ring_slow_share) and abs(self.ring_slow_share) < 0.5):
            raise ParamsError(f"ring_slow_share must lie within +-0.5, not {self.ring_slow_share!r}")
        if not (math.isfinite(self.ring_slow_tau_s) and self.ring_slow_tau_s > 0):
            raise ParamsError(f"ring_slow_tau_s must be a positive number, not {self.ring_slow_tau_s!r}")

    # DERIVED VALUES
    @property
    def bands(self):
        return self.ring_hz.shape[0]

    @property
    def c1_f(self):
        return self.cp_f + self.c_ring_f

    def resistance(self, mode):
        if mode == "narrow":
            return self.rz_ohm
        if mode == "wide":
            rs = self.rs_ohm + self.rs_switch_ohm
            return self.rz_ohm * rs / (self.rz_ohm + rs)
        raise ParamsError(f"mode must be narrow or wide, not {mode!r}")

    def period(self, mode):
        self.resistance(mode)
        return 1.0 / self.ref_hz if mode == "narrow" else 0.5 / self.ref_hz

    def pump(self, mode, vctrl):
        """Up and down currents of the pump that drives the filter in that mode."""
        self.resistance(mode)
        up = getattr(self, f"icp_{mode}_up_a")
        down = getattr(self, f"icp_{mode}_dn_a")
        return (float(np.interp(vctrl, self.vctrl_points_v, up)),
                float(np.interp(vctrl, self.vctrl_points_v, down)))

    def charge_table(self, mode):
        """Measured charge of one comparison against its error, or (None, None)."""
        self.resistance(mode)
        return getattr(self, f"charge_{mode}_error_s"), getattr(self, f"charge_{mode}_c")

    def charge_tables(self, mode):
        """(VCTRL, errors, charges) of each measured charge table, VCTRL rising; empty without one."""
        errors, charges = self.charge_table(mode)
        if errors is None:
            return []
        vctrl = self.charge_narrow_vctrl_v if mode == "narrow" else None
        if vctrl is None:
            return [(CHARGE_VCTRL_V, errors, charges)]
        return list(zip(vctrl.tolist(), errors, charges))

    def table(self, which="nominal"):
        names = {"nominal": "ring_hz", "cold": "ring_hz_cold", "hot": "ring_hz_hot"}
        if which not in names:
            raise ParamsError(f"no ring table called {which!r}")
        table = getattr(self, names[which])
        if table is None:
            raise ParamsError(f"the {which} ring table was not measured")
        return table

    def ring(self, band, which="nominal"):
        """Smooth f(VCTRL) of one band, monotone between points, linear beyond the ends."""
        key = (which, int(band))
        if key not in self._tables:
            table = self.table(which)
            if not 0 <= band < table.shape[0]:
                raise ParamsError(f"band {band} outside 0 to {table.shape[0] - 1}")
            self._tables[key] = RingCurve(self.ring_vctrl_v, table[int(band)])
        return self._tables[key]


class RingCurve:
    def __init__(self, vctrl, frequency):
        self.vctrl = np.asarray(vctrl, float)
        self.frequency = np.asarray(frequency, float)
        self.curve = PchipInterpolator(self.vctrl, self.frequency, extrapolate=False)
        self.slope = self.curve.derivative()
        self.low_slope = float(self.slope(self.vctrl[0]))
        self.high_slope = float(self.slope(self.vctrl[-1]))

    def __call__(self, vctrl):
        v = np.asarray(vctrl, float)
        low, high = self.vctrl[0], self.vctrl[-1]
        inside = np.clip(v, low, high)
        f = self.curve(inside)
        f = f + np.where(v < low, (v - low) * self.low_slope, 0.0)
        f = f + np.where(v > high, (v - high) * self.high_slope, 0.0)
        return np.maximum(f, 1e6) if np.ndim(f) else max(float(f), 1e6)

    def gain(self, vctrl):
        v = min(max(float(vctrl), self.vctrl[0]), self.vctrl[-1])
        return float(self.slope(v))

    def control_for(self, frequency_hz):
        """VCTRL where the band gives frequency_hz, extended linearly beyond the measured ends."""
        f = self.frequency
        if frequency_hz <= f[0]:
            return float(self.vctrl[0] + (frequency_hz - f[0]) / self.low_slope)
        if frequency_hz >= f[-1]:
            return float(self.vctrl[-1] + (frequency_hz - f[-1]) / self.high_slope)
        low, high = self.vctrl[0], self.vctrl[-1]
        for _ in range(60):
            middle = 0.5 * (low + high)
            if self.curve(middle) < frequency_hz:
                low = middle
            else:
                high = middle
        return 0.5 * (low + high)


# TOML FILES
def load_params(path):
    try:
        with open(path, "rb") as handle:
            data = tomllib.load(handle)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise ParamsError(f"{path}: {error}") from error
    names = {f.name for f in dataclasses.fields(LoopParams) if not f.name.startswith("_")}
    unknown = set(data) - names
    if unknown:
        raise ParamsError(f"{path}: unknown keys {sorted(unknown)}")
    missing = names - set(data) - set(OPTIONAL_FIELDS) - set(SLOW_FIELDS) - {"source"}
    if missing:
        raise ParamsError(f"{path}: missing keys {sorted(missing)}")
    for name in ARRAY_FIELDS:
        if name in data and not isinstance(data[name], list):
            raise ParamsError(f"{path}: {name} must be an array")
    try:
        return LoopParams(**data)
    except (TypeError, ValueError) as error:
        raise ParamsError(f"{path}: {error}") from error


def _value(value):
    if isinstance(value, str):
        return '"' + value.replace("\\", "\\\\").replace('"', '\\"') + '"'
    if isinstance(value, np.ndarray):
        if value.ndim == 2:
            rows = ",\n  ".join(_value(row) for row in value)
            return "[\n  " + rows + ",\n]"
        return "[" + ", ".join(_value(float(x)) for x in value) + "]"
    return repr(float(value))


def save_params(params, path, header=""):
    params.check()
    lines = [f"# {line}" for line in header.splitlines()]
    for f in dataclasses.fields(params):
        value = getattr(params, f.name)
        if f.name.startswith("_") or value is None:
            continue
        lines.append(f"{f.name} = {_value(value)}")
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")


# FIGURES FROM THE BLOCK BENCHES
def nominal_params():
    """A tt parameter set from the block benches' figures, for tests that need a plausible loop.

    The ring table is a fit of those figures (1.90 to 3.95 GHz over the bands, band 5 giving 3.2
    GHz at 0.583 V, Kvco/f near 0.29 per volt), not a measured table."""
    vctrl = np.array([0.3, 0.6, 0.9])
    ring_v = np.linspace(0.3, 1.1, 9)
    step = 1.084
    base = 3.2e9 / step ** 5 / math.exp(0.29 * (0.583 - 0.6))
    ring = np.array([[base * step ** band * math.exp(0.29 * (v - 0.6)) for v in ring_v]
                     for band in range(8)])
    drift = 0.02
    return LoopParams(
        corner="tt", ref_hz=100e6,
        vctrl_points_v=vctrl,
        icp_narrow_up_a=np.full(3, 65e-6), icp_narrow_dn_a=np.full(3, 65e-6 * 0.9924),
        icp_wide_up_a=np.full(3, 340e-6), icp_wide_dn_a=np.full(3, 340e-6 * 0.9953),
        pfd_reset_s=213e-12,
        rz_ohm=9e3, rs_ohm=4.0e3, rs_switch_ohm=76.0, cz_f=50e-12, cp_f=1.25e-12, c_ring_f=0.33e-12,
        vmid_v=0.6, vctrl_low_v=0.1, vctrl_high_v=1.1, preset_tau_s=30e-9,
        ring_vctrl_v=ring_v, ring_hz=ring, ring_hz_cold=ring * (1 + drift), ring_hz_hot=ring * (1 - drift),
        lsi_delay_s=0.48e-6, lsi_threshold_s=1.0e-9, ldo_recovery_s=0.25e-6, ldo_dip_v=0.087,
        source="block bench figures at tt (cp, pfd, loop_filter, lsi, ldo, ring and the loop bench's fit)")

