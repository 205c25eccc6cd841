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
import loop_bench  # noqa: E402
import model_bench  # noqa: E402
import pfdcp_bench  # noqa: E402
from model import loop, measure  # noqa: E402

REF_HZ = 100e6
HARMONICS = 5  # 100 to 500 MHz
CYCLES = 4  # reference cycles in each window
STOP = 200e-9
SAVE_FROM = STOP - (CYCLES + 1) / REF_HZ - 1e-9  # the last window, and the one a cycle earlier for the settled check
SETTLED_DB = 1.0  # largest move of the figure that any point's settling can make
STEP = "20p"
NAMES = pfdcp_bench.NAMES

# The blocks that the narrow path at lock does not use. The ring's VCTRL input stays as its
# measured capacitance, and VREG, which here only drives the filter's switch gates, as a source.
# The bandgap's VBG is its own operating point at the corner and temperature: its 40 HBTs with
# their thermal nodes took most of the transient's time and failed the operating point.
DROPPED = ["xbg", "xldo", "xring", "xbuf", "xdiv2", "xc2c", "xdiv8"]
BIAS_LOADS = ("IB_RING", "IB_DIV", "IB_BUF", "IB_C2C")

# fb200 moves with the filter's charge, Cz (50 pF) on nz and about 1.5 pF on VCTRL, so that the
# narrow pump's 65 uA takes out half of a phase error each cycle
CZ_F, CP_F = 50e-12, 1.5e-12
LOOP_SHARE = 0.5
LOOP_S_PER_C = LOOP_SHARE / 65e-6
REF_CLK_EDGE = 2e-9
REF_CLK_PERIOD = 2.5e-9
DIVIDER_DELAY = 300e-12  # ref200 behind REF_CLK, one tspc_div2 and its load at tt
CLEAR_UNTIL = 5e-9
FORCE_AT = 10e-9
HOLD_UNTIL = 8e-9
# Where gmin and source stepping fail, the transient operating point runs at a 1 ns step, which
# found it for this netlist without the filter hold where the default 100 ns step did not
OPERATING_POINT = "optran 1 1 1 1n 2u 0"
VBG_RANGE_V = (0.95, 1.15)  # about 1.044 V, away from the core's off state


# DECKS
def load_deck(context, header, points, vdd):
    """The bandgap's VBG, and the ring's VCTRL input capacitance at 100 MHz for each (index, band,
    VCTRL) of `points`."""
    control = ["op", "let vbg = v(vbg)", "print vbg"]
    for k, band, vctrl in points:
        control += [f"alter vb{bit} dc = {level}" for bit, level in enumerate(model_bench.band_bits(band, f"{vdd:g}"))]
        control += [f"alter vrc dc = {vctrl:.4f}", f"ac lin 1 {REF_HZ:g} {REF_HZ:g}",
                    f"let cring{k} = -imag(i(vrc))/(2*pi*{REF_HZ:g})", f"print cring{k}"]
    b0, b1, b2 = model_bench.band_bits(0)
    body = f"""* SUPPLIES AND BIAS
V33 vdd33 0 {{vdd33}}
Vreg vreg 0 2.5
Vrc vctrl 0 dc 0.6 ac 1
Vb0 b0 0 {b0}
Vb1 b1 0 {b1}
Vb2 b2 0 {b2}
Iring 0 ib_ring {model_bench.BIAS}
xring vreg 0 vctrl b0 b1 b2 ib_ring ringp ringn ring
xbg vdd33 0 vbg bandgap
Cw_vbg vbg 0 20f

.control
{chr(10).join(control)}
.endc"""
    return model_bench.deck("The ring's VCTRL load at the lock points", context, body, header)


def top_text():
    stand_ins = ["* STAND-INS", "Vstand_vbg VBG VSS {vbg}", "Vstand_vreg VREG VSS 2.5", "Cstand_ring VCTRL VSS {cring}"]
    stand_ins += [f"Rstand_{net.lower()} {net} VSS 10k" for net in BIAS_LOADS]
    return loop_bench.trimmed_top(ROOT, DROPPED, "\n".join(stand_ins), dropped_nets=("ring_p", "ring_n"))


