"""Closed loop of Mostrel at one corner (command bench `loop`)."""

import argparse
import os
import re
import resource
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import replace
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
import lockmeas  # noqa: E402
import loopfit  # noqa: E402
import model_bench  # noqa: E402
import modelmatch  # noqa: E402
import netflat  # noqa: E402
import ringtable  # noqa: E402
from model import loop as model_loop  # noqa: E402
from model import measure as model_measure  # noqa: E402
from model.params import LoopParams  # noqa: E402

REF_PERIOD = 10e-9
REF_CLK_PERIOD = 2.5e-9
TARGET_HZ = 3.2e9
FB200_RATIO = 16
LOCK_DEG = 10.0
LOCK_PPM = 100.0
WIDE_ERROR = 1e-9
NARROW_ERROR = 200e-12
NEVER = 1.0

# Preset band for 3.2 GHz at each corner, from the ring bench's tuning curves. It stands in for
# the logic's band search, which is not in these runs.
BANDS = {"tt": 5, "slow": 7, "fast": 2}
POWER_UP_S = {"tt": 15e-6, "slow": 15e-6, "fast": 15e-6}
# Time grids of the power-up, tried in turn. At slow the 5 ns grid fails once the ring runs (see
# power_up), so slow starts on 8 ns.
POWER_UP_STEPS = {"tt": ["5n", "8n", "10n", "6n"], "slow": ["8n", "10n", "6n", "5n"], "fast": ["5n", "8n", "10n", "6n"]}

# FITTING RUN
FIT_START = 6e-9
FIT_LEVELS = [0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.9, 1.0, 1.1]
FIT_HOLD = 6e-9
FIT_SETTLE = 2e-9
FIT_STEP = "5p"
FIT_REFERENCE = 1e-9
# The fitting run keeps both PFDs and mode_ctl as the dividers' loads, and FORCE_N makes mode_ctl
# release the feedback divide-by-2 as it does in the transistor run, so that this run also gives
# the dividers' delays that the transistor run needs.
FIT_FORCE = 30e-9
FIT_DROPPED = ["xldo", "xcpw", "xlsi", "xcpn", "xlf"]

# SETTLING RUN
SETTLE_STEP = "50p"
# ngspice lowers trtol from 7 to 1 for the whole circuit once an XSPICE device is in it. The bench
# sets it explicitly and checks that ngspice took it. A pull-in at trtol 7 saved 120 s of CPU at
# tt but moved the first window of the hold from 87.7 to 97.0 ppm, so the whole run stays at 1.
PULL_IN_XTRTOL = 1
LOCK_XTRTOL = 1
CLEAR_HOLD = 80e-9  # the logic holds CLR eight ref100 cycles after WPFD_RST falls
PRESET_END = 12e-9
SLICE_START = 15e-9
SLICE_END = 45e-9
FIRST_CHECK = 400e-9
CHUNK = 20e-9
LONGEST = 3.0e-6
# Once ten cycles first meet the limits, the run holds for two Rz Cz of the narrow filter, since
# fb100 keeps drifting on the zero's tail for about that long after the first window that meets them
HOLD = 1.0e-6
# Once the loop holds, the reference steps by STEP_ERROR and the run goes on for STEP_CYCLES, for
# the model comparison. The narrow response undershoots to its deepest 21 to 27 cycles after the
# step (settling run and model at tt), so the step is not made shorter. REF_CLK is delayed while
# it is low, STEP_AT into its period: it is low from 1.3 to 2.5 ns of its 2.5 ns period, and from
# 1.5 ns once delayed by 0.2 ns, so no edge is lost.
STEP_ERROR = 200e-12
STEP_CYCLES = 30
STEP_AT = 1.9e-9

# TRANSISTOR RUN
# 50 steps a ring cycle at 3.2 GHz
TRANSISTOR_STEP = "6.25p"
DIVIDER_RELEASE = 1e-9
PHASE_FIND = 30e-9  # the ring settles within about 25 ns of the start at slow
CYCLES = 10
# The transistor run starts once the fitting run has ended, from the fit's VCTRL for 3.2 GHz. It
# holds VCTRL and the Cz node there until the loop closes, measures the ring, and moves the hold,
# first by the fit's Kvco and then by the slope between its own last two measurements, up to
# HOLD_STEPS times, until the ring is within HOLD_TOLERANCE of 3.2 GHz. The ring follows a move of
# the hold within 2 ns (slow, schematic).
HOLD_STEPS = 3
HOLD_TOLERANCE = 2e-4
HOLD_SETTLE = 1e-9  # from a move of the hold to the window over which the ring is measured
HOLD_WINDOW = 5e-9  # holds one fb200 edge at least
HOLD_SIEMENS = 10.0
FORCE_LEAD = 15e-9  # the reference dividers' first edges come early, so they settle first
RELEASE_SPAN = 20e-9

KIT_CELL = re.compile(r"sg13g2_\w+$", re.I)
PORTS = ["vdd33", "vdd12", "0", "ref_clk", "clk_out_p", "clk_out_n", "cfg_clk", "sel0", "sel1", "b0", "b1", "b2", "divrst",
         "wpfd_rst", "preset", "clr", "force_w", "force_n", "pgood_n", "narrow", "fb200", "fb100"]
LOGIC_INPUTS = ["ref_clk", "sel0", "sel1", "b0", "b1", "b2", "divrst", "wpfd_rst", "preset", "clr", "force_w", "force_n"]
OUTPUTS = ["clk_out_p", "clk_out_n", "cfg_clk", "pgood_n", "narrow", "fb200", "fb100"]
SUPPLY_CURRENTS = ["v33#branch", "v12#branch"]

# PRIORITY
CHAIN_NICE = -5

# Blocks that each run leaves out of the top level
OSCILLATOR = ["xring", "xbuf", "xdiv2", "xc2c", "xdiv8"]


class BenchError(RuntimeError):
    pass


# DECKS

def levels(corner, vdd_expr="{vdd}"):
    """Steady levels of the bench sources from the preset codes, N = 32."""
    band = BANDS[corner]
    found = {"vdd33": "{vdd33}", "vdd12": "{vdd}", "ref_clk": "0", "sel0": "0", "sel1": vdd_expr, "divrst": vdd_expr,
             "wpfd_rst": vdd_expr, "preset": vdd_expr, "clr": vdd_expr, "force_w": "0", "force_n": "0"}
    for bit in range(3):
        found[f"b{bit}"] = vdd_expr if (band >> bit) & 1 else "0"
    return found


def ramped(steady):
    """Every source rising from 0 V over 2 us."""
    return {node: "0" if level == "0" else f"PWL(0 0 2u {level})" for node, level in steady.items()}


def held_until(time_s, high, low):
    return f"PWL(0 {high} {time_s:.12e} {high} {time_s + 50e-12:.12e} {low})"


def sources(waves):
    lines = [f"V33 vdd33 0 {waves['vdd33']}", f"V12 vdd12 0 {waves['vdd12']}"]
    for node in LOGIC_INPUTS:
        lines += [f"V{node} {node}_src 0 {waves[node]}", f"R{node} {node}_src {node} 50"]
    return "\n".join(lines)


def bench(title, header, netlist, top, waves, body):
    return f"""* {title}
.include "{header}"
.include "{netlist}"
.include "{top}"

* SUPPLIES AND LOGIC INPUTS
{sources(waves)}

xdut vdd33 vdd12 0 ref_clk clk_out_p clk_out_n cfg_clk sel0 sel1 b0 b1 b2 divrst wpfd_rst preset clr
+ force_w force_n pgood_n narrow fb200 fb100 mostrel

{body}
.options method=trap
.end
"""


def trimmed_top(root, dropped, stand_ins, dropped_nets=()):
    """The top level less some blocks, with stand-ins for what the others need from them."""
    kept = []
    for line in (root / "spice/mostrel.spice").read_text().split("\n"):
        words = line.split()
        if words and words[0][0] in "xX" and words[0].lower() in dropped:
            continue
        if words and words[0][0] in "cC" and len(words) > 1 and words[1].lower() in dropped_nets:
            continue
        kept.append(stand_ins + "\n" + line if line.lower().startswith(".ends") else line)
    return "\n".join(kept)


def top_nets(text):
    """Net names used by the elements of the top level, lower case."""
    nets, inside = set(), False
    for line in text.split("\n"):
        words = re.sub(r"\s\$.*", "", line).split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            nets.update(word.lower() for word in words[2:])
            inside = True
        elif words[0].lower().startswith(".ends"):
            inside = False
        elif inside and words[0][0] in "xX":
            nets.update(word.lower() for word in words[1:-1] if "=" not in word)
        elif inside and words[0][0] in "cCrRvViIaA":
            nets.update(word.lower().strip("[]") for word in words[1:3])
    return nets


