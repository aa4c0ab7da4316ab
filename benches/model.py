#!/usr/bin/env python3
import argparse
import json
import math
import os
import re
import resource
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from scipy.interpolate import PchipInterpolator  # noqa: E402

from panhold import measure, model  # noqa: E402

BENCHES = ROOT / "benches"
T_OUT = 1e-9
T_REF = model.T_REF

# RING SWEEP
VINT_GRID = [0.5, 0.7, 0.9, 1.1, 1.3]
VINT_FINE = 0.9          # K_fine is taken at this vint in every band
DV2 = 0.2                # hold-node step for K_fine, each way
FINE_RANGES = 4
TOP_RANGE = 3            # the band curve runs at x1
# Cycles (skipped, measured) of a band-curve case and of a K_fine case, counted at the guessed
# frequency. From its operating point the ring's period still grows by 3% over the first 8 ns
# (band 0 at ss) while the plates of the switched-off band capacitors charge, so a band-curve case
# skips that time as well. Both cases of a fine range share the drift edge for edge, and their
# difference needs no such wait.
CURVE_CYCLES = (2, 5)
FINE_CYCLES = (1, 4)
RING_SETTLE = 8e-9
STEPS_PER_CYCLE = 50
GUESS_MARGIN = 1.05
FIRST_GUESS = 3e9        # above band 0 at full vint in every corner
FIRST_CYCLES = (2, 14)   # band 0's first case, whose guess may lie 2.5 times above its frequency

# SAMPLING PATH
FIRST_EDGE = 12e-9       # leaves room for the reference to fall once before its first edge
PHASE_GUESS = -0.76e-9   # start of the sweep; it covers one output period, so any value serves
EDGE_START = 0.5e-9
EDGE_RISE = 160e-12
EDGE_FALL = 140e-12
EDGE_WIDTH = 355e-12
BURST_BEFORE = 1.5e-9
BURST_AFTER = 3e-9
REF_EDGE = 100e-12
CODE_OHM = 1000
LEVEL_CHANGE = 12e-9
READ_AFTER = 0.2e-9
CLOSE_SPAN = 5e-9        # both closes fall within this of the reference edge, ss included
SWEEP = [float(offset) * 1e-12 for offset in np.arange(-500, 500, 100)]
MIN_SWEEP = 8            # sweep cycles with both closes, of 10
SHIFT = 30e-12
DELAY_CODE = 8
# The first close moves about 55 ps later after a cycle that left v1 near ground, so delay codes and
# base trims are probed at the end of the gain run, where v1 stays near vmid as in a locked loop,
# and not on the curve sweep, whose v1 swings from rail to rail. Each probe's reference edge moves
# by the code's nominal delay so that its own v1 stays near vmid for the next probe.
PROBES = [(6, 0), (7, 1), (9, 2), (10, 3), (8, 5), (8, 6), (8, 7)]   # (delay code, base trim)
PROBE_STEP = 30e-12      # nominal delay step, for the probes' reference shifts only
WARM_UP = 2              # unpaced cycles after power-up; the replica edge still settles in the first
TRIM_CODES = list(range(8))
TRIM_CODE = 4            # base trim of the gain run
GAIN_CODES = [0, 7, 12, 16, 23, 31]
FAST_CYCLES = 5          # code-0 cycles at the end of the gain run, with the averager in fast mode
AVERAGE_MIN_V = 0.03     # a share whose v1 copy lies closer to vavg than this gives no time constant
PACE_HZ = 7.31e9         # about 20 ps steps through each measured window
PACE_SPAN = 3.5e-9       # curve run; the gain run ends its windows after the curve's latest second close
PACE_MARGIN = 0.3e-9     # covers the later second closes of the gain codes and probes

# DESIGN VALUES
# Figures of the plan that no block bench measures yet; the table marks them as design values.
DESIGN = {
    "pump_a": 20e-6,
    "filter_r": 20e3,
    "filter_c": 20e-12,
    "filter_c_ripple": 1e-12,
    "dead_zone_s": 1.3e-9,
    "pair_b_range_v": 0.45,
    "schedule_window_rad": 0.1,
    "ring_tempco_per_k": -1.5e-3,
    "vint_leakage_a_hot": 20e-12,
    "vint_leakage_a": 2e-12,
    "recentre_hz": 0.05e6,
}


class BenchError(RuntimeError):
    pass


def environment():
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_CORNER", "SIGNOFF_TEMP")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError(f"not run by signoff: {', '.join(missing)} unset")
    return {name: os.environ[name] for name in names}


ABORTED = ("timestep too small", "simulation(s) aborted", "incomplete or empty netlist", "no simulations run")
# An expression that overflows in a Newton iteration that ngspice then rejects, as in the kit's
# resistor body during gmin stepping at ff; the run goes on and the error is not the result's.
REJECTED = ("out of range for ^",)
# ngspice goes on from a transient start once gmin and source stepping have failed, and the deck
# then runs to its end from another state, so any of these stops the bench.
OP_FAILED = ("transient op started", "transient op failed", "source stepping failed", "iteration limit reached")
ANALYSES = re.compile(r"^\s*\.?(op|dc|tran)\b", re.IGNORECASE | re.MULTILINE)


def run_problems(text, deck, corner, analyses):
    """Reasons an ngspice log of `analyses` analyses cannot be used: a failed operating point, or a
    log that does not show every analysis starting."""
    lines = text.lower().splitlines()
    failed = [line.strip() for line in lines if any(sign in line for sign in OP_FAILED)]
    if failed:
        return [f"{deck} at {corner} found no operating point ({failed[0]}), so nothing is read from it"]
    started = sum(line.startswith("doing analysis at temp") for line in lines)
    if started != analyses:
        return [f"{deck} at {corner}: the log shows {started} analyses starting where the deck runs {analyses}"]
    return []


def ngspice(folder, name, text, corner, tolerate_aborts=False):
    """Runs a deck in batch mode; with tolerate_aborts a transient that stops on its time step does not
    raise, and the caller must find the run short."""
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    log = folder / f"{name}.log"
    output = done.stdout + done.stderr
    log.write_text(output)
    problems = run_problems(output, deck.name, corner, len(ANALYSES.findall(text)))
    if problems:
        raise BenchError(f"{problems[0]}; see {log}")
    bad = [line.strip() for line in output.splitlines()
           if (line.lower().startswith(("error", "fatal")) or any(word in line.lower() for word in ABORTED))
           and not any(word in line for word in REJECTED)]
    if tolerate_aborts and bad and all(any(word in line.lower() for word in ABORTED) for line in bad):
        return bad
    if done.returncode != 0 or bad:
        raise BenchError(f"ngspice failed on {deck.name} at {corner} (exit {done.returncode}): {bad[:3]}; see {log}")
    return []


def fill(template, env, **tokens):
    text = (BENCHES / template).read_text()
    tokens.update(HEADER=env["SIGNOFF_HEADER"], NETLIST=env["SIGNOFF_NETLIST"],
                  BIAS_NODES=" ".join(f"v({node})" for node in BIAS_NODES))
    if "bias_hold" in env:
        tokens.setdefault("BIAS_HOLD", env["bias_hold"])
    for key, value in tokens.items():
        text = text.replace(f"@{key}@", str(value))
    left = re.findall(r"@[A-Z_0-9]+@", text)
    if left:
        raise BenchError(f"{template}: {left[0]} is left unfilled")
    return text


def pwl(points):
    return "pwl(" + " ".join(f"{time:.6e} {value:.6g}" for time, value in points) + ")"


def bits(value, count, vdd):
    return [vdd * (value >> bit & 1) for bit in range(count)]


# BIAS POINT
# At ff, -40 C the path deck finds no operating point from its own start. Newton steps land across
# the gain DAC's short xhigh_po halves, whose kit model overflows, and ngspice goes on from a
# transient start in another state. Every deck after the hold buffer's therefore holds the bias
# block's nodes with .ic at the values that the hold deck's op finds. Only gates load nbias, pbias
# and the ladder, so these are the values of the bias alone.
BIAS_NODES = ("nbias", "pbias", "vmid", "vwp", "vwn", "xbias.st", "xbias.ns", "xbias.sd")


