#!/usr/bin/env python3
"""Detector figures that the model takes, at one corner."""

import resource
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from gopril.run import BenchError, environment  # noqa: E402
from model import detector  # noqa: E402


def main():
    try:
        corner = environment()
        figures = detector.measure(corner, Path(corner["dir"]))
    except (BenchError, OSError) as error:
        print(f"detector model bench failed: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        if name.endswith("_a"):
            print(f"{name[:-2]}_ua = {value * 1e6:.2f}")
        else:
            print(f"{name[:-2]}_ps = {value * 1e12:.3f}")
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {usage.ru_utime + usage.ru_stime:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
