import os
from pathlib import Path

import cocotb
import numpy as np

from checks import AlignedFeedback, BiasStartPlant, expected_bands, scaled_table
from harness import (BAND, CTRL, LAST_COUNT, STATE_PRESET, STATE_RUN, STATE_SEARCH, STATUS,
                     DirectFeedback, Loop, PlantFeedback, ctrl_word, expect)
from model.params import load_params

ROOT = Path(os.environ.get("MOSTREL_ROOT", Path(__file__).resolve().parents[1]))
PARAMS = load_params(ROOT / "model" / "tt_params.toml")
SEL_CODE = {24: 0, 28: 1, 32: 2}
STATE_WAIT = 0
STATE_FINE = (3, 4)
STATE_BIAS_WAIT = 9
REF_PERIOD_NS = 10
BIAS_TAU_S = 80e3 * 9.6e-12  # the ring's bias gate filter
BIAS_WAIT_CYCLES = 500
LOCK_WINDOW_V = (0.3, 0.9)
HELD = ("PRESET", "CLR", "WPFD_RST", "DIVRST")


def corner_params(corner):
    params = load_params(ROOT / "model" / f"{corner}_params.toml")
    expect(params.corner == corner, f"model/{corner}_params.toml holds the {params.corner} set")
    return params


def locked(loop):
    return loop.pin("LOCK") == 1


def in_search(loop):
    return loop.state == STATE_SEARCH


async def bias_wait(loop, write=None, within=3):
    """From power good or the release of RST_N to the end of the bias wait. The sequencer must
    enter the wait within `within` cycles, stay in it exactly BIAS_WAIT_CYCLES cycles with every
    analog control asserted and no window, and then preset. `write` is queued 100 cycles in.
    Returns the time to the preset in us."""
    t0 = loop.now_us()
    before, waited, loose = 0, 0, []
    windows = len(loop.windows)
    for cycle in range(within + BIAS_WAIT_CYCLES + 2):
        if write is not None and cycle == 100:
            loop.writes.append(write)
        await loop.run()
        if loop.state == STATE_BIAS_WAIT:
            waited += 1
            loose += [name for name in HELD if not loop.pin(name)]
        elif waited:
            break
        else:
            before += 1
    expect(0 < before <= within, f"the bias wait began {before} cycles after power good")
    expect(waited == BIAS_WAIT_CYCLES, f"the bias wait lasted {waited} cycles")
    expect(loop.state == STATE_PRESET, f"state {loop.state} after the bias wait")
    expect(not loose, f"released during the bias wait: {sorted(set(loose))}")
    expect(len(loop.windows) == windows, "a window ran during the bias wait")
    return loop.now_us() - t0


async def start(dut, params=PARAMS, n=24, ctrl=None, pgood=True, source=None):
    """Reset, configure with the regulator still down, then report power good and run through
    the bias wait. The cases' times start when the wait ends."""
    loop = Loop(dut)
    await loop.start(params, n=24, pgood=False, source=source)
    if n != 24 or ctrl is not None:
        await loop.write(CTRL, ctrl if ctrl is not None else ctrl_word(n))
    loop.waited_us = None
    if pgood:
        loop.pgood(True)
        loop.waited_us = await bias_wait(loop)
    loop.t_start = loop.now_us()
    return loop


async def lock_within(loop, limit_us, what, states=None):
    """Time to LOCK; `states` collects the sequencer states on the way."""
    t0 = loop.now_us()
    seen = states if states is not None else set()
    ok = await loop.run_us(limit_us, until=lambda l: seen.add(l.state) or locked(l))
    expect(ok, f"{what}: no LOCK within {limit_us} us")
    return loop.now_us() - t0


def log_timeline(loop, label):
    """Pin changes and window counts, in us from the end of the bias wait."""
    names = ("PRESET", "DIVRST", "WPFD_RST", "CLR", "NARROW", "LOCK")
    events = [f"{name} {level} at {loop.at_us(t) - loop.t_start:.2f}"
              for t, name, level in loop.changes
              if name in names and loop.at_us(t) > loop.t_start]
    windows = [f"band {band} {count} at {loop.at_us(t) - loop.t_start:.2f}"
               for t, state, band, count in loop.windows]
    loop.log.info("%s timeline: %s", label, "; ".join(events))
    loop.log.info("%s windows: %s", label, "; ".join(windows))


async def finish(loop):
    gaps = loop.check_order()
    loop.check_preset()
    expect(loop.gray_steps > 0, "the fb200 gray code never changed")
    loop.log.info("CLR after WPFD_RST, ns: %s",
                  [None if g is None else round(g * 1e-6, 1) for g in gaps])