def read_nodes(path):
    """Node voltages that wrnodev wrote, by node name."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise BenchError(f"no power-up state: {error}") from None
    found = {node.lower(): float(value) for node, value in re.findall(r"(?m)^\.ic v\(([^)]+)\) = (\S+)", text)}
    if not found or any(not np.isfinite(value) for value in found.values()):
        raise BenchError(f"{path}: no node voltages, or one that is not finite")
    return found


def initial_conditions(nodes, dropped, nets, overrides=None):
    """.ic lines for the nodes inside the top level that a run keeps, and its outputs."""
    values = {}
    for node, value in nodes.items():
        if node.startswith("xdut."):
            inner = node[len("xdut."):]
            if "." in inner:
                if inner.split(".")[0] in dropped:
                    continue
            elif inner not in nets:
                continue
        elif node not in OUTPUTS:
            continue
        values[node] = value
    for node, value in (overrides or {}).items():
        if node not in values:
            raise BenchError(f"no power-up voltage for {node}")
        values[node] = value
    return "\n".join(f".ic v({node}) = {value:.6g}" for node, value in values.items())


def kick(nodes):
    """30 mV on one ring output, and on the inner node of its delay capacitor, so that the ring
    leaves its balanced state at once."""
    return {node: nodes[node] + 0.03 for node in ("xdut.ring_p", "xdut.xring.xcl2p.1")}


# NGSPICE

class Session:
    """ngspice in pipe mode, so that the transient can stop, be measured, be changed and resume."""

    def __init__(self, path, chain=False):
        self.log_path = path.with_suffix(".log")
        self.log = open(self.log_path, "w")
        self.process = subprocess.Popen(["ngspice", "-p", str(path)], stdin=subprocess.PIPE, stdout=self.log,
                                        stderr=subprocess.STDOUT, text=True, cwd=path.parent,
                                        preexec_fn=chain_priority if chain else None)
        self.count = 0
        self.seen = 0

    def __enter__(self):
        return self

    def __exit__(self, *_):
        if self.process.poll() is None:
            self.process.kill()
            self.process.wait()
        self.log.close()

    def send(self, commands, limit_s):
        self.count += 1
        marker = f"bench_marker_{self.count}"
        self.process.stdin.write("\n".join(commands) + f"\necho {marker}\n")
        self.process.stdin.flush()
        start = time.time()
        while True:
            with open(self.log_path, "rb") as handle:
                handle.seek(self.seen)
                raw = handle.read()
            text = raw.decode(errors="replace")
            if re.search(rf"(?m)^{marker}\s*$", text):
                break
            if "Run Spice anyway" in text:
                raise BenchError(f"ngspice could not expand the netlist; see {self.log_path}")
            if self.process.poll() is not None:
                raise BenchError(f"ngspice ended early; see {self.log_path}")
            if time.time() - start > limit_s:
                raise BenchError(f"ngspice took over {limit_s:.0f} s; see {self.log_path}")
            time.sleep(0.5)
        self.seen += len(raw)
        if failed := model_bench.failed_line(text):
            raise BenchError(f"ngspice: {failed}; see {self.log_path}")
        return text

    def start(self, step, stop, longest, limit_s=model_bench.RUN_GUARD_S, settings=()):
        return self.send(["set wr_singlescale", "set wr_vecnames", *settings, "option numdgt=10",
                          f"stop when time > {stop:.6e}", f"tran {step} {longest:.6e}"], limit_s)

    def run_to(self, stop, limit_s=model_bench.RUN_GUARD_S):
        return self.send(["delete all", f"stop when time > {stop:.6e}", "resume"], limit_s)

    def waves(self, path, names):
        if path.parent != self.log_path.parent:
            raise BenchError(f"{path}: wave files go beside the deck")
        self.send([f"wrdata {path.name} " + " ".join(names)], 600)
        return lockmeas.read_wrdata(path, names)

    def cpu_s(self):
        fields = Path(f"/proc/{self.process.pid}/stat").read_text().rsplit(")", 1)[1].split()
        return (int(fields[11]) + int(fields[12])) / os.sysconf("SC_CLK_TCK")

    def quit(self):
        self.process.stdin.write("quit\n")
        self.process.stdin.flush()
        self.process.wait(timeout=120)


def batch_transient(step, stop, data_path, names):
    return f""".save {' '.join(names)}
.control
set wr_singlescale
set wr_vecnames
option numdgt=10
tran {step} {stop:.6e}
wrdata {data_path} {' '.join(names)}
.endc"""


def batch(path, limit_s, chain=False):
    """One ngspice run in batch mode, its log beside the deck. Returns its CPU seconds."""
    log_path = path.with_suffix(".log")
    with open(log_path, "w") as log:
        process = subprocess.Popen(["ngspice", "-b", str(path)], stdout=log, stderr=subprocess.STDOUT, cwd=path.parent,
                                   preexec_fn=chain_priority if chain else None)
        start = time.time()
        while True:
            pid, status, usage = os.wait4(process.pid, os.WNOHANG)
            if pid:
                break
            if time.time() - start > limit_s:
                process.kill()
                os.wait4(process.pid, 0)
                process.returncode = -1
                raise BenchError(f"ngspice took over {limit_s:.0f} s on {path.name}; see {log_path}")
            time.sleep(0.5)
    process.returncode = os.waitstatus_to_exitcode(status)
    text = log_path.read_text(errors="replace")
    if process.returncode or model_bench.failed_line(text):
        raise BenchError(f"ngspice failed on {path.name}; see {log_path}")
    return usage.ru_utime + usage.ru_stime


def progress(context, message):
    """A line on stderr at once, so that a caller can show the bench's progress while it runs."""
    print(f"loop bench {context['corner']}: {message}", file=sys.stderr, flush=True)


def chain_priority():
    """Raises the priority of the power-up, fit, settling and transistor runs.

    The model's decks run beside them, and three corners of this bench share the machine with the
    other benches, so these runs set the bench's wall time. Without
    the right to raise a priority the run keeps the usual one, which changes no figure."""
    try:
        os.nice(CHAIN_NICE)
    except PermissionError:
        pass


def cpu_text(cpu_s, started):
    return f"{cpu_s:.0f} s of CPU in {time.time() - started:.0f} s"


# POWER-UP

def power_up(context):
    """Every source from 0 V, so that the later runs start from a state the whole netlist reached.

    An npn13G2's self-heating can turn NaN on one time grid and not on another, so a failed run
    is tried again on other grids. At slow, once the ring runs, it failed on grids of 3, 4 and 5 ns
    and passed on 6, 8 and 10 ns."""
    folder, corner = context["folder"], context["corner"]
    top = context["root"] / "spice/mostrel.spice"
    stop = POWER_UP_S[corner]
    # ngspice lowercases a deck's control lines, so every file a deck writes is named within the
    # run folder, where ngspice starts
    nodes = folder / "power_up_nodes.txt"
    failures, cpu, started = [], 0.0, time.time()
    progress(context, "power-up run started")
    for step in POWER_UP_STEPS[corner]:
        body = f"""* LOADS
Cop clk_out_p 0 100f
Con clk_out_n 0 100f
Cpg pgood_n 0 5f

.control
tran {step} {stop:.6e} 0 {step} uic
wrnodev {nodes.name}
.endc"""
        path = folder / f"power_up_{step}.cir"
        path.write_text(bench(f"Mostrel power-up, {corner}", context["header"], context["netlist"], top,
                              ramped(levels(corner)), body))
        try:
            cpu += batch(path, model_bench.RUN_GUARD_S, chain=True)
            break
        except BenchError as error:
            failures.append(str(error))
    else:
        raise BenchError("every power-up run failed: " + "; ".join(failures))
    if failures:
        print(f"loop bench: power-up passed on a {step} grid after: {'; '.join(failures)}", file=sys.stderr)
    found = read_nodes(nodes)
    if found.get("pgood_n", context["vdd"]) > context["vdd"] / 2:
        raise BenchError(f"the regulator had not reported power good after {stop * 1e6:.0f} us of power-up")
    progress(context, f"power-up run done, {cpu_text(cpu, started)}")
    return found, cpu


# FITTING RUN

