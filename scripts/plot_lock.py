#!/usr/bin/env python3
"""Plot the lock transient of a loop run: VCTRL and the REF-to-FB offset of the lock deck against time, its last
microsecond, and the step deck's response to the 0.5 ns phase step (writes a PNG)."""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from sevtile.decks import read_waveforms, column  # noqa: E402

STATIC_LIMIT_PS = 30


def main():
    folder, output = Path(sys.argv[1]), Path(sys.argv[2])
    run = sys.argv[3] if len(sys.argv) > 3 else "schematic, make lock"
    waves = read_waveforms(folder / "lock/loop.txt")
    edges, offsets = np.loadtxt(folder / "offsets.txt", unpack=True)
    every_edge, every_offset = np.loadtxt(folder / "step_offsets.txt", unpack=True)
    figure, (top, bottom, tail, stepped) = plt.subplots(4, 1, figsize=(6.4, 8.0), dpi=100)
    step = max(1, waves["time"].size // 20000)
    top.plot(waves["time"][::step] * 1e6, column(waves, "vctrl")[::step], lw=0.8)
    top.set_ylabel("VCTRL (V)")
    bottom.plot(edges * 1e6, offsets * 1e12, ".", ms=2)
    bottom.set_ylabel("FB - REF (ps)")
    bottom.set_ylim(-1200, 1200)
    bottom.sharex(top)

    # last microsecond of the lock deck, on the scale of the static phase error
    last = edges >= edges[-1] - 1e-6
    tail.plot(edges[last] * 1e6, offsets[last] * 1e12, ".", ms=3)
    for limit in (-STATIC_LIMIT_PS, STATIC_LIMIT_PS):
        tail.axhline(limit, color="tab:red", lw=0.8, ls="--")
    tail.text(edges[last][0] * 1e6, STATIC_LIMIT_PS, " static phase error limit", color="tab:red", va="bottom", fontsize=8)
    tail.set_ylim(-2 * STATIC_LIMIT_PS, 2 * STATIC_LIMIT_PS)
    tail.set_ylabel("FB - REF (ps)")
    tail.set_xlabel("time in the lock deck (us)")

    # the step deck, started in lock, with its own time
    stepped.plot(every_edge * 1e6, every_offset * 1e12, ".", ms=2)
    stepped.set_ylabel("FB - REF (ps)")
    stepped.set_xlabel("time in the step deck (us)")
    for axis in (top, bottom, tail, stepped):
        axis.grid(alpha=0.3)
    top.set_title(f"lock deck and 0.5 ns step deck, N = 15, {folder.name}, {run}", fontsize=10)
    figure.tight_layout()
    figure.savefig(output)


if __name__ == "__main__":
    main()