# COLD START
async def cold_start(dut, n):
    loop = await start(dut, n=n)
    took = await lock_within(loop, 10, f"cold start at N = {n}")
    expect(loop.n == n, f"SEL gives N = {loop.n}")
    bands = expected_bands(PARAMS, n)
    expect(loop.band in bands, f"band {loop.band}, the nearer bands are {sorted(bands)}")
    flags = await loop.status()
    expect(flags["NARROW"], "LOCK came before the handover to narrow mode")
    expect(not (flags["OVF_LOW"] or flags["OVF_HIGH"] or flags["CAL_FAIL"]), f"flags {flags}")
    await loop.run_us(2)
    expect(loop.pin("LOCK") and not loop.pin("LOSS_OF_LOCK"), "LOCK did not hold")
    log_timeline(loop, f"cold start N = {n}")
    loop.log.info("LOCK %.2f us after the bias wait, which ended %.2f us after power good, "
                  "band %d", took, loop.waited_us, loop.band)
    await finish(loop)


@cocotb.test()
async def cold_start_n24(dut):
    await cold_start(dut, 24)


@cocotb.test()
async def cold_start_n28(dut):
    await cold_start(dut, 28)


@cocotb.test()
async def cold_start_n32(dut):
    await cold_start(dut, 32)


# RELOCK
async def relock(dut, n_from, n_to, params=PARAMS):
    loop = await start(dut, params=params, n=n_from)
    took = await lock_within(loop, 10, f"first lock at N = {n_from}")
    bands = expected_bands(params, n_from)
    expect(loop.band in bands, f"band {loop.band}, the nearer bands are {sorted(bands)}")
    loop.log.info("cold start at N = %d: LOCK %.2f us after the bias wait, band %d", n_from,
                  took, loop.band)
    await loop.write(CTRL, ctrl_word(n_to))
    expect(not loop.pin("LOCK"), "LOCK stayed high after the N write")
    expect(loop.n == n_to, f"SEL gives N = {loop.n}")
    states = set()
    took = await lock_within(loop, 10, f"relock to N = {n_to}", states)
    expect(STATE_BIAS_WAIT not in states, "the relock waited for the bias")
    bands = expected_bands(params, n_to)
    expect(loop.band in bands, f"band {loop.band}, the nearer bands are {sorted(bands)}")
    expect(not loop.pin("LOSS_OF_LOCK"), "a deliberate relock set LOSS_OF_LOCK")
    flags = await loop.status()
    raised = [name for name, flag in flags.items() if flag]
    loop.log.info("relock %d to %d: LOCK %.2f us after the write, band %d, %s", n_from, n_to,
                  took, loop.band, " ".join(raised))
    log_timeline(loop, f"relock {n_from} to {n_to}")
    await finish(loop)


@cocotb.test()
async def relock_24_to_32(dut):
    await relock(dut, 24, 32)


@cocotb.test()
async def relock_32_to_24(dut):
    await relock(dut, 32, 24)


@cocotb.test()
async def relock_24_to_32_slow(dut):
    await relock(dut, 24, 32, corner_params("slow"))


@cocotb.test()
async def relock_24_to_32_fast(dut):
    await relock(dut, 24, 32, corner_params("fast"))


# TIES
def tie_params(lower):
    """Ring table with N = 32 midway between bands `lower` and `lower + 1`: at VMID they give
    exactly 123 and 133 fb200 edges in 64 ref100 cycles, 5 counts either side of 128."""
    window = 64 / PARAMS.ref_hz
    vmid = [float(PARAMS.ring(band)(PARAMS.vmid_v)) for band in range(PARAMS.bands)]
    factors = np.full(PARAMS.bands, 123 * 16 / window / vmid[lower])
    factors[lower + 1] = 133 * 16 / window / vmid[lower + 1]
    return scaled_table(PARAMS, factors)


async def tie(dut, lower):
    params = tie_params(lower)
    loop = await start(dut, params=params, n=32)
    await lock_within(loop, 10, "tie")
    fine = [count for _, state, _, count in loop.windows if state in STATE_FINE]
    expect(sorted(fine) == [123, 133], f"final comparison counted {fine}, not a tie")
    expect(loop.band == lower, f"band {loop.band} kept, the lower band is {lower}")
    expect((await loop.read(LAST_COUNT)) == fine[-1], "LAST_COUNT is not the last count")
    await finish(loop)


