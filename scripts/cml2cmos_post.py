#!/usr/bin/env python3
"""Figures of the cml2cmos bench: receiver common mode, duty, supply currents and ratings."""

import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import edges  # noqa: E402
import ratings  # noqa: E402
import spice_raw  # noqa: E402

CASES = ["a", "b", "c", "d"]
SIGNALS = ([f"out_{case}" for case in CASES] + [f"ap_{case}" for case in CASES]
           + [f"an_{case}" for case in CASES] + ["ivreg_b", "ivdd_b"])
SETTLED = 30e-9


def time_mean(time, values):
    """Mean over time: ngspice writes its own uneven steps, dense around every edge."""
    return np.trapezoid(values, time) / (time[-1] - time[0])


def main():
    run = os.environ.get("SIGNOFF_DIR", ".")
    time, wave = edges.read_wrdata(os.path.join(run, "c2c_wave.txt"), SIGNALS)
    settled = time >= SETTLED
    if np.count_nonzero(settled) < 100:
        raise ValueError("the run ends before the converters settle")
    time = time[settled]
    level = 0.5 * max(wave["out_a"])

    # DUTY AND COMMON MODE
    duties = []
    for case in CASES:
        case_duties = edges.duty_cycles(time, wave[f"out_{case}"][settled], level)
        print(f"case {case}: duty {min(case_duties):.2f} to {max(case_duties):.2f} %", file=sys.stderr)
        duties += case_duties
        for side in ("ap", "an"):
            print(f"c2c_vin_cm_v = {time_mean(time, wave[f'{side}_{case}'][settled]):.3f}")
    print(f"duty_min_pct = {min(duties):.2f}")
    print(f"duty_max_pct = {max(duties):.2f}")

    # SUPPLY CURRENTS
    print(f"ivreg_ma = {-time_mean(time, wave['ivreg_b'][settled]) * 1e3:.3f}")
    print(f"ivdd12_ma = {-time_mean(time, wave['ivdd_b'][settled]) * 1e3:.3f}")

    # RATINGS
    found = ratings.run_devices(run, only=["cml2cmos"])
    vectors = spice_raw.read_raw(os.path.join(run, "c2c.raw"))
    (lv_max, lv_path), (vce_max, vce_path) = ratings.worst_ratings(found, vectors)
    if vce_max is None:
        raise ValueError("no HBT found in the run")
    print(f"lv_vmax_v = {lv_max:.3f}")
    print(f"hbt_vce_max_v = {vce_max:.3f}")
    print(f"worst lv device {lv_path}, worst HBT {vce_path}", file=sys.stderr)


if __name__ == "__main__":
    main()
