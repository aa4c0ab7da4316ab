#!/usr/bin/env python3
import argparse
import json
import math
import os
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from panhold import measure, model  # noqa: E402

BENCHES = ROOT / "benches"
T_OUT = 1e-9
T_REF = model.T_REF

# RING SWEEP
VINT_GRID = [0.5, 0.7, 0.9, 1.1, 1.3]
VINT_FINE = 0.9          # K_fine is taken at this vint in every band
DV2 = 0.1                # hold-node step for K_fine, each way
RING_SHORT = 14e-9
RING_LONG = 40e-9
RING_SETTLE = 4e-9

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
MIN_SWEEP = 15           # sweep cycles with both closes, of 20
SWEEP = [offset * 1e-12 for offset in range(-500, 500, 50)]
SHIFT = 30e-12
DELAY_CODE = 8
DELAY_PROBE = [6, 7, 9, 10]   # the codes that trim and the relock test reach from code 8
WARM_UP = 6
GAIN_WARM_UP = 10
TRIM_CODES = list(range(8))
TRIM_CODE = 4            # base trim of the sweep and gain runs
PACE_HZ = 7.31e9         # about 20 ps steps through each measured window
PACE_SPAN = 3.5e-9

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


def ngspice(folder, name, text):
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    log = folder / f"{name}.log"
    log.write_text(done.stdout + done.stderr)
    bad = [line for line in done.stdout.splitlines()
           if line.lower().startswith(("error", "fatal")) or "timestep too small" in line.lower()
           or "simulation(s) aborted" in line.lower()]
    if done.returncode != 0 or bad:
        raise BenchError(f"ngspice failed on {deck.name} (exit {done.returncode}): {bad[:3]}; see {log}")


def fill(template, env, **tokens):
    text = (BENCHES / template).read_text()
    tokens.update(HEADER=env["SIGNOFF_HEADER"], NETLIST=env["SIGNOFF_NETLIST"])
    for key, value in tokens.items():
        text = text.replace(f"@{key}@", str(value))
    if "@" in "".join(line for line in text.splitlines() if not line.startswith(("*", ".include"))):
        raise BenchError(f"{template}: a token is left unfilled")
    return text


def pwl(points):
    return "pwl(" + " ".join(f"{time:.6e} {value:.6g}" for time, value in points) + ")"


def bits(value, count, vdd):
    return [vdd * (value >> bit & 1) for bit in range(count)]


# HOLD BUFFER
def hold_buffer(env, folder, vdd):
    ngspice(folder, "hold", fill("model_hold.sp", env))
    dc = measure.read_wrdata(folder / "hold_dc.dat", ["v(vfa)"])
    step = measure.read_wrdata(folder / "hold_step.dat", ["v(vfb)", "v(clk)"])
    return hold_figures(dc["time"], dc["v(vfa)"], step["time"], step["v(vfb)"], step["v(clk)"], vdd)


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
def ring_cases(vmid):
    cases = []
    for band in range(16):
        for vint in VINT_GRID:
            cases.append((band, vint, vmid))
        cases += [(band, VINT_FINE, vmid - DV2), (band, VINT_FINE, vmid + DV2)]
    return cases


def ring_runs(cases, vdd, stop, name):
    lines = []
    for index, (band, vint, v2) in enumerate(cases):
        lines += [f"alter Vb{bit} dc = {level:g}" for bit, level in enumerate(bits(band, 4, vdd))]
        lines += [f"alter Vint dc = {vint:g}", f"alter Vv2 dc = {v2:g}", f"tran 20p {stop:.3e} 0 20p",
                  f"wrdata {name}_{index:03d}.dat v(p1) v(vfine)", "destroy all"]
    return "\n".join(lines)


def ring_frequency(data, vdd):
    """Frequency from the rising edges after start-up, or None where fewer than 3 are left."""
    rises = measure.crossings(data["time"], data["v(p1)"], vdd / 2, "rise")
    rises = rises[rises > RING_SETTLE]
    if rises.size < 3:
        return None
    return (rises.size - 1) / (rises[-1] - rises[0])


