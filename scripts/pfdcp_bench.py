import re
import resource
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "scripts"))
import edges  # noqa: E402
import lockpoints  # noqa: E402
import loop_bench  # noqa: E402
import model_bench  # noqa: E402
from model import loop, measure  # noqa: E402

DECKS = 2  # points split over this many decks, run side by side
NAMES = {lockpoints.TEMPS_C[0]: "cold", lockpoints.TEMPS_C[1]: "hot"}
PUMP_NETS = ("np", "nn", "dummy", "vbp")
STEP = "20p"

# TOP LEVEL
# The narrow PFD and pump sit in the top level as it is wired, with ref100 and fb100 from their
# own tspc_div2 cells, mode_ctl, the bias block and every wire load. The ring, its dividers down
# to fb200, the regulator and the filter are left out and VCTRL is held by a source. The wide PFD,
# its pump and the indicator are left out too: in narrow mode the wide pump's switches are gated
# off, and its leakage onto VCTRL (1.6 nA at slow) moves the error by about 0.2 ps. Without the
# indicator S stays low, which FORCE_N overrides.
DROPPED = ["xbg", "xldo", "xring", "xbuf", "xdiv2", "xc2c", "xdiv8", "xlf", "xpfdw", "xcpw", "xlsi"]
DROPPED_NETS = ("ring_p", "ring_n", "vreg", "vctrl", "upw", "dnw")
BIAS_LOADS = ("IB_RING", "IB_DIV", "IB_BUF", "IB_C2C", "IB_CPW", "IB_LSI")
VBG_RANGE_V = (0.95, 1.15)

# TIMELINE
# REF_CLK edges fall on 2 ns + k 2.5 ns. Every change of the feedback's lag falls midway between
# them, so no fb200 edge moves while it crosses.
REF_CLK_EDGE = 2e-9
REF_CLK_PERIOD = 2.5e-9
CLEAR_UNTIL = 1e-9
FORCE_AT = 1.5e-9
LATCH_AT = REF_CLK_EDGE + 1.5 * REF_CLK_PERIOD  # before mode_ctl can release fb100
DIVIDER_DELAY = 200e-12  # guess of ref200 behind REF_CLK less the fb200 driver's delay, at tt
SERVO_END = 40.75e-9
SEGMENT = 20e-9
OFFSETS = (-15e-12, 15e-12)
STOP = SERVO_END + len(OFFSETS) * SEGMENT + 0.01e-9

# READING
# Each segment holds the lag fixed for two reference cycles. The charge of its last whole cycle
# is read from 3 ns before the ref100 edge to 7 ns after it, which holds the whole pump pulse.
PERIOD = 10e-9
BEFORE_EDGE = 3e-9
# The servo takes out about this much charge per second of error. From the 25 ps or so at which
# the first comparison starts at tt, it lands within a few ps of the balance in three cycles.
SERVO_GAIN_A = 70e-6
SERVO_C = 1e-12
GAIN_RANGE_A = (20e-6, 200e-6)
EXTRAPOLATE_PS = 30.0  # largest reach of the balance outside the two segments' lags


# DECKS
def vbg_deck(context):
    body = """V33 vdd33 0 {vdd33}
xbg vdd33 0 vbg bandgap
Cw_vbg vbg 0 20f

.control
op
let vbg = v(vbg)
print vbg
.endc"""
    return model_bench.deck("The bandgap's operating point", context, body)


def top_text(root=ROOT):
    stand_ins = ["* STAND-INS", "Vstand_vbg VBG VSS {vbg}", "Vstand_s S VSS 0"]
    stand_ins += [f"Rstand_{net.lower()} {net} VSS 10k" for net in BIAS_LOADS]
    return loop_bench.trimmed_top(root, DROPPED, "\n".join(stand_ins), dropped_nets=DROPPED_NETS)


def pwl(points):
    return "PWL(" + " ".join(f"{t:.5e} {v:.5e}" for t, v in points) + ")"