def point_lines(k, vctrl, cring):
    return [f"alterparam vset={vctrl:.4f}", f"alterparam cring={cring:.4e}", "reset",
            f"tran {STEP} {STOP:.4e} {SAVE_FROM:.4e} {STEP}",
            f"wrdata spur_{k}.dat v(xdut.vctrl) v(narrow)"]


def spur_deck(context, header, top, points, vbg):
    """The narrow path at each (index, VCTRL, ring load) of `points` in turn."""
    control = [line for point in points for line in point_lines(*point)]
    # fb200 stands in for the ring and its dividers. Its edges move with the charge on the filter,
    # so the loop finds its own static phase error within a few cycles while VCTRL hardly moves.
    # The charge is read on both capacitors because Cz alone sees it one Rz Cp (11 ns) late, and
    # that lag held the loop to 0.65 of its error a cycle. ref200 starts in either phase of
    # REF_CLK, so the latch node keeps ref200's level at the operating point and fb200 starts
    # half a period later where ref200 started high.
    shift = REF_CLK_EDGE + 25e-12 + DIVIDER_DELAY
    body = f"""* SUPPLIES AND LOGIC INPUTS
V33 vdd33 0 {{vdd33}}
V12 vdd12 0 {{vdd}}
Vref_clk ref_clk_src 0 PULSE(0 {{vdd}} {REF_CLK_EDGE:.4e} 50p 50p 1.2n {REF_CLK_PERIOD:.4e})
Rref_clk ref_clk_src ref_clk 50
Vclr clr_src 0 PWL(0 {{vdd}} {CLEAR_UNTIL:.4e} {{vdd}} {CLEAR_UNTIL + 50e-12:.4e} 0)
Rclr clr_src clr 50
Vforce_n force_n_src 0 PWL(0 0 {FORCE_AT:.4e} 0 {FORCE_AT + 50e-12:.4e} {{vdd}})
Rforce_n force_n_src force_n 50

xdut vdd33 vdd12 0 ref_clk 0 0 cfg_clk 0 0 0 0 0 0 0 0 clr 0 force_n 0 narrow fb200 fb100 mostrel

* FEEDBACK STAND-IN
.param vset=0.6 cring=0.3p vbg={vbg:.6f}
Elatch sample 0 xdut.ref200 0 1
Vlatch hold 0 PWL(0 1 1n 1 1.01n 0)
Slatch sample latch hold 0 latch_switch
.model latch_switch sw vt=0.5 vh=0.1 ron=1 roff=1e12
Clatch latch 0 1n
Bvco fb200_src 0 V = {{vdd}}*0.5*(1+tanh(70*sin(1.2566370614e9*(time - {shift:.4e}
+ - {REF_CLK_PERIOD:.4e}*u(v(latch) - {{vdd}}/2)
+ + {LOOP_S_PER_C:.4e}*({CZ_F:.4e}*(v(xdut.xlf.nz) - {{vset}}) + {CP_F:.4e}*(v(xdut.vctrl) - {{vset}}))))))
Rvco fb200_src fb200 50

* FILTER PRESET
* VCTRL and Cz are held at vset through 1 S until HOLD_UNTIL, ahead of narrow mode
Vhold_g hold_g 0 PWL(0 1 {HOLD_UNTIL:.4e} 1 {HOLD_UNTIL + 50e-12:.4e} 0)
Bhold_vctrl xdut.vctrl 0 I = v(hold_g) * (v(xdut.vctrl) - {{vset}})
Bhold_nz xdut.xlf.nz 0 I = v(hold_g) * (v(xdut.xlf.nz) - {{vset}})

.control
set wr_singlescale
set wr_vecnames
option numdgt=10
{OPERATING_POINT}
{chr(10).join(control)}
.endc"""
    text = model_bench.deck("Narrow PFD, pump and filter at lock", context, body, header)
    return text.replace(f'.include "{context["netlist"]}"\n', f'.include "{context["netlist"]}"\n.include "{top}"\n')


