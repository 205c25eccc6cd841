import math
import re
import subprocess
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

BOLTZMANN = 1.380649e-23
F_LOW_HZ = 10e3
F_HIGH_HZ = 40e6
CHANNEL_HZ = 3.2e9
N_CHANNEL = 32

# ring output pairs, first stage to last
STAGES = [("out1p", "out1n"), ("out2p", "out2n"), ("ring_p", "ring_n")]
RING_NODES = [node for pair in STAGES for node in pair]
HELD_LINES = ["stack", "vshift"]  # tail bias line and lifted VCTRL, held in the ring's noise decks
PROBE_PORTS = ["out1p", "out1n", "out2p", "out2n"] + HELD_LINES

# kick plan
KICK_COUNT = 24
KICK_REPEATS = 8
KICK_SPACING_CYCLES = 4
KICK_START_S = 3e-9
KICK_EDGE_S = 5e-12
KICK_SMALL_C = 2e-15
KICK_LARGE_C = 4e-15
SETTLE_CYCLES = 2
PROBE_STOP_S = 6e-9
SNAPSHOT_WINDOW_S = 2e-9  # every node of the probe run is kept over its last 2 ns only
TRIM_HZ = 5e6
STEP_S = 1e-12
ISF_HARMONICS = 6
BIAS_POINTS = 16

# sensitivity runs
VREG_STEP_V = 0.025
STACK_STEP_V = 0.01
VSHIFT_STEP_V = 0.01
SENSE_GMIN = [None, 1e-11, 1e-10]  # retries of a sense run whose operating point fails
BIAS_TRIES = [(0.0, None), (0.0, 1e-11), (0.25, None), (0.25, 1e-11)]  # (phase shift in steps, gmin) in turn
FIXED_NODES = {"vreg", "vdd12", "vctrl", "b0", "b1", "b2", "nin", "0"}  # set by the bench's sources
SENSE_RUNS = ["base", "stack_up", "stack_down", "vshift_up", "vshift_down", "vreg_up", "vreg_down"]
LINE_SOURCES = {"stack": "tail bias", "vshift": "VCTRL shift line"}
SENSE_STOP_S = 5e-9
SENSE_WINDOW_S = 2.5e-9

# Gate-like transitions that time each edge at the PFD, counted in the netlists: three in a
# tspc_div2 (clock phase, slave node and OUT), four in tspc_div678 with its select gate, four in
# the kit flip-flop (clock pair, slave latch and Q), and two each taken for cml_div2 and cml2cmos.
REFERENCE_TRANSITIONS = 3 + 3 + 4
FEEDBACK_TRANSITIONS = 2 + 2 + 4 + 3 + 4

RUN_LIMIT_S = 5400  # a guard against a hung run only; under a full CI load runs take several times their time alone
NOISE_JOBS = 2  # ngspice runs at a time, one thread each

# ring's share of the 20 mA on VREG, the rest being a resistor in the support deck
RING_SHARE_A = 12e-3


class NoiseError(RuntimeError):
    pass


# WAVEFORMS

