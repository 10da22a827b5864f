#!/usr/bin/env python3
"""Lock transient plot from the loop bench's cycle table."""

import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402


def main(table, picture):
    data = np.genfromtxt(table, delimiter=",", names=True)
    if data.size < 2:
        raise SystemExit(f"{table}: fewer than two cycles")
    print(f"plotting {data.size} cycles from {table}")
    time_us = data["t_ref_s"] * 1e6

    # Phase error and control voltage against time
    figure, (upper, lower) = plt.subplots(2, 1, sharex=True, figsize=(6.4, 4.8), dpi=100)
    upper.plot(time_us, data["error_s"] * 1e12, marker=".", linewidth=0.8)
    upper.axhspan(-20, 20, color="tab:green", alpha=0.15, label="within 20 ps")
    upper.set_ylabel("t_ref - t_fb (ps)")
    upper.legend(loc="upper right")
    upper.grid(True, alpha=0.3)
    lower.plot(time_us, data["vctrl_v"], linewidth=0.8, color="tab:orange")
    lower.set_ylabel("vctrl at ref edge (V)")
    lower.set_xlabel("time (us)")
    lower.grid(True, alpha=0.3)
    upper.set_title("Closed loop on transistors from a 0.5 ns phase step (loop bench)")
    figure.tight_layout()
    Path(picture).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(picture)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        raise SystemExit("usage: plot_lock.py CYCLES.csv PICTURE.png")
    main(sys.argv[1], sys.argv[2])
