#!/usr/bin/env python3
"""Closed loop at 1.0 GHz in two runs: settling on a behavioural ring and divider, then ten cycles on transistors."""

import argparse
import math
import os
import resource
import shutil
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from panhold import measure, model  # noqa: E402

F_REF = 50e6
T_REF = 1 / F_REF
N_DIV = 20
F_OUT = N_DIV * F_REF
T_OUT = 1 / F_OUT
REF_EDGE_S = 100e-12
REF_START_FALL = 0.5e-9

# SETTLING RUN
HOLD_CYCLES = 3
# Ten cycles after the step show any settling within the 8 that settle_pi4 allows, with the 2 that
# must stay inside, and give the model comparison its 10 cycles.
AFTER_CYCLES = 10
SETTLED_CYCLES = 2
SETTLE_TOLERANCE = 0.05
COMPARED_CYCLES = 10
STEP_PI4 = T_OUT / 8
STEP_PI2 = T_OUT / 4
# Reference steps of the settling run by name: late steps are positive, early ones negative.
STEPS = {"pi4": STEP_PI4, "pi2": STEP_PI2, "pi4_early": -STEP_PI4}

# TRANSISTOR RUN
LOCKED_CYCLES = 6
STEP_PI8 = T_OUT / 16
CHECKED_SAMPLES = 3
SIZE_FACTOR = 1.5

# WHOLE RUN
# The whole transistor loop with the schedule acting, run twice from one start: with the late pi/4
# step and without it. The error is the difference of the two, so the start's own drift cancels.
# The averager runs fast over the first held cycles, as after a hand-over, so that vavg reaches
# its own offset from v1 before the step. It returns to normal just after a reference edge, while
# neither share switch conducts.
WHOLE_HELD = 30
WHOLE_FAST = 26
WHOLE_AFTER = 14
FAST_RETURN = 0.5e-9

# PRESETS
DELAY_CODE = 8
VINT_BOTTOM = 0.5
VINT_TOP = 1.3

# LOCK SEARCH
# The search runs on the ring model, which runs from time 0. The first reference edge comes after
# the delay line has set its windows up, and the hold read-out comes after both closes.
FIRST_EDGE = 3e-9
READ_AFTER = 4e-9  # second hold within 1 mV of its 5 ns value at ss
# Three points a period bracket the rising branch while the ring node stays above and below its
# mid-swing for more than a third of a period each (duty 0.52 to 0.54 at the three corners).
SCAN_POINTS = 3
SECANT_STEPS = 6
LOCK_TOLERANCE_V = 5e-3  # 1.5 ps at 3.5 V/ns, about the repeatability of a close at 20 ps steps
PRESET_TOLERANCE_V = 20e-3
GUESS_SPAN = 60e-12
SLOPE_SPAN = 5e-12
SLOPE_REACH = 100e-12
SLOPE_PROBE = 30e-12
TRIM_CODES = range(8)
TRIM_START = 4
TRIM_PROBE = 0

# TRIM TARGETS
TRACKING_POLE = 0.62
TRACKING_RANGE = (0.55, 0.70)

# LOCKED CYCLES BEFORE THE RUNS
# Each run after the first starts from the node voltages that the run before it left, so the last
# one hands the settling run a loop that has already settled. A run ends this long after its last
# reference edge, while the reference is low and no close is due.
SETTLE_ACQUISITION = 3
SETTLE_TRACKING = 2
SPLIT = 12e-9
FRESH_STATE = ("rstsrc", "rst_n", "refsrc", "ref", "vdd")
MODEL_PREFIX = "xring."


class LoopError(RuntimeError):
    pass


def environment():
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_CORNER")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise LoopError(f"not run by signoff: {', '.join(missing)} unset")
    return {name: os.environ[name] for name in names}


def ngspice(deck, folder, minutes):
    log = folder / (deck.stem + ".log")
    try:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True,
                              timeout=minutes * 60)
    except subprocess.TimeoutExpired as error:
        raise LoopError(f"{deck.name} ran past {minutes} minutes") from error
    log.write_text(done.stdout + done.stderr)
    bad = [line for line in done.stdout.splitlines()
           if line.lower().startswith(("error", "fatal")) or "timestep too small" in line.lower()
           or "simulation(s) aborted" in line.lower()]
    if done.returncode != 0 or bad:
        raise LoopError(f"ngspice failed on {deck.name} (exit {done.returncode}): {bad[:3]}; see {log}")
    return done.stdout


def bits(value, count):
    return ["vdd" if value >> index & 1 else "0" for index in range(count)]


# PARAMETER TABLE
def corner_table(corner, process, folder=None):
    """Parameter table of the corner and whether it is borrowed.

    The table comes from the folder in PANHOLD_PARAMS when that is set, else from panhold/params. A
    corner with no table of its own, such as a crossing of the specification's ranges, borrows its
    process corner's table for the gamma per code, and the bench then runs no model comparison.
    """
    folder = Path(folder) if folder else model.PARAMS
    own = folder / f"{corner}.json"
    try:
        if own.exists() or corner == process:
            return model.load(own), False
        return model.load(folder / f"{process}.json"), True
    except model.ModelError as error:
        raise LoopError(str(error)) from None


# INSTANCES OF THE RING AND DELAY LINE
def fine_range(params, band):
    """Fine range code of the band: the table's, or else the one that cold start keeps for the channels
    that the band serves (1.0 GHz for a band that serves none in the model)."""
    table = params.get("fine_range")
    if table is None:
        served = [n * F_REF for n, (chosen, _) in model.channel_ranges(params).items() if chosen == band]
        return model.range_for(params, band, served or [F_OUT])
    code = table[band] if isinstance(table, list) else table
    if code not in (0, 1, 2, 3):
        raise LoopError(f"fine range {code!r} of band {band} is not a 2-bit code")
    return code


def range_pins(code):
    return bits(code, 2)


def ring_line(name, band, range_code, vint="vint", vfine="vfine"):
    pins = [vint, vfine, *range_pins(range_code), *bits(band, 4), "p1", "p2", "p3", "vdd", "0"]
    return f"{name} {' '.join(pins)} ring_vco"


def delay_line_line(band, range_code, trim, gain="g0 g1 g2 g3 g4", fast="0"):
    pins = ["ref", "hold1", "vavg", *bits(DELAY_CODE, 4), gain, *bits(trim, 3), fast, "vint", "vfine",
            *range_pins(range_code), *bits(band, 4), "v1b", "vavgb", "clk1", "clk2", "nbias", "pbias", "vdd", "0"]
    return f"Xdl {' '.join(pins)} delay_line"


def model_line(fit):
    names = ("f0", "vint0", "vfine0", "kc", "kc2", "kf", "kf2", "rise", "fall", "duty", "wrap")
    values = " ".join(f"{name}={fit[name]:.9g}" for name in names)
    return f"Xring vint vfine p1 p2 vdd 0 ring_model fout={F_OUT:.9g} {values}"


def reference_edges(first, cycles, steps):
    """Rising edge times; `steps` maps a cycle index to the delay added from that cycle on."""
    edges = []
    for cycle in range(cycles):
        delay = sum(step for start, step in steps.items() if cycle >= start)
        edges.append(first + cycle * T_REF + delay)
    return edges


def reference_pwl(vdd, edges, start_high=True):
    """The reference through its edges at 10-90 of REF_EDGE_S, each high for half a period.

    From power-up the reference starts high and falls once before the first edge, because the
    delay line sets its windows up while the reference is low and its first cycle closes late. A
    run that carries on from an earlier one starts low.
    """
    points = [(0.0, vdd), (REF_START_FALL, vdd), (REF_START_FALL + REF_EDGE_S, 0.0)] if start_high else [(0.0, 0.0)]
    for edge in edges:
        start = edge - REF_EDGE_S / 2
        points += [(start, 0.0), (start + REF_EDGE_S, vdd),
                   (start + T_REF / 2, vdd), (start + T_REF / 2 + REF_EDGE_S, 0.0)]
    return " ".join(f"{time:.6e} {value:g}" for time, value in points)


def build_logic(folder, acquisition, tracking):
    """Compiles the schedule for d_cosim into the run folder, with this corner's table codes."""
    sources = [str(ROOT / "rtl" / name) for name in ("schedule_cosim.sv", "schedule.sv")]
    done = subprocess.run(["iverilog", "-g2012", f"-DACQUISITION_CODE={acquisition}",
                           f"-DTRACKING_CODE={tracking}", "-s", "schedule_cosim",
                           "-o", str(folder / "schedule_cosim.vvp"), *sources],
                          capture_output=True, text=True)
    if done.returncode != 0:
        raise LoopError(f"iverilog failed: {done.stderr.strip()}")


def read_figures(text, names):
    found = {}
    for line in text.splitlines():
        words = line.replace("=", " = ").split()
        if len(words) >= 3 and words[1] == "=" and words[0] in names:
            try:
                value = float(words[2])
            except ValueError as error:
                raise LoopError(f"unreadable {words[0]}: {line.strip()}") from error
            if not math.isfinite(value):
                raise LoopError(f"{words[0]} is not a number: {line.strip()}")
            found[words[0]] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise LoopError(f"no {', '.join(missing)} in the ngspice output")
    return found
# SCHEDULE CODES
def pick_codes(alpha, gammas):
    """Acquisition and tracking codes from alpha and gamma per code, as trim sets them.

    Acquisition takes the code whose pole z = 1 - alpha (1 - gamma) lies nearest 0, and tracking the
    code above it nearest TRACKING_POLE within TRACKING_RANGE. Returns both codes and every pole.
    """
    poles = {code: 1 - alpha * (1 - gamma) for code, gamma in gammas.items()}
    if not poles or not all(math.isfinite(pole) for pole in poles.values()):
        raise LoopError(f"no finite pole from alpha {alpha} and the gamma per code")
    acquisition = min(poles, key=lambda code: (abs(poles[code]), code))
    low, high = TRACKING_RANGE
    candidates = [code for code in poles if low <= poles[code] <= high and code > acquisition]
    if not candidates:
        raise LoopError(f"no code above {acquisition} puts the pole within {low} to {high} at alpha {alpha:.3f}")
    tracking = min(candidates, key=lambda code: (abs(poles[code] - TRACKING_POLE), code))
    return acquisition, tracking, poles


