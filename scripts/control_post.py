"""Figures of the pfd, lsi and handover benches, read from the raw file that each deck writes."""

import os
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import edges  # noqa: E402
import netflat  # noqa: E402
import spice_raw  # noqa: E402


KIT_CELL = re.compile(r"sg13g2_\w+$", re.I)
IF_LINE = re.compile(r"\.if\s*\(\s*(\w+)\s*==\s*([-+.\w]+)\s*\)$", re.I)


class BadWave(ValueError):
    """A raw file or a waveform that can't give the figure asked for."""


# EDGES

def wave(waves, node):
    try:
        return spice_raw.node_voltage(waves, node)
    except KeyError:
        raise BadWave(f"no node {node} in the run") from None


def first_pulse(time, signal, level, after):
    """(rise, fall) of the first high pulse that starts after the given time."""
    rises = edges.crossings(time, signal, level, rising=True)
    rises = rises[rises > after]
    if rises.size == 0:
        raise BadWave(f"no pulse starts after {after * 1e9:.3g} ns")
    falls = edges.crossings(time, signal, level, rising=False)
    falls = falls[falls > rises[0]]
    if falls.size == 0:
        raise BadWave(f"the pulse at {rises[0] * 1e9:.3g} ns never ends")
    return rises[0], falls[0]


def first_edge(time, signal, level, rising, after):
    found = edges.crossings(time, signal, level, rising)
    found = found[found > after]
    if found.size == 0:
        raise BadWave(f"no {'rising' if rising else 'falling'} edge after {after * 1e9:.3g} ns")
    return found[0]


def supply_level(waves):
    vdd = wave(waves, "vdd")
    if not 0.9 < np.median(vdd) < 1.5:
        raise BadWave(f"vdd of {np.median(vdd):.3g} V is no 1.2 V rail")
    return float(np.median(vdd))


def rated_groups(subcircuits, cell, instance, nodes, kit=False):
    """Terminal sets of the lv MOS devices below one instance, one set a device.

    Inside a kit cell only the terminals on the cell's pins are kept. Its inner stack nodes are left
    to the kit, which rates its cells at 1.32 V of supply.
    """
    ports, body = subcircuits[cell]
    if len(ports) != len(nodes):
        raise BadWave(f"{instance} gives {len(nodes)} nodes to {cell}, which has {len(ports)} ports")
    mapping = dict(zip((port.lower() for port in ports), nodes))
    groups = []
    for name, inner, child in body:
        terminals = [node.lower() if node in ("0", "gnd") else mapping.get(node.lower(), f"{instance}.{node.lower()}")
                     for node in inner]
        if netflat.LV_MOS.match(child):
            pins = [node for node, inside in zip(terminals, inner) if not kit or inside.lower() in mapping or inside in ("0", "gnd")]
            if len(pins) > 1:
                groups.append(pins)
        elif child in subcircuits:
            groups += rated_groups(subcircuits, child, f"{instance}.{name}", terminals, kit or bool(KIT_CELL.match(child)))
    return groups


def kept_lines(lines):
    """The lines that ngspice keeps, with .if (NAME == NUMBER), .else and .endif resolved from the
    deck's .param lines, the last one of a name counting as in ngspice."""
    params = {}
    for line in lines:
        words = line.split()
        if words and words[0].lower() == ".param":
            for word in words[1:]:
                name, _, value = word.partition("=")
                params[name.lower()] = value
    kept, branches = [], []
    for line in lines:
        head = line.split()[0].lower() if line.split() else ""
        if head == ".if":
            found = IF_LINE.match(line.strip())
            if not found:
                raise BadWave(f"can't read the condition {line.strip()!r}")
            name, value = found.group(1).lower(), found.group(2)
            try:
                branches.append(float(params[name]) == float(value))
            except (KeyError, ValueError):
                raise BadWave(f"no number for {name} in {line.strip()!r}") from None
        elif head == ".else":
            if not branches:
                raise BadWave(".else outside an .if")
            branches[-1] = not branches[-1]
        elif head == ".endif":
            if not branches:
                raise BadWave(".endif outside an .if")
            branches.pop()
        elif head.startswith(".elseif"):
            raise BadWave(f"can't read {line.strip()!r}")
        elif all(branches):
            kept.append(line)
    if branches:
        raise BadWave("an .if has no .endif")
    return kept


def lv_vmax(folder, waves):
    """Largest voltage across two terminals of an lv device, kit cells' inner nodes left out."""
    folder = Path(folder)
    subcircuits = netflat.parse((folder / "cells.spice").read_text())
    top = kept_lines((folder / "run.sp").read_text().split("\n")[1:])
    top = top[:next((index for index, line in enumerate(top) if line.lower().startswith(".control")), len(top))]
    _, body = netflat.parse(".subckt bench\n" + "\n".join(top) + "\n.ends\n")["bench"]
    groups = []
    for name, nodes, cell in body:
        if cell in subcircuits and not KIT_CELL.match(cell):
            groups += rated_groups(subcircuits, cell, name, [node.lower() for node in nodes])
    if not groups:
        raise BadWave("the run holds none of our devices")
    worst = 0.0
    for terminals in groups:
        volts = np.array([wave(waves, node) for node in terminals])
        worst = max(worst, float(np.max(volts.max(axis=0) - volts.min(axis=0))))
    return worst


# BENCHES