@cocotb.test()
async def tie_searching_down(dut):
    await tie(dut, 2)


@cocotb.test()
async def tie_searching_up(dut):
    await tie(dut, 5)


def offset_params(band, offset):
    """Ring table scaled so that 3.2 GHz lies `offset` above band `band` at VMID."""
    scale = 3.2e9 / (1 + offset) / float(PARAMS.ring(band)(PARAMS.vmid_v))
    return scaled_table(PARAMS, np.full(PARAMS.bands, scale))


@cocotb.test()
async def targets_near_band_centres(dut):
    """N = 32 placed 1.6% and 6% either side of a band's VMID frequency, below and above the
    starting band: the search must keep the band with the nearer final count."""
    misses = []
    for band in (2, 5):
        for offset in (0.016, 0.06, -0.016, -0.06):
            params = offset_params(band, offset)
            loop = await start(dut, params=params, n=32)
            ok = await loop.run_us(10, until=locked)
            want = expected_bands(params, 32)
            loop.log.info("band %d %+.1f%%: kept band %d, nearer bands %s, LOCK %s", band,
                          100 * offset, loop.band, sorted(want), ok)
            if not ok or loop.band not in want:
                misses.append((band, offset, loop.band, sorted(want), ok))
            await finish(loop)
    expect(not misses, f"(band, offset, kept, nearer, locked): {misses}")


# BAND 7 AND BEYOND
def band7_params(frequency_hz, vctrl):
    """Ring table scaled so that band 7 gives frequency_hz at vctrl."""
    scale = frequency_hz / float(PARAMS.ring(7)(vctrl))
    return scaled_table(PARAMS, np.full(PARAMS.bands, scale))


@cocotb.test()
async def overflow_high_still_locks(dut):
    loop = await start(dut, params=band7_params(3.2e9, 0.74), n=32)
    await lock_within(loop, 10, "N = 32 in the upper half of band 7")
    flags = await loop.status()
    expect(loop.band == 7 and flags["OVF_HIGH"] and not flags["OVF_LOW"], f"band {loop.band}, {flags}")
    await loop.run_us(21)
    flags = await loop.status()
    expect(not flags["CAL_FAIL"] and flags["LOCK"], f"after 21 us: {flags}")
    await finish(loop)


@cocotb.test()
async def overflow_low_still_locks(dut):
    scale = 2.4e9 / float(PARAMS.ring(0)(0.45))
    loop = await start(dut, params=scaled_table(PARAMS, np.full(PARAMS.bands, scale)), n=24)
    await lock_within(loop, 10, "N = 24 in the lower half of band 0")
    flags = await loop.status()
    expect(loop.band == 0 and flags["OVF_LOW"] and not flags["OVF_HIGH"], f"band {loop.band}, {flags}")
    await finish(loop)


@cocotb.test()
async def relock_clears_overflow(dut):
    """A lock beyond band 7 and one beyond band 0, each followed by a relock to a channel
    that a band reaches: the relock must clear both overflow flags."""
    low_scale = 2.4e9 / float(PARAMS.ring(0)(0.45))
    cases = ((band7_params(3.2e9, 0.74), 32, 24, "OVF_HIGH"),
             (scaled_table(PARAMS, np.full(PARAMS.bands, low_scale)), 24, 32, "OVF_LOW"))
    for params, n_from, n_to, flag in cases:
        loop = await start(dut, params=params, n=n_from)
        await lock_within(loop, 10, f"N = {n_from} beyond the end band")
        flags = await loop.status()
        expect(flags[flag], f"N = {n_from}, band {loop.band}: {flag} is not set, {flags}")
        await loop.write(CTRL, ctrl_word(n_to))
        took = await lock_within(loop, 10, f"relock to N = {n_to}")
        bands = expected_bands(params, n_to)
        expect(loop.band in bands, f"band {loop.band}, the nearer bands are {sorted(bands)}")
        flags = await loop.status()
        raised = [name for name in ("OVF_LOW", "OVF_HIGH", "CAL_FAIL") if flags[name]]
        expect(not raised, f"{' '.join(raised)} set after the relock to N = {n_to}")
        loop.log.info("%s at N = %d, relock to N = %d in %.2f us, band %d, flags clear", flag,
                      n_from, n_to, took, loop.band)
        await finish(loop)