def bias_point(text, vdd):
    """Bias node voltages printed by the hold deck's op, checked for a started bias."""
    found = {}
    for line in text.splitlines():
        words = line.replace("=", " = ").split()
        if len(words) == 3 and words[1] == "=" and words[0].startswith("v(") and words[0][2:-1] in BIAS_NODES:
            try:
                found[words[0][2:-1]] = float(words[2])
            except ValueError:
                raise BenchError(f"unreadable bias node voltage: {line.strip()}") from None
    missing = [node for node in BIAS_NODES if node not in found]
    if missing:
        raise BenchError(f"the hold deck printed no bias voltage for {', '.join(missing)}")
    if not all(math.isfinite(value) for value in found.values()):
        raise BenchError("a bias node voltage is not a number")
    # st sits near VDD only while the unit current flows
    if not found["xbias.st"] > vdd / 2 or not 0 < found["nbias"] < vdd:
        raise BenchError(f"the bias did not start (st {found['xbias.st']:.3f} V, nbias {found['nbias']:.3f} V)")
    return found


def bias_hold(point):
    return ".ic " + " ".join(f"v({node})={value:.6g}" for node, value in point.items())


# HOLD BUFFER
def hold_buffer(env, folder, vdd):
    """Hold buffer figures and the bias point that the later decks hold."""
    ngspice(folder, "hold", fill("model_hold.sp", env), env["SIGNOFF_CORNER"])
    point = bias_point((folder / "hold.log").read_text(), vdd)
    dc = measure.read_wrdata(folder / "hold_dc.dat", ["v(vfa)"])
    step = measure.read_wrdata(folder / "hold_step.dat", ["v(vfb)", "v(clk)"])
    return hold_figures(dc["time"], dc["v(vfa)"], step["time"], step["v(vfb)"], step["v(clk)"], vdd), point


def hold_figures(vin, vfine, time, out, clock, vdd):
    """Transfer curve, A_SF at vmid and the settling's equivalent delay (integral of the normalised error)."""
    if np.any(np.diff(vfine) <= 0):
        raise BenchError("hold buffer output does not rise with its input")
    close = measure.crossings(time, clock, vdd / 2, "fall")[0]
    before = float(np.interp(close - 0.05e-9, time, out))
    final = float(out[-1])
    if abs(final - before) < 0.02:
        raise BenchError(f"hold buffer moved only {1e3 * (final - before):.1f} mV on a 100 mV step")
    after = time >= close
    error = (final - out[after]) / (final - before)
    tau = float(np.sum(0.5 * (error[1:] + error[:-1]) * np.diff(time[after])))
    if not 0 < tau < 5e-9:
        raise BenchError(f"hold buffer settling delay {tau * 1e9:.2f} ns is not plausible")
    slope = np.gradient(vfine, vin)
    return {"hold_vin": list(vin), "hold_vfine": list(vfine), "hold_tau_s": tau,
            "a_sf": float(np.interp(vdd / 2, vin, slope))}


# RING
def ring_cases():
    """(vint, hold-node sign, fine range) of each case of a band, in run order.

    The band curve runs from the top of vint down, so that every case's frequency lies below the one
    before it, and the K_fine cases follow at VINT_FINE.
    """
    curve = [(vint, 0, TOP_RANGE) for vint in reversed(VINT_GRID)]
    fine = [(VINT_FINE, sign, fine_range) for fine_range in range(FINE_RANGES) for sign in (-1, 1)]
    return curve + fine


def ring_runs(vdd, name):
    """Control lines of the ring deck: one transient a case, every case from its own operating point.

    Each transient's step and length follow a frequency guess that lies above the case's own. The
    guess is the frequency measured in the case before it (5% higher), or the band above's at the
    top of vint for a band's first case, and FIRST_GUESS for band 0. Both cases of a fine range
    share one guess and so one window.
    """
    cases = ring_cases()
    lines = [f"set guess = {FIRST_GUESS:.6e}", f"set top = {FIRST_GUESS:.6e}"]
    for band in range(16):
        lines += [f"alter Vb{bit} dc = {level:g}" for bit, level in enumerate(bits(band, 4, vdd))]
        lines.append("set guess = $top")
        for index, (vint, sign, fine_range) in enumerate(cases):
            curve = index < len(VINT_GRID)
            skipped, measured = case_cycles(band, index)
            if index == len(VINT_GRID):
                lines.append("set guess = $fine")
            lines += [f"alter Vint dc = {vint:g}", f"alter Vv2 dc = {vdd / 2 + sign * DV2:.6g}"]
            lines += [f"alter Vfr{bit} dc = {level:g}" for bit, level in enumerate(bits(fine_range, 2, vdd))]
            lines += ["let period = 1/$guess", f"let tstep = period/{STEPS_PER_CYCLE}", f"let settle = {skipped}*period"]
            if curve:
                lines += [f"if settle lt {RING_SETTLE:g}", f"let settle = {RING_SETTLE:g}", "end"]
            lines += [f"let tstop = settle + {measured}*period", "tran $&tstep $&tstop 0 $&tstep",
                      f"wrdata {name}_{band:02d}_{index:02d}.dat v(p1) v(vfine)"]
            if curve:
                lines += rough_frequency(vdd / 2)
                if vint == VINT_GRID[-1]:
                    lines.append("set top = $guess")
                if vint == VINT_FINE:
                    lines.append("set fine = $guess")
            lines.append("destroy all")
    return "\n".join(lines)


def case_cycles(band, index):
    """(skipped, measured) guessed cycles of a band's case."""
    if band == 0 and index == 0:
        return FIRST_CYCLES
    return CURVE_CYCLES if index < len(VINT_GRID) else FINE_CYCLES


def rough_frequency(level):
    """Lines that set the guess to the frequency of the rising edges after the settling time, 5% up.

    A run with fewer than three edges keeps its guess, which still lies above its frequency, and the
    bench refuses its record afterwards.
    """
    return [f"let x = v(p1) - {level:.6g}", "let n = length(x)", "let x0 = x[0,n-2]", "let x1 = x[1,n-1]",
            "let tt = time", "let t0 = tt[0,n-2]", "let t1 = tt[1,n-1]",
            "let tc = t0 - x0*(t1-t0)/(abs(x1-x0)+1e-15)",
            "let up = (x0 lt 0) and (x1 ge 0) and (t0 gt settle)", "let edges = mean(up)*length(up)",
            "if edges gt 2.5", "let first = vecmin(tc*up + (1-up))", "let last = vecmax(tc*up)",
            f"let faster = {GUESS_MARGIN}*(edges-1)/(last-first)", 'set guess = "$&faster"', "end"]


def case_edges(data, vdd):
    """Rising and falling p1 edges of one case's record, counted from its start."""
    found = []
    for edge in ("rise", "fall"):
        try:
            found.append(measure.crossings(data["time"], data["v(p1)"], vdd / 2, edge))
        except measure.MeasureError:
            found.append(np.array([]))
    return found


def cycle_frequency(edges, first, last):
    """Frequency from edge first to edge last, for rising and falling edges alike, or None where a
    record holds fewer edges.

    Counting the same edges in every case keeps the ring's start-up drift out of a difference of two.
    """
    if last - first < 2 or any(len(times) <= last for times in edges):
        return None
    return float(np.mean([(last - first) / (times[last] - times[first]) for times in edges]))


def read_cases(records, skipped, vdd, settle=0.0):
    """(frequency, mean vfine) of records taken over the same edges in each, from edge `skipped` or the
    first after `settle`, whichever is later, to the last edge that every record holds. A record with
    too few edges, or with a step coarser than STEPS_PER_CYCLE a cycle in its measured span, is refused."""
    edges = [case_edges(data, vdd) for data in records]
    last = min(len(times) for pair in edges for times in pair) - 1
    skipped = max([skipped] + [int(np.sum(times < settle)) for pair in edges for times in pair])
    found = []
    for data, pair in zip(records, edges):
        frequency = cycle_frequency(pair, skipped, last)
        if frequency is None:
            raise BenchError(f"too few ring edges in a {data['time'][-1] * 1e9:.2f} ns run")
        time = np.asarray(data["time"], dtype=float)
        start, stop = min(times[skipped] for times in pair), max(times[last] for times in pair)
        inside = (time >= start) & (time <= stop)
        span = time[max(np.flatnonzero(inside)[0] - 1, 0):np.flatnonzero(inside)[-1] + 2]
        coarsest = float(np.max(np.diff(span)))
        if coarsest * frequency * STEPS_PER_CYCLE > 1 + 1e-6:
            raise BenchError(f"a ring step of {coarsest * 1e12:.1f} ps is coarser than 1/{STEPS_PER_CYCLE} of the "
                             f"{1e12 / frequency:.1f} ps cycle")
        vfine = np.asarray(data["v(vfine)"], dtype=float)[inside]
        level = float(np.trapezoid(vfine, time[inside]) / (time[inside][-1] - time[inside][0]))
        found.append((frequency, level))
    return found