def schedule(servo_end=SERVO_END, segment=SEGMENT, offsets=OFFSETS):
    """PWL points of the servo's gate and of the lag offset: the servo runs up to `servo_end`,
    then each offset holds for one segment."""
    gate = [(0.0, 1.0), (servo_end, 1.0), (servo_end + 10e-12, 0.0)]
    offset = [(0.0, 0.0), (servo_end, 0.0)]
    for k, value in enumerate(offsets):
        start = servo_end + k * segment
        offset += [(start + 10e-12, value), (start + segment, value)]
    return gate, offset


def point_lines(k, vctrl):
    """One run with VCTRL held at `vctrl`, writing pfdcp_<k>.dat and printing lv<k>. Every lv bulk
    sits on a rail, so the rating is the largest voltage of a listed net to either rail."""
    lines = [f"alterparam vset={vctrl:.4f}", "reset", f"tran {STEP} {STOP:.4e} 0 {STEP}",
             "let q = integ(i(vset))", f"wrdata pfdcp_{k}.dat v(cfg_clk) v(fb100) v(narrow) q"]
    nets = ["v(xdut.upn)", "v(xdut.dnn)"] + [f"v(xdut.xcpn.{net})" for net in PUMP_NETS]
    lines += ["let vhi = v(vdd12)", "let vlo = 0*v(vdd12)"]
    lines += [f"let vhi = max(vhi, {net})" for net in nets]
    lines += [f"let vlo = min(vlo, {net})" for net in nets]
    lines += [f"let lv{k} = max(vecmax(vhi), vecmax(v(vdd12) - vlo))", f"print lv{k}"]
    return lines


def pfdcp_deck(context, top, points, vbg):
    """Deck text for `points`, a list of (index, VCTRL), all on one netlist, so every deck of a
    mismatch sample holds the same devices."""
    control = [line for k, v in points for line in point_lines(k, v)]
    gate, offset = schedule()
    shift = REF_CLK_EDGE + 20e-12 + DIVIDER_DELAY
    half = REF_CLK_PERIOD / 2 - 40e-12
    body = f"""* SUPPLIES AND LOGIC INPUTS
* CLR is released and FORCE_N raised at once, so mode_ctl enters narrow mode at its first
* aligned instant.
V33 vdd33 0 {{vdd33}}
V12 vdd12 0 {{vdd}}
Vref_clk ref_clk_src 0 PULSE(0 {{vdd}} {REF_CLK_EDGE:.4e} 40p 40p {half:.4e} {REF_CLK_PERIOD:.4e})
Rref_clk ref_clk_src ref_clk 50
Vclr clr_src 0 PWL(0 {{vdd}} {CLEAR_UNTIL:.4e} {{vdd}} {CLEAR_UNTIL + 50e-12:.4e} 0)
Rclr clr_src clr 50
Vforce_n force_n_src 0 PWL(0 0 {FORCE_AT:.4e} 0 {FORCE_AT + 50e-12:.4e} {{vdd}})
Rforce_n force_n_src force_n 50

xdut vdd33 vdd12 0 ref_clk 0 0 cfg_clk 0 0 0 0 0 0 0 0 clr 0 force_n 0 narrow fb200 fb100 mostrel
.param vset=0.6 vbg={vbg:.6f}
Vset xdut.vctrl 0 {{vset}}

* FEEDBACK
* fb200 comes from a kit inverter, as from the divider's output stage. ref200 runs in either
* phase of REF_CLK, so the latch keeps ref200's level midway between its second and third edges,
* and fb200 runs a REF_CLK period later where ref200 is high there. Its level at the operating
* point did not serve: in one mismatch sample ref200 skipped the first edge. In narrow mode the
* servo moves the lag by the charge that the pump puts into VCTRL, then holds it, and each
* segment adds its own offset.
Elatch sample 0 xdut.ref200 0 1
Vlatch hold 0 PWL(0 1 {LATCH_AT:.4e} 1 {LATCH_AT + 10e-12:.4e} 0)
Slatch sample latch hold 0 latch_switch
.model latch_switch sw vt=0.5 vh=0.1 ron=1 roff=1e12
Clatch latch 0 1n
Vgate gate 0 {pwl(gate)}
Voffset offset 0 {pwl(offset)}
Bservo 0 servo I = v(gate)*u(v(narrow) - {{vdd}}/2)*i(vset)
Cservo servo 0 {SERVO_C:.4e}
Rservo servo 0 1e12
Bfb fb200_in 0 V = {{vdd}}*0.5*(1-tanh(70*sin(1.2566370614e9*(time - {shift:.4e}
+ - {REF_CLK_PERIOD:.4e}*u(v(latch) - {{vdd}}/2) + {SERVO_C / SERVO_GAIN_A:.4e}*v(servo) - v(offset)))))
xfbdrv fb200 fb200_in vdd12 0 sg13g2_inv_2

.control
set wr_singlescale
set wr_vecnames
option numdgt=10
optran 1 1 1 1n 2u 0
{chr(10).join(control)}
.endc"""
    title = "Narrow PFD and pump in the top level, VCTRL held at " + ", ".join(f"{v:.3f}" for _, v in points)
    text = model_bench.deck(title, context, body)
    return text.replace(f'.include "{context["netlist"]}"\n', f'.include "{context["netlist"]}"\n.include "{top}"\n')