def ring(env, folder, vdd):
    """Band curves and K_fine; runs too slow for a short transient are repeated with a long one."""
    vmid = vdd / 2
    cases = ring_cases(vmid)
    results = {}
    pending = list(range(len(cases)))
    for stop, name in ((RING_SHORT, "ring"), (RING_LONG, "ring_long")):
        if not pending:
            break
        ngspice(folder, name, fill("model_ring.sp", env, RUNS=ring_runs([cases[i] for i in pending], vdd, stop, name)))
        left = []
        for position, case in enumerate(pending):
            data = measure.read_wrdata(folder / f"{name}_{position:03d}.dat", ["v(p1)", "v(vfine)"])
            frequency = ring_frequency(data, vdd)
            if frequency is None:
                left.append(case)
            else:
                results[case] = (frequency, float(np.mean(data["v(vfine)"][data["time"] > RING_SETTLE])))
        pending = left
    if pending:
        band, vint, v2 = cases[pending[0]]
        raise BenchError(f"band {band} at vint {vint} V gave fewer than 3 edges in {RING_LONG * 1e9:.0f} ns")

    bands = np.zeros((16, len(VINT_GRID)))
    fine = np.zeros((16, 2))
    vfine = np.zeros((16, 2))
    reference = []
    for index, (band, vint, v2) in enumerate(cases):
        frequency, level = results[index]
        if v2 == vmid:
            bands[band, VINT_GRID.index(vint)] = frequency
            reference.append(level)
        else:
            column = int(v2 > vmid)
            fine[band, column], vfine[band, column] = frequency, level
    return ring_figures(bands, fine, vfine, float(np.mean(reference)))


def ring_figures(bands, fine, vfine, vfine_ref):
    if np.any(np.diff(bands, axis=1) <= 0):
        band = int(np.flatnonzero(np.any(np.diff(bands, axis=1) <= 0, axis=1))[0])
        raise BenchError(f"band {band} does not speed up with vint: {bands[band] / 1e9}")
    k_fine = (fine[:, 1] - fine[:, 0]) / (vfine[:, 1] - vfine[:, 0])
    if np.any(k_fine >= 0):
        raise BenchError("a band runs faster at higher vfine, against the ring's design")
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
def edge_train(edges, vdd):
    points = [(0.0, 0.0)]
    for edge in edges:
        first = int(np.ceil((edge - BURST_BEFORE - EDGE_START) / T_OUT))
        last = int(np.floor((edge + BURST_AFTER - EDGE_START) / T_OUT))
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


def pacer(edges):
    gate = [(0.0, 0)]
    for edge in edges:
        gate += [(edge - 0.15e-9, 0), (edge - 0.1e-9, 1), (edge + PACE_SPAN, 1), (edge + PACE_SPAN + 0.05e-9, 0)]
    table = ", ".join(f"{time:.6e}, {value}" for time, value in gate)
    return ("* TIME STEP\n* The truncation error of this dummy capacitor holds the step near 20 ps through each\n"
            "* measured window, and the step may grow between them.\n"
            f"Bpace pace 0 V = pwl(time, {table}) * sin({2 * math.pi * PACE_HZ:.6e} * time)\nCpace pace 0 1p")


def band_sources(band, vdd):
    return "\n".join(f"Vb{bit} b{bit} 0 {level:g}" for bit, level in enumerate(bits(band, 4, vdd)))


def path_run(env, folder, name, vdd, operating, edges, codes, vavg, paced):
    band, vint, vfine = operating
    text = fill("model_path.sp", env, VINT=f"{vint:.4f}", VFINE=f"{vfine:.4f}", BANDS=band_sources(band, vdd),
                EDGE_PWL=edge_train(edges, vdd), REF_PWL=reference_source(edges, vdd),
                CODES=code_sources(edges, vdd, **codes), VAVG=f"{vavg:.5f}",
                PACER=pacer(paced), STOP=f"{edges[-1] + 4e-9:.6e}", NAME=name)
    ngspice(folder, name, text)
    return measure.read_wrdata(folder / f"{name}.dat", ["v(p1)", "v(clk1)", "v(clk2)", "v(v1)", "v(h2)"])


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


