#!/usr/bin/env python3
"""Figures of the tspc bench: ratios, reset latency and the lv rating."""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import edges  # noqa: E402
import ratings  # noqa: E402
import spice_raw  # noqa: E402

SIGNALS = ["clk", "out6", "out7", "out8", "clk2", "out2", "rst"]


def main():
    run = os.environ.get("SIGNOFF_DIR", ".")
    time, wave = edges.read_wrdata(os.path.join(run, "tspc_wave.txt"), SIGNALS)
    level = 0.5 * max(wave["clk"])
    rise = {name: edges.crossings(time, wave[name], level) for name in SIGNALS if name != "rst"}
    reset_end = edges.crossings(time, wave["rst"], level, rising=False)
    if reset_end.size != 1:
        raise ValueError("the reset must fall exactly once")
    reset_end = reset_end[0]

    # FIXED CLOCKS
    for name, clock, output in [("div6", "clk", "out6"), ("div7", "clk", "out7"),
                                ("div8", "clk", "out8"), ("div2", "clk2", "out2")]:
        counts = edges.edges_per_period(rise[clock], rise[output])
        print(f"{name} = {min(counts)}")
        print(f"{name} = {max(counts)}")
        print(f"rst_edges = {edges.edges_until(rise[clock], reset_end, rise[output])}")

    # RATINGS
    found = ratings.run_devices(run)
    vectors = spice_raw.read_raw(os.path.join(run, "tspc.raw"))
    (lv_max, lv_path), _ = ratings.worst_ratings(found, vectors)
    print(f"lv_vmax_v = {lv_max:.3f}")
    print(f"lv_vmax_device: {lv_path}", file=sys.stderr)


if __name__ == "__main__":
    main()
