"""Device ratings over a transient: the largest terminal-to-terminal voltage of every sg13_lv MOS
and the largest Vce of every HBT, from a deck's raw file and our netlists."""

import os

import numpy as np

import netflat
import spice_raw

LV_PAIRS = [("d", "g"), ("d", "s"), ("g", "s"), ("d", "b"), ("g", "b"), ("s", "b")]


def deck_devices(deck_text, cell_texts, only=None):
    """Every lv MOS and HBT in our cells as instantiated by the deck's top level, or in the
    instances of the cells named in `only`."""
    subcircuits = netflat.parse("\n".join(cell_texts))
    top_lines = []
    for line in deck_text.split("\n")[1:]:
        if line.strip().lower().startswith(".control"):
            break
        top_lines.append(line)
    wrapped = netflat.parse(".subckt deck_top\n" + "\n".join(top_lines) + "\n.ends\n")
    ports, body = wrapped["deck_top"]
    found = []
    for name, nodes, cell in body:
        if cell in subcircuits and (only is None or cell in only):
            found += netflat.devices(subcircuits, cell, name, nodes)
    if not found:
        raise netflat.NetlistError("the deck instantiates none of our devices")
    return found


def worst_ratings(found, vectors, start=0.0):
    """(largest lv terminal voltage, its device), (largest HBT Vce, its device) after start."""
    keep = vectors["time"] >= start
    if not np.any(keep):
        raise ValueError("no samples after the start time")

    def volts(node):
        return spice_raw.node_voltage(vectors, node)[keep]

    lv_worst, hbt_worst = (None, None), (None, None)
    for kind, path, terminals in found:
        if kind == "lv":
            value = max(
                float(np.max(np.abs(volts(terminals[a]) - volts(terminals[b]))))
                for a, b in LV_PAIRS
            )
            if lv_worst[0] is None or value > lv_worst[0]:
                lv_worst = (value, path)
        else:
            value = float(np.max(volts(terminals["c"]) - volts(terminals["e"])))
            if hbt_worst[0] is None or value > hbt_worst[0]:
                hbt_worst = (value, path)
    return lv_worst, hbt_worst


def run_devices(run_dir, only=None):
    """Devices of a signoff run folder: its deck (run.sp) over the cells it included."""
    with open(os.path.join(run_dir, "run.sp")) as handle:
        deck = handle.read()
    with open(os.path.join(run_dir, "cells.spice")) as handle:
        cells = handle.read()
    return deck_devices(deck, [cells], only)