def ring(env, folder, vdd):
    """Band curves and K_fine per fine range, one transient a case and one ngspice run for all bands."""
    ngspice(folder, "ring", fill("model_ring.sp", env, RUNS=ring_runs(vdd, "ring")), env["SIGNOFF_CORNER"])
    cases = ring_cases()
    bands = np.zeros((16, len(VINT_GRID)))
    fine = np.zeros((FINE_RANGES, 16, 2))
    vfine = np.zeros((FINE_RANGES, 16, 2))
    reference = []
    for band in range(16):
        # Each band-curve case alone, then the two cases of each fine range together
        groups = [[index] for index in range(len(VINT_GRID))]
        groups += [list(range(index, index + 2)) for index in range(len(VINT_GRID), len(cases), 2)]
        for group in groups:
            records = [measure.read_wrdata(folder / f"ring_{band:02d}_{index:02d}.dat", ["v(p1)", "v(vfine)"])
                       for index in group]
            settle = RING_SETTLE if group[0] < len(VINT_GRID) else 0.0
            try:
                found = read_cases(records, case_cycles(band, group[0])[0], vdd, settle)
            except BenchError as error:
                vint, sign, fine_range = cases[group[0]]
                raise BenchError(f"band {band}, vint {vint} V, fine range {fine_range}: {error}") from None
            for index, (frequency, level) in zip(group, found):
                vint, sign, fine_range = cases[index]
                if sign == 0:
                    bands[band, VINT_GRID.index(vint)] = frequency
                    if vint == VINT_FINE:
                        reference.append(level)
                else:
                    column = int(sign > 0)
                    fine[fine_range, band, column], vfine[fine_range, band, column] = frequency, level
    return ring_figures(bands, fine, vfine, float(np.mean(reference)))


def ring_figures(bands, fine, vfine, vfine_ref):
    """Band curves, and K_fine as [fine range][band] from the two hold-node steps of each."""
    if np.any(np.diff(bands, axis=1) <= 0):
        band = int(np.flatnonzero(np.any(np.diff(bands, axis=1) <= 0, axis=1))[0])
        raise BenchError(f"band {band} does not speed up with vint: {bands[band] / 1e9}")
    fine, vfine = np.asarray(fine, dtype=float), np.asarray(vfine, dtype=float)
    if fine.shape != (FINE_RANGES, 16, 2) or vfine.shape != fine.shape:
        raise BenchError(f"fine steps need shape {(FINE_RANGES, 16, 2)}, got {fine.shape} and {vfine.shape}")
    k_fine = (fine[..., 1] - fine[..., 0]) / (vfine[..., 1] - vfine[..., 0])
    if not np.all(np.isfinite(k_fine)) or np.any(k_fine >= 0):
        raise BenchError("a band runs faster at higher vfine, against the ring's design")
    if np.any(np.diff(np.abs(k_fine), axis=0) <= 0):
        raise BenchError("K_fine does not grow with the fine range in every band")
    k_coarse = np.array([np.interp(VINT_FINE, VINT_GRID, np.gradient(row, VINT_GRID)) for row in bands])
    return {"band_vint": VINT_GRID, "band_hz": bands.tolist(), "k_fine_hz_v": k_fine.tolist(),
            "k_coarse_hz_v": k_coarse.tolist(), "vfine_ref": vfine_ref,
            "vint_min": VINT_GRID[0], "vint_max": VINT_GRID[-1]}


def operating_point(figures):
    """Band and vint of the ring at 1 GHz for the replica edge; the fastest band at full vint where none reaches."""
    bands = np.asarray(figures["band_hz"])
    for band in range(15, -1, -1):
        if bands[band, 0] <= 1e9 <= bands[band, -1]:
            return band, float(np.interp(1e9, bands[band], VINT_GRID)), True
    return 0, VINT_GRID[-1], False


# SAMPLING PATH
def edge_train(edges, vdd, after=BURST_AFTER):
    points = [(0.0, 0.0)]
    for edge in edges:
        first = int(np.ceil((edge - BURST_BEFORE - EDGE_START) / T_OUT))
        last = int(np.floor((edge + after - EDGE_START) / T_OUT))
        for count in range(max(first, 0), last + 1):
            start = EDGE_START + count * T_OUT
            if start > points[-1][0]:
                points += [(start, 0.0), (start + EDGE_RISE, vdd), (start + EDGE_RISE + EDGE_WIDTH, vdd),
                           (start + EDGE_RISE + EDGE_WIDTH + EDGE_FALL, 0.0)]
    return pwl(points)


def reference_source(edges, vdd):
    fall = edges[0] - T_REF / 2
    if fall < REF_EDGE:
        raise BenchError("the first reference edge leaves no room for the reference to fall before it")
    points = [(0.0, vdd), (fall, vdd), (fall + REF_EDGE, 0.0)]
    for edge in edges:
        points += [(edge, 0.0), (edge + REF_EDGE, vdd), (edge + T_REF / 2, vdd), (edge + T_REF / 2 + REF_EDGE, 0.0)]
    return pwl(points)


def level_source(levels, edges):
    points = [(0.0, levels[0])]
    for before, level, start in zip(levels, levels[1:], edges):
        if level != before:
            points += [(start + LEVEL_CHANGE, before), (start + LEVEL_CHANGE + 100e-12, level)]
    return pwl(points)


def code_sources(edges, vdd, gain_codes=None, delay_codes=None, trim_codes=None, fast=None):
    """Gain code, delay code, base trim and averager mode per cycle, each through its own resistor."""
    count = len(edges)
    columns = (("Vg", "g", 5, gain_codes or [0] * count), ("Vd", "d", 4, delay_codes or [DELAY_CODE] * count),
               ("Vt", "trim", 3, trim_codes or [TRIM_CODE] * count), ("Vf", "fast", 1, fast or [0] * count))
    lines = []
    for prefix, node, width, values in columns:
        if len(values) != count:
            raise BenchError(f"{node} codes for {len(values)} cycles where {count} were driven")
        for bit in range(width):
            name = f"{node}{bit}" if width > 1 else node
            levels = [bits(value, width, vdd)[bit] for value in values]
            lines += [f"{prefix}{bit} {name}s 0 {level_source(levels, edges)}", f"R{prefix}{bit} {name}s {name} {CODE_OHM}"]
    return "\n".join(lines)


def pacer(edges, span=PACE_SPAN):
    gate = [(0.0, 0)]
    for edge in edges:
        gate += [(edge - 0.15e-9, 0), (edge - 0.1e-9, 1), (edge + span, 1), (edge + span + 0.05e-9, 0)]
    table = ", ".join(f"{time:.6e}, {value}" for time, value in gate)
    return ("* TIME STEP\n* The truncation error of this dummy capacitor holds the step near 20 ps through each\n"
            "* measured window, and the step may grow between them.\n"
            f"Bpace pace 0 V = pwl(time, {table}) * sin({2 * math.pi * PACE_HZ:.6e} * time)\nCpace pace 0 1p")


def band_sources(band, vdd):
    return "\n".join(f"Vb{bit} b{bit} 0 {level:g}" for bit, level in enumerate(bits(band, 4, vdd)))


def path_run(env, folder, name, vdd, operating, edges, codes, average, paced, tail=4e-9, span=PACE_SPAN):
    band, vint, vfine = operating
    text = fill("model_path.sp", env, VINT=f"{vint:.4f}", VFINE=f"{vfine:.4f}", BANDS=band_sources(band, vdd),
                EDGE_PWL=edge_train(edges, vdd, min(span, BURST_AFTER)), REF_PWL=reference_source(edges, vdd),
                CODES=code_sources(edges, vdd, **codes), AVERAGE=average,
                PACER=pacer(paced, span), STOP=f"{edges[-1] + tail:.6e}", NAME=name)
    ngspice(folder, name, text, env["SIGNOFF_CORNER"])
    return measure.read_wrdata(folder / f"{name}.dat",
                               ["v(p1)", "v(clk1)", "v(clk2)", "v(v1)", "v(h2)", "v(vavg)", "v(xdl.v1a)"])