async def cal_fail_after_search(loop, search):
    """Band 7 kept with OVF_HIGH, and CAL_FAIL 20 us after the search ends. Returns that time."""
    ok = await loop.run_us(6, until=lambda l: l.pin("PRESET") == 0)
    expect(ok, f"the {search} did not end")
    search_end = loop.now_us()
    expect(loop.band == 7, f"band {loop.band}")
    ok = await loop.run_us(20.5, until=lambda l: l.pin("CAL_FAIL") == 1)
    expect(ok, f"no CAL_FAIL within 20.5 us of the {search}")
    after = loop.now_us() - search_end
    expect(19.9 <= after <= 20.1, f"CAL_FAIL {after:.3f} us after the {search}")
    flags = await loop.status()
    expect(flags["OVF_HIGH"] and not flags["LOCK"], f"{flags}")
    return after


@cocotb.test()
async def calibration_fails_beyond_band7(dut):
    loop = await start(dut, params=band7_params(3.1e9, 1.1), n=32)
    after = await cal_fail_after_search(loop, "search")
    expect(loop.first_change("LOCK", 1) is None, "LOCK was asserted")
    loop.log.info("CAL_FAIL %.3f us after the search ended", after)
    await finish(loop)


@cocotb.test()
async def calibration_fails_after_a_lock(dut):
    """Band 7 tops out at 3.1 GHz: N = 24 locks, and the relock to N = 32 must time out 20 us
    after its own search, however long the first lock took."""
    loop = await start(dut, params=band7_params(3.1e9, 1.1), n=24)
    await lock_within(loop, 10, "first lock at N = 24")
    await loop.run_us(1)
    await loop.write(CTRL, ctrl_word(32))
    expect(not loop.pin("CAL_FAIL"), "CAL_FAIL set by the first lock")
    after = await cal_fail_after_search(loop, "relock's search")
    loop.log.info("CAL_FAIL %.3f us after the relock's search ended", after)
    await finish(loop)


# LOST REFERENCE
@cocotb.test()
async def reference_lost_and_restored(dut):
    loop = await start(dut, n=32, ctrl=ctrl_word(32, auto_relock=True))
    await lock_within(loop, 10, "first lock")
    await lose_reference(loop)


async def lose_reference(loop):
    """Stop the reference in lock, check the watchdog, restart it and relock."""
    loop.reference(False)
    stop = loop.now_us()
    fb200_before = loop.fb200_edges
    ok = await loop.run(40, until=lambda l: not l.pin("LOCK") and l.pin("LOSS_OF_LOCK"))
    expect(ok, "LOCK still high 400 ns after the reference stopped")
    cycles = loop.fb200_edges - fb200_before
    expect(cycles <= 32, f"watchdog took {cycles} fb200 cycles")
    loop.log.info("watchdog: %d fb200 cycles, %.3f us", cycles, loop.now_us() - stop)
    ok = await loop.run(60, until=lambda l: l.pin("LOCK") or not l.pin("LOSS_OF_LOCK"))
    expect(not ok, "LOCK or LOSS_OF_LOCK changed while the reference was lost")
    loop.reference(True)
    await lock_within(loop, 12, "relock after the reference returned")
    expect(loop.pin("LOSS_OF_LOCK"), "LOSS_OF_LOCK was not sticky")
    await loop.write(STATUS, 0x02)
    expect(not loop.pin("LOSS_OF_LOCK"), "LOSS_OF_LOCK did not clear on a write of 1")
    await finish(loop)


@cocotb.test()
async def reference_lost_forced_wide(dut):
    """MODE_OVR = 1 holds the loop wide, and with it fb100: the watchdog must still see the
    reference stop."""
    loop = await start(dut, n=32, ctrl=ctrl_word(32, auto_relock=True))
    await lock_within(loop, 10, "first lock")
    await loop.write(CTRL, ctrl_word(32, mode_ovr=1, auto_relock=True))
    await loop.run_us(2)
    expect(loop.pin("FORCE_W") and not loop.source.narrow, "MODE_OVR = 1 did not hold the loop wide")
    expect(loop.pin("LOCK") and loop.state == STATE_RUN, "LOCK did not hold in wide mode")
    fb100_before = loop.fb100_edges
    await loop.run(20)
    expect(loop.fb100_edges == fb100_before, "fb100 runs in wide mode")
    await lose_reference(loop)