# RESULTS
def printed(log, name):
    found = re.findall(rf"(?im)^{re.escape(name)}\s*=\s*(\S+)\s*$", log)
    if len(found) != 1:
        raise model_bench.BenchError(f"the deck printed {name} {len(found)} times")
    try:
        value = float(found[0])
    except ValueError:
        raise model_bench.BenchError(f"{name} = {found[0]} is not a number") from None
    if not np.isfinite(value):
        raise model_bench.BenchError(f"{name} is {value}")
    return value


def segment_reading(time_s, ref, fb, charge, start, end, level):
    """(lag, charge) of the last whole reference cycle in [start, end]: fb's rising edge behind
    ref's at `level`, in s, and the charge from BEFORE_EDGE ahead of ref's edge over one period."""
    inside = [t for t in edges.crossings(time_s, ref, level) if t - BEFORE_EDGE > start and t - BEFORE_EDGE + PERIOD < end]
    if not inside:
        raise measure.MeasureError(f"no whole reference cycle between {start * 1e9:.2f} and {end * 1e9:.2f} ns")
    edge = inside[-1]
    fb_edges = edges.crossings(time_s, fb, level)
    near = fb_edges[np.abs(fb_edges - edge) < PERIOD / 2]
    if near.size != 1:
        raise measure.MeasureError(f"{near.size} feedback edges within half a period of the reference edge at "
                                   f"{edge * 1e9:.2f} ns")
    first = edge - BEFORE_EDGE
    taken = np.interp([first, first + PERIOD], time_s, charge)
    return float(near[0] - edge), float(taken[1] - taken[0])


def balance(readings):
    """Lag at which the charge per cycle is zero, in s, on the line through two (lag, charge)
    readings."""
    (lag0, q0), (lag1, q1) = sorted(readings)
    if lag1 - lag0 < 1e-12:
        raise measure.MeasureError("the two segments' lags are not apart")
    gain = (q1 - q0) / (lag1 - lag0)
    if not GAIN_RANGE_A[0] <= gain <= GAIN_RANGE_A[1]:
        raise measure.MeasureError(f"the charge moves {gain * 1e6:.1f} uA with the lag, outside "
                                   f"{GAIN_RANGE_A[0] * 1e6:.0f} to {GAIN_RANGE_A[1] * 1e6:.0f} uA")
    zero = lag0 - q0 / gain
    reach = EXTRAPOLATE_PS * 1e-12
    if not lag0 - reach <= zero <= lag1 + reach:
        raise measure.MeasureError(f"the balance at {zero * 1e12:.1f} ps lies over {EXTRAPOLATE_PS:g} ps outside the "
                                   f"segments' lags ({lag0 * 1e12:.1f} and {lag1 * 1e12:.1f} ps)")
    return zero, gain