def closes(data, edges, vdd, skip_missing=False):
    """Both closes of each cycle; with skip_missing a cycle without both is left out (None)."""
    rows = []
    for edge in edges:
        try:
            t1 = one_crossing(data, "v(clk1)", vdd / 2, "fall", edge, edge + CLOSE_SPAN)
            t2 = one_crossing(data, "v(clk2)", vdd / 2, "fall", t1, edge + CLOSE_SPAN)
        except BenchError:
            if not skip_missing:
                raise
            rows.append(None)
            continue
        p1 = one_crossing(data, "v(p1)", vdd / 2, "rise", t1 - T_OUT, t1)
        p2 = one_crossing(data, "v(p1)", vdd / 2, "rise", t2 - T_OUT, t2)
        rows.append({"edge": edge, "t1": t1, "t2": t2, "offset1": t1 - p1, "offset2": t2 - p2,
                     "v1": float(np.interp(t1 + READ_AFTER, data["time"], data["v(v1)"])),
                     "v2": float(np.interp(t2 + READ_AFTER, data["time"], data["v(h2)"]))})
    return rows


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
    vmid = vdd / 2

    # Transfer curves at code 0 over one output period, then the delay-code probe and the base trims
    probe = len(DELAY_PROBE) + len(TRIM_CODES)
    offsets = [0.0] * WARM_UP + SWEEP + [0.0] * probe
    delays = [DELAY_CODE] * (WARM_UP + len(SWEEP)) + DELAY_PROBE + [DELAY_CODE] * len(TRIM_CODES)
    trims = [TRIM_CODE] * (WARM_UP + len(SWEEP) + len(DELAY_PROBE)) + TRIM_CODES
    edges = [FIRST_EDGE + index * T_REF + PHASE_GUESS + offset for index, offset in enumerate(offsets)]
    data = path_run(env, folder, "curve", vdd, operating, edges, {"delay_codes": delays, "trim_codes": trims},
                    vmid, edges[WARM_UP:])
    rows = closes(data, edges[WARM_UP:], vdd, skip_missing=True)
    missed = sum(row is None for row in rows)
    sweep = [row for row in rows[:len(SWEEP)] if row is not None]
    if len(sweep) < MIN_SWEEP or any(row is None for row in rows[len(SWEEP):]):
        raise BenchError(f"{missed} of {len(rows)} cycles of the curve run missed a close")
    centre1, axis1, curve1 = sampler_curve([row["offset1"] for row in sweep], [row["v1"] for row in sweep], vmid)
    centre2, axis2, curve2 = sampler_curve([row["offset2"] for row in sweep], [row["v2"] for row in sweep], vmid)
    clk1 = float(np.mean([row["t1"] - row["edge"] for row in sweep]))
    delay_rows = rows[len(SWEEP):len(SWEEP) + len(DELAY_PROBE)]
    delays = {DELAY_CODE: 0.0}
    delays.update({code: row["t1"] - row["edge"] - clk1 for code, row in zip(DELAY_PROBE, delay_rows)})
    delay_codes = sorted(delays)
    delay_step = (delays[DELAY_PROBE[-1]] - delays[DELAY_CODE]) / (DELAY_PROBE[-1] - DELAY_CODE)
    if not 2e-12 < delay_step < 100e-12:
        raise BenchError(f"delay code step {delay_step * 1e12:.1f} ps is not plausible")
    base = np.array([row["t2"] - row["t1"] for row in sweep])
    trim = base_trim([row["t2"] - row["t1"] for row in rows[-len(TRIM_CODES):]], ring_period, centre2 - centre1)

    # Reference phase that centres the second close, and v1 there for vavg
    phases = np.array([row["edge"] - FIRST_EDGE - round((row["edge"] - FIRST_EDGE) / T_REF) * T_REF
                       for row in sweep])
    centre_phase = phases[0] + (centre2 - sweep[0]["offset2"]) % T_OUT
    vavg = float(np.interp(centre_phase, phases, [row["v1"] for row in sweep]))

    # Sample gain per code, pairs of shifts about the centre
    measured = sorted(set(range(model.CODES) if codes is None else codes) | {0})
    shifts = [0.0] * GAIN_WARM_UP + [shift for _ in measured for shift in (SHIFT, -SHIFT)]
    codes = [0] * GAIN_WARM_UP + [code for code in measured for _ in (0, 1)]
    edges = [FIRST_EDGE + index * T_REF + centre_phase + shift for index, shift in enumerate(shifts)]
    data = path_run(env, folder, "gain", vdd, operating, edges, {"gain_codes": codes}, vavg, edges[GAIN_WARM_UP:])
    pairs = closes(data, edges[GAIN_WARM_UP:], vdd, skip_missing=True)
    gain = [None] * model.CODES
    for code, high, low in zip(measured, pairs[0::2], pairs[1::2]):
        if high is None or low is None:
            missed += 1
            continue
        dtheta = 2 * math.pi / T_OUT * ((high["edge"] - high["t1"] + high["offset1"])
                                        - (low["edge"] - low["t1"] + low["offset1"]))
        if abs(dtheta / (2 * math.pi / T_OUT * 2 * SHIFT) - 1) > 0.05:
            raise BenchError("a shifted pair did not sample the same replica edge")
        gain[code] = (high["v2"] - low["v2"]) / dtheta
    if gain[0] is None:
        raise BenchError("code 0 gave no second close")

    return {
        "sampler_offset1_s": list(axis1), "sampler_v1": list(curve1),
        "sampler_offset2_s": list(axis2), "sampler_v2": list(curve2),
        "sample_gain_v_rad": gain, "gain_codes_measured": measured, "delay_step_s": delay_step, "clk1_delay_s": clk1,
        "delay_codes": delay_codes, "delay_code_s": [delays[code] for code in delay_codes],
        "base_delay_s": float(np.mean(base)), "base_delay_spread_s": float(np.ptp(base)),
        "missed_closes": missed, **trim,
    }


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
AVERAGE_CYCLES = 12
AVERAGE_STEP = 0.2       # v1 above vavg's starting value, set in model_average.sp