def pfd_figures(waves, settle=20e-9):
    """The zero-error reset pulse (UP and DN of xzero) and UP at 1 ns of error (xlead)."""
    time, half = waves["time"], supply_level(waves) / 2
    widths = {}
    for node in ("up0", "dn0", "up1"):
        rise, fall = first_pulse(time, wave(waves, node), half, settle)
        widths[node] = fall - rise
    return {"pfd_reset_ps": max(widths["up0"], widths["dn0"]) * 1e12, "pfd_up_1ns_ns": widths["up1"] * 1e9}


def lsi_figures(waves, held, hold=0.6e-6, window=0.6e-6):
    """Figures of one of the lsi bench's two runs.

    The free run gives the time from CLR falling to S rising at 0 and 60 ps of error and the highest
    S at 1 ns of error. The held run gives the highest S in the window after its CLR falls, wherever
    that falls against WPFD_RST, so that CLR released during the hold shows as S rising.
    """
    time, half = waves["time"], supply_level(waves) / 2
    if not held:
        release = first_edge(time, wave(waves, "clr"), half, False, 0)
        figures = {}
        for name, node in (("lsi_delay_0ps_us", "s0"), ("lsi_delay_60ps_us", "s60")):
            figures[name] = (first_edge(time, wave(waves, node), half, True, release) - release) * 1e6
        figures["s_with_1ns_error_v"] = float(wave(waves, "s1n")[time > release].max())
        return figures

    released = first_edge(time, wave(waves, "wpfd_rst"), half, False, 0)
    if released - time[0] < hold:
        raise BadWave(f"WPFD_RST holds the PFD for {(released - time[0]) * 1e9:.4g} ns, "
                      f"under the {hold * 1e9:.4g} ns that the longest delay needs")
    cleared = first_edge(time, wave(waves, "clr_held"), half, False, 0)
    if time[-1] < cleared + window:
        raise BadWave(f"the run ends {(cleared + window - time[-1]) * 1e9:.3g} ns before the held case's window")
    s_held = wave(waves, "s_held")
    return {"s_after_release_v": float(s_held[(time > cleared) & (time <= cleared + window)].max())}


def first_up(time, up, half, start):
    """Width of the first UP pulse of a narrow PFD released at start."""
    if np.interp(start, time, up) > half:
        # A stale UP still high at the release counts from the release on.
        return first_edge(time, up, half, False, start) - start
    rise, fall = first_pulse(time, up, half, start)
    return fall - rise


def handover_figures(waves, phases=4):
    """The widest first UP pulse of the narrow PFD after FBRST falls, for the handover by S, by
    FORCE_N and by FORCE_W falling, and the slowest fall of NARROW once FORCE_W rises."""
    time, half = waves["time"], supply_level(waves) / 2
    release = first_edge(time, wave(waves, "clr"), half, False, 0)

    # handover by S
    widths = []
    for index in range(phases):
        start = first_edge(time, wave(waves, f"fbrst{index}"), half, False, release)
        widths.append(first_up(time, wave(waves, f"upn{index}"), half, start))
    figures = {"up_first_ns": max(widths) * 1e9}

    # handover by an override, counted from the override's own edge
    for name, group, rising in (("up_first_force_n_ns", "fn", True), ("up_first_force_w_ns", "fw", False)):
        widths = []
        for index in range(phases):
            event = first_edge(time, wave(waves, f"{group}{index}"), half, rising, release)
            fbrst = wave(waves, f"fbrst_{group}{index}")
            if np.interp(event, time, fbrst) < half:
                raise BadWave(f"instance {group}{index} was narrow before its override at {event * 1e9:.4g} ns")
            start = first_edge(time, fbrst, half, False, event)
            widths.append(first_up(time, wave(waves, f"upn_{group}{index}"), half, start))
        figures[name] = max(widths) * 1e9

    # FORCE_W taking narrow instances wide
    force = first_edge(time, wave(waves, "fwa"), half, True, release)
    delays = []
    for node in [f"narrow{index}" for index in range(phases)] + [f"narrow_fn{index}" for index in range(phases)]:
        narrow = wave(waves, node)
        if np.interp(force, time, narrow) < half:
            raise BadWave(f"{node} was not narrow when FORCE_W rose at {force * 1e9:.4g} ns")
        delays.append(first_edge(time, narrow, half, False, force) - force)
    figures["force_w_wide_ns"] = max(delays) * 1e9
    return figures


def lsi_run(waves):
    """The lsi figures of the run that SIGNOFF_HELD names, 0 for the free cases and 1 for the held."""
    held = os.environ.get("SIGNOFF_HELD")
    if held not in ("0", "1"):
        raise BadWave(f"SIGNOFF_HELD is {held!r}, not 0 or 1")
    return lsi_figures(waves, held == "1")


BENCHES = {"pfd": pfd_figures, "lsi": lsi_run, "handover": handover_figures}


def main(arguments):
    if len(arguments) != 1 or arguments[0] not in BENCHES:
        raise SystemExit(f"usage: control_post.py {{{','.join(BENCHES)}}}")
    bench = arguments[0]
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise SystemExit("SIGNOFF_DIR is not set")
    try:
        waves = spice_raw.read_raw(Path(folder) / f"{bench}.raw")
    except (OSError, ValueError) as error:
        raise BadWave(str(error)) from None
    figures = BENCHES[bench](waves) | {"lv_vmax_v": lv_vmax(folder, waves)}
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except BadWave as error:
        raise SystemExit(f"control_post: {error}") from None