def crossings(time, signal, edge="both"):
    """Times where signal crosses zero, by linear interpolation. edge is rising, falling or both."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if time.ndim != 1 or time.shape != signal.shape or time.size < 3:
        raise NoiseError("waveform has no usable samples")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(signal))):
        raise NoiseError("waveform holds non-finite samples")
    if np.any(np.diff(time) <= 0):
        raise NoiseError("waveform time does not increase")
    before, after = signal[:-1], signal[1:]
    rising = (before < 0) & (after >= 0)
    falling = (before >= 0) & (after < 0)
    picked = {"rising": rising, "falling": falling, "both": rising | falling}[edge]
    index = np.nonzero(picked)[0]
    fraction = before[index] / (before[index] - after[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def period_of(times, every=1):
    """Mean period from crossing times, with every = 2 when both edges are counted."""
    times = np.asarray(times, dtype=float)
    if times.size < 2 * every + 1:
        raise NoiseError("too few crossings for a period")
    return every * (times[-1] - times[0]) / (times.size - 1)


def phase_steps(ref_crossings, kick_crossings, kick_times, period, settle_cycles=SETTLE_CYCLES):
    """Phase advance in radians caused by each kick, from crossings of a kicked run and of the same
    run without kicks. A kick that moves the edges earlier gives a positive step."""
    ref_crossings = np.asarray(ref_crossings, dtype=float)
    kick_crossings = np.asarray(kick_crossings, dtype=float)
    kick_times = np.asarray(kick_times, dtype=float)
    if ref_crossings.size < 4 or kick_crossings.size < 4:
        raise NoiseError("too few crossings to compare the runs")

    # Pair each edge with the nearest edge of the kicked run. Only the run's two ends may go unpaired.
    after = np.clip(np.searchsorted(kick_crossings, ref_crossings), 1, kick_crossings.size - 1)
    nearest = np.where(np.abs(kick_crossings[after] - ref_crossings) < np.abs(kick_crossings[after - 1] - ref_crossings),
                       after, after - 1)
    lag = kick_crossings[nearest] - ref_crossings
    paired = np.abs(lag) < period / 4
    if np.count_nonzero(~paired) > 2 or np.count_nonzero(~paired[1:-1]):
        raise NoiseError("kicked run lost step with the run without kicks")
    ref_crossings, lag = ref_crossings[paired], lag[paired]
    if np.any(np.diff(kick_times) < (settle_cycles + 1) * period):
        raise NoiseError("kicks are too close for the phase to settle")

    def lag_before(t_s):
        # the edges of the last cycle before t_s, clear of the kick's own width
        chosen = (ref_crossings < t_s - 2 * KICK_EDGE_S) & (ref_crossings >= t_s - period - 2 * KICK_EDGE_S)
        if not np.any(chosen):
            raise NoiseError(f"no crossings before {t_s:.4e} s")
        return float(np.mean(lag[chosen]))

    ends = list(kick_times[1:]) + [kick_times[-1] + (settle_cycles + 1) * period]
    if ends[-1] > ref_crossings[-1]:
        raise NoiseError("run ends before the last kick has settled")
    steps = [lag_before(end) - lag_before(start) for start, end in zip(kick_times, ends)]
    return -2 * math.pi * np.array(steps) / period


def kick_phases(kick_times, rise_times):
    """Phase, from 0 to 1 of a cycle, of each kick after the last rising crossing of its node."""
    phases = []
    for kick, rises in zip(kick_times, rise_times):
        rises = np.asarray(rises, dtype=float)
        earlier = rises[rises <= kick]
        if earlier.size < 2:
            raise NoiseError(f"no full cycle of the kicked node before {kick:.4e} s")
        period = earlier[-1] - earlier[-2]
        phases.append(((kick - earlier[-1]) / period) % 1.0)
    return np.array(phases)


def fit_isf(phases, values, harmonics=ISF_HARMONICS):
    """Least-squares Fourier series over one cycle, as coefficients a0, a1, b1, a2, b2 and so on."""
    phases = np.asarray(phases, dtype=float)
    values = np.asarray(values, dtype=float)
    if phases.shape != values.shape or phases.size < 2 * harmonics + 3:
        raise NoiseError(f"{phases.size} kicks are too few for {harmonics} harmonics")
    if not (np.all(np.isfinite(phases)) and np.all(np.isfinite(values))):
        raise NoiseError("kick results hold non-finite values")
    basis = _fourier_basis(phases, harmonics)
    coefficients, *_ = np.linalg.lstsq(basis, values, rcond=None)
    return coefficients


def eval_isf(coefficients, phases):
    harmonics = (len(coefficients) - 1) // 2
    return _fourier_basis(np.asarray(phases, dtype=float) % 1.0, harmonics) @ coefficients


def _fourier_basis(phases, harmonics):
    columns = [np.ones_like(phases)]
    for k in range(1, harmonics + 1):
        columns += [np.cos(2 * math.pi * k * phases), np.sin(2 * math.pi * k * phases)]
    return np.stack(columns, axis=1)


# SPECTRA

def integrated_jitter_s(freq_hz, l_dbc_hz, f0_hz, f_low=F_LOW_HZ, f_high=F_HIGH_HZ):
    """Rms jitter from single-sideband phase noise L(f) in dBc/Hz, integrated over f_low to f_high."""
    freq_hz = np.asarray(freq_hz, dtype=float)
    l_dbc_hz = np.asarray(l_dbc_hz, dtype=float)
    if freq_hz.shape != l_dbc_hz.shape or freq_hz.size < 2:
        raise NoiseError("spectrum and frequencies differ in length")
    if not (np.all(np.isfinite(freq_hz)) and np.all(np.isfinite(l_dbc_hz))):
        raise NoiseError("spectrum holds non-finite values")
    if np.any(np.diff(freq_hz) <= 0):
        raise NoiseError("frequencies do not increase")
    if freq_hz[0] > f_low * (1 + 1e-9) or freq_hz[-1] < f_high * (1 - 1e-9):
        raise NoiseError("spectrum does not span the integration band")
    grid = np.geomspace(f_low, f_high, 2000)
    level = 10 ** (np.interp(np.log(grid), np.log(freq_hz), l_dbc_hz) / 10)
    phase_var = 2 * np.trapezoid(level, grid)
    return math.sqrt(phase_var) / (2 * math.pi * f0_hz)


def to_dbc(level):
    return 10 * np.log10(np.maximum(np.asarray(level, dtype=float), 1e-300))


def fm_phase_noise(freq_hz, gain_hz_per_unit, density):
    """L(f) as a ratio from a frequency-modulating density (unit^2/Hz, single-sided)."""
    freq_hz = np.asarray(freq_hz, dtype=float)
    density = np.asarray(density, dtype=float)
    if not (np.all(np.isfinite(freq_hz)) and np.all(freq_hz > 0)):
        raise NoiseError("offset frequencies must be positive numbers")
    if not (np.all(np.isfinite(density)) and np.all(density >= 0)) or not math.isfinite(gain_hz_per_unit):
        raise NoiseError("a modulating density or gain is negative or not a number")
    return gain_hz_per_unit ** 2 * density / (2 * freq_hz ** 2)


def edge_jitter_density(sigma_s, rate_hz):
    """Single-sided phase density, rad^2/Hz of the sampled clock, of white edge jitter sigma_s."""
    return 2 * (2 * math.pi * rate_hz) ** 2 * sigma_s ** 2 / rate_hz


def gated_density(density, white, duty):
    """A pump's output noise seen only while it conducts: the dc part of the window passes the
    low-frequency noise by duty squared, and the rest of the window folds the white floor."""
    density = np.asarray(density, dtype=float)
    if not 0 < duty <= 1:
        raise NoiseError(f"a pump duty of {duty} lies outside 0 to 1")
    if not (np.all(np.isfinite(density)) and np.all(density >= 0) and math.isfinite(white) and white >= 0):
        raise NoiseError("a pump density is negative or not a number")
    return duty ** 2 * density + (duty - duty ** 2) * white


def resistor_at_vctrl(freq_hz, temp_k, rz_ohm, cz_f, c1_f):
    """Density (V^2/Hz) at VCTRL of Rz's thermal noise, divided between Rz and Cz in series and
    the capacitance on VCTRL (Cp and the ring's gates)."""
    omega = 2 * math.pi * np.asarray(freq_hz, dtype=float)
    shunt = 1 / (1j * omega * c1_f)
    divider = shunt / (shunt + rz_ohm + 1 / (1j * omega * cz_f))
    return 4 * BOLTZMANN * temp_k * rz_ohm * np.abs(divider) ** 2


def ring_phase_noise(freq_hz, isf, nodes, points, white, flicker):
    """Free-running ring L(f) as a ratio, from the node sensitivity (rad/C against its own phase) and
    the noise currents at the bias points.

    isf holds the Fourier coefficients of the sensitivity, nodes maps each node to the phase
    (cycles) of its own rising crossing in the reference frame, and points are the phases of the
    bias points in that frame. white maps each stage to the white levels of "p", "n" and "d"
    (p minus n) over the points (A^2/Hz), and flicker to the excess over white of "p" and "n",
    points by frequencies.

    White noise is cyclostationary, with the p and n currents correlated as the d run shows.
    Low-frequency noise moves the phase only through the cycle average of the sensitivity times
    its modulation, so each node's excess counts as one source with a modulation that never
    changes sign (Gamma_dc), and the correlation between p and n is not carried."""
    freq_hz = np.asarray(freq_hz, dtype=float)
    total = np.zeros_like(freq_hz)
    for stage, (node_p, node_n) in enumerate(STAGES):
        g_p = eval_isf(isf, points - nodes[node_p])
        g_n = eval_isf(isf, points - nodes[node_n])
        level = white[stage]
        covariance = (level["p"] + level["n"] - level["d"]) / 2
        white_part = np.mean(g_p ** 2 * level["p"] + g_n ** 2 * level["n"] + 2 * g_p * g_n * covariance)
        slow = flicker[stage]
        slow_part = (np.mean(g_p[:, None] * np.sqrt(slow["p"]), axis=0) ** 2
                     + np.mean(g_n[:, None] * np.sqrt(slow["n"]), axis=0) ** 2)
        total += (white_part + slow_part) / (2 * (2 * math.pi * freq_hz) ** 2)
    return total


# NGSPICE FILES

def read_table(path, columns):
    """wrdata output with a header line of names, as a dict of name -> array."""
    path = Path(path)
    if not path.is_file():
        raise NoiseError(f"{path.name} was not written")
    lines = path.read_text().split("\n")
    names = lines[0].split()
    if len(names) != columns:
        raise NoiseError(f"{path.name}: {len(names)} columns, expected {columns}")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        if not line.strip():
            continue
        fields = line.split()
        if len(fields) != columns:
            raise NoiseError(f"{path.name} line {number}: {len(fields)} fields")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise NoiseError(f"{path.name} line {number}: not a number") from None
    if not rows:
        raise NoiseError(f"{path.name} holds no data")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise NoiseError(f"{path.name} holds non-finite values")
    return {name.lower(): data[:, index] for index, name in enumerate(names)}


def read_raw(path):
    """A binary ngspice raw file of real vectors, as a dict of lower-case name -> array."""
    path = Path(path)
    if not path.is_file():
        raise NoiseError(f"{path.name} was not written")
    data = path.read_bytes()
    marker = data.find(b"Binary:\n")
    if marker < 0:
        raise NoiseError(f"{path.name} is not a binary raw file")
    lines = data[:marker].decode(errors="replace").split("\n")
    fields = {}
    for line in lines:
        name, _, value = line.partition(":")
        fields.setdefault(name.strip(), value.strip())
    if "complex" in fields.get("Flags", ""):
        raise NoiseError(f"{path.name} holds complex data")
    try:
        count, points = int(fields["No. Variables"]), int(fields["No. Points"])
        start = lines.index("Variables:") + 1
        names = [lines[start + index].split()[1].lower() for index in range(count)]
    except (KeyError, ValueError, IndexError):
        raise NoiseError(f"{path.name} has a garbled header") from None
    body = data[marker + len(b"Binary:\n"):]
    if count < 1 or points < 1 or len(body) < 8 * count * points:
        raise NoiseError(f"{path.name} holds fewer than {points} points of {count} vectors")
    values = np.frombuffer(body, dtype="<f8", count=count * points).reshape(points, count)
    if not np.all(np.isfinite(values)):
        raise NoiseError(f"{path.name} holds non-finite values")
    return {name: values[:, index].copy() for index, name in enumerate(names)}


def probe_cell(netlist_text, cell="ring", name="ring_probe", ports=PROBE_PORTS):
    """A copy of a subcircuit with some inner nodes brought out as extra ports."""
    lines = netlist_text.split("\n")
    start = next((i for i, line in enumerate(lines)
                  if re.match(rf"\s*\.subckt\s+{cell}\s", line, re.I)), None)
    if start is None:
        raise NoiseError(f"no subcircuit {cell} in the netlist")
    header = lines[start]
    end = start + 1
    while end < len(lines) and lines[end].lstrip().startswith("+"):
        header += " " + lines[end].lstrip()[1:]
        end += 1
    words = header.split()
    body = []
    for line in lines[end:]:
        if re.match(r"\s*\.ends\b", line, re.I):
            break
        body.append(line)
    else:
        raise NoiseError(f"subcircuit {cell} has no .ends")
    inner = " ".join(body).lower()
    for port in ports:
        if not re.search(rf"(?<![\w.]){port}(?![\w.])", inner):
            raise NoiseError(f"subcircuit {cell} has no node {port}")
    return "\n".join([" ".join([".subckt", name] + words[2:] + list(ports))] + body + [f".ends {name}", ""])


def header_temperature(header_text):
    found = re.search(r"^\s*\.temp\s+(-?[\d.]+)", header_text, re.I | re.M)
    if not found:
        raise NoiseError("the header sets no temperature")
    return float(found.group(1))


def header_vdd(header_text):
    found = re.search(r"^\s*\.param\s+vdd\s*=\s*([\d.]+)", header_text, re.I | re.M)
    if not found:
        raise NoiseError("the header sets no vdd")
    return float(found.group(1))


def run_ngspice(path, limit_s=RUN_LIMIT_S):
    path = Path(path)
    try:
        done = subprocess.run(["ngspice", "-b", path.name], capture_output=True, text=True, cwd=path.parent,
                              timeout=limit_s)
    except subprocess.TimeoutExpired:
        raise NoiseError(f"ngspice took over {limit_s} s on {path.name}") from None
    except OSError as error:
        raise NoiseError(f"ngspice did not start: {error}") from None
    log = done.stdout + done.stderr
    path.with_suffix(".log").write_text(log)
    # singular-matrix warnings come and go during gmin stepping and are not failures
    bad = re.search(r"(?im)^.*(\berror\b|fatal|timestep too small|aborted|no such vector|not found).*$", log)
    if done.returncode or bad:
        reason = bad.group(0).strip() if bad else f"exit {done.returncode}"
        raise NoiseError(f"ngspice failed on {path.name}: {reason}")
    return log


# DECKS

def _band_levels(band):
    return {f"b{bit}": "{vdd}" if (band >> bit) & 1 else "0" for bit in range(3)}


NOISE_INPUT = """* a source of its own for noise analysis, which asks for one with an ac value
Vnoise nin 0 dc 0 ac 1
Rnoise nin 0 1k
"""


def _ring_with_loads(vctrl, band):
    levels = _band_levels(band)
    return f"""* SUPPLIES AND BIAS
Vreg vreg 0 2.5
Vdd vdd12 0 {{vdd}}
Vctrl vctrl 0 {vctrl:.6f}
Vb0 b0 0 {levels['b0']}
Vb1 b1 0 {levels['b1']}
Vb2 b2 0 {levels['b2']}
Iring 0 ib_ring 20u
Idiv 0 ib_div 20u
Ibuf 0 ib_buf 20u
Ic2c 0 ib_c2c 20u

* RING AND ITS LOADS
xring vreg 0 vctrl b0 b1 b2 ib_ring ring_p ring_n out1p out1n out2p out2n stack vshift ring_probe
xdiv vreg 0 ib_div ring_p ring_n div_p div_n cml_div2
xc2c vreg vdd12 0 ib_c2c div_p div_n fb1600 cml2cmos
* tspc_div678 has no DC operating point of its own, so its clock gates stand as a capacitor
Cw_fb1600 fb1600 0 12f $ clock gates of tspc_div678 and its wire
xbuf vreg 0 ib_buf ring_p ring_n clk_p clk_n cml_buf
Cop clk_p 0 100f
Con clk_n 0 100f
Cw_ring_p ring_p 0 8f $ top level, ring to divider and buffer
Cw_ring_n ring_n 0 8f
Cw_vctrl vctrl 0 20f
"""


def isf_deck(title, files, vctrl, band, kicks, charge_c, stop_s, data_name, save_all=False, snapshot=None):
    """Transient of the ring with a charge kick of scale times charge_c on each (node, time, scale) of
    kicks. A charge of zero keeps the same breakpoints for the run without kicks. With a snapshot
    name, every node is kept over the last SNAPSHOT_WINDOW_S and written to that raw file."""
    peak = charge_c / KICK_EDGE_S
    # PWL, because a pulse with no width holds its peak to the end of the run
    sources = "\n".join(
        f"Ik{index} 0 {node} pwl(0 0 {time_s:.6e} 0 {time_s + KICK_EDGE_S:.6e} {peak * scale:.6e} "
        f"{time_s + 2 * KICK_EDGE_S:.6e} 0)"
        for index, (node, time_s, scale) in enumerate(kicks))
    saved = RING_NODES + (HELD_LINES if save_all else [])
    columns = " ".join(f"v({node})" for node in saved)
    save = f".save {columns}" if snapshot is None else ""
    begin = 0 if snapshot is None else stop_s - SNAPSHOT_WINDOW_S
    write = "" if snapshot is None else f"set filetype=binary\nwrite {snapshot}\n"
    return f"""* {title}
.include "{files['header']}"
.include "{files['netlist']}"
.include "{files['probe']}"

{_ring_with_loads(vctrl, band)}
* START-UP KICK
Istart ring_p 0 pulse(0 1m 0.1n 20p 20p 100p)

* CHARGE KICKS
{sources}

{save}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=12
tran {STEP_S:.3e} {stop_s:.6e} {begin:.6e} {STEP_S:.3e}
wrdata {data_name} {columns}
{write}.endc
.end
"""


def sense_levels(held):
    """Stack, vshift and VREG of every sense run, by name. Each line is stepped alone."""
    stack_v, vshift_v = held["stack"], held["vshift"]
    return {"base": (stack_v, vshift_v, 2.5),
            "stack_up": (stack_v + STACK_STEP_V, vshift_v, 2.5), "stack_down": (stack_v - STACK_STEP_V, vshift_v, 2.5),
            "vshift_up": (stack_v, vshift_v + VSHIFT_STEP_V, 2.5),
            "vshift_down": (stack_v, vshift_v - VSHIFT_STEP_V, 2.5),
            "vreg_up": (stack_v, vshift_v, 2.5 + VREG_STEP_V), "vreg_down": (stack_v, vshift_v, 2.5 - VREG_STEP_V)}


def sense_deck(files, vctrl, band, held, name, gmin=None):
    """Ring frequency with the tail bias line and the VCTRL shift line held, in the sense run name."""
    stack, vshift, vreg = sense_levels(held)[name]
    option = f"option gmin={gmin:.0e}\n" if gmin else ""
    return f"""* Ring frequency with the bias lines held, {name}
.include "{files['header']}"
.include "{files['netlist']}"
.include "{files['probe']}"

{_ring_with_loads(vctrl, band)}
* BIAS LINE HOLDS
Vstack stack 0 {held['stack']:.6f}
Vvshift vshift 0 {held['vshift']:.6f}

* START-UP KICK
Istart ring_p 0 pulse(0 1m 0.1n 20p 20p 100p)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=12
{option}alter vstack dc = {stack:.6f}
alter vvshift dc = {vshift:.6f}
alter vreg dc = {vreg:.6f}
tran 1p {SENSE_STOP_S:.3e} {SENSE_STOP_S - SENSE_WINDOW_S:.3e} 1p
let d = v(ring_p) - v(ring_n)
wrdata sense_{name}.txt d
.endc
.end
"""


def bias_point_deck(files, vctrl, band, values, name, capacitance=False, guesses=None, gmin=None):
    """Noise current into every ring output at one sampled bias point, with every output, the tail
    bias line and the VCTRL shift line held by a source, so that each node sees the devices that
    feed it and no loop. values maps each node to its voltage, the held lines included. Each current
    is sensed by a CCVS of 1 V/A, and the currents of p, of n and of p minus n (d) are separate noise
    runs for every stage. guesses maps other nodes to a starting voltage (.nodeset)."""
    option = f"option gmin={gmin:.0e}\n" if gmin else ""
    held = set(RING_NODES + HELD_LINES)
    starts = "\n".join(f".nodeset v({node})={value:.6f}" for node, value in sorted((guesses or {}).items())
                       if node not in held)
    holds = []
    for node in RING_NODES + HELD_LINES:
        ac = " ac 1" if node == "ring_p" else ""
        holds.append(f"Vh_{node} {node} 0 dc {values[node]:.6f}{ac}")
    for node in RING_NODES:
        holds.append(f"Hs_{node} s_{node} 0 Vh_{node} 1")
    lines = []
    for stage, (node_p, node_n) in enumerate(STAGES):
        for kind, output in (("p", f"s_{node_p}"), ("n", f"s_{node_n}"), ("d", f"s_{node_p}, s_{node_n}")):
            lines += [f"noise v({output}) vnoise dec 5 1k 1g", "setplot noise1",
                      f"wrdata {name}_{stage}_{kind}.txt onoise_spectrum", "destroy all"]
    if capacitance:
        lines += ["ac lin 1 1g 1g", "let cnode = abs(imag(i(vh_ring_p))) / (2 * pi * 1e9)",
                  'echo "ring_cnode = $&cnode"']
    return f"""* Ring noise currents at one bias point of the cycle
.include "{files['header']}"
.include "{files['netlist']}"
.include "{files['probe']}"

{_ring_with_loads(vctrl, band)}
* HOLDS AND CURRENT SENSES
{chr(10).join(holds)}

* STARTING POINT
{starts}

{NOISE_INPUT}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=12
{option}* The transient fallback of the operating point is switched off: it runs for minutes here and its
* end state need not be a DC solution. A failed operating point ends the run at once rather than
* failing again in each of the noise runs.
optran 1 1 1 0 10u 0
set strict_errorhandling
{chr(10).join(lines)}
.endc
.end
"""


def support_deck(files, vctrl, band, means, ring_current_a):
    """Bandgap, bias, regulator and narrow pump at lock, for the noise of the tail bias line, the
    VCTRL shift line, VREG and the pump output."""
    levels = _band_levels(band)
    holds = "\n".join(f"Vh_{node} {node} 0 {means[node]:.6f}" for node in RING_NODES)
    rest_ohm = 2.5 / max(20e-3 - ring_current_a, 2e-3)
    return f"""* Noise of the bias lines, VREG and the narrow pump at lock
.include "{files['header']}"
.include "{files['netlist']}"
.include "{files['probe']}"

* SUPPLIES AND CODES
V33 vdd33 0 {{vdd33}}
V12 vdd12 0 {{vdd}}
Vctrl vctrl 0 {vctrl:.6f}
Vpreset preset 0 0
Vb0 b0 0 {levels['b0']}
Vb1 b1 0 {levels['b1']}
Vb2 b2 0 {levels['b2']}
Ven en 0 {{vdd}}
Vup up 0 {{vdd}}
Vupb upb 0 0
Vdn dn 0 {{vdd}}
Vdnb dnb 0 0

* BIAS AND REGULATOR
xbg vdd33 0 vbg bandgap
xbias vdd33 0 vbg preset vmid ib_ring ib_div ib_buf ib_c2c ib_cpn ib_cpw ib_lsi bias
xldo vdd33 vdd12 0 vbg vreg pgood_n ldo
Cw_vbg vbg 0 20f
Cw_vmid vmid 0 20f
Cw_ib_ring ib_ring 0 30f
Cw_vreg vreg 0 0.5p
Cpg pgood_n 0 5f

* OTHER BIAS OUTPUTS
* Each copy ends in the diode of its block, about one Vbe or one Vgs up.
Vt_div ib_div 0 0.8
Vt_buf ib_buf 0 0.8
Vt_c2c ib_c2c 0 1.4
Vt_cpw ib_cpw 0 0.6
Vt_lsi ib_lsi 0 0.6

* RING AT ITS CYCLE MEAN
xring vreg 0 vctrl b0 b1 b2 ib_ring ring_p ring_n out1p out1n out2p out2n stack vshift ring_probe
{holds}
Rrest vreg 0 {rest_ohm:.3f} $ divider, buffer and converter current

* NARROW PUMP, BOTH SWITCHES ON
xcp vdd12 0 ib_cpn en up upb dn dnb cp_out cp_narrow
Vh_cp cp_out 0 {vctrl:.6f}
Hs_cp s_cp 0 Vh_cp 1

{NOISE_INPUT}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=12
op
let stack_v = v(stack)
let vshift_v = v(vshift)
let vreg_v = v(vreg)
echo "support_stack_v = $&stack_v"
echo "support_vshift_v = $&vshift_v"
echo "support_vreg_v = $&vreg_v"
destroy all

noise v(stack) vnoise dec 10 1k 1g
setplot noise1
wrdata support_stack.txt onoise_spectrum
destroy all

noise v(vshift) vnoise dec 10 1k 1g
setplot noise1
wrdata support_vshift.txt onoise_spectrum
destroy all

noise v(vreg) vnoise dec 10 1k 1g
setplot noise1
wrdata support_vreg.txt onoise_spectrum
destroy all

noise v(s_cp) vnoise dec 10 1k 1g
setplot noise1
wrdata support_pump.txt onoise_spectrum
.endc
.end
"""


def gate_deck(files, vdd):
    """A kit inverter between two of its own kind: noise current at its switching point, node
    capacitance and edge slew, for the jitter of one CMOS transition."""
    return f"""* One CMOS transition: noise current at the switching point and edge slew
.include "{files['header']}"
.include "{files['netlist']}"

Vdd vdd12 0 {{vdd}}

* EDGES
Vin in_src 0 pulse(0 {{vdd}} 0.2n 50p 50p 0.95n 2n)
Rin in_src in 50
xa a in vdd12 0 sg13g2_inv_1
xb b a vdd12 0 sg13g2_inv_1
xc c b vdd12 0 sg13g2_inv_1
Cw_b b 0 10f $ 60 um Metal2, as on the divider outputs
xd d c vdd12 0 sg13g2_inv_1

* SWITCHING POINT
Vhin hin 0 dc 0.6
xh hout hin vdd12 0 sg13g2_inv_1
xhl hl hout vdd12 0 sg13g2_inv_1
Cw_h hout 0 10f
Vhout hout 0 dc {{vdd/2}} ac 1
Hs_h s_h 0 Vhout 1

{NOISE_INPUT}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=12
dc vhin 0 {vdd:.4f} 1m
meas dc vm when i(vhout)=0
echo "gate_vm = $&vm"
alter vhin dc = $&vm
destroy all

noise v(s_h) vnoise dec 5 1k 10g
setplot noise1
wrdata gate_noise.txt onoise_spectrum
destroy all

ac lin 1 1g 1g
let cnode = abs(imag(i(vhout))) / (2 * pi * 1e9)
echo "gate_cnode = $&cnode"
destroy all

tran 1p 2.2n
wrdata gate_edge.txt v(b)
.endc
.end
"""


# MEASUREMENTS FROM THE RUNS

def kick_plan(period_s, offsets, anchor_s):
    """(node, time, scale) of every kick. Each node in turn gets a kick at a planned phase of its own
    cycle, stepping by 7/24 so that the 24 phases are distinct and every node's four are spread.
    The first few are each followed by a kick of twice the charge at the same phase, for the
    linearity check. anchor_s is a rising crossing of ring_p, and offsets the phase of each node's
    rising crossing after it."""
    first = anchor_s + math.ceil((KICK_START_S - anchor_s) / period_s) * period_s
    kicks = []
    for pattern in range(KICK_COUNT):
        node = RING_NODES[pattern % len(RING_NODES)]
        target = (pattern * 7 / KICK_COUNT + 0.5 / KICK_COUNT) % 1.0
        kicks.append((node, target, 1))
        if pattern < KICK_REPEATS:
            kicks.append((node, target, KICK_LARGE_C / KICK_SMALL_C))
    return [(node, first + (index * KICK_SPACING_CYCLES + (offsets[node] + target) % 1.0) * period_s, scale)
            for index, (node, target, scale) in enumerate(kicks)]


def own_rising(table, node):
    partner = {p: n for p, n in STAGES} | {n: p for p, n in STAGES}
    return crossings(table["time"], table[f"v({node})"] - table[f"v({partner[node]})"], "rising")


def isf_from_runs(ref, kicked, plan):
    """Sensitivity per kick (rad/C), its Fourier fit, the phases and the linearity error."""
    time_ref, time_kick = ref["time"], kicked["time"]
    cross_ref = crossings(time_ref, ref["v(ring_p)"] - ref["v(ring_n)"], "rising")
    cross_kick = crossings(time_kick, kicked["v(ring_p)"] - kicked["v(ring_n)"], "rising")
    period = period_of(cross_ref[cross_ref > KICK_START_S / 2])
    times = np.array([time_s for _, time_s, _ in plan])
    charges = np.array([scale * KICK_SMALL_C for _, _, scale in plan])
    steps = phase_steps(cross_ref, cross_kick, times, period)
    # phases from the kicked run, which has drifted from the other by the kicks before
    rises = {node: own_rising(kicked, node) for node in RING_NODES}
    phases = kick_phases(times, [rises[node] for node, _, _ in plan])
    sensitivity = steps / charges
    large = np.array([scale != 1 for _, _, scale in plan])
    small = ~large
    isf = fit_isf(phases[small], sensitivity[small])
    scale = math.sqrt(np.mean(eval_isf(isf, np.linspace(0, 1, 200, endpoint=False)) ** 2))
    pairs = np.nonzero(large)[0]
    if pairs.size == 0 or pairs[0] == 0 or np.any(large[pairs - 1]):
        raise NoiseError("every larger kick must follow its smaller twin")
    spread = sensitivity[pairs] - sensitivity[pairs - 1]
    fit_error = sensitivity[small] - eval_isf(isf, phases[small])
    return {"isf": isf, "phases": phases, "sensitivity": sensitivity, "period_s": period,
            "linearity": float(math.sqrt(np.mean(spread ** 2)) / scale),
            "fit_error": float(math.sqrt(np.mean(fit_error ** 2)) / scale)}


def node_offsets(table, start_s, period_s):
    """Phase, in cycles, of each node's own rising crossing after the ring_p crossing at start_s."""
    offsets = {}
    for node in RING_NODES:
        own = own_rising(table, node)
        later = own[own >= start_s - 1e-15]
        if later.size == 0:
            raise NoiseError(f"no rising crossing of {node} after {start_s:.4e} s")
        offsets[node] = ((later[0] - start_s) / period_s) % 1.0
    return offsets


def last_cycle(table):
    """Start and period of the last whole cycle of ring_p."""
    rises = own_rising(table, "ring_p")
    if rises.size < 4:
        raise NoiseError("run is too short for a whole cycle")
    period = float(np.mean(np.diff(rises[-4:])))
    rises = rises[rises < table["time"][-1] - period * 1.05]
    return float(rises[-1]), period


def cycle_samples(ref, phases):
    """Node voltages at the given phases (cycles) of the last whole cycle of ring_p, the phase
    offset of each node's own rising crossing, the cycle means and the swing of ring_p."""
    time_s = ref["time"]
    start, period = last_cycle(ref)
    points = start + np.asarray(phases, dtype=float) * period
    missing = [node for node in RING_NODES + HELD_LINES if f"v({node})" not in ref]
    if missing:
        raise NoiseError(f"the run without kicks holds no {', '.join(missing)}")
    samples = {node: np.interp(points, time_s, ref[f"v({node})"]) for node in RING_NODES + HELD_LINES}
    window = (time_s >= start) & (time_s <= start + period)
    means = {node: float(np.mean(ref[f"v({node})"][window])) for node in RING_NODES + HELD_LINES}
    swing = float(np.ptp(ref["v(ring_p)"][window]))
    return samples, node_offsets(ref, start, period), means, swing


def snapshot_guesses(snapshot, phase):
    """Voltage of every circuit node of the snapshot at the given phase (cycles) of its last whole
    cycle of ring_p, leaving out the nodes that the bench's sources set and the devices' own nodes."""
    start, period = last_cycle(snapshot)
    time_s = start + phase * period
    guesses = {}
    for name, values in snapshot.items():
        node = name[2:-1] if name.startswith("v(") and name.endswith(")") else None
        if node is None or "#" in node or node in FIXED_NODES:
            continue
        guesses[node] = float(np.interp(time_s, snapshot["time"], values))
    missing = [node for node in RING_NODES + HELD_LINES if node not in guesses]
    if missing:
        raise NoiseError(f"the snapshot holds no {', '.join(missing)}")
    return guesses


def split_white(freq, density, white_hz=200e6):
    """White floor (the level at white_hz) and the excess over it, which is taken as flicker."""
    white = float(np.exp(np.interp(math.log(white_hz), np.log(freq), np.log(density))))
    return white, np.maximum(density - white, 0.0)


def read_spectrum(path):
    table = read_table(path, 2)
    freq, amplitude = table["frequency"], table["onoise_spectrum"]
    if np.any(amplitude < 0) or np.any(np.diff(freq) <= 0):
        raise NoiseError(f"{Path(path).name} is not a noise spectrum")
    return freq, amplitude ** 2


def line_gain(frequencies, line, step_v):
    """Ring gain (Hz/V) from a line, from the runs with it stepped step_v up and down."""
    try:
        up, down = frequencies[f"{line}_up"], frequencies[f"{line}_down"]
    except KeyError:
        raise NoiseError(f"no runs with {line} stepped") from None
    if not (math.isfinite(up) and math.isfinite(down) and up > 0 and down > 0) or not step_v > 0:
        raise NoiseError(f"the runs with {line} stepped give no usable frequency")
    return (up - down) / (2 * step_v)


def line_levels(workdir, grid, gains, to_output):
    """L(f) at the output from the noise of each held line, by source name: the line's density from
    the support deck, the ring's gain from the line (Hz/V) and the loop's shaping to_output."""
    levels = {}
    for line, source in LINE_SOURCES.items():
        if line not in gains:
            raise NoiseError(f"no gain from {line}")
        freq, density = read_spectrum(Path(workdir) / f"support_{line}.txt")
        levels[source] = fm_phase_noise(grid, gains[line], on_grid(freq, density, grid)) * to_output
    return levels


def on_grid(freq, density, grid):
    return np.exp(np.interp(np.log(grid), np.log(freq), np.log(np.maximum(density, 1e-300))))


def echoed(log, name):
    found = re.findall(rf"^{name} = (\S+)", log, re.M)
    if not found:
        raise NoiseError(f"ngspice printed no {name}")
    try:
        return float(found[-1])
    except ValueError:
        raise NoiseError(f"ngspice printed {name} = {found[-1]}") from None


def frequency_of(path):
    table = read_table(path, 2)
    return 1 / period_of(crossings(table["time"], table["d"], "rising"))


def gate_jitter_s(workdir, log, vdd):
    """Rms jitter of one CMOS transition: the noise charge that the switching point's current noise
    leaves on the node during the edge, over the current that moves the node."""
    freq, density = read_spectrum(workdir / "gate_noise.txt")
    white, _ = split_white(freq, density, white_hz=1e9)
    cnode = echoed(log, "gate_cnode")
    edge = read_table(workdir / "gate_edge.txt", 2)
    time_s, voltage = edge["time"], edge["v(b)"] - vdd / 2
    slopes = []
    for index in np.nonzero(np.diff(np.sign(voltage)) != 0)[0]:
        low, high = max(index - 2, 0), min(index + 3, time_s.size - 1)
        slopes.append(abs((voltage[high] - voltage[low]) / (time_s[high] - time_s[low])))
    if len(slopes) < 2:
        raise NoiseError("the inverter chain did not switch both ways")
    slew = min(slopes)
    transition = 0.8 * vdd / slew
    return math.sqrt(white / 2 * transition) / (cnode * slew), {"gate_cnode_f": cnode, "gate_slew_v_per_s": slew,
                                                               "gate_white_a2_hz": white}


# THE ESTIMATE

def rj_estimate(params, *, header, netlist, workdir, corner, closed_loop=None):
    """Random-jitter estimate of the locked loop at 3.2 GHz: a dict with rj_ps, by_source (ps rms),
    freq_hz, l_dbc_hz (dict of source -> L(f) at the output) and details."""
    setup = prepare(params, header=header, netlist=netlist, workdir=workdir)
    run_decks(setup, corner)
    return analyse(params, setup, corner, closed_loop=closed_loop)


def prepare(params, *, header, netlist, workdir):
    from model import loop
    workdir = Path(workdir).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    header_text = Path(header).read_text()
    netlist_text = Path(netlist).read_text()
    band, vctrl, kvco, _ = loop.channel(params, N_CHANNEL)
    probe = workdir / "ring_probe.spice"
    probe.write_text(probe_cell(netlist_text))
    return {"workdir": workdir, "temp_k": header_temperature(header_text) + 273.15, "vdd": header_vdd(header_text),
            "band": band, "vctrl": vctrl, "kvco": kvco,
            "files": {"header": str(Path(header).resolve()), "netlist": str(Path(netlist).resolve()),
                      "probe": str(probe)}}


def run_decks(setup, corner):
    """Every ngspice run of the estimate, two at a time, with their logs by name. A short run
    first finds the ring's period and node phases, so that the kicks land where planned."""
    workdir, files, band = setup["workdir"], setup["files"], setup["band"]

    # The ring here carries its real next stages, so it can run a little off the ring bench's
    # table. One secant step on VCTRL brings it back to the channel before the kicks are planned.
    logs = {}
    for attempt in ("isf_probe", "isf_probe_trim"):
        logs[attempt] = run_ngspice(_write(workdir, attempt, isf_deck(
            f"Ring start-up, {corner}", files, setup["vctrl"], band, [], 0.0, PROBE_STOP_S, f"{attempt}.txt",
            snapshot=f"{attempt}.raw")))
        probe = read_table(workdir / f"{attempt}.txt", len(RING_NODES) + 1)
        setup["snapshot"] = workdir / f"{attempt}.raw"
        anchor, period = last_cycle(probe)
        miss_hz = CHANNEL_HZ - 1 / period
        if abs(miss_hz) < TRIM_HZ or attempt == "isf_probe_trim":
            break
        setup["vctrl"] += float(np.clip(miss_hz / setup["kvco"], -0.05, 0.05))
    vctrl = setup["vctrl"]
    setup["plan"] = plan = kick_plan(period, node_offsets(probe, anchor, period), anchor)
    stop = plan[-1][1] + (SETTLE_CYCLES + 3) * period

    with ThreadPoolExecutor(max_workers=NOISE_JOBS) as pool:
        def start(name, text):
            return pool.submit(run_ngspice, _write(workdir, name, text))

        jobs = {"isf_ref": start("isf_ref", isf_deck(f"Ring without kicks, {corner}", files, vctrl, band, plan, 0.0,
                                                     stop, "isf_ref.txt", save_all=True)),
                "isf_kick": start("isf_kick", isf_deck(f"Ring with charge kicks, {corner}", files, vctrl, band, plan,
                                                       KICK_SMALL_C, stop, "isf_kick.txt", save_all=True))}
        try:
            jobs["isf_ref"].result()
            ref = read_table(workdir / "isf_ref.txt", len(RING_NODES) + len(HELD_LINES) + 1)
            snapshot = read_raw(setup["snapshot"])
            _, _, means, _ = cycle_samples(ref, [0.0])
            setup["held"] = {line: means[line] for line in HELD_LINES}
            for name in SENSE_RUNS:
                jobs[f"sense_{name}"] = pool.submit(_sense_run, setup, name)
            setup["points"] = [None] * (BIAS_POINTS // 2)
            for point in range(BIAS_POINTS // 2):
                jobs[f"bp_{point}"] = pool.submit(_bias_point, setup, ref, snapshot, point)
            jobs["support"] = start("support", support_deck(files, vctrl, band, means, RING_SHARE_A))
            jobs["gate"] = start("gate", gate_deck(files, setup["vdd"]))
        finally:
            for name, job in jobs.items():
                logs[name] = job.result()
    return logs


def _bias_point(setup, ref, snapshot, point):
    """One bias point of the first half cycle. Newton starts from the probe run's nodes at the same
    phase, because from the kit's default start the npn13G2 self-heating turns NaN. Where the
    operating point still fails, the point runs again at a larger gmin, then a quarter of a step
    later, as BIAS_TRIES lists. The phase used is kept in setup["points"]."""
    workdir, name = setup["workdir"], f"bp_{point}"
    failures = []
    for shift, gmin in BIAS_TRIES:
        phase = (point + shift) / BIAS_POINTS
        samples, *_ = cycle_samples(ref, [phase])
        values = {node: float(samples[node][0]) for node in samples}
        text = bias_point_deck(setup["files"], setup["vctrl"], setup["band"], values, name, capacitance=point == 0,
                               guesses=snapshot_guesses(snapshot, phase), gmin=gmin)
        try:
            log = run_ngspice(_write(workdir, name, text))
        except NoiseError as error:
            failures.append(f"phase {phase:.4f}, gmin {gmin or 'default'}: {error}")
            continue
        setup["points"][point] = phase
        return log
    raise NoiseError(f"bias point {point} found no operating point ({'; '.join(failures)})")


def _sense_run(setup, name):
    """One sense run. Where its operating point fails (the same npn13G2 self-heating NaN as in the
    bias points), it runs again at a larger gmin, because the held voltages must not move."""
    for gmin in SENSE_GMIN:
        text = sense_deck(setup["files"], setup["vctrl"], setup["band"], setup["held"], name, gmin)
        try:
            return run_ngspice(_write(setup["workdir"], f"sense_{name}", text))
        except NoiseError:
            if gmin == SENSE_GMIN[-1]:
                raise


def _write(workdir, name, text):
    path = workdir / f"{name}.cir"
    path.write_text(text)
    return path


def analyse(params, setup, corner, closed_loop=None):
    from model import loop
    if closed_loop is None:
        closed_loop = loop.closed_loop
    workdir, plan = setup["workdir"], setup["plan"]
    band, vctrl, kvco = setup["band"], setup["vctrl"], setup["kvco"]
    logs = {name: (workdir / f"{name}.log").read_text() for name in ("bp_0", "gate", "support")}

    # ring: sensitivity and noise currents over the cycle
    ref = read_table(workdir / "isf_ref.txt", len(RING_NODES) + len(HELD_LINES) + 1)
    kicked = read_table(workdir / "isf_kick.txt", len(RING_NODES) + len(HELD_LINES) + 1)
    isf = isf_from_runs(ref, kicked, plan)
    _, offsets, _, swing = cycle_samples(ref, [0.0])
    grid = np.geomspace(F_LOW_HZ, F_HIGH_HZ, 400)

    # A balanced ring repeats its first half cycle in the second with p and n swapped.
    half = np.array(setup["points"], dtype=float)
    points = np.concatenate([half, half + 0.5])
    white, flicker = {}, {}
    for stage in range(len(STAGES)):
        levels, excess = {}, {}
        for kind in ("p", "n", "d"):
            levels[kind], excess[kind] = [], []
            for point in range(half.size):
                freq, density = read_spectrum(workdir / f"bp_{point}_{stage}_{kind}.txt")
                floor, extra = split_white(freq, density)
                levels[kind].append(floor)
                excess[kind].append(on_grid(freq, np.maximum(extra, 1e-300), grid))
        white[stage] = {"p": np.array(levels["p"] + levels["n"]), "n": np.array(levels["n"] + levels["p"]),
                        "d": np.array(levels["d"] * 2)}
        flicker[stage] = {"p": np.array(excess["p"] + excess["n"]), "n": np.array(excess["n"] + excess["p"])}
    ring_free = ring_phase_noise(grid, isf["isf"], offsets, points, white, flicker)
    quiet = {stage: {kind: np.zeros_like(level) for kind, level in slow.items()} for stage, slow in flicker.items()}
    ring_white = ring_phase_noise(grid, isf["isf"], offsets, points, white, quiet)
    cnode = echoed(logs["bp_0"], "ring_cnode")
    q_max = cnode * swing
    unit = np.linspace(0, 1, 400, endpoint=False)
    gamma = q_max * eval_isf(isf["isf"], unit)

    # ring gains from the sensitivity runs
    f_sense = {name: frequency_of(workdir / f"sense_{name}.txt") for name in SENSE_RUNS}
    gains = {"stack": line_gain(f_sense, "stack", STACK_STEP_V), "vshift": line_gain(f_sense, "vshift", VSHIFT_STEP_V)}
    k_vreg = line_gain(f_sense, "vreg", VREG_STEP_V)

    # support noise: VREG and the narrow pump
    freq, vreg_density = read_spectrum(workdir / "support_vreg.txt")
    vreg_density = on_grid(freq, vreg_density, grid)
    freq, pump_density = read_spectrum(workdir / "support_pump.txt")
    pump_white, _ = split_white(freq, pump_density, white_hz=100e6)
    pump_density = on_grid(freq, pump_density, grid)

    # edges of the reference and feedback paths
    sigma_gate, gate_details = gate_jitter_s(workdir, logs["gate"], setup["vdd"])
    sigma_ref = sigma_gate * math.sqrt(REFERENCE_TRANSITIONS)
    sigma_fb = sigma_gate * math.sqrt(FEEDBACK_TRANSITIONS)

    # loop shaping
    h_ref, h_vco = closed_loop(params, n=N_CHANNEL, band=band, mode="narrow", f_hz=grid)
    to_output_ring = np.abs(h_vco) ** 2
    to_output_ref = np.abs(N_CHANNEL * h_ref) ** 2
    up, down = params.pump("narrow", vctrl)
    icp = 0.5 * (up + down)
    duty = params.pfd_reset_s * params.ref_hz
    rz_density = resistor_at_vctrl(grid, setup["temp_k"], params.rz_ohm, params.cz_f, params.c1_f)
    pump_input = (2 * math.pi / icp) ** 2 * gated_density(pump_density, pump_white, duty)

    levels = {
        "ring": ring_free * to_output_ring,
        **line_levels(workdir, grid, gains, to_output_ring),
        "regulator": fm_phase_noise(grid, k_vreg, vreg_density) * to_output_ring,
        "Rz": fm_phase_noise(grid, kvco, rz_density) * to_output_ring,
        "narrow pump": to_output_ref * pump_input / 2,
        "reference path": to_output_ref * edge_jitter_density(sigma_ref, params.ref_hz) / 2 * np.ones_like(grid),
        "feedback dividers": to_output_ref * edge_jitter_density(sigma_fb, params.ref_hz) / 2 * np.ones_like(grid),
    }
    by_source = {name: integrated_jitter_s(grid, to_dbc(level), CHANNEL_HZ) * 1e12 for name, level in levels.items()}
    total = sum(levels.values())
    details = {"corner": corner, "band": band, "vctrl_v": vctrl, "temp_k": setup["temp_k"],
               "ring_hz": 1 / isf["period_s"], "isf_linearity": isf["linearity"], "isf_fit_error": isf["fit_error"],
               "node_cap_f": cnode, "swing_v": swing, "q_max_c": q_max,
               "gamma_rms": float(math.sqrt(np.mean(gamma ** 2))), "gamma_dc": float(np.mean(gamma)),
               "kvco_hz_per_v": kvco, "ring_held_hz": f_sense["base"],
               "support_stack_v": echoed(logs["support"], "support_stack_v"),
               "support_vshift_v": echoed(logs["support"], "support_vshift_v"),
               "support_vreg_v": echoed(logs["support"], "support_vreg_v"), "held_stack_v": setup["held"]["stack"],
               "held_vshift_v": setup["held"]["vshift"], "k_stack_hz_per_v": gains["stack"],
               "k_vshift_hz_per_v": gains["vshift"], "k_vreg_hz_per_v": k_vreg,
               "icp_a": icp, "pump_duty": duty, "sigma_gate_s": sigma_gate, "sigma_reference_s": sigma_ref,
               "sigma_feedback_s": sigma_fb, "ring_free_dbc_1mhz": float(to_dbc(np.interp(1e6, grid, ring_free))),
               "ring_white_dbc_1mhz": float(to_dbc(np.interp(1e6, grid, ring_white))),
               "ring_white_only_ps": integrated_jitter_s(grid, to_dbc(ring_white * to_output_ring), CHANNEL_HZ) * 1e12}
    details.update(gate_details)
    return {"rj_ps": integrated_jitter_s(grid, to_dbc(total), CHANNEL_HZ) * 1e12, "by_source": by_source,
            "freq_hz": grid, "l_dbc_hz": {name: to_dbc(level) for name, level in levels.items()},
            "ring_free_dbc_hz": to_dbc(ring_free), "isf": isf, "details": details}


# PLOT

def plot_phase_noise(result, path, title):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(6.0, 4.0), dpi=100)
    grid = result["freq_hz"]
    for name, level in result["l_dbc_hz"].items():
        axes.semilogx(grid, level, label=f"{name}, {result['by_source'][name]:.2f} ps")
    total = to_dbc(sum(10 ** (level / 10) for level in result["l_dbc_hz"].values()))
    axes.semilogx(grid, total, "k", linewidth=2, label=f"total, {result['rj_ps']:.2f} ps rms")
    axes.set_xlabel("offset frequency, Hz")
    axes.set_ylabel("L(f), dBc/Hz")
    axes.set_title(title, fontsize=9)
    axes.set_ylim(max(total.min() - 40, -180), total.max() + 10)
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize=7, loc="lower left")
    figure.tight_layout()
    figure.savefig(path, dpi=100)
    plt.close(figure)


def main(argv=None):
    import argparse

    from model.params import load_params
    parser = argparse.ArgumentParser(description="Random-jitter estimate at one corner")
    parser.add_argument("params")
    parser.add_argument("--header", required=True)
    parser.add_argument("--netlist", required=True)
    parser.add_argument("--workdir", required=True)
    parser.add_argument("--corner", required=True)
    parser.add_argument("--plot")
    args = parser.parse_args(argv)
    result = rj_estimate(load_params(args.params), header=args.header, netlist=args.netlist,
                         workdir=args.workdir, corner=args.corner)
    print(f"rj_ps = {result['rj_ps']:.4g}")
    for name, value in result["by_source"].items():
        print(f"  {name}: {value:.4g} ps")
    for name, value in result["details"].items():
        print(f"  {name}: {value}")
    if args.plot:
        plot_phase_noise(result, args.plot, f"Phase noise by source at {args.corner}: estimate from the schematic and the model")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