def averager(env, folder, vdd, operating):
    band, vint, vfine = operating
    fast = [0] * AVERAGE_CYCLES + [1] * AVERAGE_CYCLES
    edges = [FIRST_EDGE + index * T_REF for index in range(len(fast))]
    ngspice(folder, "average", fill("model_average.sp", env, VINT=f"{vint:.4f}", VFINE=f"{vfine:.4f}",
                                    BANDS=band_sources(band, vdd), REF_PWL=reference_source(edges, vdd),
                                    CODES=code_sources(edges, vdd, fast=fast), STOP=f"{edges[-1] + T_REF:.6e}"))
    data = measure.read_wrdata(folder / "average.dat", ["v(vavg)", "v(xdl.v1a)"])
    before = [float(np.interp(edge - 1e-9, data["time"], data["v(vavg)"])) for edge in edges]
    # vavg relaxes towards the averager's own copy of v1, not towards the level-shifted v1b.
    target = float(np.interp(edges[-1] - 1e-9, data["time"], data["v(xdl.v1a)"]))
    # The first cycle of each mode is left out, because fast switches while its capacitor is reading.
    normal = time_constant(before[1:AVERAGE_CYCLES - 1], before[2:AVERAGE_CYCLES], target)
    quick = time_constant(before[AVERAGE_CYCLES + 1:-1], before[AVERAGE_CYCLES + 2:], target)
    return {"average_cycles": normal, "average_fast_cycles": quick}


def time_constant(before, after, target):
    """Time constant in cycles from one value per cycle relaxing towards target."""
    before = np.asarray(before, dtype=float)
    after = np.asarray(after, dtype=float)
    if before.shape != after.shape or before.size < 2:
        raise BenchError("the averager needs two or more cycles of before and after values")
    distance = target - before
    if np.any(np.abs(distance) < 1e-3):
        raise BenchError("vavg starts too close to v1 to measure its time constant")
    kept = (target - after) / distance
    if not np.all((kept > 0) & (kept < 1)):
        raise BenchError("vavg does not relax towards v1 in every cycle")
    return float(-1 / np.mean(np.log(kept)))