def one_crossing(data, name, level, direction, start, stop):
    time = data["time"]
    first = max(np.searchsorted(time, start) - 1, 0)
    last = np.searchsorted(time, stop) + 1
    try:
        found = measure.crossings(time[first:last], data[name][first:last], level, direction)
    except measure.MeasureError:
        found = []
    found = [value for value in found if start <= value <= stop]
    if len(found) != 1:
        raise BenchError(f"{name}: {len(found)} {direction} crossings between {start * 1e9:.3f} and "
                         f"{stop * 1e9:.3f} ns where one was expected")
    return found[0]


def closes(data, edges, vdd):
    """Both closes of each cycle, or None for a cycle without both; the first close alone is kept as t1."""
    rows = []
    for edge in edges:
        try:
            t1 = one_crossing(data, "v(clk1)", vdd / 2, "fall", edge, edge + CLOSE_SPAN)
        except BenchError:
            rows.append(None)
            continue
        row = {"edge": edge, "t1": t1}
        try:
            t2 = one_crossing(data, "v(clk2)", vdd / 2, "fall", t1, edge + CLOSE_SPAN)
        except BenchError:
            rows.append(row)
            continue
        p1 = one_crossing(data, "v(p1)", vdd / 2, "rise", t1 - T_OUT, t1)
        p2 = one_crossing(data, "v(p1)", vdd / 2, "rise", t2 - T_OUT, t2)
        row.update({"t2": t2, "offset1": t1 - p1, "offset2": t2 - p2,
                    "v1": float(np.interp(t1 + READ_AFTER, data["time"], data["v(v1)"])),
                    "v2": float(np.interp(t2 + READ_AFTER, data["time"], data["v(h2)"]))})
        rows.append(row)
    return rows


def both(row):
    return row is not None and "t2" in row


def sampler_curve(offsets, values, vmid):
    """Transfer curve centred on its rising vmid crossing, over one output period, wrapped to that window."""
    offsets, values = np.asarray(offsets), np.asarray(values)
    order = np.argsort(offsets)
    offsets, values = offsets[order], values[order]
    rising = np.flatnonzero((values[:-1] < vmid) & (values[1:] >= vmid))
    if rising.size != 1:
        raise BenchError(f"a sampler's held value rises through vmid {rising.size} times over one period")
    index = rising[0]
    centre = offsets[index] + (vmid - values[index]) * (offsets[index + 1] - offsets[index]) / (
        values[index + 1] - values[index])
    wrapped = (offsets - centre + T_OUT / 2) % T_OUT - T_OUT / 2 + centre
    order = np.argsort(wrapped)
    return centre, wrapped[order], values[order]


def sampling_path(env, folder, vdd, operating, ring_period, codes=None):
    """Sampler curves, clk1 and delay-code delays and base trims from one run; sample gain and averager from another."""
    vmid = vdd / 2

    # Curve sweep at code 0 over one output period
    count = len(SWEEP)
    offsets = [0.0] * WARM_UP + SWEEP
    edges = [FIRST_EDGE + index * T_REF + PHASE_GUESS + offset for index, offset in enumerate(offsets)]
    data = path_run(env, folder, "curve", vdd, operating, edges, {}, f"Vavg vavg 0 {vmid:.4f}", edges[WARM_UP:])
    rows = closes(data, edges[WARM_UP:], vdd)
    if any(row is None for row in rows):
        raise BenchError(f"{sum(row is None for row in rows)} cycles of the curve run gave no first close")
    sweep = [row for row in rows if both(row)]
    missed = count - len(sweep)
    if len(sweep) < MIN_SWEEP:
        raise BenchError(f"{missed} of {count} cycles of the curve run missed the second close")
    clk1 = float(np.mean([row["t1"] - row["edge"] for row in rows]))

    # Reference phase that centres the second close, and v1 there for vavg
    phases = np.array([row["edge"] - FIRST_EDGE - round((row["edge"] - FIRST_EDGE) / T_REF) * T_REF
                       for row in sweep])
    shifts = np.array([row["offset2"] for row in sweep])
    centre2 = sampler_curve(shifts, [row["v2"] for row in sweep], vmid)[0]
    nearest = int(np.argmin(np.abs(shifts - centre2)))
    centre_phase = phases[nearest] + centre2 - shifts[nearest]
    order = np.argsort(phases)
    vavg = float(np.interp(centre_phase, phases[order], np.array([row["v1"] for row in sweep])[order]))

    # Sample gain per code from pairs of shifts about the centre. vavg starts there and runs nearly free, so
    # the averager is measured on the same cycles: normal mode under the gain pairs, fast mode under the
    # code-0 cycles at the end, whose second close does not depend on vavg.
    measured = sorted(set(GAIN_CODES if codes is None else codes) | {0})
    pair_codes = [code for code in measured if code != 0] + [0]
    shifts = [0.0] * WARM_UP + [shift for _ in pair_codes for shift in (SHIFT, -SHIFT)]
    shifts += [(SHIFT, -SHIFT)[index % 2] for index in range(FAST_CYCLES - 2)]
    gain_codes = [0] * WARM_UP + [code for code in pair_codes for _ in (0, 1)] + [0] * (FAST_CYCLES - 2)
    fast = [0] * (len(shifts) - FAST_CYCLES) + [1] * FAST_CYCLES
    main = len(shifts)
    delays = [DELAY_CODE] * main + [code for code, _ in PROBES]
    trims = [TRIM_CODE] * main + [trim for _, trim in PROBES]
    shifts += [-(code - DELAY_CODE) * PROBE_STEP for code, _ in PROBES]
    gain_codes += [0] * len(PROBES)
    fast += [1] * len(PROBES)
    edges = [FIRST_EDGE + index * T_REF + centre_phase + shift for index, shift in enumerate(shifts)]
    span = gain_span(sweep)
    # vavg starts on a source through 1 GOhm, whose pull over the run is 0.04% of the averager's own.
    # Set by .ic instead, the operating point once left clk2 stuck low for the whole run at tt.
    data = path_run(env, folder, "gain", vdd, operating, edges,
                    {"gain_codes": gain_codes, "delay_codes": delays, "trim_codes": trims, "fast": fast},
                    f"Vavg vavgs 0 {vavg:.5f}\nRavg vavgs vavg 1G", edges[WARM_UP:], tail=span, span=span)
    pairs = closes(data, edges[WARM_UP:], vdd)
    late = [index for index, row in enumerate(pairs) if both(row) and row["t2"] + READ_AFTER > row["edge"] + span]
    if late:
        raise BenchError(f"gain run cycles {late} closed clk2 after their paced window of {span * 1e9:.2f} ns")
    delay_table, base = probed_delays(pairs, gain_codes[WARM_UP:], main - WARM_UP)
    delay_codes = sorted(delay_table)
    delay_step = (delay_table[delay_codes[-1]] - delay_table[DELAY_CODE]) / (delay_codes[-1] - DELAY_CODE)
    if not 2e-12 < delay_step < 100e-12:
        raise BenchError(f"delay code step {delay_step * 1e12:.1f} ps is not plausible")
    spread = float(np.ptp(base[TRIM_CODE]))
    found = {}
    for code, high, low in zip(pair_codes, pairs[0::2], pairs[1::2]):
        if not (both(high) and both(low)):
            missed += 1
            continue
        # The replica edges repeat every output period, so a pair that straddles one is read modulo T_OUT
        moved = (high["edge"] - high["t1"] + high["offset1"]) - (low["edge"] - low["t1"] + low["offset1"])
        dtheta = 2 * math.pi / T_OUT * ((moved + T_OUT / 2) % T_OUT - T_OUT / 2)
        if abs(dtheta / (2 * math.pi / T_OUT * 2 * SHIFT) - 1) > 0.05:
            raise BenchError("a shifted pair did not sample the same replica edge")
        found.setdefault(code, []).append(((high["v2"] - low["v2"]) / dtheta, high, low))
    if 0 not in found:
        raise BenchError("code 0 gave no second close")
    gain = gain_table({code: float(np.mean([entry[0] for entry in entries])) for code, entries in found.items()},
                      measured, codes is None)
    average = averager(data, edges[:main] + [edges[main - 1] + T_REF], fast[:main] + [fast[main - 1]])

    # Curves from the sweep and the mean of the code-0 pairs, which lie either side of the centre
    for side in (1, 2):
        entries = [entry[side] for entry in found[0]]
        sweep.append({key: float(np.mean([entry[key] for entry in entries])) for key in ("offset1", "offset2", "v1", "v2")})
    centre1, axis1, curve1 = sampler_curve([row["offset1"] for row in sweep], [row["v1"] for row in sweep], vmid)
    centre2, axis2, curve2 = sampler_curve([row["offset2"] for row in sweep], [row["v2"] for row in sweep], vmid)
    trim = base_trim([float(np.mean(base[code])) for code in TRIM_CODES], ring_period, centre2 - centre1)
    return {
        "sampler_offset1_s": list(axis1), "sampler_v1": list(curve1),
        "sampler_offset2_s": list(axis2), "sampler_v2": list(curve2),
        "sample_gain_v_rad": gain, "gain_codes_measured": sorted(found), "delay_step_s": delay_step,
        "clk1_delay_s": clk1, "delay_codes": delay_codes, "delay_code_s": [delay_table[code] for code in delay_codes],
        "base_delay_s": float(np.mean(base[TRIM_CODE])), "base_delay_spread_s": spread,
        "missed_closes": missed, **trim, **average,
    }


