#!/usr/bin/env python3
"""Phase noise by source from the noise estimate's table."""

import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402


def main(table, picture, note=""):
    with open(table) as handle:
        caption = handle.readline().lstrip("# ").strip()
    data = np.genfromtxt(table, delimiter=",", names=True, comments=None, skip_header=1)
    if data.size < 2 or "frequency_hz" not in data.dtype.names or "total" not in data.dtype.names:
        raise SystemExit(f"{table}: not a phase noise table")
    print(f"plotting {data.size} points from {table}")

    # Each source and the total against offset
    figure, axes = plt.subplots(figsize=(6.4, 4.2), dpi=80)
    for name in data.dtype.names[1:]:
        style = {"color": "black", "linewidth": 1.6} if name == "total" else {"linewidth": 1.0}
        axes.semilogx(data["frequency_hz"], data[name], label=name, **style)
    axes.set_xlabel("offset from 3.2 GHz (Hz)")
    axes.set_ylabel("L(f) at the output (dBc/Hz)")
    axes.set_ylim(-170, -80)
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(loc="lower left", fontsize=8)
    title = caption[0].upper() + caption[1:]
    axes.set_title(title + (f"\n{note}" if note else ""), fontsize=8)
    figure.tight_layout()
    Path(picture).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(picture)
    print(f"wrote {picture}")


if __name__ == "__main__":
    if len(sys.argv) not in (3, 4):
        raise SystemExit("usage: plot_noise.py PHASE_NOISE.csv PICTURE.png [NOTE]")
    main(*sys.argv[1:])
