"""Lock transient of the loop bench: VCTRL, the mode and the phase error at the narrow PFD."""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent))
import lockmeas  # noqa: E402


def main(source, target):
    data = np.load(source)
    time, release = data["time"], float(data["release"])
    level = float(np.max(data["ref"])) / 2
    ref_edges = lockmeas.crossings(time, data["ref"], level)
    fb_edges = lockmeas.crossings(time, data["fb"], level)
    narrow = lockmeas.crossings(time, data["narrow"], level)
    fig, axes = plt.subplots(3, 1, figsize=(6, 5), sharex=True)
    axes[0].plot((time - release) * 1e6, data["vctrl"], lw=0.8)
    axes[0].set_ylabel("VCTRL (V)")
    axes[1].plot((time - release) * 1e6, data["narrow"], lw=0.8)
    axes[1].set_ylabel("NARROW (V)")
    if narrow.size and fb_edges.size:
        after = ref_edges[ref_edges > narrow[0] + 10e-9]
        error = lockmeas.phase_errors(after, fb_edges) / 10e-9 * 360
        axes[2].plot((after - release) * 1e6, error, ".", ms=3)
    axes[2].set_ylabel("phase error (deg)")
    axes[2].set_xlabel("time from release (us)")
    fig.suptitle("Loop bench at tt, schematic: lock transient")
    fig.tight_layout()
    fig.savefig(target, dpi=80)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: plot_lock.py LOCK_TRANSIENT.npz OUT.png")
    main(sys.argv[1], sys.argv[2])
