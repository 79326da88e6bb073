#!/usr/bin/env python3
"""Plot the ring's tuning curves of every band from ring bench tables (writes a PNG)."""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from sevtile.ring import read_table  # noqa: E402


def main():
    """plot_tuning.py TABLE... OUTPUT SOURCE, where SOURCE names the run that made the tables."""
    *tables, output, source = sys.argv[1:]
    if not tables:
        raise SystemExit("usage: plot_tuning.py TABLE... OUTPUT SOURCE")
    figure, axes = plt.subplots(1, len(tables), sharey=True, figsize=(3.4 * len(tables), 4.2), dpi=80)
    for axis, path in zip(list(axes) if len(tables) > 1 else [axes], tables):
        for band, points in sorted(read_table(path).items()):
            volts, frequencies = zip(*points)
            axis.plot(volts, frequencies, lw=0.9, color=plt.cm.viridis(band / 15))
        axis.axhspan(500, 937.5, color="0.9", zorder=0)
        axis.set_title(Path(path).parent.name.split("_")[-1] + " C")
        axis.set_xlabel("VCTRL (V)")
        axis.grid(alpha=0.3)
    (axes[0] if len(tables) > 1 else axes).set_ylabel("CLK (MHz)")
    figure.suptitle(f"ring tuning at tt, bands 0 (top) to 15, schematic\n{source}", fontsize=10)
    figure.tight_layout()
    figure.savefig(output)


if __name__ == "__main__":
    main()