def fit(context, nodes):
    """The ring's frequency against VCTRL in the preset band, and the dividers' delays."""
    folder, corner, vdd = context["folder"], context["corner"], context["vdd"]
    vreg = nodes["xdut.vreg"]
    steps = [FIT_START + k * FIT_HOLD for k in range(len(FIT_LEVELS))]
    points = ["0 0.6"]
    for start, level in zip(steps, FIT_LEVELS):
        points.append(f"{start:.4e} {points[-1].split()[-1]} {start + 100e-12:.6e} {level}")
    stop = steps[-1] + FIT_HOLD
    # The indicator's output is low while CLR is high
    stand_ins = (f"* FITTING STAND-INS\nVfit_vreg VREG VSS {vreg:.6g}\nVfit_vctrl VCTRL VSS PWL({' '.join(points)})\n"
                 "Vfit_s S VSS 0")
    text = trimmed_top(context["root"], FIT_DROPPED, stand_ins)
    top = folder / "top_fit.spice"
    top.write_text(text)
    initial = initial_conditions(nodes, FIT_DROPPED, top_nets(text), kick(nodes))
    waves = levels(corner)
    waves.update(ref_clk=f"PULSE(0 {{vdd}} {FIT_REFERENCE:.4e} 50p 50p 1.2n {REF_CLK_PERIOD:.4e})",
                 divrst=held_until(DIVIDER_RELEASE, "{vdd}", 0), force_n=held_until(FIT_FORCE, 0, "{vdd}"))
    names = ["v(xdut.ring_p)", "v(xdut.ring_n)", "v(xdut.div_p)", "v(xdut.div_n)", "v(xdut.fb1600)", "v(fb200)", "v(fb100)",
             "v(xdut.ref200)", "v(cfg_clk)", "v(narrow)", "v(xdut.vctrl)", "v.xdut.vfit_vctrl#branch",
             "v.xdut.vfit_vreg#branch"]
    data_path = folder / "fit.dat"
    body = f"""* LOADS
Cop clk_out_p 0 100f
Con clk_out_n 0 100f
Rpg pgood_n 0 10k
{initial}
{batch_transient(FIT_STEP, stop, data_path.name, names)}"""
    path = folder / "fit.cir"
    path.write_text(bench(f"Mostrel loop fit, {corner}", context["header"], context["netlist"], top, waves, body))
    started = time.time()
    progress(context, "fitting run started")
    cpu = batch(path, model_bench.RUN_GUARD_S, chain=True)
    progress(context, f"fitting run done, {cpu_text(cpu, started)}")
    data = lockmeas.read_wrdata(data_path, names)
    t = data["time"]

    ring = lockmeas.crossings(t, data["v(xdut.ring_p)"] - data["v(xdut.ring_n)"], 0.0)
    frequency = np.array([loopfit.window_frequency(ring, start + FIT_SETTLE, start + FIT_HOLD) for start in steps])
    vctrl, table = loopfit.tuning_table(FIT_LEVELS, frequency / FB200_RATIO)
    curve = (vctrl[1:-1], table[1:-1] * FB200_RATIO)
    try:
        v32 = loopfit.control_for(TARGET_HZ, *curve)
    except lockmeas.MeasureError as error:
        raise BenchError(f"band {BANDS[corner]} cannot reach 3.2 GHz: {error}") from None

    div = data["v(xdut.div_p)"] - data["v(xdut.div_n)"]
    div_edges = np.sort(np.concatenate([lockmeas.crossings(t, div, 0.0), lockmeas.crossings(t, div, 0.0, rising=False)]))
    fb1600 = lockmeas.crossings(t, data["v(xdut.fb1600)"], vdd / 2)
    fb200 = lockmeas.crossings(t, data["v(fb200)"], vdd / 2)
    settled = FIT_START
    chain = (np.median(loopfit.cause_delays(ring, div_edges[div_edges > settled]))
             + np.median(loopfit.cause_delays(div_edges, fb1600[fb1600 > settled]))
             + np.median(loopfit.cause_delays(fb1600, fb200[fb200 > settled])))
    rise = np.median(loopfit.rise_times(t, data["v(fb200)"], 0.1 * vdd, 0.9 * vdd)) / 0.8
    fall = np.median(loopfit.rise_times(t, -data["v(fb200)"], -0.9 * vdd, -0.1 * vdd)) / 0.8

    # mode_ctl releases the feedback divide-by-2 on a falling ref200 edge, with ref200 and ref100
    # running by then. fb100's first edge out of the idle divider comes sooner than later ones (90
    # ps at slow), so the transistor run takes that first delay and ref200's steady phase.
    ref_starts = FIT_REFERENCE + REF_CLK_PERIOD * np.arange(int(stop / REF_CLK_PERIOD) + 1)
    ref200 = lockmeas.crossings(t, data["v(xdut.ref200)"], vdd / 2)
    ref100 = lockmeas.crossings(t, data["v(cfg_clk)"], vdd / 2)
    fb100 = lockmeas.crossings(t, data["v(fb100)"], vdd / 2)
    narrow = lockmeas.crossings(t, data["v(narrow)"], vdd / 2)
    steady = ref200[ref200 > FIT_REFERENCE + 4 * REF_CLK_PERIOD]
    if steady.size < 3 or narrow.size == 0:
        raise BenchError(f"the fitting run gave {steady.size} steady ref200 edges and {narrow.size} handovers")
    first_fb100 = fb100[fb100 > narrow[0]][:1]
    if first_fb100.size == 0 or ref100.size == 0:
        raise BenchError("the fitting run gave no fb100 edge after FORCE_N, or no ref100 edge")

    # charge into VCTRL and current from VREG, held levels inside 0.3 to 0.9 V
    capacitance = loopfit.step_capacitance(t, -data["v.xdut.vfit_vctrl#branch"], steps, [0.6] + FIT_LEVELS)
    window = [k for k, level in enumerate(FIT_LEVELS) if 0.3 <= level <= 0.9]
    osc_current = []
    for start in steps:
        inside = (t >= start + FIT_SETTLE) & (t <= start + FIT_HOLD)
        osc_current.append(float(np.mean(-data["v.xdut.vfit_vreg#branch"][inside])))

    return {
        "frequency": frequency, "vctrl_table": vctrl, "fb200_table": table, "vctrl_32": v32,
        "chain_s": float(chain), "fb200_rise_s": float(rise), "fb200_fall_s": float(fall),
        "ref200_delay_s": float(np.median(loopfit.cause_delays(ref_starts, ref200))),
        "ref200_offset_s": float(np.median(loopfit.reference_offsets(steady, FIT_REFERENCE, 2 * REF_CLK_PERIOD))),
        "ref100_delay_s": float(np.median(loopfit.cause_delays(ref200, ref100[ref100 > steady[0]]))),
        "fb100_first_s": float(loopfit.cause_delays(fb200, first_fb100)[0]),
        "vctrl_load_f": float(np.median(capacitance[window])),
        "osc_current_a": float(np.interp(v32, FIT_LEVELS, osc_current)),
        "kvco_f": float(np.interp(v32, curve[0], np.gradient(curve[1], curve[0])) / TARGET_HZ),
        "cpu_s": cpu,
    }


# SETTLING RUN

