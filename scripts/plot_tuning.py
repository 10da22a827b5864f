#!/usr/bin/env python3
"""Tuning curves of every band from the vco bench's logs at three temperatures."""

import re
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

BANDS = 16
POINTS = ("low", "mid", "high")
LINE = re.compile(r"^f_b(\d\d)_(low|mid|high)_ghz\s*=\s*(\S+)\s*$")
WINDOW = re.compile(r"^vdd \S+,? window (\S+) (\S+) (\S+)\s*$")
STYLES = {-40.0: ("tab:blue", "-40 C"), 27.0: ("black", "27 C"), 125.0: ("tab:red", "125 C")}


def read_log(path):
    """Window voltages and {(band, point): GHz} from one vco bench log; an incomplete log fails."""
    table, window = {}, None
    for line in Path(path).read_text(encoding="utf-8", errors="replace").splitlines():
        line = line.strip()
        found = WINDOW.match(line)
        if found:
            window = tuple(float(value) for value in found.groups())
            continue
        found = LINE.match(line)
        if found:
            try:
                table[(int(found.group(1)), found.group(2))] = float(found.group(3))
            except ValueError:
                raise SystemExit(f"{path}: garbled frequency in {line!r}")
    missing = [(band, point) for band in range(BANDS) for point in POINTS if (band, point) not in table]
    if window is None or missing:
        raise SystemExit(f"{path}: no window line or {len(missing)} frequencies missing")
    return window, table


def main(picture, note, logs):
    figure, axes = plt.subplots(figsize=(6.4, 4.6), dpi=80)

    # Draw each band's curve at each temperature
    for item in logs:
        temp, path = item.split("=", 1)
        color, label = STYLES[float(temp)]
        window, table = read_log(path)
        print(f"plotting {len(table)} points at {temp} C from {path}")
        for band in range(BANDS):
            axes.plot(window, [table[(band, point)] for point in POINTS], color=color, linewidth=0.9,
                      marker=".", label=label if band == 0 else None)

    # Mark the range that every corner must cover
    for limit in (3.12, 3.28):
        axes.axhline(limit, color="gray", linestyle="--", linewidth=0.8)
    axes.set_xlabel("vctrl (V)")
    axes.set_ylabel("oscillator frequency (GHz)")
    axes.grid(True, alpha=0.3)
    axes.legend(loc="upper left", fontsize=8)
    axes.set_title("Band table, 16 bands over the vctrl window" + (f"\n{note}" if note else ""), fontsize=8)
    figure.tight_layout()
    Path(picture).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(picture)
    print(f"wrote {picture}")


if __name__ == "__main__":
    if len(sys.argv) < 4:
        raise SystemExit("usage: plot_tuning.py PICTURE.png NOTE TEMP=LOG [TEMP=LOG ...]")
    main(sys.argv[1], sys.argv[2], sys.argv[3:])
