#!/usr/bin/env python3
import sys
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

USAGE = 'usage: tools/noise_plot.py CSV PNG "TITLE" (CSV from pllmodel figures --noise-csv; " | " breaks the title)'
LABELS = {"vco": "ring (1 - H)", "r": "filter R1", "cp": "pump", "ref": "reference (-150 dBc/Hz, stated)",
          "div": "dividers and PFD (0.1 ps, stated)", "total": "total", "free_ring": "free-running ring"}


def draw(table, out, title):
    data = np.genfromtxt(table, delimiter=",", names=True)
    if data.size < 10 or any(name not in data.dtype.names for name in LABELS):
        print(f"{table}: not a noise table by source", file=sys.stderr)
        return 1
    figure, axes = plt.subplots(figsize=(6, 4), dpi=100)
    for name, label in LABELS.items():
        style = {"vco": dict(lw=3.0, alpha=0.6), "total": dict(color="k", lw=1.0),
                 "free_ring": dict(color="0.6", lw=0.8, ls="--")}.get(name, {})
        axes.semilogx(data["f_hz"], data[name], label=label, **({"lw": 1.0} | style))
    axes.set_xlabel("offset from the carrier (Hz)")
    axes.set_ylabel("L(f) at the output (dBc/Hz)")
    axes.set_xlim(data["f_hz"][0], data["f_hz"][-1])
    axes.set_ylim(max(-170, np.nanmin(data["total"]) - 40), np.nanmax(data["free_ring"]) + 5)
    axes.grid(True, which="both", lw=0.3)
    axes.legend(fontsize=7, loc="lower left")
    axes.set_title(title.replace(" | ", "\n"), fontsize=8)
    figure.tight_layout()
    figure.savefig(out)
    plt.close(figure)
    return 0


def main():
    if len(sys.argv) != 4:
        print(USAGE, file=sys.stderr)
        return 2
    return draw(Path(sys.argv[1]), Path(sys.argv[2]), sys.argv[3])


if __name__ == "__main__":
    sys.exit(main())