def settling_deck(context, nodes, fitted, full=False):
    """Behavioural ring and dividers up to fb200 and every other block in transistors, or the
    whole netlist in transistors for the full run."""
    folder, corner, vdd = context["folder"], context["corner"], context["vdd"]
    if full:
        dropped, text = [], (context["root"] / "spice/mostrel.spice").read_text()
        overrides = kick(nodes)
    else:
        vctrl, fb200 = ring_table(fitted)
        cntl = continued(f"{value:.4f}" for value in vctrl)
        freq = continued(f"{value:.6e}" for value in fb200)
        stand_ins = f"""* BEHAVIOURAL RING AND DIVIDERS
* One phase integrator from VCTRL to fb200, fitted to the transistor ring and dividers at this
* corner, with their delay and fb200's edges. The ring's VCTRL input, VREG current and bias
* loads stay as measured. Its table is the model's ring curve on a fine grid.
aosc VCTRL fb200_osc ring_fit
.model ring_fit d_osc(cntl_array=[{cntl}]
+ freq_array=[{freq}]
+ duty_cycle=0.5 init_phase=0 rise_delay=1e-12 fall_delay=1e-12)

* ngspice 45's d_osc ignores its own delays, so a digital buffer carries the ring-to-fb200 delay
abuf fb200_osc fb200_d chain_delay
.model chain_delay d_buffer(rise_delay={fitted['chain_s']:.4e} fall_delay={fitted['chain_s']:.4e} input_load=1e-15)
adac [fb200_d] [FB200] fb200_edges
.model fb200_edges dac_bridge(out_low=0 out_high={vdd} out_undef={vdd / 2} t_rise={fitted['fb200_rise_s']:.4e}
+ t_fall={fitted['fb200_fall_s']:.4e} input_load=1e-15)
Cstand_vctrl VCTRL VSS {fitted['vctrl_load_f']:.4e}
Istand_vreg VREG VSS {fitted['osc_current_a']:.4e}
Vstand_ib_ring IB_RING VSS {nodes['xdut.ib_ring']:.6g}
Vstand_ib_div IB_DIV VSS {nodes['xdut.ib_div']:.6g}
Vstand_ib_buf IB_BUF VSS {nodes['xdut.ib_buf']:.6g}
Vstand_ib_c2c IB_C2C VSS {nodes['xdut.ib_c2c']:.6g}"""
        dropped = OSCILLATOR
        text = trimmed_top(context["root"], OSCILLATOR, stand_ins, dropped_nets=("ring_p", "ring_n"))
        overrides = {}
    top = folder / ("top_full.spice" if full else "top_settle.spice")
    top.write_text(text)
    initial = initial_conditions(nodes, dropped, top_nets(text), overrides)
    waves = levels(corner)
    waves.update(ref_clk=f"PULSE(0 {{vdd}} {NEVER} 50p 50p 1.2n {REF_CLK_PERIOD:.4e})",
                 divrst=held_until(DIVIDER_RELEASE, "{vdd}", 0), preset=held_until(PRESET_END, "{vdd}", 0),
                 wpfd_rst=held_until(NEVER, "{vdd}", 0), clr=held_until(NEVER, "{vdd}", 0))
    loads = "Cop clk_out_p 0 100f\nCon clk_out_n 0 100f" if full else "Rop clk_out_p 0 10k\nRon clk_out_n 0 10k"
    body = f"* LOADS\n{loads}\nCpg pgood_n 0 5f\n\n{initial}\n.save {' '.join(settle_watched(full))}"
    name = "full" if full else "settle"
    path = folder / f"{name}.cir"
    path.write_text(bench(f"Mostrel {name} run, {corner}", context["header"], context["netlist"], top, waves, body))
    return path


def ring_table(fitted):
    """VCTRL and fb200's frequency for d_osc: the model's PCHIP curve through the fitted points,
    so that the stand-in and the model share one ring."""
    return ringtable.resampled(fitted["vctrl_table"][1:-1], fitted["fb200_table"][1:-1])


def continued(words, per_line=10):
    words = list(words)
    return "\n+ ".join(" ".join(words[k:k + per_line]) for k in range(0, len(words), per_line))


def settle_watched(full):
    watched = ["v(cfg_clk)", "v(fb100)", "v(fb200)", "v(narrow)", "v(xdut.vctrl)", "v(xdut.ref200)", "v(xdut.xlf.nz)"]
    if full:
        watched += ["v(clk_out_p)", "v(clk_out_n)", "v(vdd33)", "v(vdd12)", *SUPPLY_CURRENTS]
    return watched


def settle(context, nodes, fitted, full=False):
    """From preset codes in wide mode with 1 ns of error at the wide PFD, through the handover,
    until the last ten reference cycles hold, and in the settling run on for HOLD."""
    folder, vdd = context["folder"], context["vdd"]
    path = settling_deck(context, nodes, fitted, full)
    step = TRANSISTOR_STEP if full else SETTLE_STEP
    watched = settle_watched(full)
    data_path = folder / f"{path.stem}.dat"
    started = time.time()
    progress(context, f"{'full' if full else 'settling'} run started")
    with Session(path, chain=True) as session:

        # preset and the feedback phase
        text = session.start(step, SLICE_START,
                             LONGEST + (0 if full else HOLD + STEP_CYCLES * REF_PERIOD + 3 * REF_CLK_PERIOD),
                             settings=() if full else [f"set xtrtol={PULL_IN_XTRTOL}"])
        if not full:
            taken_trtol(text, PULL_IN_XTRTOL, session)
        cpu_start = session.cpu_s()
        rows_start = session.waves(data_path, ["v(fb200)"])["time"].size
        session.run_to(SLICE_END)
        slice_cpu = session.cpu_s() - cpu_start
        data = session.waves(data_path, ["v(fb200)", "v(xdut.ref200)"])
        slice_rate = (data["time"].size - rows_start) / max(slice_cpu, 1e-3)

        # the reference starts so that its 200 MHz edge leads a feedback edge by 1 ns
        fb_edges = lockmeas.crossings(data["time"], data["v(fb200)"], vdd / 2)
        fb_edges = fb_edges[fb_edges > SLICE_START]
        if fb_edges.size < 3:
            raise BenchError(f"the feedback path gave {fb_edges.size} fb200 edges in the slice")
        period = float(np.mean(np.diff(fb_edges)))
        count = int(np.ceil((SLICE_END + 15e-9 - fb_edges[-1]) / period))
        target = fb_edges[-1] + count * period
        ref200_high = data["v(xdut.ref200)"][-1] > vdd / 2
        first_rise = target - WIDE_ERROR - fitted["ref200_delay_s"] - REF_CLK_PERIOD * ref200_high
        start = first_rise - 2 * REF_CLK_PERIOD * np.floor((first_rise - SLICE_END - 1e-9) / (2 * REF_CLK_PERIOD))
        release = target - WIDE_ERROR - 2e-9
        session.send([f"alter @vref_clk[pulse] = [ 0 {vdd} {start:.6e} 50p 50p 1.2n {REF_CLK_PERIOD:.4e} ]",
                      f"alter @vwpfd_rst[pwl] = [ 0 {vdd} {release:.6e} {vdd} {release + 50e-12:.6e} 0 ]",
                      f"alter @vclr[pwl] = [ 0 {vdd} {release + CLEAR_HOLD:.6e} {vdd} {release + CLEAR_HOLD + 50e-12:.6e} 0 ]"],
                     600)

        # chunks until the last ten reference cycles hold
        stop = release + FIRST_CHECK
        session.run_to(stop)
        if not full:
            session.send([f"set xtrtol={LOCK_XTRTOL}"], 600)
        handed_over = False
        while True:
            data = session.waves(data_path, watched)
            figures = settled_figures(data, vdd, full)
            if figures["narrow_s"] is not None and not handed_over:
                handed_over = True
                progress(context, f"narrow mode {(figures['narrow_s'] - release) * 1e6:.3f} us after the release, "
                                  f"{cpu_text(session.cpu_s(), started)}")
            if figures["locked"] or stop >= LONGEST - 1e-12:
                cpu_at_lock = session.cpu_s()
                break
            stop = min(stop + CHUNK, LONGEST)
            text = session.run_to(stop)
            if not full:
                taken_trtol(text, LOCK_XTRTOL, session)

        # the hold and the phase step, in the settling run only
        stepped, first = None, dict(figures)
        if not full and figures["locked"]:
            stepped = start + np.ceil((stop + HOLD + 1e-9 - start - STEP_AT) / REF_CLK_PERIOD) * REF_CLK_PERIOD + STEP_AT
            taken_trtol(session.run_to(stepped), LOCK_XTRTOL, session)
            hold_cpu = session.cpu_s()
            data = session.waves(data_path, watched)
            held = hold_figures(data, vdd, figures["window_start_s"], stepped)
            figures.update(lock_deg=held["lock_deg"], lock_ppm=held["lock_ppm"], hold=held)
            progress(context, f"held {(stepped - stop) * 1e6:.3f} us after the first lock, worst window "
                              f"{held['lock_deg']:.3f} deg and {held['lock_ppm']:.1f} ppm, {cpu_text(hold_cpu, started)}")
            session.send([f"alter @vref_clk[pulse] = [ 0 {vdd} {start + STEP_ERROR:.6e} 50p 50p 1.2n {REF_CLK_PERIOD:.4e} ]"],
                         600)
            taken_trtol(session.run_to(stepped + STEP_CYCLES * REF_PERIOD), LOCK_XTRTOL, session)
            data = session.waves(data_path, watched)
        cpu = session.cpu_s()
        session.quit()
    progress(context, f"{'full' if full else 'settling'} run done, {cpu_text(cpu, started)}")

    ref_edges = lockmeas.crossings(data["time"], data["v(xdut.ref200)"], vdd / 2)
    fb_edges = lockmeas.crossings(data["time"], data["v(fb200)"], vdd / 2)
    opening = lockmeas.phase_errors([ref_edges[ref_edges > release][0]], fb_edges)[0]
    figures.update(release_s=release, opening_s=opening, cpu_s=cpu, slice_rate=slice_rate, end_s=stop, step_s=stepped,
                   first_deg=first["lock_deg"], first_ppm=first["lock_ppm"])
    if figures["narrow_s"] is not None:
        errors, slipped = lockmeas.pull_in(ref_edges, fb_edges, release, figures["narrow_s"], 2 * REF_CLK_PERIOD)
        figures.update(pull_in_s=float(np.max(np.abs(errors))), slipped=slipped)
    if stepped is not None:
        figures.update(hold_cpu_s=hold_cpu - cpu_at_lock)
    return figures, data