def gain_span(sweep):
    """Paced window of the gain run: the curve run's latest second close, its read and a margin."""
    late = max(row["t2"] - row["edge"] for row in sweep)
    return min(late + READ_AFTER + PACE_MARGIN, PACE_SPAN)


def probed_delays(rows, gain_codes, main):
    """Delay per delay code against code 8, and base delays per trim, from the probes after row main.

    The reference is every code-0 row before the probes, all at delay code 8 and the gain run's trim.
    """
    references = [row for row, code in zip(rows[:main], gain_codes) if code == 0 and both(row)]
    probes = rows[main:]
    if len(probes) != len(PROBES) or not references:
        raise BenchError(f"{len(references)} code-0 rows and {len(probes)} probe rows where "
                         f"at least one and {len(PROBES)} were expected")
    missing = [PROBES[index] for index, row in enumerate(probes) if not both(row)]
    if missing:
        raise BenchError(f"probes (delay code, trim) {missing} gave no second close")
    start = float(np.mean([row["t1"] - row["edge"] for row in references]))
    delays = {DELAY_CODE: 0.0}
    base = {TRIM_CODE: [row["t2"] - row["t1"] for row in references]}
    for (code, trim), row in zip(PROBES, probes):
        if code != DELAY_CODE:
            delays[code] = row["t1"] - row["edge"] - start
        base.setdefault(trim, []).append(row["t2"] - row["t1"])
    if sorted(base) != TRIM_CODES:
        raise BenchError(f"probes cover base trims {sorted(base)}, not {TRIM_CODES}")
    return delays, base


def dac_units(code):
    """Degeneration conductance of the gain DAC in unit branches: bits 0 to 3 count twice while g4 is low."""
    return 2 * code if code < 16 else code + 15


def gain_table(measured, tried, interpolate=True):
    """Sample gain of all 32 codes from the codes tried, of which measured holds those that closed.

    Codes between two measured codes are interpolated on the DAC's conductance, which the bits set
    in unit branches. A code next to a tried code that gave no close stays without a gain, as does
    every code not tried when interpolate is false.
    """
    tried = sorted(set(tried))
    table = [None] * model.CODES
    for code in tried:
        if code in measured:
            table[code] = float(measured[code])
    if not interpolate:
        return table
    if tried[0] != 0 or tried[-1] != model.CODES - 1:
        raise BenchError(f"the gain codes {tried} do not span 0 to {model.CODES - 1}")
    closed = [code for code in tried if code in measured]
    if len(closed) < 2:
        raise BenchError("fewer than two gain codes closed")
    curve = PchipInterpolator([dac_units(code) for code in closed], [measured[code] for code in closed])
    for low, high in zip(tried, tried[1:]):
        if low in measured and high in measured:
            for code in range(low + 1, high):
                table[code] = float(curve(dac_units(code)))
    return table


def base_trim(delays, ring_period, lock_eps):
    """Base delay per trim code, its mean step, and the code the cold start takes.

    At lock v2 sits on vmid, and v1 sits there too where eps equals the offset of the second
    sampler's centre from the first's, so the cold start's trim is the code nearest that eps.
    """
    delays = np.asarray(delays, dtype=float)
    if delays.shape != (len(TRIM_CODES),) or not np.all(np.isfinite(delays)):
        raise BenchError(f"base delay needs one finite value for each of the {len(TRIM_CODES)} trim codes")
    # The trim is not binary-weighted in every bit, so the step is the slope of a line through all
    # codes, and the codes that add no delay are counted rather than refused.
    step = float(np.polyfit(TRIM_CODES, delays, 1)[0])
    if step <= 0:
        raise BenchError("the base delay does not grow with the trim code: "
                         + ", ".join(f"{value * 1e12:.1f}" for value in delays) + " ps")
    eps = delays - ring_period
    code = int(np.argmin(np.abs(eps - lock_eps)))
    return {"base_trim_s": delays.tolist(), "base_trim_step_s": step, "base_trim_code": code,
            "base_trim_steps_down": int(np.sum(np.diff(delays) <= 0)), "base_period_s": ring_period,
            "base_lock_eps_s": lock_eps}


# AVERAGER
def averager(data, edges, fast):
    """vavg time constants in cycles from a run where vavg runs free, one value read before each edge.

    The share after edge j reads the copy v1a that cycle j - 1 left, so each share has its own target.
    A share whose mode changed while its capacitor was reading is left out, as are the first two
    after power-up and those with v1a too close to vavg.
    """
    time, vavg, copy = data["time"], data["v(vavg)"], data["v(xdl.v1a)"]
    before = [float(np.interp(edge - 0.3e-9, time, vavg)) for edge in edges]
    target = [float(np.interp(edge - 0.3e-9, time, copy)) for edge in edges]
    found = {}
    for mode, name in ((0, "average_cycles"), (1, "average_fast_cycles")):
        kept = [index for index in range(2, len(edges) - 1)
                if fast[index] == fast[index - 1] == mode and abs(target[index] - before[index]) >= AVERAGE_MIN_V]
        if len(kept) < 2:
            raise BenchError(f"only {len(kept)} shares of the curve run measure the averager with fast = {mode}")
        try:
            found[name] = measure.time_constant([before[index] for index in kept],
                                                [before[index + 1] for index in kept],
                                                [target[index] for index in kept])
        except measure.MeasureError as error:
            raise BenchError(f"averager with fast = {mode}: {error}") from None
    return found


# PARAMETER TABLE
def process_cpu_seconds():
    """CPU time of this process and of every child it has waited for, the logic's simulator included."""
    own = resource.getrusage(resource.RUSAGE_SELF)
    return own.ru_utime + own.ru_stime + ngspice_cpu_seconds()


def ngspice_cpu_seconds():
    """CPU time of the ngspice runs so far, which unlike the wall time does not grow with the machine's load."""
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def measure_blocks(env, folder, codes=None):
    """Every block figure the model takes, measured at this corner through the signoff header and netlist.

    With codes given, the sample gain is measured at those codes and code 0 only, and every other
    code is left without a gain, which the model refuses to apply.
    """
    vdd = float(env["SIGNOFF_VDD"])
    temp = float(env["SIGNOFF_TEMP"])
    started = time.monotonic()
    marks = [ngspice_cpu_seconds()]
    hold, bias = hold_buffer(env, folder, vdd)
    marks.append(ngspice_cpu_seconds())
    env = dict(env, bias_hold=bias_hold(bias))
    rings = ring(env, folder, vdd)
    marks.append(ngspice_cpu_seconds())
    band, vint, reached = operating_point(rings)
    operating = (band, vint, rings["vfine_ref"])
    period = 1 / float(np.interp(vint, VINT_GRID, rings["band_hz"][band]))
    path = sampling_path(env, folder, vdd, operating, period, codes)
    marks.append(ngspice_cpu_seconds())
    elapsed = time.monotonic() - started
    cpu = marks[-1] - marks[0]
    parts = {name: round(after - before, 1) for name, before, after in zip(("hold", "ring", "path"), marks, marks[1:])}

    params = {
        "generated": "by benches/model.py through 'make params' from the block benches at this corner; do not edit",
        "corner": env["SIGNOFF_CORNER"], "vdd": vdd, "temp": temp, "vmid": vdd / 2,
        "replica_band": band, "replica_vint": vint, "replica_at_1ghz": reached,
        "measure_seconds": round(elapsed, 1), "measure_cpu_seconds": round(cpu, 1), "measure_cpu_parts_s": parts,
    }
    params.update(hold)
    params.update(rings)
    params.update(path)
    params["schedule_window_v"] = DESIGN["schedule_window_rad"] * model.slope(params, 1) * T_OUT / (2 * math.pi)
    params["vint_leakage_a"] = DESIGN["vint_leakage_a_hot"] if temp > 85 else DESIGN["vint_leakage_a"]
    params["recentre_v"] = DESIGN["recentre_hz"] / max(rings["k_coarse_hz_v"])
    for name in ("pump_a", "filter_r", "filter_c", "filter_c_ripple", "dead_zone_s", "pair_b_range_v",
                 "ring_tempco_per_k"):
        params[name] = DESIGN[name]
    params["design_values"] = sorted(list(DESIGN) + ["schedule_window_v", "recentre_v"])
    return model.check(params)


