"""Draws the ring's tuning curves from the table that ring_post.py leaves in a run folder."""

import argparse
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from ring_post import SWEEP_VCTRL  # noqa: E402


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("table", help="ring_tuning.txt from a ring bench run")
    parser.add_argument("output", help="PNG to write")
    parser.add_argument("--title", default="ring tuning, tt, 27 C, schematic with wire loads")
    arguments = parser.parse_args()

    table = np.loadtxt(arguments.table)
    if table.shape != (8, len(SWEEP_VCTRL)):
        print(f"plot_tuning: expected 8 bands by {len(SWEEP_VCTRL)} points, got {table.shape}",
              file=sys.stderr)
        return 1

    figure, axes = plt.subplots(figsize=(4.5, 3.2), dpi=110)
    for band, row in enumerate(table):
        axes.plot(SWEEP_VCTRL, row, marker="o", markersize=3, label=f"band {band}")
    axes.axhspan(2.4, 3.2, color="0.9", zorder=0)
    axes.set_xlabel("VCTRL (V)")
    axes.set_ylabel("frequency (GHz)")
    axes.set_title(arguments.title, fontsize=8)
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=6, ncol=2, loc="upper left")
    figure.tight_layout()
    figure.savefig(arguments.output)
    return 0


if __name__ == "__main__":
    sys.exit(main())