def xspice_trtol(text):
    """The trtol that ngspice reports taking for a circuit with XSPICE devices."""
    found = set(re.findall(r"(?m)^(?:Override|Reducing) trtol to (\d+) for xspice 'A' devices", text))
    if len(found) != 1:
        raise BenchError(f"ngspice reported {len(found)} trtol values for its XSPICE devices, not one")
    return int(found.pop())


def taken_trtol(text, trtol, session):
    if xspice_trtol(text) != trtol:
        raise BenchError(f"ngspice did not take trtol {trtol} for the settling run; see {session.log_path}")


def hold_figures(data, vdd, start, end):
    """The worst ten cycles at the narrow PFD from `start` to `end`, and the mean error there. The
    mean frequency comes from fb200, since the settling run has no ring."""
    return lockmeas.hold_figures(data["time"], data["v(cfg_clk)"], data["v(fb100)"], data["v(fb200)"],
                                 np.full(data["time"].size, vdd / 2), TARGET_HZ / FB200_RATIO, REF_PERIOD, start, end,
                                 cycles=CYCLES, level=vdd / 2)


def settled_figures(data, vdd, full):
    """Lock figures over the last ten reference cycles, once the loop is in narrow mode. The mean
    frequency comes from CLK_OUT in the full run and from fb200 in the settling run."""
    t = data["time"]
    narrow = lockmeas.crossings(t, data["v(narrow)"], vdd / 2)
    result = {"narrow_s": float(narrow[0]) if narrow.size else None, "locked": False, "lock_deg": float("nan"),
              "lock_ppm": float("nan"), "power_mw": float("nan")}
    if narrow.size == 0:
        return result
    after = t >= narrow[0]
    if full:
        out_p, out_n, target = data["v(clk_out_p)"][after], data["v(clk_out_n)"][after], TARGET_HZ
    else:
        out_p, out_n, target = data["v(fb200)"][after], np.full(np.count_nonzero(after), vdd / 2), TARGET_HZ / FB200_RATIO
    try:
        lock = lockmeas.lock_figures(t[after], data["v(cfg_clk)"][after], data["v(fb100)"][after], out_p, out_n, target,
                                     REF_PERIOD, cycles=CYCLES, level=vdd / 2)
    except lockmeas.MeasureError:
        return result
    if full:
        power = lockmeas.mean_power(t, [(data["v(vdd33)"], -data["v33#branch"]), (data["v(vdd12)"], -data["v12#branch"])],
                                    lock["window_start_s"], lock["window_end_s"])
        result["power_mw"] = power * 1e3
    result.update(lock_deg=lock["lock_deg"], lock_ppm=lock["lock_ppm"], window_start_s=lock["window_start_s"],
                  locked=lock["lock_deg"] <= LOCK_DEG and lock["lock_ppm"] <= LOCK_PPM)
    return result


# TRANSISTOR RUN

def transistor_deck(context, nodes, vctrl, waves, name, hold=False):
    """The whole netlist from the power-up state, with VCTRL and the Cz node at `vctrl`, and with
    `hold` also held there through HOLD_SIEMENS until the bench lets go."""
    folder, corner, vdd = context["folder"], context["corner"], context["vdd"]
    top = context["root"] / "spice/mostrel.spice"

    # The filter's preset shifter starts in its released state, so that it does not pull VCTRL
    # back to VMID during the first nanoseconds. Each cap_cmim has an inner node behind 55 mohm,
    # which must move with the node it loads.
    overrides = {"xdut.vctrl": vctrl, "xdut.xlf.xcp.1": vctrl, "xdut.xlf.nz": vctrl, "xdut.xlf.xcz.1": vctrl,
                 "xdut.xlf.ns": vctrl,
                 **kick(nodes),
                 "xdut.xlf.presetn": vdd, "xdut.xlf.preseti": 0.0, "xdut.xlf.preseth": 0.0,
                 "xdut.xlf.presethn": nodes["xdut.vreg"]}
    initial = initial_conditions(nodes, [], top_nets(top.read_text()), overrides)
    body = f"* LOADS\nCop clk_out_p 0 100f\nCon clk_out_n 0 100f\nCpg pgood_n 0 5f\n\n{initial}\n"
    if hold:
        body += f"""
* VCTRL HOLD
* VCTRL and the Cz node are held at hold_set through {HOLD_SIEMENS:g} S while hold_g is 1, so that
* the ring's frequency in the whole netlist can be measured and VCTRL moved before the loop closes.
* hold_g falls to 0 before narrow mode begins, and the holds then carry no current.
Vhold_set hold_set 0 {vctrl:.6f}
Vhold_g hold_g 0 PWL(0 1 {NEVER:.4e} 1 {NEVER + 1e-9:.4e} 0)
Bhold_vctrl xdut.vctrl 0 I = {HOLD_SIEMENS:g} * v(hold_g) * (v(xdut.vctrl) - v(hold_set))
Bhold_nz xdut.xlf.nz 0 I = {HOLD_SIEMENS:g} * v(hold_g) * (v(xdut.xlf.nz) - v(hold_set))"""
    path = folder / f"{name}.cir"
    path.write_text(bench(f"Mostrel {name} run, {corner}", context["header"], context["netlist"], top, waves, body))
    return path