# FIGURES WITHOUT THE LOGIC
def figures(params):
    """Figures of the model that need no logic: loop factors at 1 GHz and the stability bound."""
    values = {"unreachable_channels": sum(not model.reachable(params, n) for n in model.N_RANGE)}
    values["a_sf"] = model.a_sf(params)
    values["k_sspd_v_rad"] = model.slope(params) / (2 * math.pi * 1e9)
    values["k_sspd1_v_rad"] = model.slope(params, 1) / (2 * math.pi * 1e9)
    values["eps_ps"] = model.base_error(params, params["base_trim_code"]) * 1e12
    values["base_trim_code"] = params["base_trim_code"]
    values["base_trim_step_ps"] = params["base_trim_step_s"] * 1e12
    values["lock_eps_ps"] = params["base_lock_eps_s"] * 1e12
    values["base_trim_steps_down"] = params["base_trim_steps_down"]
    values["base_trim_span_ps"] = (params["base_trim_s"][-1] - params["base_trim_s"][0]) * 1e12
    values["vavg_tau_cycles"] = params["average_cycles"]
    values["vavg_tau_fast_cycles"] = params["average_fast_cycles"]
    values["delay_step_ps"] = params["delay_step_s"] * 1e12
    values["hold_tau_ps"] = params["hold_tau_s"] * 1e12
    values["missed_closes"] = params["missed_closes"]
    if model.reachable(params, 20):
        band = model.band_for(params, 1e9)
        values["band_1ghz"] = band
        values["k_fine_mhz_v"] = abs(model.k_fine(params, band)) / 1e6
        values["alpha_1ghz"] = model.alpha(params, band, 1e9)
    closing = [code for code in range(model.CODES) if params["sample_gain_v_rad"][code] is not None]
    values["codes_without_close"] = model.CODES - len(closing)
    for code in closing:
        values[f"gamma_c{code:02d}"] = model.gamma(params, code)

    # Every code at every reachable channel bounds any table the logic can hold
    if len(closing) == model.CODES:
        every = {band: range(model.CODES) for band in model.channel_bands(params)}
        values["every_code_max_abs_z"] = model.schedule_max_abs_z(params, every)
    return values


# STEP AGAINST THE TRANSISTOR LOOP
STEP_CYCLES = 10
STEP_LAST = 10           # the loop bench's final mean is taken over its last 10 cycles
STEP_N = 20              # the loop bench runs at 1.0 GHz
PRESETS = ("band", "vint", "trim", "delay_code", "acquisition_code", "tracking_code", "v1", "v2", "step_rad",
           "cycles_after")


def step_presets(presets):
    """The loop bench's presets, checked; integers where the circuit takes a code."""
    if not isinstance(presets, dict):
        raise BenchError("presets must be a dict")
    missing = [name for name in PRESETS if name not in presets]
    if missing:
        raise BenchError(f"presets lack {', '.join(missing)}")
    checked = {}
    limits = {"band": 16, "trim": len(TRIM_CODES), "delay_code": 16, "acquisition_code": model.CODES,
              "tracking_code": model.CODES}
    for name, top in limits.items():
        value = presets[name]
        if isinstance(value, bool) or not isinstance(value, (int, np.integer)) or not 0 <= value < top:
            raise BenchError(f"preset {name} = {value!r} is not a code from 0 to {top - 1}")
        checked[name] = int(value)
    for name in ("vint", "v1", "v2", "step_rad"):
        try:
            checked[name] = float(presets[name])
        except (TypeError, ValueError):
            raise BenchError(f"preset {name} = {presets[name]!r} is not a number") from None
        if not math.isfinite(checked[name]):
            raise BenchError(f"preset {name} is not finite")
    if checked["step_rad"] == 0:
        raise BenchError("preset step_rad is zero")
    cycles = presets["cycles_after"]
    if isinstance(cycles, bool) or not isinstance(cycles, (int, np.integer)) or cycles < max(STEP_CYCLES, STEP_LAST):
        raise BenchError(f"preset cycles_after = {cycles!r} must be a count of at least {max(STEP_CYCLES, STEP_LAST)}")
    checked["cycles_after"] = int(cycles)
    return checked


def step_window(transistor_errors, step_index):
    errors = np.asarray(transistor_errors, dtype=float)
    if errors.ndim != 1:
        raise BenchError("transistor errors must be one value a cycle")
    if isinstance(step_index, bool) or not isinstance(step_index, (int, np.integer)) or step_index < 0:
        raise BenchError(f"step index {step_index!r} is not a cycle")
    window = errors[step_index:step_index + STEP_CYCLES]
    if window.size != STEP_CYCLES:
        raise BenchError(f"transistor errors hold {window.size} cycles from the step, {STEP_CYCLES} are needed")
    if not np.all(np.isfinite(window)):
        raise BenchError("a transistor error in the compared cycles is not finite")
    return window


def model_step(params, presets):
    """Model errors over the cycles after the step, against their own final mean as the loop bench takes it."""
    errors = model.step_response(params, presets["step_rad"], presets["cycles_after"], presets["acquisition_code"],
                                 presets["tracking_code"], n=STEP_N, band=presets["band"], trim=presets["trim"],
                                 delay_code=presets["delay_code"], held=(presets["v1"], presets["v2"]))
    return errors - float(np.mean(errors[-STEP_LAST:]))


def step_difference(transistor_window, model_errors, step_rad):
    """Largest model-to-transistor difference over the compared cycles, in percent of the step."""
    model_errors = np.asarray(model_errors, dtype=float)[:STEP_CYCLES]
    if model_errors.size != STEP_CYCLES or not np.all(np.isfinite(model_errors)):
        raise BenchError(f"the model gave no {STEP_CYCLES} finite errors after the step")
    return float(np.max(np.abs(model_errors - transistor_window)) / abs(step_rad) * 100)


def schedule_codes(acquisition, tracking):
    """Codes the schedule can apply after a step: both ends and the two ramp codes."""
    third = int((tracking - acquisition) / 3)
    two_thirds = int(2 * (tracking - acquisition) / 3)
    return sorted({acquisition, tracking, acquisition + third, acquisition + two_thirds})


def step_error_pct(env, folder, transistor_errors, step_index, presets):
    """Model against the transistor loop over the 10 cycles from step_index, in percent of the step.

    Measures only what the step needs at this corner (the sample gain at the schedule's codes)
    and returns the percentage with the model's errors per cycle.
    """
    presets = step_presets(presets)
    window = step_window(transistor_errors, step_index)
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_CORNER")
    missing = [name for name in names if not env.get(name)]
    if missing:
        raise BenchError(f"environment lacks {', '.join(missing)}")
    env = dict(env)
    env.setdefault("SIGNOFF_TEMP", os.environ.get("SIGNOFF_TEMP", ""))
    if not env["SIGNOFF_TEMP"]:
        raise BenchError("environment lacks SIGNOFF_TEMP")
    folder = Path(folder) / "model_step"
    folder.mkdir(parents=True, exist_ok=True)
    params = measure_blocks(env, folder, schedule_codes(presets["acquisition_code"], presets["tracking_code"]))
    (folder / "params.json").write_text(json.dumps(params, indent=1))
    errors = model_step(params, presets)
    return step_difference(window, errors, presets["step_rad"]), errors[:STEP_CYCLES]


