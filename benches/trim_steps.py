#!/usr/bin/env python3
import argparse
import statistics
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from panhold import model  # noqa: E402

DELAY_NOMINAL, DELAY_STEPPED = 8, 10
HALF = 8                 # cycles of each step in the trim's period
WARM_UP = 10             # periods before the repeated steps are counted
JITTER_PS = 7.0
HELD_AVERAGE = 1e5       # averager cycles that hold vavg still over a run


# LOCK AND RESPONSE
def locked(params, band, n, code, trim=None, delay_code=DELAY_NOMINAL, jitter_ps=0.0, seed=1, settle=60):
    loop = model.Loop(params, seed=seed, jitter_ps=jitter_ps)
    controls = loop.preset_lock(n, band, code, trim=trim, delay_code=delay_code)
    for _ in range(settle):
        loop.reference_edge(controls)
    return loop, controls


def ratio(second, third):
    if abs(second) < 1e-3:
        raise ValueError(f"second sample after the step is {second * 1e3:.2f} mV, too small for a ratio")
    return third / second


def response(loop, controls, cycles=3):
    base = loop.v1 - loop.vavg
    samples = []
    for _ in range(cycles):
        loop.reference_edge(controls)
        samples.append(loop.v1 - loop.vavg - base)
    return samples


# SINGLE STEPS
def delay_step(params, band, n, code, trim=None, up=True):
    """Third over second sample of v1 - vavg after one two-code delay step from lock, up from 8 or down from 10."""
    start, stop = (DELAY_NOMINAL, DELAY_STEPPED) if up else (DELAY_STEPPED, DELAY_NOMINAL)
    loop, controls = locked(params, band, n, code, trim, start)
    samples = response(loop, dict(controls, delay_code=stop))
    return ratio(samples[1], samples[2])


def reference_step(params, band, n, code, shift_s, trim=None):
    """As delay_step for a reference phase step of shift_s, small enough to stay on one slope of the sampler."""
    loop, controls = locked(params, band, n, code, trim)
    loop.shift_reference(shift_s)
    samples = response(loop, controls)
    return ratio(samples[1], samples[2])


# REPEATED STEPS
def repeated_steps(params, band, n, code, trim=None, jitter_ps=0.0, periods=100, seed=1):
    """Ratios of the up step, the down step and both together over the trim's period of HALF cycles up and HALF back.

    Each sample is the median over the periods, taken against the median at lock as the trim's threshold is.
    Both together is the ratio that a threshold read on the up step and mirrored on the down step gives.
    """
    if periods < 1:
        raise ValueError("at least one period is needed")
    loop, controls = locked(params, band, n, code, trim, jitter_ps=jitter_ps, seed=seed, settle=200)
    rest = []
    for _ in range(200):
        loop.reference_edge(controls)
        rest.append(loop.v1 - loop.vavg)
    offset = statistics.median(rest)

    up, down = [[], []], [[], []]
    for period in range(WARM_UP + periods):
        for phase in range(2 * HALF):
            loop.reference_edge(dict(controls, delay_code=DELAY_STEPPED if phase < HALF else DELAY_NOMINAL))
            index = phase % HALF - 1
            if period >= WARM_UP and index in (0, 1):
                (up if phase < HALF else down)[index].append(loop.v1 - loop.vavg - offset)

    up2, up3 = (statistics.median(values) for values in up)
    down2, down3 = (statistics.median(values) for values in down)
    return ratio(up2, up3), ratio(down2, down3), ratio(up2 - down2, up3 - down3)


# TABLE
def rows(params, band, n, codes, trim=None, jitter_ps=JITTER_PS):
    header = ["code", "linear |z|", "2 ps step", "up step", "down step", "repeated up", "repeated down",
              "repeated both", f"both at {jitter_ps:g} ps"]
    if not 0 <= band < len(params["band_hz"]):
        raise ValueError(f"band {band} does not exist")
    table = [header]
    for code in codes:
        if not 0 <= code < len(params["sample_gain_v_rad"]):
            raise ValueError(f"gain code {code} does not exist")
        linear = model.pole_magnitude(*model.coefficients(params, band, n, code))
        repeated = repeated_steps(params, band, n, code, trim)
        noisy = repeated_steps(params, band, n, code, trim, jitter_ps=jitter_ps, periods=1000, seed=3)[2]
        figures = [linear, reference_step(params, band, n, code, 2e-12, trim), delay_step(params, band, n, code, trim),
                   delay_step(params, band, n, code, trim, up=False), *repeated, noisy]
        table.append([str(code)] + [f"{value:.3f}" for value in figures])
    return table


def main(argv=None):
    parser = argparse.ArgumentParser(description="Step ratios of the loop model at one band and channel")
    parser.add_argument("corner", help="corner name or parameter file")
    parser.add_argument("band", type=int)
    parser.add_argument("n", type=int)
    parser.add_argument("codes", type=int, nargs="+")
    parser.add_argument("--trim", type=int, help="base trim code, the table's own when left out")
    parser.add_argument("--hold-vavg", action="store_true", help="averager slow enough to hold vavg still")
    arguments = parser.parse_args(argv)
    try:
        params = model.load(arguments.corner)
        if arguments.hold_vavg:
            params = dict(params, average_cycles=HELD_AVERAGE)
        table = rows(params, arguments.band, arguments.n, arguments.codes, arguments.trim)
    except ValueError as error:
        print(f"trim_steps: {error}", file=sys.stderr)
        return 1
    trim = params["base_trim_code"] if arguments.trim is None else arguments.trim
    held = ", vavg held" if arguments.hold_vavg else ""
    print(f"{params['corner']}, band {arguments.band}, N = {arguments.n}, base trim {trim}{held}, model")
    for row in table:
        print("| " + " | ".join(row) + " |")
    return 0


if __name__ == "__main__":
    sys.exit(main())
