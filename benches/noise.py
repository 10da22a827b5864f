#!/usr/bin/env python3
"""Gopril noise estimate with a typical open-loop gain."""

import argparse
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from gopril.run import BenchError, environment  # noqa: E402
from model import noise  # noqa: E402

# Typical loop: the model bench passes the measured open-loop gain instead
ICP = 200e-6
KVCO = 260e6
DIVIDE = 32
R, C1, C2 = 10e3, 34e-12, 3e-12

# Bands nearest 3.2 GHz at mid-rail in this bench's own runs
BANDS = {"tt": 8, "ss": 11, "ff": 5}


def open_loop(frequency):
    """Type-II third-order gain: Icp Kvco Z(s) / (s N)."""
    s = 2j * np.pi * np.asarray(frequency, dtype=float)
    series = C1 * C2 / (C1 + C2)
    impedance = (1 + s * R * C1) / (s * (C1 + C2) * (1 + s * R * series))
    return ICP * KVCO * impedance / (s * DIVIDE)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--band", type=int, help="band code, else the one nearest 3.2 GHz at mid-rail")
    arguments = parser.parse_args()
    corner = environment()
    folder = Path(corner["dir"])
    vctrl = float(corner["vdd"]) / 2
    band = arguments.band if arguments.band is not None else BANDS.get(corner["corner"], 8)

    # Measure and estimate
    try:
        inputs = noise.measure(corner, folder, band, vctrl)
        result = noise.estimate(inputs, open_loop, ICP, KVCO, DIVIDE, folder=folder)
    except (BenchError, noise.NoiseError) as error:
        print(f"noise bench failed: {error}", file=sys.stderr)
        return 1

    # Report
    print(f"# {noise.LABEL}")
    print(f"band = {band}")
    print(f"f_osc_ghz = {inputs.frequency / 1e9:.5f}")
    print(f"amplitude_v = {inputs.amplitude:.4f}")
    print(f"gamma_rms = {result['gamma_rms']:.4f}")
    print(f"gamma_dc = {result['gamma_dc']:.5f}")
    print(f"gamma_tail_dc = {result['gamma_tail_dc']:.5f}")
    print(f"pushing_mhz_per_ma = {result['pushing_mhz_per_ma']:.4f}")
    print(f"pump_duty_pct = {inputs.pump_duty * 100:.3f}")
    print(f"edge_jitter_fs = {np.sqrt(inputs.edge_variance) * 1e15:.1f}")
    for name, stage in inputs.edges.items():
        print(f"edge_{name}_fs = {stage['jitter_fs']:.1f}")
    print(f"vco_pn_1mhz_white_dbc = {result['vco_pn_1mhz_white_dbc']:.2f}")
    print(f"vco_pn_1mhz_flicker_dbc = {result['vco_pn_1mhz_flicker_dbc']:.2f}")
    print(f"vco_pn_1mhz_tail_dbc = {result['vco_pn_1mhz_tail_dbc']:.2f}")
    print(f"vco_pn_1mhz_dbc = {result['vco_pn_1mhz_dbc']:.2f}")
    for name, value in result["jitter_by_source_ps"].items():
        print(f"jitter_{name}_ps = {value:.4f}")
    print(f"jitter_ps = {result['jitter_ps']:.4f}")
    for name, seconds in inputs.cpu_steps.items():
        print(f"cpu_{name}_s = {seconds:.1f}")
    print(f"cpu_s = {inputs.cpu_s:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