# RESET TABLE
def reset_codes(path=ROOT / "rtl" / "schedule.sv"):
    """Acquisition and tracking codes of the reset table, from the schedule's parameters."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise BenchError(f"cannot read {path}: {error.strerror or error}") from None
    codes = []
    for name in ("RESET_ACQUISITION", "RESET_TRACKING"):
        found = re.findall(rf"parameter\s+logic\s*\[4:0\]\s*{name}\s*=\s*5'd(\d+)", text)
        if len(found) != 1:
            raise BenchError(f"{path}: {len(found)} definitions of {name} where one was expected")
        codes.append(int(found[0]))
    return tuple(codes)


def reset_table_max_abs_z(params, codes=None):
    """Largest |z| of the reset table in every band that serves a channel.

    The reset entries run at x0.35 while cold start measures alpha, and at the band's chosen range
    until trim replaces them, so both ranges count. The model's own range rule stands in for the
    logic's choice, which is not known before the logic runs.
    """
    codes = reset_codes() if codes is None else codes
    bands = model.channel_bands(params)
    table = model.table_codes({band: codes for band in bands})
    chosen = {band: fine_range for band, fine_range in model.channel_ranges(params).values()}
    return max(model.schedule_max_abs_z(params, table, {band: 0 for band in bands}),
               model.schedule_max_abs_z(params, table, chosen))


# LOGIC AGAINST THE MODEL
RTL = ["regs.sv", "sequencer.sv", "band_search.sv", "schedule.sv", "trim.sv", "monitor.sv", "panhold_logic.sv"]
SEEDS = [1, 2, 3]
# Cycle limits of a cold start and of a trim-only run. At a majority of 64 the cold start over
# N = 10 to 20 took 162 848 cycles at tt and a trim-only run, which trims two bands, about 40 000.
# The limits end a seed that cannot calibrate so that it fails with its reason, not on the bench's
# time limit.
CALIBRATE_CYCLES = 600_000
TRIM_CYCLES = 150_000


def run_logic(folder, params_path, seed, jitter_ps, trims=None, start_table=None):
    """Runs panhold_logic in Icarus through the cocotb harness with the model as its plant.

    Without trims this is the full run of one seed. With trims, a list of (seed, n), every trim-only
    run goes in one simulator process and the results come back merged by seed.
    """
    missing = [name for name in RTL if not (ROOT / "rtl" / name).exists()]
    if missing or not (ROOT / "panhold" / "harness.py").exists():
        raise BenchError(f"the logic is not there: {', '.join(missing) or 'panhold/harness.py'}")
    try:
        from cocotb_tools.runner import get_runner
    except ImportError:
        from cocotb.runner import get_runner
    from panhold import harness

    build = folder / "logic"
    top = harness.write_packed_top(build)
    runner = get_runner("icarus")
    runner.build(sources=[ROOT / "rtl" / name for name in RTL] + [top], hdl_toplevel="model_top", build_dir=build,
                 timescale=("1ps", "1ps"), always=False, log_file=folder / "logic_build.log")
    name = f"logic_seed{seed}" if trims is None else "logic_trims"
    results = folder / f"{name}.json"
    results.unlink(missing_ok=True)

    runner.test(hdl_toplevel="model_top", test_module="model_logic", testcase="model_runs" if trims is None else "model_trims",
                test_dir=BENCHES, build_dir=build, results_xml=str(folder / f"{name}.xml"), seed=seed,
                log_file=folder / f"{name}.log",
                extra_env={"PYTHONPATH": f"{ROOT}:{BENCHES}", "MODEL_PARAMS": str(params_path),
                           "MODEL_SEED": str(seed), "MODEL_JITTER_PS": str(jitter_ps),
                           "MODEL_RESULTS": str(results), "MODEL_TRIMS": json.dumps(trims or []),
                           "MODEL_START_TABLE": json.dumps(start_table or {}),
                           "MODEL_CALIBRATE_LIMIT": str(CALIBRATE_CYCLES if trims is None else TRIM_CYCLES)})
    if not results.exists():
        raise BenchError(f"the logic run {name} left no results; see {folder / (name + '.log')}")
    found = json.loads(results.read_text())
    if trims is None:
        return found
    if len(found) != len(trims):
        raise BenchError(f"the trim runs gave {len(found)} results for {len(trims)} trims")
    seeds = dict.fromkeys(seed for seed, _ in trims)
    return [merge_trims(seed, [run for run in found if run["seed"] == seed]) for seed in seeds]


def band_ranges(run):
    """Fine range of each band that the logic chose in a full run, as {band: range}."""
    if "fine_ranges" not in run:
        raise BenchError(f"seed {run.get('seed')} gives no fine ranges")
    return {int(band): fine_range for band, fine_range in run["fine_ranges"].items()}


def channel_points(run):
    """(n, band, fine range, tracking code) of each channel that a run trimmed or changed to."""
    if "trims" in run:
        return [(trim["n"], trim["band"], trim["fine_range"], trim["tracking_code"]) for trim in run["trims"]]
    trimmed = {int(band): codes for band, codes in run["trimmed_table"].items()}
    ranges = band_ranges(run)
    return [(change["n"], change["band"], ranges[change["band"]], trimmed[change["band"]][1])
            for change in run["channel_changes"]]


def channel_bandwidths(params, run):
    """Tracking bandwidth of each channel that a run trimmed or changed to, as (n, Hz or error text)."""
    found = []
    for n, band, fine_range, code in channel_points(run):
        try:
            found.append((n, model.bandwidth(*model.coefficients(params, band, n, code, fine_range))))
        except model.ModelError as error:
            found.append((n, f"N = {n}, band {band}: {error}"))
    return found


def worst_channels(params, run):
    """Channels of the full run with the lowest and highest tracking bandwidth, and any whose trim failed."""
    found = channel_bandwidths(params, run)
    numbers = [(bandwidth, n) for n, bandwidth in found if not isinstance(bandwidth, str)]
    chosen = {min(numbers)[1], max(numbers)[1]} if numbers else set()
    flags = run.get("trim_failed", 0)
    for change in run.get("channel_changes", []):
        if flags >> change["band"] & 1 or len(chosen) == 0:
            chosen.add(change["n"])
            break
    return sorted(chosen)


def merge_trims(seed, runs):
    """One result for a seed from its single-channel trim runs."""
    merged = {"seed": seed, "trims": [], "cycles": 0}
    for run in runs:
        merged["trims"] += run.get("trims", [])
        merged["cycles"] += run.get("cycles", 0)
        if "error" in run:
            merged["error"] = run["error"]
    return merged


def logic_figures(params, runs):
    """Worst figures over channels and seeds from the logic runs, and what kept any figure out.

    A figure that any run could not give is left out, so that its row fails rather than passing
    on the runs that did give it.
    """
    bandwidths, changes, tables, relocks, trim_failures, edges, restarts = [], [], [], [], [], [], []
    alphas = []
    problems, lost = [], set()
    for run in runs:
        # A trim-only run gives only bandwidths and trim failures, so its error withholds only those
        if "error" in run:
            problems.append(f"seed {run['seed']}: {run['error']}")
            lost.update(("bandwidth", "trim", "alpha") if "trims" in run
                        else ("bandwidth", "change", "relock", "edge", "restart", "alpha"))
            continue
        for n, bandwidth in channel_bandwidths(params, run):
            if isinstance(bandwidth, str):
                problems.append(f"seed {run['seed']}: {bandwidth}")
                lost.add("bandwidth")
            else:
                bandwidths.append(bandwidth)
        for n, band, fine_range, _ in channel_points(run):
            alphas.append(model.alpha(params, band, n * model.F_REF, fine_range))
        if "trims" in run:
            failed = 0
            for trim in run["trims"]:
                failed = max(failed, bin(trim["failed"]).count("1"))
            if failed:
                problems.append(f"seed {run['seed']}: trim failed in {failed} bands")
            trim_failures.append(failed)
            continue

        if run.get("unreachable"):
            problems.append(f"seed {run['seed']}: no band reaches N = {run['unreachable']}, so no change to them ran")
            lost.update(("change", "alpha"))
        trimmed = {int(band): codes for band, codes in run["trimmed_table"].items()}
        reset = {int(band): codes for band, codes in run["reset_table"].items()}
        ranges = band_ranges(run)
        for change in run["channel_changes"] + run.get("band_edges", []):
            if change["cycles"] is None:
                problems.append(f"seed {run['seed']}: N = {change['n']} did not lock and settle within the record")
                lost.add("change")
            else:
                changes.append(change["cycles"] * T_REF * 1e6)
        failed = bin(run["trim_failed"]).count("1")
        if failed:
            problems.append(f"seed {run['seed']}: trim failed in {failed} bands (flags {run['trim_failed']:#06x})")
        trim_failures.append(failed)
        # The reset entries run at x0.35 while alpha is measured and at the chosen range until trimmed
        for table, fine_ranges in ((reset, dict.fromkeys(ranges, 0)), (reset, ranges), (trimmed, ranges)):
            try:
                tables.append(model.schedule_max_abs_z(params, model.table_codes(table), fine_ranges))
            except model.ModelError as error:
                problems.append(f"seed {run['seed']}: gain table: {error}")
                lost.add("table")
        results = {}
        for edge in run.get("band_edges", []):
            if edge["cycles"] is None:
                problems.append(f"seed {run['seed']}: no lock at the band edge N = {edge['n']}, {edge['shift_k']:+.1f} K")
                lost.add("edge")
            edges.append(int(edge["band"] != edge["expected"]))
            results.setdefault(edge["n"], set()).add(edge["band"])
        single = sorted(n for n, bands in results.items() if len(bands) < 2)
        if not results or single:
            problems.append(f"seed {run['seed']}: the band edge did not give both band results"
                            + (f" at N = {single}" if single else ""))
            lost.add("edge")
        for restart in run.get("restarts", []):
            if restart["lock_cycles"] is None or restart["settle_cycles"] is None:
                problems.append(f"seed {run['seed']}: EN restart at N = {restart['n']} did not lock and settle")
                lost.add("restart")
            else:
                restarts.append((restart["lock_cycles"] + restart["settle_cycles"]) * T_REF * 1e6)
        if not run.get("restarts"):
            lost.add("restart")
        for relock in run["relocks"]:
            if relock.get("model") is None or "register" not in relock:
                problems.append(f"seed {run['seed']}: relock test at N = {relock['n']} gave no count")
                lost.add("relock")
            else:
                relocks.append(abs(relock["register"] - relock["model"]))

    values = {}
    if bandwidths and "bandwidth" not in lost:
        values["tracking_bw_min_mhz"] = min(bandwidths) / 1e6
        values["tracking_bw_max_mhz"] = max(bandwidths) / 1e6
    if changes and "change" not in lost:
        values["channel_change_us"] = max(changes)
    elif changes:
        values["channel_change_reached_us"] = max(changes)
    if tables and "table" not in lost:
        values["schedule_max_abs_z"] = max(tables)
    if relocks and "relock" not in lost:
        values["relock_count_error_cycles"] = max(relocks)
    if trim_failures and "trim" not in lost:
        values["trim_failed_bands"] = max(trim_failures)
    if edges and "edge" not in lost:
        values["band_edge_wrong_bands"] = sum(edges)
    if restarts and "restart" not in lost:
        values["en_restart_us"] = max(restarts)
    if alphas and "alpha" not in lost:
        values["alpha_min"] = min(alphas)
        values["alpha_max"] = max(alphas)
    return values, problems


def logic_runs(params, folder):
    """Runs the logic against the model over every case and prints the model's loop figures."""
    import model_logic
    folder.mkdir(parents=True, exist_ok=True)
    params_path = folder / "params.json"
    params_path.write_text(json.dumps(params, indent=1))
    print(f"model: {model.fine_source(params)}", file=sys.stderr)
    low, high = model.alpha_spread(params, model.channel_ranges(params))
    print(f"alpha_rule_min = {low:.6g}")
    print(f"alpha_rule_max = {high:.6g}")
    print("model: alpha_rule_min and alpha_rule_max take the model's own range rule, not the logic's choice",
          file=sys.stderr)

    # A reset table with a pole on or outside the unit circle fails its row whatever trim does later,
    # and the logic would only run into its cycle limit on a loop it cannot lock, so it is not run.
    reset = reset_table_max_abs_z(params)
    print(f"reset_table_max_abs_z = {reset:.6g}")
    if reset >= 1:
        print(f"schedule_max_abs_z = {reset:.6g}")
        print(f"model: a reset-table code has |z| = {reset:.3f}, an unstable loop, so the logic was not run "
              "and its figures are missing", file=sys.stderr)
        return

    # Jitter stands at the plan's budget until an estimate exists
    jitter_ps = model.JITTER_BUDGET_PS
    trim_jitter_ps = jitter_ps * model_logic.NOISE_SCALE
    print(f"injected_jitter_ps = {jitter_ps:g}")
    print(f"trim_majority = {model_logic.TRIM_MAJORITY}")
    print(f"trim_jitter_ps = {trim_jitter_ps:g}")
    print("model: injected jitter is the plan's 7 ps budget, not an estimate", file=sys.stderr)
    print(f"model: trim runs at a majority of {model_logic.TRIM_MAJORITY} votes, not the product's "
          f"{model_logic.PRODUCT_MAJORITY}, with the injected jitter scaled by the square root of "
          f"{model_logic.TRIM_MAJORITY}/{model_logic.PRODUCT_MAJORITY} to {trim_jitter_ps:g} ps while the logic "
          "calibrates, which keeps each decision's error probability", file=sys.stderr)
    started = time.monotonic()
    # Seed 1 runs every case. Seeds 2 and 3 repeat the trim under their own jitter at the channels
    # where seed 1 left the lowest and highest bandwidth, starting from seed 1's trimmed entries, because
    # the walk from the reset entries is seed 1's cold start. A seed 1 whose calibration fails ends the
    # runs, because the others would fail the same way.
    runs = [run_logic(folder, params_path, SEEDS[0], jitter_ps)]
    if "error" not in runs[0]:
        channels = worst_channels(params, runs[0])
        print(f"model: seeds {', '.join(map(str, SEEDS[1:]))} trim at N = {channels}", file=sys.stderr)
        trims = [(seed, n) for seed in SEEDS[1:] for n in channels]
        runs += run_logic(folder, params_path, SEEDS[1], jitter_ps, trims, runs[0]["trimmed_table"])
    print(f"logic_run_s = {time.monotonic() - started:.0f}")
    print(f"logic_run_cycles = {sum(run.get('cycles', 0) for run in runs)}")
    values, problems = logic_figures(params, runs)
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    for problem in problems:
        print(f"model: {problem}", file=sys.stderr)


