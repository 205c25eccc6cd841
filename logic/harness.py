from cocotb.triggers import ReadOnly, Timer
from cocotb.utils import get_sim_time

from checks import (FS, REF_PERIOD_FS, BenchError, clear_gaps, edit_pulse, gray_step_error,
                    order_violations, preset_leads, to_fs)
from model.plant import Plant

PINS = ("SEL0", "SEL1", "B0", "B1", "B2", "DIVRST", "WPFD_RST", "PRESET", "CLR", "FORCE_W",
        "FORCE_N", "LOCK", "LOSS_OF_LOCK", "CAL_FAIL")
N_CODES = {0: 24, 1: 28, 2: 32}
N_SEL = {24: 0, 28: 1, 32: 2}
STATE_PRESET = 1
STATE_SEARCH = 2
STATE_RUN = 8

CTRL, BAND, STATUS, LAST_COUNT = range(4)
STATUS_BITS = ("LOCK", "LOSS_OF_LOCK", "CAL_FAIL", "OVF_LOW", "OVF_HIGH", "NARROW", "PGOOD",
               "BUSY")


def ctrl_word(n=24, start=False, mode_ovr=0, band_man=False, auto_relock=False, n_code=None):
    code = N_SEL[n] if n_code is None else n_code
    return code | start << 2 | mode_ovr << 3 | band_man << 5 | auto_relock << 6


def status_flags(value):
    return {name: bool(value >> bit & 1) for bit, name in enumerate(STATUS_BITS)}


class PlantFeedback:
    """fb200 and fb100 from the model's plant, which follows the logic's outputs."""

    def __init__(self, params, n=24, band=4, plant=Plant, **options):
        self.plant = plant(params, n=n, band=band, preset=True, wpfd_rst=True, divrst=True,
                           clr=True, **options)
        self.origin_fs = 0
        self.applied = {}

    def apply(self, pins):
        levels = {
            "n": N_CODES.get(pins["SEL1"] << 1 | pins["SEL0"]),
            "band": pins["B2"] << 2 | pins["B1"] << 1 | pins["B0"],
            "preset": pins["PRESET"], "wpfd_rst": pins["WPFD_RST"], "divrst": pins["DIVRST"],
            "clr": pins["CLR"], "force_w": pins["FORCE_W"], "force_n": pins["FORCE_N"],
        }
        if levels["n"] is None:
            raise BenchError("the logic drives the reserved N code")
        changed = {k: v for k, v in levels.items() if self.applied.get(k) != v}
        if changed:
            self.plant.set(**changed)
            self.applied.update(changed)

    def reference(self, on):
        self.plant.reference(on)

    @property
    def narrow(self):
        return int(self.plant.narrow)

    def edges(self, t0_fs, t1_fs):
        result = self.plant.advance((t1_fs - self.origin_fs) * FS)
        shift = lambda times: [self.origin_fs + to_fs(t) for t in times]
        return shift(result.fb200), shift(result.fb200_fall), shift(result.fb100)


class DirectFeedback:
    """fb200 and fb100 from an AlignedFeedback generator, NARROW held low."""

    def __init__(self, generator):
        self.generator = generator
        self.origin_fs = 0
        self.narrow = 0

    def apply(self, pins):
        pass

    def reference(self, on):
        pass

    def edges(self, t0_fs, t1_fs):
        rises, falls, fb100 = self.generator.edges(t0_fs - self.origin_fs, t1_fs - self.origin_fs)
        shift = lambda times: [self.origin_fs + t for t in times]
        return shift(rises), shift(falls), shift(fb100)