# REGULATOR LATE
@cocotb.test()
async def vdd33_late(dut):
    loop = await start(dut, pgood=False)
    await loop.run_us(3)
    safe = all(loop.pin(name) for name in HELD)
    expect(safe and loop.state == STATE_WAIT, "the sequencer moved before power good")
    expect(loop.first_change("WPFD_RST", 0) is None, "WPFD_RST fell before power good")
    flags = await loop.status()
    expect(flags["BUSY"] and not flags["PGOOD"], f"{flags}")

    loop.pgood(True)
    await bias_wait(loop)
    expect(await loop.run_us(1, until=in_search), "no search after the bias wait")
    await loop.run(40)
    loop.pgood(False)
    await loop.run(6)
    safe = all(loop.pin(name) for name in HELD)
    expect(safe and loop.state == STATE_WAIT, "PGOOD_N rising mid-search did not stop the sequence")
    await loop.run_us(2)
    expect(loop.state == STATE_WAIT, "the sequencer left the wait without power good")

    # a START during the wait must not cut it short
    loop.pgood(True)
    await bias_wait(loop, write=(CTRL, ctrl_word(24, start=True)))
    await lock_within(loop, 10, "lock after the late regulator")
    expect(loop.band in expected_bands(PARAMS, 24), f"band {loop.band}")
    await finish(loop)


@cocotb.test()
async def power_lost_in_lock(dut):
    """PGOOD_N rising in lock: LOCK must fall and LOSS_OF_LOCK set on the third ref100 edge
    (two synchroniser flops, then the status flops), the sequencer must wait, and
    LOSS_OF_LOCK must stay set through the relock that the return of power good starts."""
    loop = await start(dut, n=32)
    await lock_within(loop, 10, "first lock")
    await loop.run_us(1)
    loop.pgood(False)
    cycles = 0

    def lock_gone(l):
        nonlocal cycles
        cycles += 1
        return not l.pin("LOCK")

    expect(await loop.run(6, until=lock_gone), "LOCK held 60 ns after PGOOD_N rose")
    expect(cycles == 3, f"LOCK fell on the ref100 edge {cycles} after PGOOD_N rose")
    expect(loop.pin("LOSS_OF_LOCK"), "LOSS_OF_LOCK did not set as LOCK fell")
    lol_set = loop.first_change("LOSS_OF_LOCK", 1)
    await loop.run(4)
    safe = all(loop.pin(name) for name in HELD)
    expect(safe and loop.state == STATE_WAIT, "the sequence did not stop without power good")
    flags = await loop.status()
    expect(flags["LOSS_OF_LOCK"] and not (flags["LOCK"] or flags["PGOOD"]), f"{flags}")

    await loop.run_us(1)
    loop.pgood(True)
    restored = loop.now_us()
    await bias_wait(loop)
    took = await lock_within(loop, 10, "relock on power good")
    searched = [t for t, state, _, _ in loop.windows if state == STATE_SEARCH and loop.at_us(t) > restored]
    expect(searched, "the relock ran no search")
    expect(loop.band in expected_bands(PARAMS, 32), f"band {loop.band}")
    expect(loop.first_change("LOSS_OF_LOCK", 0, lol_set) is None and loop.pin("LOSS_OF_LOCK"),
           "LOSS_OF_LOCK cleared during the relock")
    await loop.write(STATUS, 0x02)
    expect(not loop.pin("LOSS_OF_LOCK"), "LOSS_OF_LOCK did not clear on a write of 1")
    loop.log.info("LOCK fell %d cycles after PGOOD_N rose, relock %.2f us after the bias wait",
                  cycles, took)
    await finish(loop)


@cocotb.test()
async def power_good_early_in_bias_start(dut):
    """Power good 0.5 us after the ring's bias line starts, with every band running at
    1 - exp(-t / 0.77 us) of its frequency, the gate filter's own time constant. After the bias
    wait the search must keep a band that is right for the settled ring and the loop must lock
    inside the lock window."""
    loop = Loop(dut)
    source = PlantFeedback(PARAMS, plant=BiasStartPlant, bias_tau_s=BIAS_TAU_S)
    await loop.start(source=source, pgood=False)
    await loop.write(CTRL, ctrl_word(32))
    await loop.run_us(0.5 - loop.now_us())
    loop.pgood(True)
    good = loop.now_us()
    expect(await loop.run_us(6, until=in_search), "no search within 6 us of power good")
    search_start = loop.now_us()
    expect(await loop.run_us(8, until=lambda l: l.pin("PRESET") == 0), "the search did not end")
    search_end = loop.now_us()
    kept = loop.band
    nearer = sorted(expected_bands(PARAMS, 32))
    windows = [f"band {band} {count} at {loop.at_us(t):.2f}" for t, state, band, count in loop.windows
               if state != STATE_RUN]
    loop.log.info("bias start: power good at %.2f us, search from %.2f to %.2f us, %s", good,
                  search_start, search_end, "; ".join(windows))
    expect(kept in nearer, f"band {kept} kept, the settled ring needs {nearer}")
    waited = search_start - good
    expect(5.15 <= waited <= 5.25, f"the search started {waited:.2f} us after power good")

    await lock_within(loop, 10, "lock after the bias wait")
    flags = await loop.status()
    vctrl = loop.source.plant.vctrl
    expect(not (flags["CAL_FAIL"] or flags["OVF_LOW"] or flags["OVF_HIGH"]), f"flags {flags}")
    expect(LOCK_WINDOW_V[0] <= vctrl <= LOCK_WINDOW_V[1], f"LOCK with VCTRL at {vctrl:.3f} V")
    loop.log.info("bias start: band %d kept, nearer bands once settled %s, LOCK at %.2f us with "
                  "VCTRL %.3f V", kept, nearer, loop.now_us(), vctrl)
    await finish(loop)