# MEASUREMENT
def ripple(time_s, value, period, cycles, harmonics):
    """Peak amplitudes of the first `harmonics` multiples of 1/period in the last `cycles` whole
    periods of a record, less the window's drift."""
    time_s, value = np.asarray(time_s, float), np.asarray(value, float)
    if time_s.size < 2 or time_s.shape != value.shape or np.any(np.diff(time_s) < 0):
        raise measure.MeasureError("no rising time axis to read the ripple on")
    end = time_s[-1]
    start = end - cycles * period
    if start < time_s[0] - 1e-15:
        raise measure.MeasureError(f"the record spans {(end - time_s[0]) * 1e9:.2f} ns, not {cycles} periods")
    if cycles < 2:
        raise measure.MeasureError("the trend needs two periods or more")
    samples = 64 * harmonics * cycles
    grid = start + (np.arange(samples) + 0.5) * (cycles * period / samples)
    wave = np.interp(grid, time_s, value)

    # Trend from the first and last periods' means, which a periodic ripple leaves equal. A
    # least-squares line would take part of the ripple with it.
    means = wave.reshape(cycles, -1).mean(axis=1)
    slope = (means[-1] - means[0]) / ((cycles - 1) * period)
    wave = wave - slope * (grid - grid.mean())
    phase = 2j * np.pi * (grid - start) / period
    return np.array([2 * abs(np.mean(wave * np.exp(-phase * k))) for k in range(1, harmonics + 1)])


def sidebands_dbc(amplitudes, kvco_hz_per_v, ref_hz):
    """Narrowband FM: each harmonic k of the ripple gives sidebands at Kvco Vk / (2 k fref)."""
    amplitudes = np.asarray(amplitudes, float)
    if not (kvco_hz_per_v > 0 and ref_hz > 0) or np.any(amplitudes < 0):
        raise measure.MeasureError("a sideband needs a positive gain, rate and amplitude")
    harmonic = np.arange(1, amplitudes.size + 1)
    ratio = kvco_hz_per_v * amplitudes / (2 * harmonic * ref_hz)
    with np.errstate(divide="ignore"):
        return 20 * np.log10(ratio)


def point_sidebands(path, kvco_hz_per_v, vdd):
    """Sidebands of the last window and of the window one cycle earlier, in dBc, from one point's
    record."""
    columns = model_bench.read_columns(path, ["v(xdut.vctrl)", "v(narrow)"])
    time_s, vctrl = columns["scale"], columns["v(xdut.vctrl)"]
    if np.any(columns["v(narrow)"] < vdd / 2):
        raise model_bench.BenchError(f"{path.name}: the loop was not in narrow mode over the whole record")
    period = 1 / REF_HZ
    try:
        last = ripple(time_s, vctrl, period, CYCLES, HARMONICS)
        before = time_s <= time_s[-1] - period + 1e-15
        earlier = ripple(time_s[before], vctrl[before], period, CYCLES, HARMONICS)
        return sidebands_dbc(last, kvco_hz_per_v, REF_HZ), sidebands_dbc(earlier, kvco_hz_per_v, REF_HZ)
    except measure.MeasureError as error:
        raise model_bench.BenchError(f"{path.name}: {error}") from None


def unsettled(found, limit_db=SETTLED_DB):
    """Points whose strongest sideband moved between the two windows by as much as would move the
    worst sideband of all by `limit_db`. `found` maps a point to its (last, earlier) sidebands in
    dBc. A point far under the worst may move by more, since it cannot change the figure."""
    worst = max(float(np.max(last)) for last, _ in found.values())
    allowed = (10 ** (limit_db / 20) - 1) * 10 ** (worst / 20)
    moved = []
    for k, (last, earlier) in found.items():
        strongest = int(np.argmax(last))
        if abs(10 ** (last[strongest] / 20) - 10 ** (earlier[strongest] / 20)) >= allowed:
            moved.append(k)
    return moved


