import os
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "scripts"))
import ring_post  # noqa: E402


SWEEP_VCTRL = (0.3, 0.9)  # the rows read only the ends of each band
BANDS = 8


def tuning_table(runs):
    wanted = [(band, vctrl, ring_post.NOMINAL_VREG) for band in range(BANDS) for vctrl in SWEEP_VCTRL]
    if sorted(runs) != sorted(wanted):
        raise ring_post.BenchError(f"runs missing: {sorted(set(wanted) - set(runs))}; runs outside the sweep: {sorted(set(runs) - set(wanted))}")
    return np.array([[runs[band, vctrl, ring_post.NOMINAL_VREG] for vctrl in SWEEP_VCTRL] for band in range(BANDS)])


def figures(folder):
    runs = ring_post.ring_runs(ring_post.read_blocks(os.path.join(folder, "ring_waves.txt"), 5))
    table = tuning_table(runs)
    low, high = ring_post.covered_range(table)
    return {"cover_lo_ghz": low / 1e9, "cover_hi_ghz": high / 1e9, "overlap_pct": ring_post.least_overlap(table)}, table


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    return ring_post.report(folder, figures, SWEEP_VCTRL, "ring_bench_post")


if __name__ == "__main__":
    sys.exit(main())