def main():
    parser = argparse.ArgumentParser(description="Block measurements for the loop model, and the model's figures")
    parser.add_argument("--params", help="also write the parameter table to this path")
    parser.add_argument("--table", help="run only the logic, against this parameter table (a path or a corner)")
    parser.add_argument("--out", default=str(ROOT / "build" / "model_logic"), help="folder of a --table run")
    arguments = parser.parse_args()
    if arguments.table:
        params = model.load(arguments.table)
        before = process_cpu_seconds()
        logic_runs(params, Path(arguments.out).resolve() / params["corner"])
        print(f"logic_cpu_min = {(process_cpu_seconds() - before) / 60:.2f}")
        return

    env = environment()
    folder = Path(env["SIGNOFF_DIR"])
    params = measure_blocks(env, folder)
    text = json.dumps(params, indent=1)
    (folder / "params.json").write_text(text)
    if arguments.params:
        Path(arguments.params).write_text(text + "\n")
    print(f"block_measure_s = {params['measure_seconds']:.1f}")
    print(f"block_measure_cpu_s = {params['measure_cpu_seconds']:.1f}")
    for part, seconds in params["measure_cpu_parts_s"].items():
        print(f"{part}_cpu_min = {seconds / 60:.2f}")
    print(f"block_cpu_min = {params['measure_cpu_seconds'] / 60:.2f}")
    for name, value in figures(params).items():
        print(f"{name} = {value:.6g}")
    if os.environ.get("MODEL_BLOCKS_ONLY"):
        print("model: block measurements only, the logic was not run", file=sys.stderr)
        return
    before = process_cpu_seconds()
    logic_runs(params, folder)
    logic = process_cpu_seconds() - before
    print(f"logic_cpu_min = {logic / 60:.2f}")
    print(f"model_cpu_min = {(logic + params['measure_cpu_seconds']) / 60:.2f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, measure.MeasureError, model.ModelError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
