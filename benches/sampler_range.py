#!/usr/bin/env python3
import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from panhold.measure import MeasureError, linear_range, read_wrdata  # noqa: E402

SWEEP_FILE = "sampler_sweep.txt"
FIT_SPAN = 50e-12       # about 0.3 rad at 1 GHz, where the lock point's slope is fitted
TOLERANCE = 0.05        # of the straight line's own excursion from vmid


def sweep_range(path):
    data = read_wrdata(path, ["phase", "held", "vmid"])
    levels = data["vmid"]
    if np.ptp(levels) > 1e-6:
        raise MeasureError(f"{path}: vmid changes along the sweep")
    return linear_range(data["phase"], data["held"], levels[0], FIT_SPAN, TOLERANCE)


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("sampler_range: SIGNOFF_DIR is not set", file=sys.stderr)
        return 1
    try:
        below, above = sweep_range(Path(folder) / SWEEP_FILE)
    except MeasureError as error:
        print(f"sampler_range: {error}", file=sys.stderr)
        return 1
    print(f"linear_below_ps = {below * 1e12:.1f}")
    print(f"linear_above_ps = {above * 1e12:.1f}")
    print(f"linear_range_ps = {min(below, above) * 1e12:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