# LOCK WINDOW
@cocotb.test()
async def lock_window_jittered_edges(dut):
    """fb200 driven by the bench on the ref200 grid with +-100 ps of jitter on every edge, at
    the three duties of fb200: every lock window must count exactly 128."""
    for high_ns in (2.5, 5 * 3 / 7, 5 * 4 / 7):
        generator = AlignedFeedback(int(high_ns * 1e6), 100_000, seed=7)
        loop = Loop(dut)
        await loop.start(source=DirectFeedback(generator), pgood=False)
        await loop.write(CTRL, ctrl_word(24, band_man=True))
        loop.pgood(True)
        await bias_wait(loop)
        await loop.run_us(8)
        counts = [count for _, state, _, count in loop.windows if state == STATE_RUN]
        expect(len(counts) >= 8, f"only {len(counts)} lock windows")
        expect(all(count == 128 for count in counts), f"high {high_ns:.3f} ns: counts {counts}")
        expect(loop.pin("LOCK") and loop.first_change("LOSS_OF_LOCK", 1) is None,
               f"high {high_ns:.3f} ns: LOCK {loop.pin('LOCK')}")
        loop.log.info("high %.3f ns: %d windows of 128", high_ns, len(counts))
        await finish(loop)


@cocotb.test()
async def lock_after_second_exact_window(dut):
    """fb200 on the ref200 grid, so every window of RUN counts 128: LOCK must rise on the
    cycle after the second window and stay low after the first."""
    generator = AlignedFeedback(2_500_000, 0, seed=11)
    loop = Loop(dut)
    await loop.start(source=DirectFeedback(generator), pgood=False)
    await loop.write(CTRL, ctrl_word(24, band_man=True))
    loop.pgood(True)
    await bias_wait(loop)
    expect(await loop.run_us(4, until=locked), "no LOCK")
    run = [(t, count) for t, state, _, count in loop.windows if state == STATE_RUN]
    counts = [count for _, count in run]
    expect(counts == [128, 128], f"LOCK after the RUN windows counting {counts}")
    rise = loop.first_change("LOCK", 1)
    after = [round((rise - t) * 1e-6, 3) for t, _ in run]
    expect(after[1] == REF_PERIOD_NS, f"LOCK {after[1]} ns after the second window")
    loop.log.info("LOCK %s ns after the two windows of RUN", after)
    await finish(loop)


async def miss_one_window(loop, edit):
    """Lock, then add or leave out one fb200 pulse in the middle of a lock window. Returns the
    time of the edit and the window's count."""
    await lock_within(loop, 10, "first lock")
    await loop.run_us(1)
    expect(await loop.run(100, until=lambda l: int(l.dut.window_en.value) == 1), "no lock window")
    await loop.run(30)
    loop.edit = edit
    ok = await loop.run(60, until=lambda l: not l.pin("LOCK"))
    expect(loop.edited, f"no pulse to {edit}")
    edited_at = loop.edited[0][0]
    counts = [count for t, state, _, count in loop.windows if state == STATE_RUN and t > edited_at]
    expect(ok, f"LOCK held through the window that counted {counts[:1]}")
    expect(counts[:1] == [128 + (1 if edit == "add" else -1)], f"the window counted {counts[:1]}")
    expect(loop.pin("LOSS_OF_LOCK"), "LOSS_OF_LOCK did not set with the missed window")
    return edited_at, counts[0]