def table_gammas(params):
    try:
        return {code: model.gamma(params, code) for code in range(model.CODES)
                if params["sample_gain_v_rad"][code] is not None}
    except (KeyError, IndexError, TypeError, model.ModelError) as error:
        raise LoopError(f"no sample gain per code: {error}") from None


# RING ALONE
# The ring runs up to 9 MHz fast over its first 10 ns from the forced start, so its frequency is
# taken over 10 periods from 15 ns on.
RING_SETTLE = 15e-9
RING_PERIODS = 10
RING_STOP = 45e-9  # 12 periods of the slowest band at the bottom of vint
# A point near 1.0 GHz ends 2 periods of 0.7 GHz past its measured ones. The next faster band runs
# over 1.0 GHz at the bottom of vint, so the searched band stays above about 0.8 GHz there.
SLOWEST_POINT_HZ = 0.7e9


def ring_deck(env, ring, vint, hold=None, stop=RING_STOP, control=""):
    """One ring, transistor or model, at its loop loads, with the hold buffer on vmid or on `hold` volts."""
    follower = "Xhb vmid 0 vfine nbias vdd 0 hold_buffer"
    if hold is not None:
        follower = f"Vhold vhold 0 {hold:.5f}\nXhb vhold 0 vfine nbias vdd 0 hold_buffer"
    start = ".ic v(p1)=0 v(p2)={vdd} v(p3)=0" if ring.startswith("Xvco") else f".ic v({MODEL_PREFIX}psi)=0"
    return f"""* ring at its loop loads
.include {env['SIGNOFF_HEADER']}
.include {env['SIGNOFF_NETLIST']}
.include {ROOT}/benches/loop_ring_model.sp
Vdd vdd 0 {{vdd}}
Xbias nbias pbias vmid vwp vwn vdd 0 bias
{follower}
Vint vint 0 {vint:.5f}
{ring}
Xs1 p1 0 hold1 vdd 0 sampler
Xs2 p1 0 hold2 vdd 0 sampler
Xob p2 clk_out clk_div vdd 0 out_buffer
Cload clk_out 0 200f
{start}
.options method=trap
.tran 20p {stop:.6e} 0 20p
.control
set num_threads=1
set numdgt=15
run
{control}
.endc
.end
"""


def ring_figures(time, node, vfine, vdd, after=RING_SETTLE, periods=RING_PERIODS):
    """Frequency, mean vfine, 20-80 rise and fall times and duty cycle of a ring node from `after` on."""
    rises = measure.crossings(time, node, vdd / 2, "rise")
    falls = measure.crossings(time, node, vdd / 2, "fall")
    rises = rises[rises >= after]
    if rises.size < periods + 1:
        raise LoopError(f"{rises.size} ring edges after {after * 1e9:g} ns, {periods + 1} are needed")
    rises = rises[:periods + 1]
    period = (rises[-1] - rises[0]) / periods
    lows = measure.crossings(time, node, 0.2 * vdd, "rise")
    highs = measure.crossings(time, node, 0.8 * vdd, "rise")
    low_falls = measure.crossings(time, node, 0.2 * vdd, "fall")
    high_falls = measure.crossings(time, node, 0.8 * vdd, "fall")
    rise_times, fall_times, high_times = [], [], []
    for edge in rises[:-1]:
        fall = falls[(falls > edge) & (falls < edge + period)]
        if fall.size != 1:
            raise LoopError(f"ring node has {fall.size} falling edges within a period after {edge:.4e} s")
        high_times.append(fall[0] - edge)
        rise_times.append(highs[highs >= edge][0] - lows[lows <= edge][-1])
        fall_times.append(low_falls[low_falls >= fall[0]][0] - high_falls[high_falls <= fall[0]][-1])
    window = (time >= rises[0]) & (time <= rises[-1])
    return {"frequency": 1 / period, "vfine": float(np.mean(vfine[window])), "rise": float(np.mean(rise_times)),
            "fall": float(np.mean(fall_times)), "duty": float(np.mean(high_times)) / period}


def ring_point(env, folder, name, ring, vint, hold=None, periods=RING_PERIODS, stop=None):
    """Frequency, mean vfine, 20-80 rise and fall times and duty cycle of ring node p1."""
    if stop is None:
        stop = RING_SETTLE + (periods + 2) / SLOWEST_POINT_HZ
    deck = folder / f"{name}.sp"
    deck.write_text(ring_deck(env, ring, vint, hold, stop=stop,
                              control=f"wrdata {name}.dat v(p1) v(vfine)"))
    ngspice(deck, folder, 5)
    data = measure.read_wrdata(folder / f"{name}.dat", ["v(p1)", "v(vfine)"])
    try:
        return ring_figures(data["time"], data["v(p1)"], data["v(vfine)"], float(env["SIGNOFF_VDD"]), periods=periods)
    except (IndexError, LoopError, measure.MeasureError) as error:
        raise LoopError(f"{name}: no clean ring cycle in the record ({error})") from None


def transistor_ring(band, range_code):
    return ring_line("Xvco", band, range_code)


# The band search only compares a band's bottom with the target, and the slowest bands at ss run
# near 0.3 GHz there, so it times 4 periods.
SEARCH_PERIODS = 4


def ring_frequency(env, folder, band, range_code, vint):
    name = f"ring_b{band}_{vint:.4f}"
    return ring_point(env, folder, name, transistor_ring(band, range_code), vint, periods=SEARCH_PERIODS,
                      stop=RING_STOP)["frequency"]


def parabola(points):
    """Slope and curvature at the middle one of three (x, y) points."""
    x = np.array([point[0] for point in points], dtype=float)
    y = np.array([point[1] for point in points], dtype=float)
    if np.min(np.diff(np.sort(x))) < 1e-3:
        raise LoopError(f"the fit points lie less than 1 mV apart ({x})")
    curvature, slope, _ = np.polyfit(x - x[1], y - y[1], 2)
    return float(slope), float(curvature)


def fit_ring(lock, coarse, fine, edges):
    """Ring model parameters from transistor ring points at one band.

    lock is the (vint0, point) with the hold node at vmid, coarse two more (vint, point) below and
    above vint0 with the same hold, fine two more points at vint0 with the hold node below and above
    vmid. edges gives the rise, fall and duty of the lock point. A linear ramp spends 0.6 of its
    rail-to-rail time between 20% and 80%.
    """
    vint0, at_lock = lock
    kc, kc2 = parabola([(coarse[0][0], coarse[0][1]["frequency"]), (vint0, at_lock["frequency"]),
                        (coarse[1][0], coarse[1][1]["frequency"])])
    kf, kf2 = parabola([(point["vfine"], point["frequency"]) for point in (fine[0], at_lock, fine[1])])
    frequency = at_lock["frequency"]
    rise, fall, duty = edges["rise"] / 0.6 * frequency, edges["fall"] / 0.6 * frequency, edges["duty"]
    # The wrap must fall where both ramps are clipped at the low rail.
    if 1 - duty < (rise + fall) / 2 or not 0 < duty < 1:
        raise LoopError(f"ring node edges of {rise:.3f} and {fall:.3f} cycles do not fit a duty cycle of {duty:.3f}")
    wrap = (-rise / 2 + duty + fall / 2 - 1) / 2
    return {"f0": frequency, "vint0": vint0, "vfine0": at_lock["vfine"], "kc": kc, "kc2": kc2, "kf": kf,
            "kf2": kf2, "rise": rise, "fall": fall, "duty": duty, "wrap": wrap}


def model_frequency(fit, vint, vfine):
    coarse, fine = vint - fit["vint0"], vfine - fit["vfine0"]
    return fit["f0"] + fit["kc"] * coarse + fit["kc2"] * coarse ** 2 + fit["kf"] * fine + fit["kf2"] * fine ** 2


# RING MODEL CHECK
# A frequency error of 1 MHz drifts 0.13 rad a reference cycle, which the loop takes up through
# vfine. The check holds the fit to that, to 10% of the fine gain and to 20% of each edge's time.
CHECK_HZ = 1e6
CHECK_GAIN = 0.10
CHECK_EDGE = 0.20


def compare_rings(transistor, behavioural):
    """Reasons why the model misses the transistor ring, from points taken at the same vint and hold.

    Each argument lists three points: the hold node below and above vmid at one vint, and a third
    at another vint.
    """
    reasons = []
    for index, (real, fitted) in enumerate(zip(transistor, behavioural)):
        error = fitted["frequency"] - real["frequency"]
        if not abs(error) <= CHECK_HZ:
            reasons.append(f"point {index}: model {fitted['frequency'] / 1e6:.3f} MHz against "
                           f"{real['frequency'] / 1e6:.3f} MHz on transistors")
    gains = []
    for points in (transistor, behavioural):
        step = points[1]["vfine"] - points[0]["vfine"]
        if abs(step) < 1e-3:
            raise LoopError("the check points do not move vfine")
        gains.append((points[1]["frequency"] - points[0]["frequency"]) / step)
    if not abs(gains[1] - gains[0]) <= CHECK_GAIN * abs(gains[0]):
        reasons.append(f"fine gain {gains[1] / 1e6:.2f} MHz/V in the model against {gains[0] / 1e6:.2f} on transistors")
    for edge in ("rise", "fall"):
        real, fitted = transistor[0][edge], behavioural[0][edge]
        if not abs(fitted - real) <= CHECK_EDGE * real:
            reasons.append(f"p1 {edge} time {1e12 * fitted:.1f} ps in the model against {1e12 * real:.1f} ps")
    return reasons


def search_band(frequency_at_bottom):
    """Fastest band whose bottom lies below the target, by four binary steps as the logic does.

    Band 0 is the fastest. frequency_at_bottom(band) is the ring frequency with vint at the
    bottom of its range.
    """
    measured = {}

    def bottom(band):
        if band not in measured:
            measured[band] = frequency_at_bottom(band)
        return measured[band]

    band = 0
    for weight in (8, 4, 2, 1):
        trial = band + weight
        if bottom(trial - 1) > F_OUT:
            band = trial
    if bottom(band) > F_OUT:
        raise LoopError(f"even band {band} runs above {F_OUT / 1e9:.2f} GHz at the bottom of vint")
    return band


