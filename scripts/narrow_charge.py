import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "scripts"))
import model_bench  # noqa: E402
import pfdcp_bench  # noqa: E402
import spur_bench  # noqa: E402
from model import measure  # noqa: E402

# SCHEDULE
# One comparison at each error and lock VCTRL. Between comparisons VCTRL and Cz are held at the
# next comparison's VCTRL, so that every comparison starts from that VCTRL at rest, and the
# feedback's lag moves to the next error. The comparisons without error ahead of each VCTRL's
# errors are not read, and the last two of them must agree. A change of VCTRL moves the pump's
# inner nodes, which at tt still moved the charge by 1 fC three cycles after a 77 mV change, so
# more than one VCTRL needs more settling comparisons or a run of its own.
ERRORS = [0.0, -50e-12, 50e-12, -200e-12, 200e-12, -500e-12, 500e-12]
SETTLE = 3  # comparisons without error at each VCTRL; the first one carries the start of narrow mode
PERIOD = 10e-9  # narrow comparisons, at ref100
FIND_STOP = 30e-9  # the short run that finds where narrow mode begins and ref100 rises
AFTER_NARROW = 1e-9  # the first comparison at least this long after NARROW rises
RELEASE, ENGAGE = 2e-9, 3e-9  # the hold is let go this long before a comparison and taken up after it
RAMP_FROM, RAMP_TO = 3e-9, 6e-9  # the lag moves after a comparison, well clear of the next one
EDGE = 20e-12
STEP = "20p"  # 10 ps moved the charges by 0.15 fC at most
AGREE_C = 0.3e-15  # largest move between the last two comparisons without error at one VCTRL
EDGE_TRIES = 3


def slots(vctrls, errors=ERRORS, settle=SETTLE):
    """(VCTRL, error) of every comparison in turn."""
    plan = []
    for vctrl in vctrls:
        plan += [(vctrl, 0.0)] * settle + [(vctrl, error) for error in errors]
    return plan


# DECK
def probed_top():
    """The spur bench's trimmed top level with both pumps' outputs led to VCTRL through a 0 V
    source, so that the pumps' current can be integrated."""
    text = spur_bench.top_text()
    for pump in ("xcpn", "xcpw"):
        pattern = rf"(?im)^({pump}\s.*\s)VCTRL(\s+cp_\w+\s*)$"
        text, count = re.subn(pattern, r"\1PUMPS\2", text)
        if count != 1:
            raise model_bench.BenchError(f"the top level has no single {pump} line with its output on VCTRL")
    return text.replace("* STAND-INS", "* STAND-INS\nVprobe PUMPS VCTRL 0", 1)


def held(edge, values, before, after):
    """PWL points (s, value) that hold values[k] from `after` past comparison k - 1 to `before`
    past comparison k, with `edge` the first comparison's reference edge."""
    points = [(0.0, values[0])]
    for k, value in enumerate(values[1:], 1):
        at = edge + (k - 1) * PERIOD
        points += [(at + before, points[-1][1]), (at + after, value)]
    return points


def hold_wave(edge, count):
    """PWL points of the hold's gate: on up to RELEASE before each of `count` comparisons, off
    until ENGAGE after it."""
    points = [(0.0, 1.0)]
    for k in range(count):
        at = edge + k * PERIOD
        points += [(at - RELEASE, 1.0), (at - RELEASE + EDGE, 0.0), (at + ENGAGE, 0.0), (at + ENGAGE + EDGE, 1.0)]
    return points


def pwl(points, scale=1.0):
    return "PWL(" + " ".join(f"{t:.5e} {v * scale:.6f}" for t, v in points) + ")"


def replaced(text, old, new):
    if text.count(old) != 1:
        raise model_bench.BenchError(f"the spur deck has {text.count(old)} lines with {old.strip()!r}, not one")
    return text.replace(old, new)