async def window_off_by_one(dut, edit):
    loop = await start(dut, n=32, ctrl=ctrl_word(32, auto_relock=True))
    edited_at, count = await miss_one_window(loop, edit)

    took = await lock_within(loop, 10, "automatic relock")
    searched = [t for t, state, _, _ in loop.windows if state == STATE_SEARCH and t > edited_at]
    expect(searched, "the relock ran no search")
    await loop.run_us(3)
    expect(loop.pin("LOCK") and loop.pin("LOSS_OF_LOCK"), "LOSS_OF_LOCK cleared without a write")
    flags = await loop.status()
    expect(flags["LOSS_OF_LOCK"], "LOSS_OF_LOCK does not read back")
    await loop.write(STATUS, 0x02)
    expect(not loop.pin("LOSS_OF_LOCK"), "LOSS_OF_LOCK did not clear on a write of 1")
    loop.log.info("window of %d: relock %.2f us later", count, took)
    await finish(loop)


@cocotb.test()
async def lock_lost_extra_edge(dut):
    await window_off_by_one(dut, "add")


@cocotb.test()
async def lock_lost_missing_edge(dut):
    await window_off_by_one(dut, "drop")


@cocotb.test()
async def lock_lost_without_auto_relock(dut):
    """With AUTO_RELOCK = 0 a missed window must start no relock: the sequencer stays in RUN
    on its band, and LOSS_OF_LOCK holds through a write of 0 to its bit until a 1 is written."""
    loop = await start(dut, n=32)
    edited_at, count = await miss_one_window(loop, "drop")
    band = loop.band
    states = set()
    await loop.run_us(3, until=lambda l: states.add(l.state))
    expect(states == {STATE_RUN}, f"states {sorted(states)} after the missed window")
    expect(loop.first_change("PRESET", 1, edited_at) is None, "PRESET rose after the missed window")
    expect(loop.band == band, f"band {loop.band}, {band} before")
    expect(loop.pin("LOCK"), "LOCK did not return after two exact windows")
    await loop.write(STATUS, 0xFD)
    expect(loop.pin("LOSS_OF_LOCK") and (await loop.status())["LOSS_OF_LOCK"],
           "LOSS_OF_LOCK cleared on a write of 0 to its bit")
    await loop.write(STATUS, 0x02)
    expect(not loop.pin("LOSS_OF_LOCK") and not (await loop.status())["LOSS_OF_LOCK"],
           "LOSS_OF_LOCK did not clear on a write of 1")
    loop.log.info("window of %d with AUTO_RELOCK = 0: no relock, LOCK back in band %d", count, band)
    await finish(loop)


# RESET AND WRITES MID-SEQUENCE
@cocotb.test()
async def reset_mid_search(dut):
    loop = await start(dut, n=32)
    expect(await loop.run_us(2, until=in_search), "no search")
    await loop.run(30)
    dut.RST_N.value = 0
    await loop.run(3)
    expected = {"PRESET": 1, "CLR": 1, "WPFD_RST": 1, "DIVRST": 1, "LOCK": 0,
                "LOSS_OF_LOCK": 0, "CAL_FAIL": 0, "FORCE_W": 0, "FORCE_N": 0}
    wrong = {name: loop.pin(name) for name, level in expected.items() if loop.pin(name) != level}
    expect(not wrong, f"in reset: {wrong}")
    expect(loop.n == 24 and loop.band == 4, f"in reset: N = {loop.n}, band {loop.band}")
    dut.RST_N.value = 1
    await bias_wait(loop, within=6)
    await lock_within(loop, 10, "lock after the reset")
    expect(loop.n == 24 and loop.band in expected_bands(PARAMS, 24), f"N {loop.n}, band {loop.band}")
    await finish(loop)


@cocotb.test()
async def writes_mid_search(dut):
    loop = await start(dut, n=24)
    expect(await loop.run_us(2, until=in_search), "no search")
    await loop.run(20)
    await loop.write(CTRL, ctrl_word(24, start=True))
    expect(loop.state == STATE_PRESET, f"START mid-search left state {loop.state}")
    expect(((await loop.read(CTRL)) >> 2) & 1 == 0, "START did not clear itself")

    expect(await loop.run_us(2, until=in_search), "no search after START")
    await loop.run(20)
    await loop.write(CTRL, ctrl_word(32))
    expect(loop.state == STATE_PRESET and loop.n == 32, "the N write did not restart the sequence")
    await lock_within(loop, 10, "lock after the N write")
    expect(loop.band in expected_bands(PARAMS, 32), f"band {loop.band}")
    await finish(loop)