# PARAMETER TABLE
def measure_blocks(env, folder, codes=None):
    """Every block figure the model takes, measured at this corner through the signoff header and netlist.

    With codes given, the sample gain is measured at those codes and code 0 only, and every other
    code is left without a gain, which the model refuses to apply.
    """
    vdd = float(env["SIGNOFF_VDD"])
    temp = float(env["SIGNOFF_TEMP"])
    started = time.monotonic()
    hold = hold_buffer(env, folder, vdd)
    rings = ring(env, folder, vdd)
    band, vint, reached = operating_point(rings)
    operating = (band, vint, rings["vfine_ref"])
    period = 1 / float(np.interp(vint, VINT_GRID, rings["band_hz"][band]))
    path = sampling_path(env, folder, vdd, operating, period, codes)
    average = averager(env, folder, vdd, operating)
    elapsed = time.monotonic() - started

    params = {
        "generated": "by benches/model.py through 'make params' from the block benches at this corner; do not edit",
        "corner": env["SIGNOFF_CORNER"], "vdd": vdd, "temp": temp, "vmid": vdd / 2,
        "replica_band": band, "replica_vint": vint, "replica_at_1ghz": reached,
        "measure_seconds": round(elapsed, 1),
    }
    params.update(hold)
    params.update(rings)
    params.update(path)
    params.update(average)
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
        values["k_fine_mhz_v"] = abs(params["k_fine_hz_v"][band]) / 1e6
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


# LOGIC AGAINST THE MODEL
RTL = ["regs.sv", "sequencer.sv", "band_search.sv", "schedule.sv", "trim.sv", "monitor.sv", "panhold_logic.sv"]
SEEDS = [1, 2, 3]


def run_logic(folder, params_path, seed, jitter_ps, channel=None):
    """Runs panhold_logic in Icarus through the cocotb harness with the model as its plant."""
    missing = [name for name in RTL if not (ROOT / "rtl" / name).exists()]
    if missing or not (ROOT / "panhold" / "harness.py").exists():
        raise BenchError(f"the logic is not there: {', '.join(missing) or 'panhold/harness.py'}")
    try:
        from cocotb_tools.runner import get_runner
    except ImportError:
        from cocotb.runner import get_runner
    build = folder / "logic"
    runner = get_runner("icarus")
    runner.build(sources=[ROOT / "rtl" / name for name in RTL], hdl_toplevel="panhold_logic", build_dir=build,
                 timescale=("1ps", "1ps"), always=False, log_file=folder / "logic_build.log")
    name = f"logic_seed{seed}" if channel is None else f"logic_seed{seed}_n{channel}"
    results = folder / f"{name}.json"
    results.unlink(missing_ok=True)

    runner.test(hdl_toplevel="panhold_logic", test_module="model_logic", test_dir=BENCHES, build_dir=build,
                results_xml=str(folder / f"{name}.xml"), seed=seed, log_file=folder / f"{name}.log",
                extra_env={"PYTHONPATH": f"{ROOT}:{BENCHES}", "MODEL_PARAMS": str(params_path),
                           "MODEL_SEED": str(seed), "MODEL_JITTER_PS": str(jitter_ps),
                           "MODEL_RESULTS": str(results), "MODEL_TRIM_CHANNEL": "" if channel is None else str(channel)})
    if not results.exists():
        raise BenchError(f"the logic run with seed {seed} left no results; see {build}")
    return json.loads(results.read_text())


def channel_bandwidths(params, run):
    """Tracking bandwidth of each channel that a run trimmed or changed to, as (n, Hz or error text)."""
    if "trims" in run:
        visited = [(trim["n"], trim["band"], trim["tracking_code"]) for trim in run["trims"]]
    else:
        trimmed = {int(band): codes for band, codes in run["trimmed_table"].items()}
        visited = [(change["n"], change["band"], trimmed[change["band"]][1]) for change in run["channel_changes"]]
    found = []
    for n, band, code in visited:
        try:
            found.append((n, model.bandwidth(*model.coefficients(params, band, n, code))))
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
    merged = {"seed": seed, "trims": []}
    for run in runs:
        merged["trims"] += run.get("trims", [])
        if "error" in run:
            merged["error"] = run["error"]
    return merged


