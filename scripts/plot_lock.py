"""Lock transient of the loop bench: the settling run and the ten-cycle transistor run."""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent))
import lockmeas  # noqa: E402

REF_PERIOD = 10e-9


def phase_degrees(time, ref, fb, after):
    level = float(np.max(ref)) / 2
    ref_edges = lockmeas.crossings(time, ref, level)
    fb_edges = lockmeas.crossings(time, fb, level)
    ref_edges = ref_edges[ref_edges > after]
    if ref_edges.size == 0 or fb_edges.size == 0:
        return ref_edges, np.zeros(0)
    return ref_edges, lockmeas.phase_errors(ref_edges, fb_edges) / REF_PERIOD * 360


def main(source, target):
    data = np.load(source)
    corner = str(data["corner"])
    settle_time, release = data["settle_time"], float(data["release"])
    full = "tran_time" not in data
    fig, axes = plt.subplots(3, 1 if full else 2, figsize=(6 if full else 10, 5), squeeze=False)
    left = axes[:, 0]
    scale = (settle_time - release) * 1e6
    left[0].plot(scale, data["settle_vctrl"], lw=0.6)
    left[0].set_ylabel("VCTRL (V)")
    left[1].plot(scale, data["settle_narrow"], lw=0.8)
    left[1].set_ylabel("NARROW (V)")
    narrow = lockmeas.crossings(settle_time, data["settle_narrow"], float(np.max(data["settle_narrow"])) / 2)
    if narrow.size:
        edges, error = phase_degrees(settle_time, data["settle_ref"], data["settle_fb"], narrow[0] + REF_PERIOD)
        left[2].plot((edges - release) * 1e6, error, ".", ms=3)
    left[2].set_ylabel("phase error (deg)")
    left[2].set_xlabel("time from release (us)")
    left[0].set_title("full transistor run" if full else "settling run (behavioural ring and dividers)", fontsize=9)

    if not full:
        right = axes[:, 1]
        tran_time, start = data["tran_time"], float(data["tran_start"])
        scale = (tran_time - start) * 1e9
        right[0].plot(scale, data["tran_vctrl"], lw=0.6)
        right[0].set_ylabel("VCTRL (V)")
        right[1].plot(scale, data["tran_nz"] * 1e3, lw=0.8)
        right[1].set_ylabel("Cz node (mV)")
        edges, error = phase_degrees(tran_time, data["tran_ref"], data["tran_fb"], start - 1e-9)
        right[2].plot((edges - start) * 1e9, error, "o", ms=3)
        right[2].set_ylabel("phase error (deg)")
        right[2].set_xlabel("time from the first ref100 edge (ns)")
        right[0].set_title("ten reference cycles, every block in transistors", fontsize=9)
    fig.suptitle(f"Loop bench at {corner}, schematic: lock transient")
    fig.tight_layout()
    fig.savefig(target, dpi=80)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: plot_lock.py LOCK_TRANSIENT.npz OUT.png")
    main(sys.argv[1], sys.argv[2])
