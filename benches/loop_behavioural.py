#!/usr/bin/env python3
"""Runs the behavioural loop deck at three gains and compares the step response with the loop law."""

import math
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from panhold import measure  # noqa: E402

DECK = ROOT / "benches" / "loop_behavioural.sp"
F_OUT = 1e9
STEP_INDEX = 12
ALPHA = 2 * math.pi * 0.5 * 0.85 * 25e6 / 50e6  # kssp, asf, kfine and tref of the deck


def run(gamma, folder):
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / f"gamma_{gamma:.2f}.sp"
    text = DECK.read_text().replace(".param gamma=0.71", f".param gamma={gamma}")
    deck.write_text(text)
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    if done.returncode != 0 or "error" in done.stdout.lower():
        raise SystemExit(f"ngspice failed on {deck}")
    data = measure.read_wrdata(folder / "loop_behavioural.dat", ["v(ref)", "v(ring)", "v(hold1)", "v(hold2)", "v(vfine)"])
    ref = measure.crossings(data["time"], data["v(ref)"], 0.9, "rise")
    ring = measure.crossings(data["time"], data["v(ring)"], 0.9, "rise")
    ref = measure.centred_reference(ref, ring, F_OUT, 10)
    return measure.relative_to_final(measure.nearest_edge_errors(ref, ring, F_OUT), 10)


def main():
    folder = ROOT / "build" / "behavioural"
    print("gamma  predicted_z  measured_z  settle_cycles  lock_error_rad")
    for gamma in (0.0, 0.25, 0.71):
        errors = run(gamma, folder)
        after = errors[STEP_INDEX:STEP_INDEX + 4]
        ratio = float(np.median(after[1:] / after[:-1]))
        predicted = 1 - ALPHA * (1 - gamma)
        print(f"{gamma:5.2f}  {predicted:11.3f}  {ratio:10.3f}  {measure.settle_cycles(errors, STEP_INDEX):13d}"
              f"  {measure.lock_error(errors, 10):14.4f}")


if __name__ == "__main__":
    main()