def charge_deck(context, header, top, vctrls, cring, vbg, data, edge=None):
    """The narrow path at lock, each comparison from its own VCTRL of `vctrls` with the feedback a
    set lag behind its lock phase. Without `edge` it runs only up to FIND_STOP, to find where
    narrow mode begins and ref100 rises."""
    text = spur_bench.spur_deck(context, header, top, [], vbg)

    # The loop's own correction of fb200 is replaced by the lag schedule
    lines = text.split("\n")
    found = [k for k, line in enumerate(lines) if line.startswith("+ + ") and "v(xdut.xlf.nz)" in line]
    if len(found) != 1:
        raise model_bench.BenchError("the spur deck's feedback stand-in has no single loop term")
    line = lines[found[0]]
    lines[found[0]] = "+ - 1e-9*v(lag)" + ")" * (line.count(")") - line.count("("))
    text = "\n".join(lines)

    if edge is None:
        lag, hold, vset = "0", "1", f"{vctrls[0]:.4f}"
        control = [f"tran {STEP} {FIND_STOP:.4e} 0 {STEP}", f"wrdata {data} v(cfg_clk) v(narrow)"]
    else:
        plan = slots(vctrls)
        lag = pwl(held(edge, [error for _, error in plan], RAMP_FROM, RAMP_TO), 1e9)
        hold = pwl(hold_wave(edge, len(plan)))
        # A new VCTRL is taken up after the first comparison meant for it, inside that comparison's window
        levels = [plan[max(k - 1, 0)][0] if k and plan[k][0] != plan[k - 1][0] else vctrl
                  for k, (vctrl, _) in enumerate(plan)]
        vset = pwl(held(edge, levels, ENGAGE + 0.5e-9, ENGAGE + 0.6e-9))
        stop = edge + (len(plan) - 0.5) * PERIOD + 0.5e-9
        control = [f"tran {STEP} {stop:.4e} 0 {STEP}",
                   f"wrdata {data} v(cfg_clk) v(fb100) v(narrow) i(v.xdut.vprobe) v(xdut.vctrl)"]
    text = replaced(text, "* FILTER PRESET\n", f"Vlag lag 0 {lag}\nVvset vset_node 0 {vset}\n\n* FILTER PRESET\n")
    hold_line = next((line for line in text.split("\n") if line.startswith("Vhold_g hold_g 0 ")), None)
    if hold_line is None:
        raise model_bench.BenchError("the spur deck has no hold gate")
    text = replaced(text, hold_line + "\n", f"Vhold_g hold_g 0 {hold}\n")
    text = replaced(text, "(v(xdut.vctrl) - {vset})", "(v(xdut.vctrl) - v(vset_node))")
    text = replaced(text, "(v(xdut.xlf.nz) - {vset})", "(v(xdut.xlf.nz) - v(vset_node))")
    control = [f"alterparam cring={cring:.4e}", "reset"] + control
    return replaced(text, ".endc", "\n".join(control) + "\n.endc")


# MEASUREMENT
def first_edge(path, vdd, after=AFTER_NARROW):
    """The first rising ref100 edge at least `after` past NARROW's rise, from the short run; the
    schedule's later edges follow at PERIOD."""
    columns = model_bench.read_columns(path, ["v(cfg_clk)", "v(narrow)"])
    narrow = measure.rising_crossings(columns["scale"], columns["v(narrow)"], vdd / 2)
    if narrow.size != 1:
        raise model_bench.BenchError(f"{path.name}: NARROW rose {narrow.size} times, not once")
    edges = measure.rising_crossings(columns["scale"], columns["v(cfg_clk)"], vdd / 2)
    if edges.size == 0:
        raise model_bench.BenchError(f"{path.name}: ref100 never rose")
    edge = float(edges[-1])
    while edge < narrow[0] + after:
        edge += PERIOD
    while edge - PERIOD >= narrow[0] + after:
        edge -= PERIOD
    return edge


def comparisons(time_s, ref, feedback, current, vdd, edge, count, period=PERIOD):
    """(error, charge) of `count` comparisons from the ref100 edge near `edge` on: the feedback's
    lag behind ref100 at the narrow PFD and the charge into VCTRL over the period centred on the
    reference edge."""
    time_s = np.asarray(time_s, float)
    if time_s.size < 2 or np.any(np.diff(time_s) <= 0):
        raise measure.MeasureError("no rising time axis")
    refs = measure.rising_crossings(time_s, ref, vdd / 2)
    backs = measure.rising_crossings(time_s, feedback, vdd / 2)
    found = []
    for k in range(count):
        near = edge + k * period
        ref_edge = refs[np.abs(refs - near) < period / 4]
        back_edge = backs[np.abs(backs - near) < period / 4]
        if ref_edge.size != 1 or back_edge.size != 1:
            raise measure.MeasureError(f"comparison {k}: {ref_edge.size} reference and {back_edge.size} "
                                       f"feedback edges near {near * 1e9:.2f} ns")
        start, stop = ref_edge[0] - period / 2, ref_edge[0] + period / 2
        if start < time_s[0] or stop > time_s[-1]:
            raise measure.MeasureError(f"comparison {k} runs past the record")
        inside = (time_s > start) & (time_s < stop)
        t = np.concatenate([[start], time_s[inside], [stop]])
        i = np.interp(t, time_s, current)
        charge = float(np.sum(0.5 * (i[1:] + i[:-1]) * np.diff(t)))
        found.append((float(back_edge[0] - ref_edge[0]), charge))
    return found