class Loop:
    """One ref100 cycle at a time: the logic clocks, its outputs go to the feedback source, and
    the fb200 edges that the source returns are driven onto FB200. fb100 is only counted."""

    def __init__(self, dut):
        self.dut = dut
        self.log = dut._log
        self.source = None
        self.reference_on = True
        self.restart_reference = False
        self.writes = []
        self.read_address = 0
        self.pins = {}
        self.samples = []        # (t_fs, WPFD_RST, CLR) at every clock
        self.changes = []        # (t_fs, pin, level)
        self.windows = []        # (t_fs, state, band, count) at every finished window
        self.cycle_index = 0
        self.fb100_edges = 0
        self.fb200_edges = 0
        self.origin_fs = 0
        self.later = []          # edges that belong to a later cycle
        self.edit = None         # "add" or "drop" one fb200 pulse in the next cycle
        self.edited = []         # (t_fs, edit) done
        self.gray = 0
        self.gray_steps = 0

    # SET-UP
    async def start(self, params=None, n=24, pgood=True, source=None):
        """Reset the logic with the reference running and a fresh plant behind it."""
        dut = self.dut
        now = get_sim_time("fs")
        origin = (now // REF_PERIOD_FS + 2) * REF_PERIOD_FS
        if origin > now:
            await Timer(origin - now, "fs")
        self.cycle_index = origin // REF_PERIOD_FS
        self.origin_fs = origin
        for name, value in (("CFG_CLK", 0), ("RST_N", 0), ("CFG_WE", 0), ("CFG_ADDR", 0),
                            ("CFG_WDATA", 0), ("PGOOD_N", 0 if pgood else 1), ("NARROW", 0),
                            ("FB200", 0)):
            getattr(dut, name).value = value
        self.source = source or PlantFeedback(params, n=n)
        self.source.origin_fs = origin
        self.reference_on = True
        self.writes = []
        self.samples, self.changes, self.windows = [], [], []
        self.pins = {}
        self.later = []
        self.edit, self.edited = None, []
        self.gray, self.gray_steps = 0, 0
        await self.run(4)
        dut.RST_N.value = 1
        await self.run(3)

    def now_us(self):
        return (get_sim_time("fs") - self.origin_fs) * FS * 1e6

    def at_us(self, t_fs):
        return (t_fs - self.origin_fs) * FS * 1e6

    # ONE CYCLE
    def _sample(self, t_fs):
        dut = self.dut
        pins = {}
        for name in PINS + ("NARROW",):
            value = getattr(dut, name).value
            if not value.is_resolvable:
                raise BenchError(f"{name} is unknown at {t_fs * FS * 1e6:.3f} us")
            pins[name] = int(value)
        for name, level in pins.items():
            if self.pins.get(name) != level:
                self.changes.append((t_fs, name, level))
        self.pins = pins
        self.samples.append((t_fs, pins["WPFD_RST"], pins["CLR"]))
        if int(dut.meas_done.value):
            self.windows.append((t_fs, int(dut.state.value), self.band, int(dut.meas_count.value)))
        self.rdata = int(dut.CFG_RDATA.value)

    async def cycle(self):
        dut = self.dut
        t = self.cycle_index * REF_PERIOD_FS
        now = get_sim_time("fs")
        if t > now:
            await Timer(t - now, "fs")
        clocked = self.reference_on and not self.restart_reference
        if self.restart_reference:
            self.source.reference(True)
            self.restart_reference = False
        if clocked:
            dut.CFG_CLK.value = 1
        await ReadOnly()
        self._sample(t)
        self.source.apply(self.pins)
        rises, falls, fb100 = self.source.edges(t, t + REF_PERIOD_FS)
        if self.edit:
            rises, falls = self._edit_pulse(t, rises, falls)
        self.fb100_edges += len(fb100)
        self.fb200_edges += len(rises)

        # EVENTS OF THIS CYCLE
        events = [(max(x, t + 1), "FB200", 1) for x in rises]
        events += [(max(x, t + 1), "FB200", 0) for x in falls]
        if clocked:
            events.append((t + REF_PERIOD_FS // 2, "CFG_CLK", 0))
            events.append((t + REF_PERIOD_FS // 2, "INPUTS", None))
        events.append((t + 2, "NARROW", self.source.narrow))
        end = t + REF_PERIOD_FS
        events += self.later
        self.later = [event for event in events if event[0] > end]
        events = [event for event in events if event[0] <= end]
        events.sort(key=lambda event: event[0])

        for when, name, level in events:
            now = get_sim_time("fs")
            if when > now:
                await Timer(when - now, "fs")
            self._check_gray(when)
            if name == "INPUTS":
                self._drive_inputs()
            else:
                getattr(dut, name).value = level
        self.cycle_index += 1

    def _edit_pulse(self, t, rises, falls):
        edited = edit_pulse(rises, falls, self.edit)
        if edited is None:
            return rises, falls
        self.edited.append((t, self.edit))
        self.edit = None
        return edited

    def _check_gray(self, t_fs):
        """The fb200 count's gray code may change one bit a step, or clear with the counter."""
        value = int(self.dut.fb_gray.value)
        if value == self.gray:
            return
        problem = gray_step_error(self.gray, value, cleared=not int(self.dut.count_run.value))
        if problem:
            raise AssertionError(f"fb200 gray code at {self.at_us(t_fs):.4f} us: {problem}")
        self.gray = value
        self.gray_steps += 1

    def _drive_inputs(self):
        dut = self.dut
        if self.writes:
            address, data = self.writes.pop(0)
            dut.CFG_WE.value = 1
            dut.CFG_ADDR.value = address
            dut.CFG_WDATA.value = data
        else:
            dut.CFG_WE.value = 0
            dut.CFG_ADDR.value = self.read_address

    # CONTROL
    async def run(self, cycles=1, until=None):
        """Run up to `cycles` ref100 cycles, or until the predicate holds; True if it did."""
        for _ in range(cycles):
            await self.cycle()
            if until is not None and until(self):
                return True
        return until is None

    async def run_us(self, microseconds, until=None):
        return await self.run(int(round(microseconds * 100)), until)

    async def write(self, address, data):
        self.writes.append((address, data))
        while self.writes:
            await self.cycle()
        await self.cycle()

    async def read(self, address):
        self.read_address = address
        await self.cycle()
        await self.cycle()
        return self.rdata

    async def status(self):
        return status_flags(await self.read(STATUS))

    def pgood(self, good):
        self.dut.PGOOD_N.value = 0 if good else 1

    def reference(self, on):
        if on and not self.reference_on:
            self.restart_reference = True
        elif not on:
            self.source.reference(False)
        self.reference_on = on

    async def reset(self, cycles=3):
        self.dut.RST_N.value = 0
        await self.run(cycles)
        self.dut.RST_N.value = 1

    # VIEWS
    @property
    def band(self):
        return self.pins["B2"] << 2 | self.pins["B1"] << 1 | self.pins["B0"]

    @property
    def n(self):
        return N_CODES.get(self.pins["SEL1"] << 1 | self.pins["SEL0"])

    @property
    def state(self):
        return int(self.dut.state.value)

    def pin(self, name):
        return self.pins[name]

    def first_change(self, pin, level, after_fs=0):
        for t, name, value in self.changes:
            if name == pin and value == level and t > after_fs:
                return t
        return None

    def check_order(self):
        """Every WPFD_RST fall must be followed by CLR staying high at least 50 ns."""
        gaps = clear_gaps(self.samples)
        bad = order_violations(gaps)
        assert not bad, f"CLR fell {[g * FS * 1e9 for g in bad]} ns after WPFD_RST"
        return gaps

    def check_preset(self):
        """PRESET must fall exactly two ref100 cycles before every fall of WPFD_RST."""
        leads = preset_leads(self.changes)
        bad = [lead for lead in leads if lead != 2 * REF_PERIOD_FS]
        assert not bad, f"PRESET fell {[None if b is None else b * FS * 1e9 for b in bad]} ns before WPFD_RST"
        return leads


def expect(condition, message):
    if not condition:
        raise AssertionError(message)