def logic_figures(params, runs):
    """Worst figures over channels and seeds from the logic runs, and what kept any figure out.

    A figure that any run could not give is left out, so that its row fails rather than passing
    on the runs that did give it.
    """
    bandwidths, changes, tables, relocks, trim_failures, edges, restarts = [], [], [], [], [], [], []
    problems, lost = [], set()
    for run in runs:
        if "error" in run:
            problems.append(f"seed {run['seed']}: {run['error']}")
            lost.update(("bandwidth", "change", "relock", "edge", "restart"))
            continue
        for n, bandwidth in channel_bandwidths(params, run):
            if isinstance(bandwidth, str):
                problems.append(f"seed {run['seed']}: {bandwidth}")
                lost.add("bandwidth")
            else:
                bandwidths.append(bandwidth)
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
            lost.add("change")
        trimmed = {int(band): codes for band, codes in run["trimmed_table"].items()}
        reset = {int(band): codes for band, codes in run["reset_table"].items()}
        for change in run["channel_changes"]:
            if change["cycles"] is None:
                problems.append(f"seed {run['seed']}: N = {change['n']} did not settle within the record")
                lost.add("change")
            else:
                changes.append(change["cycles"] * T_REF * 1e6)
        failed = bin(run["trim_failed"]).count("1")
        if failed:
            problems.append(f"seed {run['seed']}: trim failed in {failed} bands (flags {run['trim_failed']:#06x})")
        trim_failures.append(failed)
        for table in (reset, trimmed):
            try:
                tables.append(model.schedule_max_abs_z(params, model.table_codes(table)))
            except model.ModelError as error:
                problems.append(f"seed {run['seed']}: gain table: {error}")
                lost.add("table")
        for edge in run.get("band_edges", []):
            if edge["cycles"] is None:
                problems.append(f"seed {run['seed']}: no lock at the band edge N = {edge['n']}, {edge['shift_k']:+.1f} K")
                lost.add("edge")
            edges.append(int(edge["band"] != edge["expected"]))
        if len({edge["band"] for edge in run.get("band_edges", [])}) < 2:
            problems.append(f"seed {run['seed']}: the band edge did not give both band results")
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
    if trim_failures:
        values["trim_failed_bands"] = max(trim_failures)
    if edges and "edge" not in lost:
        values["band_edge_wrong_bands"] = sum(edges)
    if restarts and "restart" not in lost:
        values["en_restart_us"] = max(restarts)
    return values, problems


def main():
    parser = argparse.ArgumentParser(description="Block measurements for the loop model, and the model's figures")
    parser.add_argument("--params", help="also write the parameter table to this path")
    arguments = parser.parse_args()

    env = environment()
    folder = Path(env["SIGNOFF_DIR"])
    params = measure_blocks(env, folder)
    text = json.dumps(params, indent=1)
    (folder / "params.json").write_text(text)
    if arguments.params:
        Path(arguments.params).write_text(text + "\n")
    print(f"block_measure_s = {params['measure_seconds']:.1f}")
    for name, value in figures(params).items():
        print(f"{name} = {value:.6g}")
    if os.environ.get("MODEL_BLOCKS_ONLY"):
        print("model: block measurements only, the logic was not run", file=sys.stderr)
        return

    # Jitter stands at the plan's budget until an estimate exists
    jitter_ps = model.JITTER_BUDGET_PS
    print(f"injected_jitter_ps = {jitter_ps:g}")
    print("model: injected jitter is the plan's 7 ps budget, not an estimate", file=sys.stderr)
    started = time.monotonic()
    # Seed 1 runs every case. Seeds 2 and 3 repeat the trim under their own jitter at the channels
    # where seed 1 left the lowest and highest bandwidth. A seed 1 whose calibration fails ends the
    # runs, because the others would fail the same way.
    runs = [run_logic(folder, folder / "params.json", SEEDS[0], jitter_ps)]
    if "error" not in runs[0]:
        channels = worst_channels(params, runs[0])
        print(f"model: seeds {', '.join(map(str, SEEDS[1:]))} trim at N = {channels}", file=sys.stderr)
        for seed in SEEDS[1:]:
            trims = [run_logic(folder, folder / "params.json", seed, jitter_ps, n) for n in channels]
            runs.append(merge_trims(seed, trims))
    print(f"logic_run_s = {time.monotonic() - started:.0f}")
    values, problems = logic_figures(params, runs)
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    for problem in problems:
        print(f"model: {problem}", file=sys.stderr)


if __name__ == "__main__":
    try:
        main()
    except (BenchError, measure.MeasureError, model.ModelError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