def tables(found, vctrls, errors=ERRORS, settle=SETTLE, agree_c=AGREE_C):
    """One charge table (errors, charges), errors rising, for each of `vctrls`, from the
    comparisons of one run in the order of `slots`."""
    if len(found) != len(slots(vctrls, errors, settle)):
        raise measure.MeasureError(f"{len(found)} comparisons, not {len(slots(vctrls, errors, settle))}")
    result = []
    size = settle + len(errors)
    for k, vctrl in enumerate(vctrls):
        block = found[k * size:(k + 1) * size]
        before, last = block[settle - 2][1], block[settle - 1][1]
        if abs(last - before) > agree_c:
            raise measure.MeasureError(f"at {vctrl:.4f} V the charge without error still moved from "
                                       f"{before * 1e15:.3f} to {last * 1e15:.3f} fC")
        errors_s, charges = np.array(sorted(block[settle:])).T
        if np.any(np.diff(errors_s) <= 0) or np.any(np.diff(charges) <= 0):
            raise measure.MeasureError(f"the charge does not rise with the error at {vctrl:.4f} V")
        result.append((errors_s, charges))
    return result


def read_tables(path, vdd, edge, vctrls):
    columns = model_bench.read_columns(path, ["v(cfg_clk)", "v(fb100)", "v(narrow)", "i(v.xdut.vprobe)"])
    if np.any(columns["v(narrow)"][columns["scale"] >= edge + PERIOD / 2] < vdd / 2):
        raise model_bench.BenchError(f"{path.name}: the loop was not in narrow mode at every comparison")
    try:
        found = comparisons(columns["scale"], columns["v(cfg_clk)"], columns["v(fb100)"],
                            columns["i(v.xdut.vprobe)"], vdd, edge, len(slots(vctrls)))
        return tables(found, vctrls)
    except measure.MeasureError as error:
        raise model_bench.BenchError(f"{path.name}: {error}") from None


# RUN
def loads(context, header, points, vdd):
    """VBG and the ring's VCTRL load at each (band, VCTRL) of `points`, from the spur bench's deck."""
    path = context["folder"] / "charge_load.cir"
    path.write_text(spur_bench.load_deck(context, header, [(k, band, v) for k, (band, v) in enumerate(points)], vdd))
    log, seconds = model_bench.run(path, 600)
    vbg = pfdcp_bench.printed(log, "vbg")
    if not spur_bench.VBG_RANGE_V[0] < vbg < spur_bench.VBG_RANGE_V[1]:
        raise model_bench.BenchError(f"the bandgap's operating point gives VBG {vbg:.4f} V")
    cring = [pfdcp_bench.printed(log, f"cring{k}") for k in range(len(points))]
    if not all(0 < value < 10e-12 for value in cring):
        raise model_bench.BenchError(f"the ring's VCTRL load reads {cring} F")
    return vbg, cring, seconds


def measure_tables(context, header, points, vdd):
    """The charge tables at the lock points (band, VCTRL) of `points`, VCTRL rising, and the
    seconds of the runs. The ring's VCTRL load stands as the mean of its values at the points."""
    folder = context["folder"]
    vctrls = [vctrl for _, vctrl in points]
    vbg, cring, seconds = loads(context, header, points, vdd)
    top = folder / "top_charge.spice"
    top.write_text(probed_top())
    load = float(np.mean(cring))
    find = folder / "charge_narrow_find.cir"
    text = charge_deck(context, header, top, vctrls, load, vbg, "charge_narrow_find.dat")
    find.write_text(text)
    seconds += model_bench.run(find, 1200, [model_bench.with_gmin(text, g) for g in model_bench.GMIN_RETRIES])[1]
    edge = first_edge(folder / "charge_narrow_find.dat", vdd)

    # The dividers' operating point can settle in the other phase in the main run, whose sources
    # differ after the start. The run is then made again on the edge that it gave itself.
    deck = folder / "charge_narrow.cir"
    for _ in range(EDGE_TRIES):
        text = charge_deck(context, header, top, vctrls, load, vbg, "charge_narrow.dat", edge)
        deck.write_text(text)
        seconds += model_bench.run(deck, model_bench.RUN_GUARD_S, [model_bench.with_gmin(text, g) for g in model_bench.GMIN_RETRIES])[1]
        found = first_edge(folder / "charge_narrow.dat", vdd)
        if abs(found - edge) < PERIOD / 4:
            return read_tables(folder / "charge_narrow.dat", vdd, edge, vctrls), cring, seconds
        edge = found
    raise model_bench.BenchError(f"the narrow path's first comparison moved in each of {EDGE_TRIES} runs")
