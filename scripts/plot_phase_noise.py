#!/usr/bin/env python3
"""Plot the phase noise by source from a noise record of bench model (writes a PNG)."""

import json
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

LABELS = {"ring": "ring", "ldo": "LDO", "vos": "V_OS path", "pump": "pump", "filter": "filter resistor",
          "bias": "bias", "window": "window", "reference": "reference and PFD"}


def main():
    record_path, output = Path(sys.argv[1]), Path(sys.argv[2])
    run = sys.argv[3] if len(sys.argv) > 3 else "schematic netlists, make phase-noise"
    record = json.loads(record_path.read_text())
    freq = np.asarray(record["freq"])
    figure, axis = plt.subplots(figsize=(6.4, 4.4), dpi=100)
    # a source with no noise at all (the vos line of an LDO without offset) has nothing to draw
    drawn = {source: psd for source, psd in record["psd_dbc"].items() if record["by_source"][source] > 0}
    for source, psd in sorted(drawn.items(), key=lambda item: -record["by_source"][item[0]]):
        axis.semilogx(freq, psd, lw=1.2, label=f"{LABELS.get(source, source)}, {record['by_source'][source]:.2f} ps")
    total = 10 * np.log10(sum(10 ** (np.asarray(psd) / 10) for psd in drawn.values()))
    axis.semilogx(freq, total, color="black", lw=1.6, label=f"sum, {record['total_ps']:.2f} ps rms")
    axis.set_xlim(freq[0], freq[-1])
    axis.set_ylim(max(total.min() - 60, -200), total.max() + 10)
    axis.set_xlabel("offset from the carrier (Hz)")
    axis.set_ylabel("L(f) at CLK (dBc/Hz)")
    axis.grid(alpha=0.3, which="both")
    axis.legend(fontsize=7, loc="lower left")
    axis.set_title(f"CLK phase noise by source, N = {record['ratio']}, band {record['band']}, bench model at "
                   f"{record['corner']}, {record['temp']:g} C, {record['vdd']:g} V, {run}\n"
                   f"estimate from simulated sensitivities and device noise", fontsize=8)
    if record.get("notes"):
        axis.text(0.99, 0.99, "\n".join(record["notes"]), transform=axis.transAxes, ha="right", va="top", fontsize=6, wrap=True)
    figure.tight_layout()
    figure.savefig(output)


if __name__ == "__main__":
    main()