def point_error(path, vdd):
    """Static phase error of one point's record, in ps, and its charge gain in uA."""
    columns = model_bench.read_columns(path, ["v(cfg_clk)", "v(fb100)", "v(narrow)", "q"])
    time_s = columns["scale"]
    readings = []
    try:
        for k in range(len(OFFSETS)):
            start = SERVO_END + k * SEGMENT
            held = (time_s >= start) & (time_s <= start + SEGMENT)
            if not np.any(held) or np.any(columns["v(narrow)"][held] < vdd / 2):
                raise measure.MeasureError("the loop was not in narrow mode over every segment")
            readings.append(segment_reading(time_s, columns["v(cfg_clk)"], columns["v(fb100)"], columns["q"],
                                            start, start + SEGMENT, vdd / 2))
        zero, gain = balance(readings)
    except measure.MeasureError as error:
        raise model_bench.BenchError(f"{path.name}: {error}") from None
    return zero * 1e12, gain * 1e6


def groups(values, count=DECKS):
    indexed = list(enumerate(values))
    return [indexed[first::count] for first in range(count) if indexed[first::count]]


def report(points, values, errors, lv):
    """Figure lines: the worst static phase error, then each lock point and window end."""
    error_at = dict(zip(values, errors))

    def nearest(v):
        return error_at[min(values, key=lambda u: abs(u - v))]

    lines = [f"spe_ps = {max(abs(e) for e in errors):.2f}", f"lv_vmax_v = {lv:.4f}"]
    for p in points:
        label = f"n{p.n}_{NAMES[p.temp_c]}"
        lines += [f"band_{label} = {p.band}", f"vctrl_{label}_v = {p.vctrl_v:.4f}",
                  f"spe_{label}_ps = {nearest(p.vctrl_v):.2f}"]
    low, high = lockpoints.WINDOW_V
    lines += [f"spe_low_ps = {abs(nearest(low)):.2f}"]
    lines += [f"spe_window_low_ps = {nearest(low):.2f}", f"spe_window_high_ps = {nearest(high):.2f}",
              f"vctrl_lock_max_v = {max(p.vctrl_v for p in points):.4f}"]
    return lines


def main():
    started = time.time()
    try:
        # LOCK POINTS
        context, points, measured = lockpoints.open_bench("pfdcp")
        folder = context["folder"]
        values = lockpoints.bench_points(points)

        # BANDGAP
        path = folder / "pfdcp_vbg.cir"
        path.write_text(vbg_deck(context))
        vbg = printed(model_bench.run(path, 600)[0], "vbg")
        if not VBG_RANGE_V[0] < vbg < VBG_RANGE_V[1]:
            raise model_bench.BenchError(f"the bandgap's operating point gives VBG {vbg:.4f} V")

        # STATIC PHASE ERROR
        top = folder / "top_pfdcp.spice"
        top.write_text(top_text())
        parts = groups(values)
        paths = []
        for index, part in enumerate(parts):
            path = folder / f"pfdcp_{index}.cir"
            text = pfdcp_deck(context, top, part, vbg)
            path.write_text(text)
            paths.append((path, [model_bench.with_gmin(text, gmin) for gmin in model_bench.GMIN_RETRIES]))
        with ThreadPoolExecutor(len(paths)) as pool:
            logs = [log for log, _ in pool.map(lambda job: model_bench.run(job[0], variants=job[1]), paths)]
        found = [point_error(folder / f"pfdcp_{k}.dat", context["vdd"]) for part in parts for k, _ in part]
        errors = [error for error, _ in found]
        lv = max(printed(log, f"lv{k}") for part, log in zip(parts, logs) for k, _ in part)
    except (model_bench.BenchError, loop.LoopError, ValueError) as error:
        sys.exit(f"pfdcp bench: {error}")

    lines = report(points, values, errors, lv)
    lines.append(f"gain_min_ua = {min(gain for _, gain in found):.1f}")
    lines.append(f"vbg_v = {vbg:.4f}")
    for temp_c, bands in measured.items():
        lines.append(f"ring_bands_{NAMES[temp_c]} = {len(bands)}")
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    lines += [f"bench_cpu_s = {usage.ru_utime + usage.ru_stime:.0f}", f"bench_wall_s = {time.time() - started:.0f}"]
    print("\n".join(lines))


if __name__ == "__main__":
    main()
