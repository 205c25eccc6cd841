import math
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
import lockpoints  # noqa: E402
import model_bench  # noqa: E402
from model import loop  # noqa: E402

DECKS = 2  # points split over this many decks, run side by side
# The loop takes out a fixed share of its error each cycle (0.6 to 0.8 of it stays), so the settled
# error is the geometric limit of three successive edges. At tt the limit from edges 7 to 9 came
# within 0.12 ps of that from edges 13 to 15, where the former mean of edges 10 to 15 read 0.04 to
# 0.36 ps low.
EDGES = (7, 8, 9)
SETTLED_PS = 0.02  # a last step under this is taken as settled
RATIO_MAX = 0.9
# The stop time is kept off the 20 ps grid. After a reset, a stop on it left a last step of
# 2.5e-23 s, which ngspice reported as too small in 5 of the 20 decks of a mismatch run at tt.
STOP = 85.01e-9
NAMES = {lockpoints.TEMPS_C[0]: "cold", lockpoints.TEMPS_C[1]: "hot"}
PUMP_NETS = ("np", "nn", "dummy", "vbp")


# DECK
def point_lines(k, vctrl):
    """One run with the loop held at `vctrl`, printing the error at each of EDGES as d<k>_<edge>
    in ps, and lv<k>. Every lv bulk sits on a rail, so the rating is the largest voltage of a
    listed net to either rail."""
    lines = [f"alterparam vset={vctrl:.4f}", "reset", f"tran 20p {STOP:.4e} 0 20p", "let vhalf = 0.5*v(vdd)[0]"]
    for e in EDGES:
        lines += [f"meas tran d{k}_{e} trig v(ref) val=$&vhalf rise={e} targ v(fb) val=$&vhalf rise={e}",
                  f"let d{k}_{e}_ps = d{k}_{e}*1e12", f"print d{k}_{e}_ps"]

    nets = ["v(vc)", "v(up)", "v(dn)"] + [f"v(xcp.{net})" for net in PUMP_NETS]
    lines += ["let vhi = v(vdd)", "let vlo = 0*v(vdd)"]
    lines += [f"let vhi = max(vhi, {net})" for net in nets]
    lines += [f"let vlo = min(vlo, {net})" for net in nets]
    lines += [f"let lv{k} = max(vecmax(vhi), vecmax(v(vdd) - vlo))", f"print lv{k}"]
    return lines


def pfdcp_deck(context, points):
    """Deck text for `points`, a list of (index, VCTRL), all on one PFD and pump. The netlist
    does not depend on the points, so every deck of a mismatch sample holds the same devices."""
    control = [line for k, v in points for line in point_lines(k, v)]
    body = f"""* SUPPLY, REFERENCE AND RESET
vdd vdd 0 {{vdd}}
* 100 MHz, 50 ps edges, through 50 ohm. RST holds the PFD cleared over the first edge.
vrst rsts 0 pwl(0 {{vdd}} 5n {{vdd}} 5.05n 0)
bref refs 0 v = {{vdd}}*0.5*(1+tanh(70*sin(6.283185307e8*(time-2n))))
rref refs ref 50
rrst rsts rst 50

* LOOP
* FB is REF delayed by 10 ns for each volt that VCTRL sits above vset, so the loop holds VCTRL
* within a few mV of it, and the edge offset at the PFD there is the figure. The 1.5 pF
* capacitor stands in for the filter and gives a loop gain of 0.4 a cycle.
.param vset=0.6
bfb fbs 0 v = {{vdd}}*0.5*(1+tanh(70*sin(6.283185307e8*(time-2n+1e-8*(v(vc)-{{vset}})))))
rfb fbs fb 50
ib 0 ib {model_bench.BIAS}
xpfd vdd 0 ref fb rst up upb dn dnb pfd
xcp vdd 0 ib vdd up upb dn dnb vc cp_narrow
cl vc 0 1.5p
.ic v(vc)={{vset}}

.control
{chr(10).join(control)}
.endc"""
    title = "Narrow PFD and pump held at VCTRL " + ", ".join(f"{v:.3f}" for _, v in points)
    return model_bench.deck(title, context, body)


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


def settled_error(errors_ps):
    """Static phase error from the errors at three successive edges, in ps: the limit of a
    sequence whose steps shrink by a fixed ratio (Aitken's delta-squared)."""
    first, second, third = errors_ps
    step, last_step = second - first, third - second
    if abs(last_step) < SETTLED_PS:
        return third
    ratio = last_step / step if step else math.inf
    if not 0 <= ratio < RATIO_MAX:
        raise model_bench.BenchError(f"the error at edges {', '.join(f'{e:.2f}' for e in errors_ps)} ps does not "
                                     "settle geometrically")
    return third + last_step * ratio / (1 - ratio)


def point_error(log, k):
    return settled_error([printed(log, f"d{k}_{e}_ps") for e in EDGES])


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

        # STATIC PHASE ERROR
        parts = groups(values)
        paths = []
        for index, part in enumerate(parts):
            path = folder / f"pfdcp_{index}.cir"
            path.write_text(pfdcp_deck(context, part))
            paths.append(path)
        with ThreadPoolExecutor(len(paths)) as pool:
            logs = [log for log, _ in pool.map(model_bench.run, paths)]
        errors = [point_error(log, k) for part, log in zip(parts, logs) for k, _ in part]
        lv = max(printed(log, f"lv{k}") for part, log in zip(parts, logs) for k, _ in part)
    except (model_bench.BenchError, loop.LoopError, ValueError) as error:
        sys.exit(f"pfdcp bench: {error}")

    lines = report(points, values, errors, lv)
    for temp_c, bands in measured.items():
        lines.append(f"ring_bands_{NAMES[temp_c]} = {len(bands)}")
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    lines += [f"bench_cpu_s = {usage.ru_utime + usage.ru_stime:.0f}", f"bench_wall_s = {time.time() - started:.0f}"]
    print("\n".join(lines))


if __name__ == "__main__":
    main()