def preset_vint(measure_at, start=(0.8, 1.0)):
    """vint that puts the ring at 1.0 GHz with the hold node at vmid, by secant steps from the two
    vint values of `start`.

    measure_at(vint) gives the ring's point there. Returns the vint, its point and the secant's
    previous vint and point, which give the coarse gain.
    """
    points = [(vint, measure_at(vint)) for vint in start]
    for _ in range(4):
        (v0, p0), (v1, p1) = points[-2:]
        f0, f1 = p0["frequency"], p1["frequency"]
        if f1 == f0:
            raise LoopError("ring frequency does not move with vint")
        guess = min(max(v1 + (F_OUT - f1) * (v1 - v0) / (f1 - f0), VINT_BOTTOM), VINT_TOP)
        points.append((guess, measure_at(guess)))
        if abs(points[-1][1]["frequency"] - F_OUT) < 0.5e6:
            break
    vint, point = points[-1]
    if abs(point["frequency"] - F_OUT) > 2e6:
        raise LoopError(f"no vint puts the ring within 2 MHz of 1 GHz (best {point['frequency'] / 1e9:.4f} GHz)")
    return points[-1], points[-2]


# DIVIDER DELAY
def divider_deck(env):
    return f"""* divider alone at N = 20 on a 1 GHz clock
.include {env['SIGNOFF_HEADER']}
.include {env['SIGNOFF_NETLIST']}
.include {ROOT}/spice/divider.spice
Vdd vdd 0 {{vdd}}
Vclk clksrc 0 PULSE(0 {{vdd}} 0.2n 40p 40p 460p 1n)
Rclk clksrc clk 200
Xdiv clk 0 0 vdd 0 vdd div vdd 0 divider
Cdiv div 0 5f $ PFD flip-flop input
.options method=trap
.tran 20p 40n 0 20p
.control
set num_threads=1
set numdgt=15
run
wrdata divider.dat v(clk) v(div)
.endc
.end
"""


def divider_delay(time, clock, divided, vdd):
    """Delay from the clock's rising edge to each divided rising edge, mean over the edges after the first."""
    clock_rises = measure.crossings(time, clock, vdd / 2, "rise")
    divided_rises = measure.crossings(time, divided, vdd / 2, "rise")
    if divided_rises.size < 2:
        raise LoopError(f"the divider gave {divided_rises.size} edges in its run, at least 2 are needed")
    delays = []
    for edge in divided_rises[1:]:
        before = clock_rises[clock_rises < edge]
        if before.size == 0:
            raise LoopError("a divided edge comes before the first clock edge")
        delays.append(edge - before[-1])
    periods = np.diff(divided_rises)
    if np.any(np.abs(periods - N_DIV * 1e-9) > 0.1e-9):
        raise LoopError(f"the divider alone does not divide by {N_DIV}: periods {periods}")
    return float(np.mean(delays))


def measure_divider(env, folder):
    deck = folder / "divider.sp"
    deck.write_text(divider_deck(env))
    ngspice(deck, folder, 5)
    data = measure.read_wrdata(folder / "divider.dat", ["v(clk)", "v(div)"])
    return divider_delay(data["time"], data["v(clk)"], data["v(div)"], float(env["SIGNOFF_VDD"]))


# BIAS POINT
# The whole loop finds no operating point at ff, -40 C from its own start. Newton steps of several
# volts land across the gain DAC's short xhigh_po halves, whose kit model turns negative above
# about 10 V, and every stepping method and the transient operating point then diverge. Each deck
# that starts from the presets therefore holds the bias block's nodes at the block's own operating
# point while the loop's is found. The loads on nbias, pbias and the ladder are gates, so the values
# of the bias alone are the values in the loop, and releasing them at the first step moves nothing.
BIAS_NODES = ("nbias", "pbias", "vmid", "vwp", "vwn", "xbias.st", "xbias.ns", "xbias.sd")


def bias_deck(env):
    return f"""* bias alone, operating point
.include {env['SIGNOFF_HEADER']}
.include {env['SIGNOFF_NETLIST']}
Vdd vdd 0 {{vdd}}
Xbias nbias pbias vmid vwp vwn vdd 0 bias
.control
set num_threads=1
set numdgt=15
op
print {' '.join(f"v({node})" for node in BIAS_NODES)}
.endc
.end
"""


def read_bias_point(path, vdd):
    """Bias node voltages from the operating-point log of bias_deck, checked for a started bias."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise LoopError(f"no bias operating point in {path}: {error.strerror or error}") from None
    found = read_figures(text, [f"v({node})" for node in BIAS_NODES])
    point = {node: found[f"v({node})"] for node in BIAS_NODES}
    # st sits near VDD only while the unit current flows.
    if not point["xbias.st"] > vdd / 2 or not 0 < point["nbias"] < vdd:
        raise LoopError(f"the bias alone did not start (st {point['xbias.st']:.3f} V, nbias {point['nbias']:.3f} V)")
    return point


def bias_point(env, folder):
    deck = folder / "bias_point.sp"
    deck.write_text(bias_deck(env))
    ngspice(deck, folder, 5)
    return read_bias_point(folder / "bias_point.log", float(env["SIGNOFF_VDD"]))


# CLOSED LOOP
DECKS = {"settle": ROOT / "benches" / "loop_settle.sp", "transistor": ROOT / "benches" / "loop_transistor.sp"}
DECK_NAMES = {"settle": "loop_settle", "transistor": "loop_transistor"}
NAMES = ["v(ref)", "v(p1)", "i(vdd)", "v(hold1)", "v(hold2)", "v(vavg)", "v(xdl.v1a)", "v(vfine)", "v(vint)",
         "v(clk_out)", "v(div)", "v(g0)", "v(g1)", "v(g2)", "v(g3)", "v(g4)"]


def initial_conditions(presets, state=None, behavioural=False):
    """.ic lines: the presets from power-up with the bias held at its own operating point, or every
    node that an earlier run left."""
    if state is None:
        bias = " ".join(f"v({node})={value:.6g}" for node, value in presets["bias"].items())
        ring = f"v({MODEL_PREFIX}psi)=0" if behavioural else "v(p1)=0 v(p2)={vdd} v(p3)=0"
        return f""".ic {ring} v(vint)={presets['vint']:.5f}
+ v(hold1)={presets['v1']:.4f} v(vavg)={presets['v1']:.4f} v(hold2)={presets['v2']:.4f} v(xhb.g)={presets['v2']:.4f}
.ic {bias}"""
    return "\n".join(f".ic v({node})={value:.15g}" for node, value in state.items())


def loop_presets(env, kind, presets, edges, stop, code=None, state=None, fast_until=None):
    """Presets of one closed-loop run. With a code the gain code is held there by resistors in place
    of the schedule logic, and with a state the run carries on from the node voltages that an
    earlier run left. With fast_until the averager runs fast from the start until that time, as the
    logic runs it after a hand-over."""
    vdd = float(env["SIGNOFF_VDD"])
    behavioural = kind == "settle"
    includes = [env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"], ROOT / "spice" / "divider.spice"]
    if code is None:
        includes.append(ROOT / "spice" / "schedule_logic.spice")
        codes = "Xlogic ref rst_n high low g0 g1 g2 g3 g4 vdd 0 schedule_logic"
    else:
        codes = "\n".join(f"Rg{bit} g{bit} {level} 1k" for bit, level in enumerate(bits(code, 5)))
    if behavioural:
        includes.append(ROOT / "benches" / "loop_ring_model.sp")
        delay = presets["divider_delay"]
        ring = f"""{model_line(presets['fit'])}