@cocotb.test()
async def manual_band_skips_search(dut):
    loop = Loop(dut)
    await loop.start(PARAMS, pgood=False)
    await loop.write(BAND, 5)
    await loop.write(CTRL, ctrl_word(32, band_man=True))
    loop.pgood(True)
    await bias_wait(loop)
    await lock_within(loop, 10, "lock in the manual band")
    searched = [window for window in loop.windows if window[1] != STATE_RUN]
    expect(not searched, f"search windows ran: {searched}")
    expect(loop.band == 5 and (await loop.read(BAND)) == 5, f"band {loop.band}")
    await finish(loop)


# OVERRIDES
@cocotb.test()
async def mode_overrides(dut):
    loop = await start(dut, n=32)
    await lock_within(loop, 10, "first lock")
    for mode, force_w, force_n, narrow in ((1, 1, 0, 0), (2, 0, 1, 1), (3, 1, 1, 0), (0, 0, 0, 1)):
        await loop.write(CTRL, ctrl_word(32, mode_ovr=mode))
        await loop.run(4)
        expect((loop.pin("FORCE_W"), loop.pin("FORCE_N")) == (force_w, force_n),
               f"MODE_OVR {mode}: FORCE_W {loop.pin('FORCE_W')} FORCE_N {loop.pin('FORCE_N')}")
        expect(loop.source.narrow == narrow, f"MODE_OVR {mode}: NARROW {loop.source.narrow}")
        expect(((await loop.read(CTRL)) >> 3) & 3 == mode, f"MODE_OVR {mode} does not read back")
        expect(loop.state == STATE_RUN, f"MODE_OVR {mode} started a relock")
    await finish(loop)


@cocotb.test()
async def rate_change_forced_narrow(dut):
    """A new N under MODE_OVR = 2 must still run the search and pull-in wide."""
    loop = await start(dut, n=24)
    await lock_within(loop, 10, "first lock")
    await loop.write(CTRL, ctrl_word(24, mode_ovr=2))
    await loop.run(4)
    expect(loop.pin("FORCE_N") and loop.source.narrow, "MODE_OVR = 2 did not force narrow")
    seen = []

    def watch(l):
        if l.state != STATE_RUN and l.pin("CLR"):
            seen.append((l.pin("FORCE_N"), l.source.narrow))
        return l.state == STATE_RUN

    await loop.write(CTRL, ctrl_word(32, mode_ovr=2))
    expect(await loop.run_us(6, until=watch), "the relock did not reach RUN")
    narrow = sum(1 for force_n, is_narrow in seen if force_n or is_narrow)
    expect(len(seen) > 100 and narrow == 0,
           f"{narrow} of {len(seen)} cycles of the relock with FORCE_N or NARROW high")
    bands = expected_bands(PARAMS, 32)
    expect(loop.band in bands, f"band {loop.band}, the nearer bands are {sorted(bands)}")
    await loop.run(2)
    expect(loop.pin("FORCE_N"), "FORCE_N did not return in RUN")
    took = await lock_within(loop, 10, "lock after the relock")
    loop.log.info("N = 32 under MODE_OVR = 2: %d cycles wide, band %d, LOCK %.2f us after RUN",
                  len(seen), loop.band, took)
    await finish(loop)


@cocotb.test()
async def reserved_n_refused(dut):
    loop = await start(dut, n=28)
    await lock_within(loop, 10, "first lock")
    await loop.write(CTRL, ctrl_word(n_code=3))
    expect(loop.n == 28, f"SEL gives N = {loop.n}")
    expect((await loop.read(CTRL)) & 3 == SEL_CODE[28], "N_SEL does not read back 28")
    await loop.run_us(2)
    expect(loop.state == STATE_RUN and loop.pin("LOCK"), "the refused write disturbed the lock")
    await finish(loop)


# CLR AFTER WPFD_RST
@cocotb.test()
async def clear_order_every_relock(dut):
    loop = await start(dut, n=24)
    await lock_within(loop, 10, "cold start")
    for word in (ctrl_word(24, start=True), ctrl_word(28), ctrl_word(32)):
        await loop.write(CTRL, word)
        await lock_within(loop, 10, f"relock after writing {word:#04x}")
    gaps = loop.check_order()
    expect(len(gaps) == 4 and None not in gaps, f"gaps {gaps}")
    leads = loop.check_preset()
    expect(len(leads) == 4, f"PRESET leads {leads}")
    loop.log.info("CLR fell %s ns after WPFD_RST", [round(g * 1e-6, 1) for g in gaps])
    loop.log.info("PRESET fell %s ns before WPFD_RST", [round(lead * 1e-6, 1) for lead in leads])