def transistor(context, nodes, fitted):
    """Ten reference cycles on transistors, started in narrow mode where the ring gives 3.2 GHz with
    200 ps of phase error at the narrow PFD. The fitting run gives the starting VCTRL, its Kvco and
    the dividers' delays."""
    folder, corner, vdd = context["folder"], context["corner"], context["vdd"]
    text = (context["root"] / "spice/mostrel.spice").read_text()
    waves = levels(corner)
    waves.update(ref_clk=f"PULSE(0 {{vdd}} {NEVER} 50p 50p 1.2n {REF_CLK_PERIOD:.4e})",
                 divrst=held_until(DIVIDER_RELEASE, "{vdd}", 0), preset="0", force_n=held_until(NEVER, 0, "{vdd}"))
    vctrl = fitted["vctrl_32"]
    path = transistor_deck(context, nodes, vctrl, waves, "transistor", hold=True)

    found = netflat.devices(netflat.parse(Path(context["netlist"]).read_text() + "\n" + text), "mostrel", "xdut", PORTS,
                            closed=KIT_CELL)
    rating_lines, rating_nodes, lv_count, hbt_count = netflat.rating_measures(found)
    watched = ["v(cfg_clk)", "v(fb100)", "v(fb200)", "v(narrow)", "v(xdut.vctrl)", "v(xdut.xlf.nz)", "v(xdut.ring_p)",
               "v(xdut.ring_n)", "v(clk_out_p)", "v(clk_out_n)", "v(vdd33)", "v(vdd12)", "v(xdut.ref200)", *SUPPLY_CURRENTS]
    saves = sorted({*watched, *(f"v({node})" for node in rating_nodes)})
    path.write_text(path.read_text().replace("\n.options method=trap", "\n.save " + " ".join(saves) + "\n.options method=trap"))
    data_path = folder / "transistor.dat"
    started = time.time()
    progress(context, "transistor run started")
    with Session(path, chain=True) as session:

        # The ring starts with VCTRL held and both PFDs held, and the hold moves until the ring runs
        # at 3.2 GHz. fb200's last edge and the ring's last frequency give fb200's phase and period.
        session.start(TRANSISTOR_STEP, PHASE_FIND, 1e-6)
        now, found = PHASE_FIND, []
        for move in range(HOLD_STEPS + 1):
            data = session.waves(data_path, ["v(xdut.ring_p)", "v(xdut.ring_n)", "v(fb200)"])
            ring = lockmeas.crossings(data["time"], data["v(xdut.ring_p)"] - data["v(xdut.ring_n)"], 0.0)
            found_hz = loopfit.window_frequency(ring, now - HOLD_WINDOW + HOLD_SETTLE, now)
            if not np.isfinite(found_hz):
                raise BenchError(f"the ring did not run from {(now - HOLD_WINDOW) * 1e9:.0f} to {now * 1e9:.0f} ns")
            found.append((vctrl, found_hz))
            if abs(found_hz / TARGET_HZ - 1) <= HOLD_TOLERANCE or move == HOLD_STEPS:
                break
            slope = fitted["kvco_f"] * TARGET_HZ
            if len(found) > 1 and found[-1][0] != found[-2][0]:
                measured = (found[-1][1] - found[-2][1]) / (found[-1][0] - found[-2][0])
                slope = measured if measured > 0 else slope
            vctrl -= (found_hz - TARGET_HZ) / slope
            now += HOLD_WINDOW
            session.send([f"alter @vhold_set[dc] = {vctrl:.6f}"], 600)
            session.run_to(now)
        rises = lockmeas.crossings(data["time"], data["v(fb200)"], vdd / 2)
        rises = rises[rises > now - HOLD_WINDOW]
        if rises.size == 0:
            raise BenchError(f"no fb200 edge from {(now - HOLD_WINDOW) * 1e9:.0f} to {now * 1e9:.0f} ns")
        period = FB200_RATIO / found_hz
        delays = fitted

        # The reference starts so that each ref200 rise leads fb200's by as much as makes ref100
        # lead the first fb100 edge by 200 ps. FORCE_N is then taken on a falling ref200 edge, and
        # mode_ctl releases the feedback divide-by-2 on a later one while ref100 is low, so ref100
        # and fb100 rise on the next ref200 and fb200 edges.
        lead = delays["fb100_first_s"] - delays["ref100_delay_s"] - NARROW_ERROR
        start = rises[-1] + lead - delays["ref200_offset_s"]
        start += period * np.ceil((now + 1e-9 - start) / period)

        # fb200's period is not exactly ref200's, so the two are lined up where narrow mode is
        # expected to begin, not where the reference starts
        ref200_period = 2 * REF_CLK_PERIOD
        expected = start + FORCE_LEAD + 2 * ref200_period
        fb200_there = rises[-1] + period * np.round((expected - rises[-1]) / period)
        ref200_there = start + delays["ref200_offset_s"] + ref200_period * np.round(
            (expected - start - delays["ref200_offset_s"]) / ref200_period)
        start += np.mod(fb200_there + lead - ref200_there + ref200_period / 2, ref200_period) - ref200_period / 2
        force = start + FORCE_LEAD
        end = force + RELEASE_SPAN + CYCLES * REF_PERIOD + 1.5e-9
        session.send([f"alter @vref_clk[pulse] = [ 0 {vdd} {start:.6e} 50p 50p 1.2n {REF_CLK_PERIOD:.4e} ]",
                      f"alter @vforce_n[pwl] = [ 0 0 {force:.6e} 0 {force + 50e-12:.6e} {vdd} ]",
                      f"alter @vhold_g[pwl] = [ 0 1 {force - 1e-9:.6e} 1 {force:.6e} 0 ]"], 600)
        session.run_to(end)
        cpu = session.cpu_s()
        data = session.waves(data_path, watched)
        log = session.send(rating_lines or ["echo no devices"], model_bench.RUN_GUARD_S)
        session.quit()
    progress(context, f"transistor run done, {cpu_text(cpu, started)}")
    lv_max, vce_max = netflat.read_ratings(log, lv_count, hbt_count)

    t = data["time"]
    narrow = lockmeas.crossings(t, data["v(narrow)"], vdd / 2)
    if narrow.size == 0:
        raise BenchError("FORCE_N never moved the transistor run to narrow mode")
    ref_edges = lockmeas.crossings(t, data["v(cfg_clk)"], vdd / 2)
    ref_edges = ref_edges[ref_edges > narrow[0]][:CYCLES + 1]
    fb_edges = lockmeas.crossings(t, data["v(fb100)"], vdd / 2)
    if ref_edges.size < CYCLES + 1 or fb_edges.size < CYCLES + 1:
        raise BenchError(f"the transistor run gave {ref_edges.size} ref100 and {fb_edges.size} fb100 edges")
    errors = lockmeas.phase_errors(ref_edges, fb_edges)
    fb_window = fb_edges[(fb_edges > ref_edges[0] - REF_PERIOD / 2) & (fb_edges < ref_edges[-1] + REF_PERIOD / 2)]
    ring_edges = lockmeas.crossings(t, data["v(xdut.ring_p)"] - data["v(xdut.ring_n)"], 0.0)
    counts = loopfit.edge_counts(ring_edges, fb_window)
    start_hz = loopfit.window_frequency(ring_edges, ref_edges[0] - REF_PERIOD, ref_edges[0])
    start_vctrl, start_nz = np.interp(ref_edges[0], t, data["v(xdut.vctrl)"]), np.interp(ref_edges[0], t, data["v(xdut.xlf.nz)"])
    nz_start, nz_end = np.interp([ref_edges[0], ref_edges[-1]], t, data["v(xdut.xlf.nz)"])
    power = lockmeas.mean_power(t, [(data["v(vdd33)"], -data["v33#branch"]), (data["v(vdd12)"], -data["v12#branch"])],
                                ref_edges[0], ref_edges[-1])
    return {
        "errors": errors, "count_min": int(counts.min()), "count_max": int(counts.max()),
        "correction_mv": loopfit.correction(errors, nz_start, nz_end) * 1e3,
        "lock_deg": float(np.max(np.abs(errors)) / REF_PERIOD * 360.0), "power_mw": power * 1e3,
        "lv_max": lv_max, "vce_max": vce_max, "cpu_s": cpu, "start_s": float(ref_edges[0]),
        "vctrl": vctrl, "found_ghz": found_hz / 1e9,
        "hold_moves": len(found) - 1,
        "start_hz": start_hz, "start_vctrl": float(start_vctrl), "start_nz": float(start_nz),
    }, data


# MODEL

def model_blocks(context):
    """The model bench's narrow charge, pump and filter runs at this corner, one after another in a
    folder of their own. Every comparison here is in narrow mode, so the wide charge run is left
    out, and the PFD's reset pulse comes from the narrow charge run, where the PFD drives its pump."""
    folder = context["folder"] / "model"
    folder.mkdir(exist_ok=True)
    model_context = {"header": Path(context["header"]), "netlist": Path(context["netlist"]), "folder": folder,
                     "corner": context["corner"]}
    decks = {"charge_narrow.cir": model_bench.charge_deck(model_context, "narrow"),
             "pumps.cir": model_bench.pump_deck(model_context, "pumps"),
             "filter.cir": model_bench.filter_deck(model_context, "filter.dat")}
    cpu, started = 0.0, time.time()
    progress(context, "model block runs started")
    for name, text in decks.items():
        (folder / name).write_text(text)
        cpu += batch(folder / name, model_bench.RUN_GUARD_S)
    progress(context, f"model block runs done, {cpu_text(cpu, started)}")
    try:
        parts = narrow_parts(model_bench.pump_results(folder), model_bench.filter_results(folder),
                             narrow_charges(folder))
        reset = model_bench.charge_reset(folder, "narrow")
    except (model_bench.BenchError, model_measure.MeasureError) as error:
        raise BenchError(f"model block figures: {error}") from None
    return {"parts": parts, "pfd_reset_s": reset, "cpu_s": cpu}


def ring_slow_part(context, fitted):
    """The ring's slow part from a 25 mV VCTRL step at the fitted 3.2 GHz point in the preset band,
    in the model bench's ring deck (ideal bias, the ring's own loads)."""
    folder = context["folder"] / "model"
    folder.mkdir(exist_ok=True)
    model_context = {"header": Path(context["header"]), "netlist": Path(context["netlist"]), "folder": folder,
                     "corner": context["corner"]}
    path = folder / "ring_step.cir"
    path.write_text(model_bench.ring_step_deck(model_context, BANDS[context["corner"]], fitted["vctrl_32"],
                                               model_context["header"], "ring_step.dat"))
    started = time.time()
    progress(context, "ring step run started")
    cpu = batch(path, model_bench.RUN_GUARD_S)
    progress(context, f"ring step run done, {cpu_text(cpu, started)}")
    try:
        share, tau, settle = model_bench.ring_step_result(folder / "ring_step.dat")
    except model_bench.BenchError as error:
        raise BenchError(f"ring step run: {error}") from None
    return {"share": share, "tau_s": tau, "settle_s": settle, "cpu_s": cpu}


