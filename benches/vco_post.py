#!/usr/bin/env python3
# Oscillator band table figures

import os
import re
import sys

BANDS = 16
POINTS = ("low", "mid", "high")
WINDOW_V = 0.9
LINE = re.compile(r"^f_b(\d\d)_(low|mid|high)_ghz\s*=\s*(\S+)\s*$")


def fail(message):
    print(f"vco_post: {message}", file=sys.stderr)
    sys.exit(1)


def read_table(path):
    table = {}
    with open(path, encoding="utf-8", errors="replace") as log:
        for line in log:
            match = LINE.match(line.strip())
            if not match:
                continue
            band, point, text = int(match.group(1)), match.group(2), match.group(3)
            try:
                value = float(text)
            except ValueError:
                fail(f"garbled frequency for band {band} {point}: {text!r}")
            if not 1.0 < value < 10.0:
                fail(f"frequency out of range for band {band} {point}: {value} GHz")
            table[(band, point)] = value
    missing = [f"{band:02d}_{point}" for band in range(BANDS) for point in POINTS
               if (band, point) not in table]
    if missing:
        fail(f"{len(missing)} table entries missing, first {missing[0]}")
    return table


def figures(table):
    result = {}
    every = list(table.values())
    result["fmin_ghz"] = min(every)
    result["fmax_ghz"] = max(every)

    # overlap of adjacent bands, as a share of the step
    overlaps = []
    for band in range(BANDS - 1):
        step = table[(band + 1, "mid")] - table[(band, "mid")]
        if step <= 0:
            fail(f"band {band + 1} is not above band {band} at mid-rail")
        overlaps.append((table[(band, "high")] - table[(band + 1, "low")]) / step)
    result["overlap_steps"] = min(overlaps)

    # gain and reach per band
    spread = 0.0
    for band in range(BANDS):
        low, mid, high = (table[(band, point)] for point in POINTS)
        kvco = (high - low) * 1e3 / WINDOW_V
        result[f"kvco_b{band:02d}_mhz_v"] = kvco
        result[f"reach_up_b{band:02d}_mhz"] = (high - mid) * 1e3
        result[f"reach_down_b{band:02d}_mhz"] = (mid - low) * 1e3
        halves = ((mid - low) * 2e3 / WINDOW_V, (high - mid) * 2e3 / WINDOW_V)
        if kvco > 0:
            spread = max(spread, *(abs(half / kvco - 1) * 100 for half in halves))
    result["kvco_half_spread_pct"] = spread
    result["step_b07_mhz"] = (table[(8, "mid")] - table[(7, "mid")]) * 1e3
    return result


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        fail("SIGNOFF_DIR is not set")
    path = os.path.join(folder, "run.log")
    if not os.path.isfile(path):
        fail(f"no {path}")
    print(f"vco_post: reading {path}", file=sys.stderr)
    table = read_table(path)
    print(f"vco_post: {len(table)} frequencies read", file=sys.stderr)
    for name, value in figures(table).items():
        print(f"{name} = {value:.4g}")


if __name__ == "__main__":
    main()
