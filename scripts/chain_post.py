#!/usr/bin/env python3
"""Figures of the chain bench: ring edges per divide-by-8 output edge, and device ratings."""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import edges  # noqa: E402
import ratings  # noqa: E402
import spice_raw  # noqa: E402

SIGNALS = ["ring_p", "ring_n", "fb200", "rst"]


def main():
    run = os.environ.get("SIGNOFF_DIR", ".")
    time, wave = edges.read_wrdata(os.path.join(run, "chain_wave.txt"), SIGNALS)
    reset_end = edges.crossings(time, wave["rst"], 0.5 * max(wave["rst"]), rising=False)
    if reset_end.size != 1:
        raise ValueError("the reset must fall exactly once")
    ring = edges.crossings(time, wave["ring_p"] - wave["ring_n"], 0.0)
    feedback = edges.crossings(time, wave["fb200"], 0.5 * max(wave["rst"]))
    feedback = feedback[feedback > reset_end[0]]
    counts = edges.edges_per_period(ring, feedback)
    if len(counts) < 3:
        raise ValueError("fewer than three feedback periods after reset")
    print(f"ring_per_fb = {min(counts)}")
    print(f"ring_per_fb = {max(counts)}")
    ring_late = ring[ring > feedback[1]]
    print(f"ring at {(len(ring_late) - 1) / (ring_late[-1] - ring_late[0]) / 1e9:.3f} GHz", file=sys.stderr)

    found = ratings.run_devices(run)
    vectors = spice_raw.read_raw(os.path.join(run, "chain.raw"))
    (lv_max, lv_path), (vce_max, vce_path) = ratings.worst_ratings(found, vectors)
    if lv_max is None or vce_max is None:
        raise ValueError("the chain holds no lv device or no HBT")
    print(f"lv_vmax_v = {lv_max:.3f}")
    print(f"hbt_vce_max_v = {vce_max:.3f}")
    print(f"worst lv device {lv_path}, worst HBT {vce_path}", file=sys.stderr)


if __name__ == "__main__":
    main()