def narrow_charges(folder):
    """Net charge of one narrow comparison at each of the model bench's errors. Charge into VCTRL
    reads positive on the holding source, so it must rise with the error."""
    errors = model_bench.CHARGE_ERRORS["narrow"]
    path = folder / "charge_narrow.dat"
    found = dict(re.findall(r"(?m)^(q_n\d)\s+(\S+)\s*$", path.read_text()))
    try:
        charges = np.array([float(found[f"q_n{index}"]) for index in range(len(errors))])
    except (KeyError, ValueError):
        raise BenchError(f"{path}: the narrow charges were not all measured") from None
    if not np.all(np.isfinite(charges)) or np.any(np.diff(charges) <= 0):
        raise BenchError(f"{path}: the narrow pump's charge does not rise with the error")
    return np.array(errors), charges


def narrow_parts(pumps, admittance, charges):
    """LoopParams fields as the model bench gives them, for the narrow loop. The wide pump keeps
    its DC currents and has no charge table, since no comparison here runs wide."""
    points = model_bench.PUMP_POINTS
    currents = {name: np.asarray(model_measure.pump_points(v, i, points)) for name, (v, i) in pumps.items()}
    middle = points.index(0.6)
    for side, gain in zip(("up", "dn"), model_bench.small_signal(charges)):
        currents[f"n{side}"] = currents[f"n{side}"] * gain / currents[f"n{side}"][middle]
    high = min(model_measure.compliance(*pumps["nup"], 0.6, True), model_measure.compliance(*pumps["wup"], 0.6, True))
    low = max(model_measure.compliance(*pumps["ndn"], 0.6, False), model_measure.compliance(*pumps["wdn"], 0.6, False))

    cp, rz, cz = model_measure.fit_filter(*admittance["narrow"])
    _, r_wide, _ = model_measure.fit_filter(*admittance["wide"])
    return dict(vctrl_points_v=points, icp_narrow_up_a=currents["nup"], icp_narrow_dn_a=currents["ndn"],
                icp_wide_up_a=currents["wup"], icp_wide_dn_a=currents["wdn"],
                rz_ohm=rz, rs_ohm=1 / (1 / r_wide - 1 / rz), rs_switch_ohm=0.0, cz_f=cz, cp_f=cp,
                vctrl_low_v=low, vctrl_high_v=high, charge_narrow_error_s=charges[0], charge_narrow_c=charges[1])


def settled_fit(fitted, slow):
    """The fitting run's levels as they read once settled. Each 6 ns hold still carries the slow
    part of the steps before it, which moves the readings by up to 0.24% at slow; the staircase is
    inverted with the ring step run's share and time constant. A level that did not oscillate
    stands in at its neighbour's reading for the inversion and stays out of the table."""
    readings = np.asarray(fitted["frequency"], float)
    dead = ~np.isfinite(readings)
    if dead.all():
        raise BenchError("the fitting run's ring did not oscillate")
    filled = readings.copy()
    filled[dead] = np.interp(np.flatnonzero(dead), np.flatnonzero(~dead), readings[~dead])
    order = [FIT_LEVELS.index(0.6)] + list(range(len(FIT_LEVELS)))
    try:
        settled = loopfit.settled_levels(filled, order, FIT_HOLD, (FIT_SETTLE, FIT_HOLD), slow["share"], slow["tau_s"])
        settled[dead] = np.nan
        vctrl, table = loopfit.tuning_table(FIT_LEVELS, settled / FB200_RATIO)
    except lockmeas.MeasureError as error:
        raise BenchError(f"settled fit: {error}") from None
    return vctrl[1:-1], table[1:-1] * FB200_RATIO


def model_params(context, blocks, fitted, nodes, slow):
    """The sampled loop's parameters at this corner. Its ring is the fitting run's band alone, read
    settled, with the slow part of the ring step run."""
    vctrl, table = settled_fit(fitted, slow)
    return LoopParams(corner=context["corner"], ref_hz=1 / REF_PERIOD, **blocks["parts"], pfd_reset_s=blocks["pfd_reset_s"],
                      c_ring_f=fitted["vctrl_load_f"], vmid_v=nodes["xdut.vmid"], ring_vctrl_v=vctrl,
                      ring_hz=[table], ring_slow_share=slow["share"], ring_slow_tau_s=slow["tau_s"],
                      source=f"loop bench at {context['corner']}: pumps, filter and PFD from the model "
                      f"bench's narrow decks, the ring from the fitting run in band {BANDS[context['corner']]}")


def model_match(params, stand_in, settled, settle_data, tran, vdd):
    """The model's response to each run's opening error, against the run, in % of that error. The
    settling run is met by the model of its d_osc stand-in (the fitting run's readings as they
    are, and no slow part)."""
    # The run's ring can sit a few MHz off the fitted curve, so the model starts where its ring
    # gives the frequency that the run's ring has over the cycle before the first narrow edge.
    if not np.isfinite(tran["start_hz"]):
        raise lockmeas.MeasureError("the transistor run's ring frequency before its first narrow edge")
    start = params.ring(0).control_for(tran["start_hz"])
    errors = np.asarray(tran["errors"], float)
    modelled = model_loop.response(params, n=32, band=0, mode="narrow", vctrl=start,
                                   vz=start - (tran["start_vctrl"] - tran["start_nz"]),
                                   phase_error_s=errors[0], cycles=errors.size)
    transistor_pct = modelmatch.match_pct(modelled.phase_error_s, errors, errors[0])

    step_pct, step_model, stepped, start_v, vctrl_v = settle_step_match(stand_in, settle_data, settled["step_s"], vdd)
    return {"transistor_pct": transistor_pct, "settle_pct": step_pct, "tran_model": modelled.phase_error_s,
            "settle_model": step_model, "settle_measured": stepped, "settle_start_v": start_v, "settle_vctrl_v": vctrl_v}


def settle_step_match(params, data, step, vdd):
    """The model against the settling run's reference step, in % of the step.

    The run's response is taken from its mean error over the ten cycles before the step. The model
    starts where its ring gives fb200's frequency over those cycles, with the run's VCTRL less Cz,
    and its response is the difference between its runs from there with and without the step.
    Delaying the reference makes the feedback lead, so the step lowers the error by STEP_ERROR."""
    if step is None:
        raise lockmeas.MeasureError("the settling run made no phase step")
    t = data["time"]
    before = modelmatch.mode_errors(t, data["v(cfg_clk)"], data["v(fb100)"], step - CYCLES * REF_PERIOD, step, vdd / 2)
    after = modelmatch.mode_errors(t, data["v(cfg_clk)"], data["v(fb100)"], step, t[-1], vdd / 2)
    stepped = after - float(np.mean(before))

    fb200 = lockmeas.crossings(t, data["v(fb200)"], vdd / 2)
    held_hz = FB200_RATIO * loopfit.window_frequency(fb200, step - CYCLES * REF_PERIOD, step)
    if not np.isfinite(held_hz):
        raise lockmeas.MeasureError("fb200's frequency over the ten cycles before the step")
    first = lockmeas.crossings(t, data["v(cfg_clk)"], vdd / 2)
    first = first[first > step][0]
    vctrl = float(np.interp(first, t, data["v(xdut.vctrl)"]))
    difference = vctrl - float(np.interp(first, t, data["v(xdut.xlf.nz)"]))
    start = params.ring(0).control_for(held_hz)

    runs = [model_loop.response(params, n=32, band=0, mode="narrow", vctrl=start, vz=start - difference,
                                phase_error_s=opening, cycles=after.size) for opening in (after[0], after[0] + STEP_ERROR)]
    modelled = runs[0].phase_error_s - runs[1].phase_error_s
    return modelmatch.match_pct(modelled, stepped, STEP_ERROR), modelled, stepped, start, vctrl


# MAIN

def context_from_environment(root):
    return {"root": root, "folder": Path(os.environ["SIGNOFF_DIR"]), "corner": os.environ["SIGNOFF_CORNER"],
            "header": os.environ["SIGNOFF_HEADER"], "netlist": os.environ["SIGNOFF_NETLIST"],
            "vdd": float(os.environ["SIGNOFF_VDD"])}