def report(points, found):
    """Figure lines: the worst sideband, then each lock point's. `found` maps a point's index in
    `points` to its sidebands in dBc, harmonic 1 first."""
    lines = []
    worst = max(float(np.max(found[k])) for k in range(len(points)))
    lines.append(f"spur_dbc = {worst:.2f}")
    for k, p in enumerate(points):
        label = f"n{p.n}_{NAMES[p.temp_c]}"
        harmonic = int(np.argmax(found[k])) + 1
        lines += [f"vctrl_{label}_v = {p.vctrl_v:.4f}", f"kvco_{label}_mhz_per_v = {p.kvco_hz_per_v / 1e6:.1f}",
                  f"spur_{label}_dbc = {float(np.max(found[k])):.2f}", f"spur_{label}_harmonic = {harmonic}"]
    return lines


# RUN
def run_temperature(context, temp_c, points, top):
    """The ring load and spur decks at one temperature; `points` is a list of (index, LockPoint)."""
    folder = context["folder"]
    header = model_bench.temperature_header(context, temp_c)
    tag = NAMES[temp_c]
    load = folder / f"ring_load_{tag}.cir"
    load.write_text(load_deck(context, header, [(k, p.band, p.vctrl_v) for k, p in points], context["vdd"]))
    log, seconds = model_bench.run(load, 600)
    vbg = pfdcp_bench.printed(log, "vbg")
    if not VBG_RANGE_V[0] < vbg < VBG_RANGE_V[1]:
        raise model_bench.BenchError(f"the bandgap's operating point at {temp_c:g} C gives VBG {vbg:.4f} V")
    loads = {k: pfdcp_bench.printed(log, f"cring{k}") for k, _ in points}
    for k, value in loads.items():
        if not 0 < value < 10e-12:
            raise model_bench.BenchError(f"the ring's VCTRL load at point {k} reads {value:.3e} F")
    deck = folder / f"spur_{tag}.cir"
    text = spur_deck(context, header, top, [(k, p.vctrl_v, loads[k]) for k, p in points], vbg)
    deck.write_text(text)
    _, spur_seconds = model_bench.run(deck, model_bench.RUN_GUARD_S, [model_bench.with_gmin(text, gmin) for gmin in model_bench.GMIN_RETRIES])
    return loads, vbg, seconds + spur_seconds


def main():
    started = time.time()
    try:
        # LOCK POINTS
        context, points, _ = lockpoints.open_bench("spur", lockpoints.find_staircase)
        folder = context["folder"]
        top = folder / "top_spur.spice"
        top.write_text(top_text())

        # RIPPLE AT LOCK
        by_temp = {temp_c: [(k, p) for k, p in enumerate(points) if p.temp_c == temp_c] for temp_c in lockpoints.TEMPS_C}
        with ThreadPoolExecutor(len(by_temp)) as pool:
            runs = {temp_c: pool.submit(run_temperature, context, temp_c, part, top) for temp_c, part in by_temp.items()}
            loads = {k: value for run in runs.values() for k, value in run.result()[0].items()}
            vbg = {temp_c: run.result()[1] for temp_c, run in runs.items()}
        windows = {k: point_sidebands(folder / f"spur_{k}.dat", p.kvco_hz_per_v, context["vdd"])
                   for k, p in enumerate(points)}
        moved = unsettled(windows)
        if moved:
            raise model_bench.BenchError("the sidebands still moved over the last cycle at " + ", ".join(
                f"point {k} ({np.max(windows[k][1]):.2f} to {np.max(windows[k][0]):.2f} dBc)" for k in moved))
        found = {k: last for k, (last, _) in windows.items()}
    except (model_bench.BenchError, loop.LoopError, measure.MeasureError, ValueError) as error:
        sys.exit(f"spur bench: {error}")

    lines = report(points, found)
    lines += [f"ring_load_{k}_ff = {value * 1e15:.1f}" for k, value in sorted(loads.items())]
    lines += [f"vbg_{NAMES[temp_c]}_v = {value:.4f}" for temp_c, value in vbg.items()]
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    lines += [f"bench_cpu_s = {usage.ru_utime + usage.ru_stime:.0f}", f"bench_wall_s = {time.time() - started:.0f}"]
    print("\n".join(lines))


if __name__ == "__main__":
    main()
