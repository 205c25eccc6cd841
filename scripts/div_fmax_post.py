#!/usr/bin/env python3
"""Figures of the div_fmax bench: the highest clock frequency at which each divider still divides."""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import edges  # noqa: E402

SIGNALS = ["chirp", "cout6", "cout7", "cout8", "cout2", "rst"]


def main():
    run = os.environ.get("SIGNOFF_DIR", ".")
    time, wave = edges.read_wrdata(os.path.join(run, "fmax_wave.txt"), SIGNALS)
    level = 0.5 * max(wave["rst"])
    reset_end = edges.crossings(time, wave["rst"], level, rising=False)
    if reset_end.size != 1:
        raise ValueError("the reset must fall exactly once")
    rise = {name: edges.crossings(time, wave[name], level) for name in SIGNALS if name != "rst"}
    rise = {name: times[times > reset_end[0]] for name, times in rise.items()}

    highest = []
    for name, output, ratio in [("div6", "cout6", 6), ("div7", "cout7", 7),
                                ("div8", "cout8", 8), ("div2", "cout2", 2)]:
        fail = edges.first_miscount(rise["chirp"], rise[output], ratio)
        reached = fail if fail is not None else edges.last_frequency(rise["chirp"], rise[output])
        if name == "div2":
            print(f"fmax_div2_ghz = {reached / 1e9:.3f}")
        else:
            print(f"{name} divides to {reached / 1e9:.3f} GHz", file=sys.stderr)
            highest.append(reached)
    print(f"fmax_ghz = {min(highest) / 1e9:.3f}")


if __name__ == "__main__":
    main()