def substitute(context):
    corner = context["corner"]
    # Two ngspice runs at a time, taken in the order submitted. The model's block runs need no
    # power-up, so they go beside it and the fit. The settling and transistor runs both wait for
    # the fit, and the ring step run takes the place of whichever of them ends first.
    with ThreadPoolExecutor(2) as pool:
        blocks = pool.submit(model_blocks, context)
        nodes, power_up_cpu = power_up(context)
        fitted = pool.submit(fit, context, nodes)
        settling = pool.submit(lambda: settle(context, nodes, fitted.result()))
        beside = pool.submit(lambda: transistor(context, nodes, fitted.result()))
        stepped = pool.submit(lambda: ring_slow_part(context, fitted.result()))
        settled, settle_data = settling.result()
        tran, tran_data = beside.result()
        slow, blocks, fitted = stepped.result(), blocks.result(), fitted.result()
    if settled["narrow_s"] is None:
        raise BenchError("the settling run never moved to narrow mode")
    params = model_params(context, blocks, fitted, nodes, slow)
    stand_in = replace(params, ring_vctrl_v=fitted["vctrl_table"][1:-1],
                       ring_hz=[fitted["fb200_table"][1:-1] * FB200_RATIO], ring_slow_share=0.0, _tables={})
    try:
        matched = model_match(params, stand_in, settled, settle_data, tran, context["vdd"])
    except (lockmeas.MeasureError, model_loop.LoopError, ValueError) as error:
        raise BenchError(f"model comparison: {error}") from None
    np.savez_compressed(context["folder"] / "lock_transient.npz", corner=corner,
                        settle_time=settle_data["time"], settle_vctrl=settle_data["v(xdut.vctrl)"],
                        settle_narrow=settle_data["v(narrow)"], settle_ref=settle_data["v(cfg_clk)"],
                        settle_fb=settle_data["v(fb100)"], release=settled["release_s"],
                        tran_time=tran_data["time"], tran_vctrl=tran_data["v(xdut.vctrl)"], tran_nz=tran_data["v(xdut.xlf.nz)"],
                        tran_ref=tran_data["v(cfg_clk)"], tran_fb=tran_data["v(fb100)"], tran_start=tran["start_s"],
                        tran_errors=tran["errors"], tran_model=matched["tran_model"],
                        settle_errors=matched["settle_measured"], settle_model=matched["settle_model"])

    # FIT
    print(f"fit_vctrl_32_v = {fitted['vctrl_32']:.4f}")
    print(f"fit_kvco_f_per_v = {fitted['kvco_f']:.4f}")
    print(f"fit_chain_delay_ps = {fitted['chain_s'] * 1e12:.1f}")
    print(f"fit_vctrl_load_ff = {fitted['vctrl_load_f'] * 1e15:.1f}")
    print(f"fit_osc_current_ma = {fitted['osc_current_a'] * 1e3:.3f}")
    print(f"fit_ref100_delay_ps = {fitted['ref100_delay_s'] * 1e12:.1f}")
    print(f"fit_fb100_first_ps = {fitted['fb100_first_s'] * 1e12:.1f}")

    # SETTLING RUN
    print(f"settle_steps_per_s = {settled['slice_rate']:.1f}")
    print(f"settle_cpu_s = {settled['cpu_s']:.1f}")
    print(f"wide_error_ns = {abs(settled['opening_s']) * 1e9:.3f}")
    print(f"settle_run_us = {(settled['end_s'] - settled['release_s']) * 1e6:.4f}")
    print(f"settle_hold_cpu_s = {settled['hold_cpu_s']:.1f}")

    # TRANSISTOR RUN
    print(f"tr_vctrl_v = {tran['vctrl']:.4f}")
    print(f"tr_found_ghz = {tran['found_ghz']:.5f}")
    print(f"tr_hold_moves = {tran['hold_moves']}")
    print(f"tr_cpu_s = {tran['cpu_s']:.1f}")
    print(f"tr_opening_ps = {abs(tran['errors'][0]) * 1e12:.1f}")
    print(f"tr_count_min = {tran['count_min']}")
    print(f"tr_count_max = {tran['count_max']}")
    print(f"tr_correction_mv = {tran['correction_mv']:.4f}")
    print(f"tr_lock_deg = {tran['lock_deg']:.4f}")
    print(f"power_mw = {tran['power_mw']:.3f}")
    if tran["lv_max"] is not None:
        print(f"lv_vmax_v = {tran['lv_max']:.4f}")
    if tran["vce_max"] is not None:
        print(f"hbt_vce_max_v = {tran['vce_max']:.4f}")

    # MODEL AGAINST BOTH RUNS
    print(f"model_err_transistor_pct = {matched['transistor_pct']:.3f}")
    print(f"model_err_settle_pct = {matched['settle_pct']:.3f}")
    print(f"model_settle_start_v = {matched['settle_start_v']:.4f}")
    print(f"settle_step_vctrl_v = {matched['settle_vctrl_v']:.4f}")
    print(f"model_err_pct = {max(matched['transistor_pct'], matched['settle_pct']):.3f}")
    settled_32 = params.ring(0).control_for(TARGET_HZ)
    print(f"model_vctrl_32_v = {settled_32:.4f}")
    print(f"model_kvco_f_per_v = {params.ring(0).gain(settled_32) / TARGET_HZ:.4f}")
    print(f"ring_slow_pct = {100 * slow['share']:.3f}")
    print(f"ring_slow_tau_ns = {slow['tau_s'] * 1e9:.2f}")
    print(f"ring_step_settle_ns = {slow['settle_s'] * 1e9:.1f}")

    # lock figures of the settling run
    print_lock(settled, "settling run")

    # CPU TIME
    print(f"power_up_cpu_s = {power_up_cpu:.1f}")
    print(f"fit_cpu_s = {fitted['cpu_s']:.1f}")
    print(f"model_blocks_cpu_s = {blocks['cpu_s']:.1f}")
    print(f"ring_step_cpu_s = {slow['cpu_s']:.1f}")
    print(f"bench_cpu_s = {bench_cpu_s():.1f}")


def bench_cpu_s():
    """The bench's own CPU and that of every ngspice run it has waited for."""
    return sum(usage.ru_utime + usage.ru_stime for usage in (resource.getrusage(resource.RUSAGE_SELF),
                                                             resource.getrusage(resource.RUSAGE_CHILDREN)))


def print_lock(settled, run):
    if settled["narrow_s"] is None:
        raise BenchError(f"the {run} never moved to narrow mode")
    print(f"narrow_start_us = {(settled['narrow_s'] - settled['release_s']) * 1e6:.4f}")
    print(f"pull_in_error_ns = {settled['pull_in_s'] * 1e9:.3f}")
    print(f"pull_in_slips = {abs(settled['slipped'])}")
    if not np.isfinite(settled["lock_deg"]):
        raise BenchError(f"narrow mode began, but the last ten reference cycles of the {run} could not be measured")
    if "hold" in settled:
        hold = settled["hold"]
        print(f"lock_first_deg = {settled['first_deg']:.4f}")
        print(f"lock_first_ppm = {settled['first_ppm']:.4g}")
        print(f"lock_hold_us = {(settled['step_s'] - settled['end_s']) * 1e6:.4f}")
        print(f"lock_windows = {hold['windows']}")
        print(f"lock_worst_deg_us = {(hold['worst_deg_at_s'] - settled['release_s']) * 1e6:.4f}")
        print(f"lock_worst_ppm_us = {(hold['worst_ppm_at_s'] - settled['release_s']) * 1e6:.4f}")
        print(f"lock_mean_ps = {abs(hold['mean_error_s']) * 1e12:.2f}")
        print(f"lock_mean_signed_ps = {hold['mean_error_s'] * 1e12:.2f}")
    print(f"lock_deg = {settled['lock_deg']:.4f}")
    print(f"lock_ppm = {settled['lock_ppm']:.4g}")


def full_lock(context):
    """The whole loop in transistors through the handover, outside CI."""
    nodes, _ = power_up(context)
    fitted = fit(context, nodes)
    settled, data = settle(context, nodes, fitted, full=True)
    np.savez_compressed(context["folder"] / "lock_transient_full.npz", corner=context["corner"], settle_time=data["time"],
                        settle_vctrl=data["v(xdut.vctrl)"], settle_narrow=data["v(narrow)"], settle_ref=data["v(cfg_clk)"],
                        settle_fb=data["v(fb100)"], release=settled["release_s"])
    print(f"full_cpu_s = {settled['cpu_s']:.1f}")
    print(f"full_steps_per_s = {settled['slice_rate']:.1f}")
    print(f"wide_error_ns = {abs(settled['opening_s']) * 1e9:.3f}")
    print(f"run_us = {(settled['end_s'] - settled['release_s']) * 1e6:.4f}")
    print_lock(settled, "full run")
    print(f"power_mw = {settled['power_mw']:.3f}")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--full", action="store_true", help="the whole loop in transistors, hours a corner")
    arguments = parser.parse_args()
    context = context_from_environment(Path.cwd().resolve())
    if arguments.full:
        full_lock(context)
    else:
        substitute(context)


if __name__ == "__main__":
    try:
        main()
    except (BenchError, lockmeas.MeasureError, netflat.NetlistError, KeyError, OSError, subprocess.TimeoutExpired) as error:
        print(f"loop bench failed: {error}", file=sys.stderr)
        sys.exit(1)