.model divider_count d_fdiv div_factor={N_DIV} high_cycles={N_DIV // 2} i_count=0 rise_delay={delay:.4e} fall_delay={delay:.4e}"""
    else:
        ring = ring_line("Xvco", presets["band"], presets["range"])
    lines = "\n".join(f".include {path}" for path in includes)
    fast = "0"
    if fast_until is not None:
        fast = "fast"
        codes += f"\nVfast fastsrc 0 PWL(0 {vdd} {fast_until:.6e} {vdd} {fast_until + 100e-12:.6e} 0)\nRfast fastsrc fast 1k"
    return f"""* CORNER AND CELLS
{lines}
.param tstop={stop:.6e}

* REFERENCE AND RESET
Vref refsrc 0 PWL({reference_pwl(vdd, edges, start_high=state is None)})
Vrst rstsrc 0 PWL(0 0 2n 0 2.1n {vdd})

* RING, DELAY LINE AND GAIN CODE
{ring}
{delay_line_line(presets['band'], presets['range'], presets['trim'], fast=fast)}
{codes}

* STARTING STATE
{initial_conditions(presets, state, behavioural)}
"""


def run_loop(env, folder, kind, name, presets_text, minutes):
    """Writes the run's presets and its copy of the deck into the run folder and runs it."""
    base = DECK_NAMES[kind]
    (folder / f"{name}.presets.sp").write_text(presets_text)
    deck = folder / f"{name}.sp"
    deck.write_text(DECKS[kind].read_text().replace(base, name))
    ngspice(deck, folder, minutes)
    return measure.read_wrdata(folder / f"{name}.dat", NAMES)


def read_state(path, required=("p1", "hold1", "hold2", "vavg", "vint")):
    """Node voltages that ngspice's wrnodev left, without the sources' own nodes and device internals."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise LoopError(f"no node voltages in {path}: {error.strerror or error}") from None
    state = {}
    for line in lines:
        if not line.strip() or line.startswith("*"):
            continue
        words = line.replace("=", " = ").split()
        if len(words) != 4 or words[0] != ".ic" or words[2] != "=" or not words[1].startswith("v(") \
                or not words[1].endswith(")"):
            raise LoopError(f"unreadable node voltage in {path}: {line.strip()}")
        try:
            value = float(words[3])
        except ValueError:
            raise LoopError(f"unreadable node voltage in {path}: {line.strip()}") from None
        if not math.isfinite(value):
            raise LoopError(f"node voltage is not a number in {path}: {line.strip()}")
        node = words[1][2:-1]
        if "#" not in node and node not in FRESH_STATE:
            state[node] = value
    for node in required:
        if node not in state:
            raise LoopError(f"the node voltages in {path} lack {node}")
    return state


def carry_phase(state, stop):
    """State for a run that starts at time 0 where the last one stopped at `stop`.

    The model ring's phase is fout time plus psi, so psi takes up the clock's phase at the stop.
    """
    node = MODEL_PREFIX + "psi"
    if node not in state:
        return state
    return {**state, node: state[node] + 1e3 * math.fmod(F_OUT * stop, 1.0)}


def settle(env, folder, presets, first_edge, cycles, code, state, name):
    """Runs the settling deck for `cycles` reference cycles with the gain code held, from the presets
    or from an earlier run's state. Returns the node voltages for the next run, the holds and the
    phase error at each reference edge."""
    vdd = float(env["SIGNOFF_VDD"])
    edges = [first_edge + cycle * T_REF for cycle in range(cycles)]
    stop = edges[-1] + SPLIT
    data = run_loop(env, folder, "settle", name, loop_presets(env, "settle", presets, edges, stop, code, state),
                    10 * cycles)
    ref_times = measure.crossings(data["time"], data["v(ref)"], vdd / 2, "rise")
    ring_times = measure.crossings(data["time"], data["v(p1)"], vdd / 2, "rise")
    if len(ref_times) != cycles:
        raise LoopError(f"{name}: {len(ref_times)} reference edges where {cycles} were driven")
    rows = []
    for edge in ref_times:
        # Holds are read just before the reference falls, after both closes and before the next reset.
        read = edge + T_REF / 2 - 1e-9
        rows.append({name: float(np.interp(read, data["time"], data[name]))
                     for name in ("v(hold1)", "v(hold2)", "v(vavg)", "v(xdl.v1a)")})
    state = carry_phase(read_state(folder / f"{name}.ic"), stop)
    errors = measure.nearest_edge_errors(ref_times, ring_times, F_OUT)
    if cycles < 2:
        return state, rows, errors, None
    # The record can end a rounding step short of the stop.
    frequency = model_frequency(presets["fit"], data["v(vint)"], data["v(vfine)"])
    return state, rows, errors, cycle_offset(data["time"], frequency, ref_times, min(stop, float(data["time"][-1])))


# The late frequency of a cycle is read between the close's kick and the reference's fall.
STEADY = (4e-9, 10e-9)


def cycle_offset(time, frequency, edges, stop):
    """Mean model ring frequency less 1.0 GHz over a whole cycle held at the last close.

    The run stops part way into that cycle, so its rest is the previous cycle's tail, moved by the
    change of the late frequency between the two cycles. Both cycles then carry the same kicks of
    the closes and the reference's fall.
    """
    time = np.asarray(time, dtype=float)
    excess = np.asarray(frequency, dtype=float) - F_OUT
    if len(edges) < 2:
        raise LoopError("a cycle's frequency needs two reference edges")
    previous, last = edges[-2], edges[-1]
    head = stop - last
    if not STEADY[1] <= head < T_REF or last - previous < head or time[0] > previous or time[-1] < stop:
        raise LoopError(f"no whole cycle before the edge at {last * 1e9:.2f} ns and a stop {head * 1e9:.2f} ns later")

    def integral(start, end):
        inside = (time > start) & (time < end)
        points = np.concatenate(([start], time[inside], [end]))
        return float(np.trapezoid(np.interp(points, time, excess), points))

    def late(edge):
        return integral(edge + STEADY[0], edge + STEADY[1]) / (STEADY[1] - STEADY[0])

    tail = integral(previous + head, last) + (late(last) - late(previous)) * (last - previous - head)
    return (integral(last, stop) + tail) / (last - previous)


def at_equilibrium(state, offset, fit, since):
    """State with vint moved to cancel `offset`, and the model ring's phase moved as if vint had sat
    there for the time `since` from the last close, so the next close repeats the last one."""
    node = MODEL_PREFIX + "psi"
    if node not in state or "vint" not in state:
        raise LoopError("the hand-over state lacks the model ring's phase or vint")
    gain = fit["kc"] + 2 * fit["kc2"] * (state["vint"] - fit["vint0"])
    moved = with_vint(state, -offset / gain)
    moved[node] = state[node] - 1e3 * offset * since
    return moved


def frequency_offset(first, second):
    """Ring frequency less 1.0 GHz from the phase errors at two reference edges in a row.

    The drift is taken within half an output cycle, because a loop that locks with its ring edge
    near half a period from the reference edge (ss) has its nearest edge change from one cycle to
    the next, and the raw difference then reads one reference frequency off.
    """
    return -math.remainder(second - first, 2 * math.pi) * F_REF / (2 * math.pi)


def loop_offset(first, second, hold_offset, fine_gain):
    """Ring frequency less 1.0 GHz that the loop would see with the hold node at vmid, from the
    phase errors at two edges in a row and the hold node's offset from vmid between them."""
    return frequency_offset(first, second) - fine_gain * hold_offset


def with_vavg(state, vavg):
    """State with vavg and the averager's share capacitor moved to `vavg`, and vavg's followers left
    to the operating point."""
    moved = {node: value for node, value in state.items() if node not in ("xdl.vavgg", "vavgb", "xdl.fs2", "xdl.fs4")}
    moved["vavg"] = vavg
    moved["xdl.cs"] = vavg
    return moved


# vint takes leakage and a kick at every close, so it sits about 0.3 mV from the integral capacitor
# across the 20 k resistor. A move keeps that drop, because vint set onto the capacitor falls back
# within about 40 ns (0.2 MHz at tt).
VINT_NODES = ("vint", "xpfd.vz", "xpfd.xr.x0.rb")


def with_vint(state, step):
    """State with vint, the helper's integral capacitor and the resistor between them moved by `step`."""
    missing = [node for node in VINT_NODES if node not in state]
    if missing:
        raise LoopError(f"the state lacks {', '.join(missing)} to move vint")
    return {**state, **{node: state[node] + step for node in VINT_NODES}}


def lock_vavg(rows, gamma, vmid):
    """First sample at lock with vavg on it, from a run's holds with vavg and v2 elsewhere.

    The second close moves by gamma (v1a - vavg), v1a being the delay line's copy of v1, so
    v1 - v2 - gamma (v1a - vavg) stays the same at every phase while the loop is still moving. At
    lock v2 sits at vmid and vavg at v1a, which leaves v1 at vmid plus that difference. The rows are
    averaged because the difference still drifts by a few millivolts a cycle.
    """
    if not rows:
        raise LoopError("no holds to place vavg from")
    offsets = [row["v(hold1)"] - row["v(hold2)"] - gamma * (row["v(xdl.v1a)"] - row["v(vavg)"]) for row in rows]
    return vmid + sum(offsets) / len(offsets)


def hold_values(env, folder, presets, first_edge, name):
    edges = [first_edge]
    text = loop_presets(env, "settle", presets, edges, first_edge + READ_AFTER, code=presets["tracking_code"])
    data = run_loop(env, folder, "settle", name, text, 10)
    return float(data["v(hold1)"][-1]), float(data["v(hold2)"][-1])


def lock_crossing(sample, target, period, guess=None, points=SCAN_POINTS, steps=SECANT_STEPS,
                  tolerance=LOCK_TOLERANCE_V):
    """Reference shift in [0, period) at which sampler 2 holds `target` on its rising branch.

    sample(shift) gives the second sample. Over one output period it is a sawtooth: it rises
    through the sampler's linear range with a later reference and wraps to the foot of the ramp at
    the next ring edge. Two samples GUESS_SPAN either side of a guess, or else a scan of the whole
    period, bracket the rising crossing, and regula falsi closes in on it. Returns the shift, the
    sample there and the slope dv/dshift.
    """
    bracket = None
    if guess is not None:
        shifts = [guess - GUESS_SPAN, guess + GUESS_SPAN]
        values = [sample(shift % period) for shift in shifts]
        if values[0] < target <= values[1]:
            bracket = [(shifts[0], values[0]), (shifts[1], values[1])]
    # A scan that misses the branch is halved twice, because a branch that folds soon after the
    # lock (ss, -40 C) can lie between two points a third of a period apart.
    scanned = {}
    count = points
    while bracket is None and count <= 4 * points:
        shifts = [period * index / count for index in range(count)]
        values = []
        for shift in shifts:
            if shift not in scanned:
                scanned[shift] = sample(shift)
            values.append(scanned[shift])
        for index in range(count):
            low, high = index, (index + 1) % count
            if values[low] < target <= values[high]:
                upper = shifts[high] + (period if high == 0 else 0.0)
                bracket = [(shifts[low], values[low]), (upper, values[high])]
                break
        count *= 2
    if bracket is None:
        raise LoopError(f"no reference shift brackets the lock sample {target:.3f} V: {values}")

    # Illinois steps: the end that stays twice running has its distance to the target halved.
    # The slope is taken to the nearest point sampled on the branch, because a bracket end can lie
    # on the clipped foot or top of the ramp.
    kept = None
    branch = list(bracket)
    for _ in range(steps):
        (left, v_left), (right, v_right) = bracket
        shift = left + (target - v_left) * (right - left) / (v_right - v_left)
        value = sample(shift % period)
        if abs(value - target) <= tolerance:
            near, v_near = min((point for point in branch if abs(point[0] - shift) >= SLOPE_SPAN),
                               key=lambda point: abs(point[0] - shift))
            if abs(near - shift) > SLOPE_REACH:
                near = shift - SLOPE_PROBE
                v_near = sample(near % period)
            return shift % period, value, (v_near - value) / (near - shift)
        branch.append((shift, value))
        moved = 0 if value < target else 1
        bracket[moved] = (shift, value)
        if kept == 1 - moved:
            other, v_other = bracket[kept]
            bracket[kept] = (other, target + (v_other - target) / 2)
        kept = 1 - moved
    raise LoopError(f"the lock search ended {value - target:+.4f} V from the target after {steps} steps")


def best_trim(offset, trim, per_code, codes=TRIM_CODES):
    """Base trim code that brings v1 - v2 at lock nearest zero.

    offset is v1 - v2 at lock with `trim`, and per_code the change of v2 at a fixed reference
    shift for one trim code. Relocking with a code moves v1 by that change the other way.
    """
    if per_code == 0:
        raise LoopError("the base trim does not move the second close")
    return min(codes, key=lambda code: abs(offset - per_code * (code - trim)))


def find_lock(env, folder, vdd, setup, tracking):
    """Reference shift, base trim and hold presets of the locked loop at this corner.

    At lock sampler 2 holds vmid, which the vint preset made the 1.0 GHz point, and vavg sits at
    the first sample, which the base delay's error offsets from v2 by S eps. The search runs on
    the first sample, which depends on neither the gain pair nor the trim. With v1 at vavg the
    second close sits at its base delay at the tracking code, which the schedule applies from
    reset. The base trim is then set as cold start sets it, to bring v2 to v1, and the lock shift
    follows from the remaining offset.
    """
    vmid = vdd / 2
    presets = {**setup, "v1": vmid, "v2": vmid, "trim": TRIM_START, "tracking_code": tracking}
    count = iter(range(100))
    record = []

    def holds(shift):
        v1, v2 = hold_values(env, folder, presets, FIRST_EDGE + shift, f"lock_{next(count)}")
        record.append((dict(presets), shift, v1, v2))
        return v1, v2

    shift, v1, slope = lock_crossing(lambda shift: holds(shift)[0], vmid, T_OUT)
    v2 = record[-1][3]
    presets["trim"] = TRIM_PROBE
    per_code = (holds(shift)[1] - v2) / (TRIM_PROBE - TRIM_START)
    trim = best_trim(v1 - v2, TRIM_START, per_code)
    presets["trim"] = trim
    v2 = v2 + per_code * (trim - TRIM_START)

    # With the loop's gain code acting, vavg must sit at the lock's own first sample. At ff the
    # second sample wanders by about 10 mV from step to step here, so the nearest step is kept
    # when none comes within the tolerance, and the locked cycles take up the rest.
    tried = []
    for _ in range(SECANT_STEPS):
        shift = shift + (vmid - v2) / slope
        presets["v1"] = v1 + (vmid - v2)
        v1, v2 = holds(shift % T_OUT)
        tried.append((abs(v2 - vmid), shift, v1, v2, presets["v1"]))
        if abs(v2 - vmid) <= LOCK_TOLERANCE_V:
            break
    distance, shift, v1, v2, presets["v1"] = min(tried)
    if distance > PRESET_TOLERANCE_V:
        raise LoopError(f"the lock presets leave v2 {v2 - vmid:+.4f} V from vmid")
    return {**presets, "shift": shift % T_OUT, "v1": v1, "v2": v2, "slope": slope, "passes": len(record),
            "trim_step_ps": 1e12 * per_code / slope}


def gain_codes(data, ref_times, vdd):
    """Gain code at each reference edge, read 5 ns after it."""
    codes = []
    for edge in ref_times:
        index = np.searchsorted(data["time"], edge + 5e-9)
        index = min(index, len(data["time"]) - 1)
        codes.append(sum(1 << bit for bit in range(5) if data[f"v(g{bit})"][index] > vdd / 2))
    return codes


# ANALYSIS OF THE SETTLING RUN
def phase_errors(ref_times, ring_times, reference):
    """Error at each reference edge, less its mean over the edges picked by the slice `reference`."""
    ref_times = np.asarray(ref_times, dtype=float)
    centred = measure.centred_reference(ref_times[reference], ring_times, F_OUT, len(ref_times[reference]))
    offset = centred[0] - ref_times[reference][0]
    errors = measure.nearest_edge_errors(ref_times + offset, ring_times, F_OUT)
    return errors - errors[reference].mean()


def settled_after(errors, step_index, tolerance=SETTLE_TOLERANCE, held=SETTLED_CYCLES):
    """Cycles from the step until the error stays within the band to the end of the record, which
    must hold at least `held` cycles inside it. None when the record ends before that."""
    errors = np.asarray(errors, dtype=float)
    if errors.ndim != 1 or not np.all(np.isfinite(errors)):
        raise LoopError("phase errors must be a finite list")
    if not 0 <= step_index < errors.size:
        raise LoopError(f"step index {step_index} lies outside {errors.size} errors")
    outside = np.flatnonzero(np.abs(errors[step_index:]) > tolerance)
    cycles = 0 if outside.size == 0 else int(outside[-1] + 1)
    if errors.size - step_index - cycles < held:
        return None
    return cycles


def step_error_pct(measured, predicted, step_rad):
    """Largest difference of the measured and predicted step responses, as a share of the step."""
    measured = np.asarray(measured, dtype=float)
    predicted = np.asarray(predicted, dtype=float)
    if measured.shape != predicted.shape or measured.ndim != 1 or measured.size == 0:
        raise LoopError(f"step responses of {measured.shape} and {predicted.shape} cannot be compared")
    if not (np.all(np.isfinite(measured)) and np.all(np.isfinite(predicted))) or not step_rad:
        raise LoopError("the step responses must be finite and the step not zero")
    return float(100 * np.max(np.abs(measured - predicted)) / abs(step_rad))


def analyse_settle(data, vdd, step_index, cycles):
    ref_times = measure.crossings(data["time"], data["v(ref)"], vdd / 2, "rise")
    ring_times = measure.crossings(data["time"], data["v(p1)"], vdd / 2, "rise")
    if len(ref_times) != cycles:
        raise LoopError(f"settling run: {len(ref_times)} reference edges where {cycles} were driven")
    errors = phase_errors(ref_times, ring_times, slice(cycles - SETTLED_CYCLES, cycles))
    codes = gain_codes(data, ref_times, vdd)
    if not any(codes):
        raise LoopError("the gain code stayed 0: the schedule logic did not run")
    changes = sum(1 for before, after in zip(codes[step_index:], codes[step_index + 1:]) if before != after)
    return errors, codes, changes


def first_sample_move(data, vdd, step_index, step):
    """Move of the first sample at the step from its mean over the cycles before, positive when it
    moves the way that the step's sign needs (up for a late reference)."""
    ref_times = measure.crossings(data["time"], data["v(ref)"], vdd / 2, "rise")
    if not 0 < step_index < len(ref_times) or not step:
        raise LoopError(f"no first sample at edge {step_index} of {len(ref_times)}, or no step")
    # Read just before the reference falls, after the close and before the next reset.
    held = [float(np.interp(edge + T_REF / 2 - 1e-9, data["time"], data["v(hold1)"])) for edge in ref_times]
    return math.copysign(1.0, step) * (held[step_index] - float(np.mean(held[:step_index])))


# ANALYSIS OF THE TRANSISTOR RUN
def ring_edges_per_period(divided_rises, ring_rises, after):
    """Ring rising edges within each whole divided period that starts at or after `after`."""
    starts = np.asarray(divided_rises, dtype=float)
    starts = starts[starts >= after]
    if starts.size < 2:
        raise LoopError(f"{starts.size} divided edges after the step, at least 2 are needed")
    ring_rises = np.asarray(ring_rises, dtype=float)
    return [int(np.count_nonzero((ring_rises >= start) & (ring_rises < end)))
            for start, end in zip(starts[:-1], starts[1:])]


def correction_faults(measured, predicted):
    """Reasons why the samples after a step do not correct the error the way that the model does.

    Both lists start with the first sample after the step. The first must have the model's sign,
    and each correction must move the error the way that the model moves it.
    """
    measured, predicted = step_samples(measured, predicted)
    if measured[0] * predicted[0] <= 0:
        return [f"the first sample after the step is {measured[0]:+.4f} rad where the model gives {predicted[0]:+.4f}"]
    faults = []
    for index in range(1, measured.size):
        corrected, expected = measured[index] - measured[index - 1], predicted[index] - predicted[index - 1]
        if corrected * expected <= 0:
            faults.append(f"sample {index} corrects by {corrected:+.4f} rad where the model corrects by {expected:+.4f}")
    return faults


def shrink_faults(measured, step_rad):
    """Reasons why the samples after a step do not shrink from the step's sign. A late reference
    (a positive step) leaves the ring edge early, which reads as a negative error."""
    measured = np.asarray(measured, dtype=float)
    if measured.ndim != 1 or measured.size < 2 or not np.all(np.isfinite(measured)) or not step_rad:
        raise LoopError("the samples after the step must be finite and at least two, and the step not zero")
    if measured[0] * step_rad >= 0:
        return [f"the first sample after the step is {measured[0]:+.4f} rad for a step of {step_rad:+.4f} rad"]
    return [f"sample {index} is {measured[index]:+.4f} rad after {measured[index - 1]:+.4f}"
            for index in range(1, measured.size) if not abs(measured[index]) < abs(measured[index - 1])]


def size_factor(measured, predicted):
    """Largest factor between the measured and predicted samples after the step, each as a share of
    the first. A share of the wrong sign gives infinity."""
    measured, predicted = step_samples(measured, predicted)
    factors = []
    for index in range(1, measured.size):
        share, expected = measured[index] / measured[0], predicted[index] / predicted[0]
        factors.append(math.inf if share * expected <= 0 else max(share / expected, expected / share))
    return max(factors)


def step_samples(measured, predicted):
    measured = np.asarray(measured, dtype=float)
    predicted = np.asarray(predicted, dtype=float)
    if measured.shape != predicted.shape or measured.ndim != 1 or measured.size < 2:
        raise LoopError(f"samples of {measured.shape} and {predicted.shape} cannot be compared")
    if not (np.all(np.isfinite(measured)) and np.all(np.isfinite(predicted))) or not measured[0] or not predicted[0]:
        raise LoopError("the samples after the step must be finite, the first not zero")
    return measured, predicted


def analyse_transistor(data, vdd):
    cycles = LOCKED_CYCLES + 1 + CHECKED_SAMPLES
    ref_times = measure.crossings(data["time"], data["v(ref)"], vdd / 2, "rise")
    ring_times = measure.crossings(data["time"], data["v(p1)"], vdd / 2, "rise")
    if len(ref_times) != cycles:
        raise LoopError(f"transistor run: {len(ref_times)} reference edges where {cycles} were driven")
    errors = phase_errors(ref_times, ring_times, slice(0, LOCKED_CYCLES))
    start, stop = ref_times[0], ref_times[LOCKED_CYCLES]
    divided = measure.crossings(data["time"], data["v(div)"], vdd / 2, "rise")
    figures = {
        "lock_error_rad": measure.lock_error(errors[:LOCKED_CYCLES], LOCKED_CYCLES),
        "power_mw": 1e3 * measure.mean_power(data["time"], data["i(vdd)"], vdd, start, stop),
        "ref_spur_dbc": measure.spur_dbc(data["time"], data["v(clk_out)"], F_OUT, F_REF, start, stop),
    }
    counts = ring_edges_per_period(divided, ring_times, ref_times[LOCKED_CYCLES])
    return figures, errors, counts


# RING START FOR THE TRANSISTOR RUN
def model_phase(state, fit):
    """Share of a period since the model ring's last rising crossing of p1, at time 0 of the next run."""
    return (1e-3 * state[MODEL_PREFIX + "psi"]) % 1.0


def matching_time(rises, share, after):
    """Time after `after` at which a ring with these rising crossings is `share` of a period past one."""
    rises = np.asarray(rises, dtype=float)
    later = np.flatnonzero(rises >= after)
    if later.size < 2:
        raise LoopError("the ring alone has too few edges to place its start")
    first = later[0]
    period = rises[first + 1] - rises[first]
    return float(rises[first] + share * period)


RING_START_AFTER = 25e-9


def ring_start(env, folder, setup, state):
    """Node voltages of the transistor ring alone, at the phase that the model ring had at the lock state."""
    vdd = float(env["SIGNOFF_VDD"])
    ring = transistor_ring(setup["band"], setup["range"])
    hold = state["hold2"]
    deck = folder / "ring_start_edges.sp"
    deck.write_text(ring_deck(env, ring, state["vint"], hold, stop=RING_START_AFTER + 3 / SLOWEST_POINT_HZ,
                              control="wrdata ring_start_edges.dat v(p1)"))
    ngspice(deck, folder, 5)
    data = measure.read_wrdata(folder / "ring_start_edges.dat", ["v(p1)"])
    rises = measure.crossings(data["time"], data["v(p1)"], vdd / 2, "rise")
    stop = matching_time(rises, model_phase(state, setup["fit"]), RING_START_AFTER)

    deck = folder / "ring_start.sp"
    deck.write_text(ring_deck(env, ring, state["vint"], hold, stop=stop, control="wrnodev ring_start.ic"))
    ngspice(deck, folder, 5)
    alone = read_state(folder / "ring_start.ic", required=("p1", "p2", "p3"))
    ring_nodes = {node: value for node, value in alone.items()
                  if node.startswith("xvco.") or node in ("p1", "p2", "p3")}
    carried = {node: value for node, value in state.items() if not node.startswith(MODEL_PREFIX)}
    return {**carried, **ring_nodes}


# DIVIDER START FOR THE TRANSISTOR RUN
# The divider's nodes are not in the lock state, and the whole loop found them by gmin stepping
# (about 2000 Newton iterations at tt). The divider alone, with clk_div and div held at the lock
# state's values, reaches the same operating point in a few CPU-seconds.
def divider_start_deck(env, state):
    missing = [node for node in ("clk_div", "div") if node not in state]
    if missing:
        raise LoopError(f"the lock state lacks {', '.join(missing)}")
    return f"""* divider alone at the lock state's clock and output
.include {env['SIGNOFF_HEADER']}
.include {env['SIGNOFF_NETLIST']}
.include {ROOT}/spice/divider.spice
Vdd vdd 0 {{vdd}}
Xdiv clk_div 0 0 vdd 0 vdd div vdd 0 divider
.ic v(clk_div)={state['clk_div']:.15g} v(div)={state['div']:.15g}
.options method=trap klu
.tran 20p 20p 0 20p
.control
set num_threads=1
run
.endc
.end
"""


def initial_solution(text):
    """Node voltages of the initial transient solution that ngspice prints, without branch currents."""
    lines = text.splitlines()
    try:
        start = next(index for index, line in enumerate(lines) if line.strip() == "Initial Transient Solution")
    except StopIteration:
        raise LoopError("no initial transient solution in the ngspice output") from None
    values = {}
    for line in lines[start + 1:]:
        words = line.split()
        if not words or set(words[0]) == {"-"} or words[0] == "Node":
            if values:
                break
            continue
        if len(words) != 2:
            break
        try:
            value = float(words[1])
        except ValueError:
            raise LoopError(f"unreadable node voltage in the initial solution: {line.strip()}") from None
        if "#" not in words[0]:
            values[words[0]] = value
    if not values:
        raise LoopError("the initial transient solution holds no node voltages")
    return values


def divider_start(env, folder, state):
    """Node voltages inside the transistor divider at the lock state."""
    deck = folder / "divider_start.sp"
    deck.write_text(divider_start_deck(env, state))
    values = initial_solution(ngspice(deck, folder, 5))
    inside = {node: value for node, value in values.items() if node.startswith("xdiv.")}
    if not inside:
        raise LoopError("the divider alone gave no node voltages inside the divider")
    return inside


# PLOT
def plot(settling, transistor, path, corner):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    errors, codes, predicted = settling
    cycles = np.arange(len(errors)) - HOLD_CYCLES
    figure, (top, middle, bottom) = plt.subplots(3, 1, figsize=(7, 7.5))
    top.plot(cycles, errors, "o-", label="settling run")
    top.plot(np.arange(len(predicted)), predicted, "x--", label="model")
    top.axhspan(-SETTLE_TOLERANCE, SETTLE_TOLERANCE, color="0.9")
    top.set_ylabel("phase error (rad)")
    top.set_xlabel("reference cycles after the pi/4 step")
    top.legend()
    top.set_title(f"panhold closed loop at 1.0 GHz, {corner}, schematic")
    middle.step(cycles, codes, where="post")
    middle.set_ylabel("gain code")
    middle.set_xlabel("settling run, reference cycles after the step")
    if transistor is not None:
        bottom.plot(np.arange(len(transistor)) - LOCKED_CYCLES, transistor, "o-")
    bottom.axhspan(-SETTLE_TOLERANCE, SETTLE_TOLERANCE, color="0.9")
    bottom.set_ylabel("phase error (rad)")
    bottom.set_xlabel("transistor run, reference cycles after the pi/8 step")
    figure.tight_layout()
    figure.savefig(path, dpi=80)


# TIMING
class Clock:
    """Wall and child CPU minutes since the last reading."""

    def __init__(self):
        self.wall, self.cpu = time.monotonic(), self._children()

    @staticmethod
    def _children():
        usage = resource.getrusage(resource.RUSAGE_CHILDREN)
        return usage.ru_utime + usage.ru_stime

    def lap(self):
        wall, cpu = time.monotonic(), self._children()
        minutes = ((wall - self.wall) / 60, (cpu - self.cpu) / 60)
        self.wall, self.cpu = wall, cpu
        return minutes


def report(part, minutes):
    print(f"{part}_minutes = {minutes[0]:.2f}")
    print(f"{part}_cpu_minutes = {minutes[1]:.2f}")
# HOLD PROBES FOR THE FINE GAIN
HOLD_PROBE = 0.15
VINT_PROBE = 0.02
CHECK_HOLD = 0.08
CHECK_VINT = 0.01


def fit_and_check(env, folder, setup, lock_point, vdd):
    """Fits the ring model to transistor ring points at this corner and checks it at three other points.

    The coarse gain comes from points 20 mV either side of the lock vint and is checked 10 mV above it.
    """
    band, range_code = setup["band"], setup["range"]
    vint0 = lock_point[0]
    ring = transistor_ring(band, range_code)
    coarse = [(vint0 + offset, ring_point(env, folder, f"ring_coarse_{index}", ring, vint0 + offset))
              for index, offset in enumerate((-VINT_PROBE, VINT_PROBE))]
    fine = [ring_point(env, folder, f"ring_fine_{index}", ring, vint0, vdd / 2 + offset)
            for index, offset in enumerate((-HOLD_PROBE, HOLD_PROBE))]
    fit = fit_ring(lock_point, coarse, fine, lock_point[1])

    checks = [(vint0, vdd / 2 - CHECK_HOLD), (vint0, vdd / 2 + CHECK_HOLD), (vint0 + CHECK_VINT, vdd / 2)]
    transistor = [ring_point(env, folder, f"ring_check_{index}", ring, vint, hold)
                  for index, (vint, hold) in enumerate(checks)]
    behavioural = [ring_point(env, folder, f"model_check_{index}", model_line(fit), vint, hold)
                   for index, (vint, hold) in enumerate(checks)]
    reasons = compare_rings(transistor, behavioural)
    for index, (real, fitted) in enumerate(zip(transistor, behavioural)):
        print(f"ring_check_{index}_mhz = {real['frequency'] / 1e6:.3f}")
        print(f"model_check_{index}_mhz = {fitted['frequency'] / 1e6:.3f}")
    if reasons:
        raise LoopError("the ring model does not fit the transistor ring: " + "; ".join(reasons))
    fine_gain = (fine[1]["frequency"] - fine[0]["frequency"]) / (2 * HOLD_PROBE)
    return fit, fine_gain


# The secant starts at the table's vint for 1.0 GHz and 30 mV above it.
START_STEP = 0.03


def preset_start(params, band):
    """Two vint values to start the preset's secant from: around the table's 1.0 GHz point of the
    band, or 0.8 and 1.0 V where the table's band curve does not reach it."""
    try:
        guess = model.solve_vint(params, band, F_OUT)
    except (model.ModelError, KeyError, IndexError, TypeError, ValueError):
        return 0.8, 1.0
    guess = min(max(guess, VINT_BOTTOM), VINT_TOP - START_STEP)
    return guess, guess + START_STEP


def fine_gain_at(env, folder, band, range_code, vint, vdd):
    """Fine gain of the transistor ring at this corner, in Hz a volt of the hold node."""
    ring = transistor_ring(band, range_code)
    points = [ring_point(env, folder, f"alpha_r{range_code}_{index}", ring, vint, vdd / 2 + offset)
              for index, offset in enumerate((-HOLD_PROBE, HOLD_PROBE))]
    return abs(points[1]["frequency"] - points[0]["frequency"]) / (2 * HOLD_PROBE)


def alpha_from(slope, fine_gain):
    """alpha at 1.0 GHz, 2 pi K_SSPD A_SF K_fine T_ref with K_SSPD = S / (2 pi f), from the sampled
    slope S and the fine gain through the hold buffer."""
    return slope * fine_gain * T_REF / F_OUT


def range_and_codes(alpha_at, gammas):
    """Fine range, acquisition and tracking codes and alpha, as cold start keeps them: the largest
    range whose alpha stays at or below the limit, stepped down while no code reaches the tracking
    pole. alpha_at(code) measures alpha at a range code. The smallest range is kept even above the
    limit."""
    failures = []
    for code in range(model.TOP_RANGE, -1, -1):
        alpha = alpha_at(code)
        if alpha > model.ALPHA_LIMIT and code > 0:
            continue
        try:
            acquisition, tracking, _ = pick_codes(alpha, gammas)
        except LoopError as error:
            failures.append(f"range {code}: {error}")
            continue
        return code, acquisition, tracking, alpha
    raise LoopError("no fine range gives a tracking code: " + "; ".join(failures))


def ring_preset(env, folder, params, band, range_code):
    ring = transistor_ring(band, range_code)
    lock_point, _ = preset_vint(
        lambda vint: ring_point(env, folder, f"ring_b{band}_r{range_code}_{vint:.4f}", ring, vint),
        preset_start(params, band))
    return lock_point


def search_lock(env, folder, params, band, range_code, lock_point, tracking, vdd):
    """Ring model fit and lock search at one fine range and tracking code, with the second
    sample's slope at gain code 0 about the lock."""
    setup = {"band": band, "range": range_code, "vint": lock_point[0], "bias": bias_point(env, folder),
             "divider_delay": measure_divider(env, folder)}
    setup["fit"], fine_gain = fit_and_check(env, folder, setup, lock_point, vdd)
    lock = find_lock(env, folder, vdd, setup, tracking)
    lock["second_slope"] = second_slope(env, folder, lock)
    return setup, fine_gain, lock


def second_slope(env, folder, lock):
    """dv2/dshift at gain code 0, where the second close does not move with v1: the sampled slope S
    that alpha takes."""
    presets = {**lock, "tracking_code": 0}
    values = [hold_values(env, folder, presets, FIRST_EDGE + (lock["shift"] + offset) % T_OUT, f"slope_{index}")[1]
              for index, offset in enumerate((-SLOPE_PROBE, SLOPE_PROBE))]
    slope = (values[1] - values[0]) / (2 * SLOPE_PROBE)
    if not slope > 0:
        raise LoopError(f"the second sample does not rise with a later reference at code 0 ({values})")
    return slope


def lock_state(env, folder, params, corner, vdd, borrowed=False):
    """Band, presets and the node voltages of the settled loop on the model ring, with its setup.

    The fine range and alpha come from this corner's circuits, as cold start measures them: the
    transistor ring's fine gain at each range, with the table's sampled slope and then with the second
    sample's slope that the lock search measures. The codes follow from that alpha and the table's
    gamma per code, and the lock search runs again if they or the range change. The table's alpha
    takes K_fine at vint = 0.9 V, which reads low at ss, where the ring locks near vint = 0.76 V.
    """
    band = search_band(lambda trial: ring_frequency(env, folder, trial, fine_range(params, trial), VINT_BOTTOM))
    range_code = fine_range(params, band)
    lock_point = ring_preset(env, folder, params, band, range_code)
    gains = {}

    def choice(slope):
        def alpha_at(code):
            if code not in gains:
                gains[code] = fine_gain_at(env, folder, band, code, lock_point[0], vdd)
            return alpha_from(slope, gains[code])
        return range_and_codes(alpha_at, table_gammas(params))

    # The first pass takes the table's slope, later ones the slope that the lock search measured.
    slope = model.slope(params)
    for _ in range(3):
        chosen, acquisition, tracking, alpha = choice(slope)
        if chosen != range_code:
            range_code = chosen
            lock_point = ring_preset(env, folder, params, band, range_code)
        setup, fine_gain, lock = search_lock(env, folder, params, band, range_code, lock_point, tracking, vdd)
        slope = lock["second_slope"]
        if choice(slope)[:3] == (range_code, acquisition, tracking):
            break
    else:
        raise LoopError("the fine range and codes kept changing with the measured slope")
    alpha = alpha_from(slope, gains[range_code])
    poles = pick_codes(alpha, table_gammas(params))[2]
    for code, gain in sorted(gains.items()):
        print(f"alpha_range_{code} = {alpha_from(slope, gain):.4f}")
    if not borrowed:
        print(f"alpha_table = {model.alpha(params, band, F_OUT, range_code):.4f}")
    print(f"second_slope_v_ns = {1e-9 * slope:.4f}")
    vint, at_lock = lock_point
    fit = setup["fit"]
    print(f"band_preset = {band}")
    print(f"fine_range = {range_code}")
    print(f"vint_preset = {vint:.4f}")
    print(f"alpha_measured = {alpha:.4f}")
    print(f"acquisition_code = {acquisition}")
    print(f"acquisition_pole = {poles[acquisition]:.4f}")
    print(f"tracking_code = {tracking}")
    print(f"tracking_pole = {poles[tracking]:.4f}")
    print(f"divider_delay_ps = {1e12 * setup['divider_delay']:.1f}")
    print(f"model_k_coarse_mhz_v = {fit['kc'] / 1e6:.3f}")
    print(f"model_k_fine_mhz_v = {fit['kf'] / 1e6:.3f}")
    print(f"model_rise_ps = {1e12 * at_lock['rise']:.1f}")
    print(f"model_fall_ps = {1e12 * at_lock['fall']:.1f}")
    print(f"model_duty = {at_lock['duty']:.4f}")
    print(f"v1_preset = {lock['v1']:.4f}")
    print(f"base_trim_code = {lock['trim']}")
    print(f"base_trim_step_ps = {lock['trim_step_ps']:.2f}")
    print(f"base_offset_mv = {1e3 * (lock['v1'] - lock['v2']):.2f}")
    print(f"base_delay_error_ps = {1e12 * (lock['v1'] - lock['v2']) / lock['slope']:.2f}")
    print(f"lock_search_runs = {lock['passes']}")

    # LOCKED CYCLES
    # The acquisition code pulls the loop in from the search's presets. The drift from the second
    # to the third edge, less the fine path's share at the second sample, gives the offset that vint
    # must cancel for the hold node to sit at vmid. vavg moves only over about 100 cycles, so it is
    # moved onto the first sample that the loop will hold with vavg on it, once with vint and once
    # more after two cycles at the tracking code.
    state, rows, errors, _ = settle(env, folder, lock, FIRST_EDGE + lock["shift"], SETTLE_ACQUISITION, acquisition,
                                    None, "settle_acquisition")
    offset = loop_offset(errors[1], errors[2], rows[1]["v(hold2)"] - vdd / 2, fine_gain)
    last = rows[-1]
    v1 = lock_vavg(rows[1:], model.gamma(params, acquisition), vdd / 2)
    state = with_vint(with_vavg(state, v1 + last["v(xdl.v1a)"] - last["v(hold1)"]), -offset / fit["kc"])
    lock["vint"] = state["vint"]
    print(f"fine_gain_mhz_v = {fine_gain / 1e6:.3f}")
    print(f"loop_frequency_offset_mhz = {offset / 1e6:.4f}")
    print(f"vint_loop = {lock['vint']:.5f}")

    for name in ("settle_vint", "settle_tracking"):
        state, rows, _, offset = settle(env, folder, lock, T_REF - SPLIT, SETTLE_TRACKING, tracking, state, name)
        last = rows[-1]
        v1 = lock_vavg(rows, model.gamma(params, tracking), vdd / 2)
        if name == "settle_vint":
            state = with_vavg(state, v1 + last["v(xdl.v1a)"] - last["v(hold1)"])
    for index, row in enumerate(rows):
        print(f"settle_v1_{index} = {row['v(hold1)']:.4f}")
        print(f"settle_v2_{index} = {row['v(hold2)']:.4f}")
    print(f"vavg_preset = {state['vavg']:.4f}")

    # The hold node's lock value and vavg are left where the tracking cycles put them. Only vint
    # moves, to stop the last drift, because a move of v2 or vavg would move the lock point by
    # 1 / (1 - gamma) through a gamma that the table gives only roughly.
    state = at_equilibrium(state, offset, fit, SPLIT)
    lock["vint"] = state["vint"]
    print(f"handover_offset_mhz = {offset / 1e6:.4f}")
    print(f"vint_handover = {state['vint']:.5f}")
    lock["held"] = (rows[-1]["v(hold1)"], rows[-1]["v(hold2)"])
    return lock, state, acquisition, tracking


def settling_run(env, folder, params, lock, state, acquisition, tracking, step, vdd, borrowed=False):
    cycles = HOLD_CYCLES + AFTER_CYCLES
    edges = reference_edges(T_REF - SPLIT, cycles, {HOLD_CYCLES: step})
    build_logic(folder, acquisition, tracking)
    data = run_loop(env, folder, "settle", "loop_settle",
                    loop_presets(env, "settle", lock, edges, edges[-1] + 6e-9, state=state), 10 * cycles)
    errors, codes, changes = analyse_settle(data, vdd, HOLD_CYCLES, cycles)
    first_sample = first_sample_move(data, vdd, HOLD_CYCLES, step)
    step_rad = 2 * math.pi * F_OUT * step
    # The model's errors are taken against their own mean over the last cycles, as the run's are.
    # A borrowed table holds another corner's band curves, so the model is not run on it.
    if borrowed:
        predicted = np.full(COMPARED_CYCLES, np.nan)
    else:
        try:
            predicted = model.step_response(params, step_rad, AFTER_CYCLES, acquisition, tracking, n=N_DIV,
                                            band=lock["band"], trim=lock["trim"], held=lock["held"],
                                            codes=codes[HOLD_CYCLES:], fine_range=lock["range"])
        except model.ModelError as error:
            raise LoopError(f"the model could not run the step: {error}") from None
        predicted = (predicted - predicted[-SETTLED_CYCLES:].mean())[:COMPARED_CYCLES]
    with open(folder / "settle_cycles.csv", "w") as table:
        table.write("cycle,error_rad,gain_code,model_error_rad\n")
        for index, (error, code) in enumerate(zip(errors, codes)):
            cycle = index - HOLD_CYCLES
            model_error = f"{predicted[cycle]:.5f}" if 0 <= cycle < len(predicted) and not borrowed else ""
            table.write(f"{cycle},{error:.5f},{code},{model_error}\n")
    settled = settled_after(errors, HOLD_CYCLES)
    if settled is None:
        print(f"loop: the settling run has not settled within {AFTER_CYCLES} cycles", file=sys.stderr)
        settled = AFTER_CYCLES + 1
    figures = {
        "settle_cycles": settled,
        "prestep_error_rad": float(np.max(np.abs(errors[:HOLD_CYCLES]))),
        "schedule_changes": changes,
        "first_sample_mv": 1e3 * first_sample,
    }
    if not borrowed:
        figures["model_step_error_pct"] = step_error_pct(errors[HOLD_CYCLES:HOLD_CYCLES + COMPARED_CYCLES],
                                                         predicted, step_rad)
    return figures, (errors, codes, predicted)


def transistor_run(env, folder, params, lock, state, tracking, vdd, borrowed=False):
    start = ring_start(env, folder, lock, state)
    start = {**start, **divider_start(env, folder, start)}
    cycles = LOCKED_CYCLES + 1 + CHECKED_SAMPLES
    edges = reference_edges(T_REF - SPLIT, cycles, {LOCKED_CYCLES: STEP_PI8})
    data = run_loop(env, folder, "transistor", "loop_transistor",
                    loop_presets(env, "transistor", lock, edges, edges[-1] + 6e-9, code=tracking, state=start),
                    15 * cycles)
    figures, errors, counts = analyse_transistor(data, vdd)
    step_rad = 2 * math.pi * F_OUT * STEP_PI8
    measured = errors[LOCKED_CYCLES:]
    faults = [f"divided period {index} holds {count} ring edges, not {N_DIV}"
              for index, count in enumerate(counts) if count != N_DIV]
    if borrowed:
        # No model on another corner's band curves: the samples must still shrink from the step.
        faults += shrink_faults(measured, step_rad)
        predicted = np.full(measured.size, np.nan)
    else:
        try:
            predicted = model.step_response(params, step_rad, 1 + CHECKED_SAMPLES, tracking, tracking, n=N_DIV,
                                            band=lock["band"], trim=lock["trim"], held=lock["held"],
                                            codes=[tracking] * (1 + CHECKED_SAMPLES), fine_range=lock["range"])
        except model.ModelError as error:
            raise LoopError(f"the model could not run the step: {error}") from None
        faults += correction_faults(measured, predicted)
        factor = size_factor(measured, predicted)
        if not faults and factor > SIZE_FACTOR:
            print(f"loop: the samples after the step differ from the model's by a factor of {factor:.2f}, "
                  f"more than {SIZE_FACTOR}", file=sys.stderr)
    with open(folder / "transistor_cycles.csv", "w") as table:
        table.write("cycle,error_rad,model_error_rad\n")
        for index, error in enumerate(errors):
            cycle = index - LOCKED_CYCLES
            model_error = f"{predicted[cycle]:.5f}" if cycle >= 0 and not borrowed else ""
            table.write(f"{cycle},{error:.5f},{model_error}\n")
    for index, (value, expected) in enumerate(zip(measured, predicted)):
        print(f"transistor_step_sample_{index}_rad = {value:.5f}")
        if not borrowed:
            print(f"model_step_sample_{index}_rad = {expected:.5f}")
    print(f"transistor_divided_periods = {len(counts)}")
    if borrowed:
        print("# transistor run: no model comparison on a borrowed table")
    elif math.isfinite(factor):
        print(f"transistor_step_size_factor = {factor:.4g}")
    else:
        print("# transistor run: a sample after the step lies on the other side of zero from the model's")
    return figures, errors, faults


def step_difference(stepped, still, held):
    """Phase error of the stepped run less that of the run without the step, edge by edge, each
    against the mean lock offset of the cycles before the step."""
    reference = slice(0, held)
    errors = [phase_errors(ref_times, ring_times, reference) for ref_times, ring_times in (stepped, still)]
    if errors[0].shape != errors[1].shape:
        raise LoopError(f"{errors[0].size} and {errors[1].size} reference edges cannot be compared")
    return errors[0] - errors[1]


def held_offset(data, edge):
    """v1 less vavg just before the reference falls after `edge`, once both closes are over."""
    read = edge + T_REF / 2 - 1e-9
    return float(np.interp(read, data["time"], data["v(hold1)"]) - np.interp(read, data["time"], data["v(vavg)"]))


def whole_run(env, folder, lock, state, acquisition, tracking, step, vdd):
    """Every block on transistors, the ring included, with the schedule acting from reset."""
    start = ring_start(env, folder, lock, state)
    start = {**start, **divider_start(env, folder, start)}
    build_logic(folder, acquisition, tracking)
    cycles = WHOLE_HELD + WHOLE_AFTER
    plans = {"loop_whole": {WHOLE_HELD: step}, "loop_whole_still": {}}

    def one(name):
        edges = reference_edges(T_REF - SPLIT, cycles, plans[name])
        presets = loop_presets(env, "transistor", lock, edges, edges[-1] + 6e-9, state=start,
                               fast_until=edges[WHOLE_FAST] + FAST_RETURN)
        return run_loop(env, folder, "transistor", name, presets, 15 * cycles)

    with ThreadPoolExecutor(max_workers=2) as pool:
        data = dict(zip(plans, pool.map(one, plans)))
    edges = {}
    for name, run in data.items():
        ref_times = measure.crossings(run["time"], run["v(ref)"], vdd / 2, "rise")
        if len(ref_times) != cycles:
            raise LoopError(f"{name}: {len(ref_times)} reference edges where {cycles} were driven")
        edges[name] = (ref_times, measure.crossings(run["time"], run["v(p1)"], vdd / 2, "rise"))
    errors = step_difference(edges["loop_whole"], edges["loop_whole_still"], WHOLE_HELD)
    codes = gain_codes(data["loop_whole"], edges["loop_whole"][0], vdd)
    if not any(codes):
        raise LoopError("the gain code stayed 0: the schedule logic did not run")
    still = phase_errors(*edges["loop_whole_still"], slice(0, WHOLE_HELD))
    divided = measure.crossings(data["loop_whole"]["time"], data["loop_whole"]["v(div)"], vdd / 2, "rise")
    counts = ring_edges_per_period(divided, edges["loop_whole"][1], edges["loop_whole"][0][WHOLE_HELD])
    with open(folder / "whole_cycles.csv", "w") as table:
        table.write("cycle,error_rad,gain_code,error_without_step_rad\n")
        for index, (error, code, alone) in enumerate(zip(errors, codes, still)):
            table.write(f"{index - WHOLE_HELD},{error:.5f},{code},{alone:.5f}\n")
    settled = settled_after(errors, WHOLE_HELD)
    if settled is None:
        print(f"loop: the whole run has not settled within {WHOLE_AFTER} cycles", file=sys.stderr)
        settled = WHOLE_AFTER + 1
    figures = {
        "settle_cycles": settled,
        "whole_prestep_codes_min": min(codes[WHOLE_FAST:WHOLE_HELD]),
        "whole_schedule_changes": sum(1 for before, after in zip(codes[WHOLE_HELD:], codes[WHOLE_HELD + 1:])
                                      if before != after),
        "whole_first_sample_mv": 1e3 * first_sample_move(data["loop_whole"], vdd, WHOLE_HELD, step),
        "whole_lock_error_rad": measure.lock_error(still[WHOLE_FAST:WHOLE_HELD], WHOLE_HELD - WHOLE_FAST),
        "whole_v1_minus_vavg_mv": 1e3 * held_offset(data["loop_whole_still"], edges["loop_whole_still"][0][WHOLE_HELD - 1]),
    }
    faults = [f"divided period {index} holds {count} ring edges, not {N_DIV}"
              for index, count in enumerate(counts) if count != N_DIV]
    return figures, errors, codes, faults


def main():
    sys.stdout.reconfigure(line_buffering=True)
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--plot", help="also write the lock transient to this PNG")
    parser.add_argument("--step", choices=sorted(STEPS), help="reference step of the settling run "
                        "(default LOOP_STEP, else pi4); only pi4 goes on to the transistor run")
    parser.add_argument("--whole", action="store_true", help="after the lock search, run the whole "
                        "transistor loop with the schedule acting from a late pi/4 step, in place of the "
                        "settling and transistor runs")
    arguments = parser.parse_args()

    env = environment()
    folder = Path(env["SIGNOFF_DIR"])
    vdd = float(env["SIGNOFF_VDD"])
    corner = env["SIGNOFF_CORNER"]
    stretch = arguments.step or os.environ.get("LOOP_STEP", "pi4")
    if stretch not in STEPS:
        raise LoopError(f"the step must be one of {', '.join(STEPS)}, not {stretch}")
    process = os.environ.get("SIGNOFF_PROCESS", corner)
    params, borrowed = corner_table(corner, process, os.environ.get("PANHOLD_PARAMS"))
    if borrowed:
        print(f"# no parameter table of {corner}: gamma per code, the sampled slope and the model from the "
              f"{process} table, the fine range and alpha from the ring at {corner}")
    clock = Clock()

    lock, state, acquisition, tracking = lock_state(env, folder, params, corner, vdd, borrowed)
    search_minutes = clock.lap()
    report("lock_search", search_minutes)

    if arguments.whole:
        figures, errors, codes, faults = whole_run(env, folder, lock, state, acquisition, tracking, STEP_PI4, vdd)
        print("# whole run: every block on transistors, the ring included, schedule logic acting; error "
              "taken against the same run without the step")
        print(f"settle_cycles_pi4_whole = {figures.pop('settle_cycles')}")
        for name, value in figures.items():
            print(f"{name} = {value:.6g}")
        for index in range(WHOLE_HELD, len(errors)):
            print(f"whole_error_{index - WHOLE_HELD}_rad = {errors[index]:.5f}")
            print(f"whole_code_{index - WHOLE_HELD} = {codes[index]}")
        report("whole_run", clock.lap())
        if faults:
            raise LoopError("whole run: " + "; ".join(faults))
        return

    # SETTLING RUN
    figures, settling = settling_run(env, folder, params, lock, state, acquisition, tracking, STEPS[stretch], vdd,
                                     borrowed)
    print("# settling run: model ring and counter divider, every other block on transistors, schedule logic acting")
    print(f"settle_cycles_{stretch} = {figures.pop('settle_cycles')}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    report("settle_run", clock.lap())
    if stretch != "pi4":
        return

    # TRANSISTOR RUN
    figures, errors, faults = transistor_run(env, folder, params, lock, state, tracking, vdd, borrowed)
    print("# transistor run: every block on transistors, gain code held at the tracking code")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    report("transistor_run", clock.lap())
    plot(settling, errors, arguments.plot or folder / "lock_transient.png", corner)
    if faults:
        raise LoopError("transistor run: " + "; ".join(faults))


if __name__ == "__main__":
    try:
        main()
    except (LoopError, measure.MeasureError) as error:
        print(f"loop: {error}", file=sys.stderr)
        sys.exit(1)
