#!/usr/bin/env python3
import copy
import json
import math
import os
import re
import shutil
import subprocess
import sys
import time
import xml.etree.ElementTree as ElementTree
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

import cocotb  # noqa: E402
from cocotb.triggers import Timer  # noqa: E402

from panhold.harness import Harness, write_packed_top  # noqa: E402

try:
    from panhold import model
    MODEL_ERROR = None
except ImportError as error:
    model = None
    MODEL_ERROR = f"panhold.model cannot be imported: {error}"

RTL = ["regs.sv", "sequencer.sv", "band_search.sv", "schedule.sv", "trim.sv", "monitor.sv", "panhold_logic.sv"]
OUTPUTS = 18
JITTER_PS = 7.0
F_REF = 50e6

# REGISTERS
N, CONTROL, STATUS, WINDOW, EXCURSION, RELOCK, BAND = 0x0, 0x1, 0x2, 0x3, 0x4, 0x5, 0x6
INDEX, TABLE, BASE_TRIM, FAIL_LOW, FAIL_HIGH, CAL_FIRST, CAL_LAST, STATE = 0x7, 0x8, 0x9, 0xA, 0xB, 0xC, 0xD, 0xE
TRIM = 0xF
START, CALIBRATE, RELOCK_TEST, CLEAR = 0x01, 0x02, 0x04, 0x08
LOCK, LOL, BUSY, TRIM_FAILURE, BAD_WRITE = 0x01, 0x02, 0x04, 0x08, 0x10
STATE_LOCKED = 8
RESET_ACQUISITION, RESET_TRACKING = 16, 17
DELAY_NOMINAL, DELAY_STEPPED = 8, 10
TRIM_EVALUATE, TRIM_RANGE_CHOICE = 3, 6
MAJORITY_PRODUCT, MAJORITY_QUICK = 4, 1      # TRIM field, 64 votes a unit

# A trim at the quick majority sees the jitter scaled by the square root of the majorities, which
# keeps the error probability of each decision.
QUICK_JITTER_PS = JITTER_PS * math.sqrt(MAJORITY_QUICK / MAJORITY_PRODUCT)
RESET_RANGE = 0

# The range measurement, once its limits take the first close's reading into account, read alpha
# within 3% of the model's own at ss and ff and up to 10% high at tt above 1.4 in noise-free runs.
# The threshold codes of the three samples and the in-loop noise add about 4%, so a range is
# accepted within 10% of a limit.
ALPHA_TOLERANCE = 0.10


# PARAMETERS AND LOOPS
def load_params(corner):
    if model is None:
        raise RuntimeError(MODEL_ERROR)
    folder = os.environ.get("PANHOLD_PARAMS")
    return model.load(Path(folder) / f"{corner}.json" if folder else corner)


def window_code(params):
    """Loss-of-lock window: three times the in-loop noise on v1 at the jitter budget, 2 mV a code."""
    noise = model.slope(params) * JITTER_PS * 1e-12
    return max(15, min(63, round(3 * noise / 2e-3)))


def k_sspd(params, n):
    return model.slope(params) / (2 * math.pi * n * F_REF)


def search_bottom(params, band, shift=0.0):
    """Band bottom as the search sees it: vint at the bottom of its range, hold nodes at vmid."""
    loop = model.Loop(params, seed=1, jitter_ps=0)
    loop.set_temperature_shift(shift)
    return loop.frequency(band, params["vint_min"], loop.follower(params["vmid"]))


def acceptable_bands(params, n, shift=0.0):
    """Bands the search may pick: the model's, or the next slower one while the bottom is within one count."""
    band = model.band_for(params, n * F_REF, shift)
    if band < 15 and search_bottom(params, band, shift) > n * F_REF * (1 - 1.6 / 64):
        return {band, band + 1}
    return {band}


def step_ratio(params, band, n, code, fine_range=3, settle=60):
    """Third over second sample of v1 - vavg after a two-code delay step, noise-free, from a preset lock."""
    loop = model.Loop(params, seed=1, jitter_ps=0)
    controls = loop.preset_lock(n, band, code, fine_range=fine_range)
    for _ in range(settle):
        loop.reference_edge(controls)
    base = loop.v1 - loop.vavg
    controls = dict(controls, delay_code=controls["delay_code"] + 2)
    samples = []
    for _ in range(3):
        loop.reference_edge(controls)
        samples.append(loop.v1 - loop.vavg - base)
    if abs(samples[1]) < 1e-3:
        raise ValueError(f"second sample after the step is {samples[1] * 1e3:.2f} mV, too small for a ratio")
    return samples[2] / samples[1]


def model_codes(params, band, n, fine_range):
    """Acquisition and tracking codes whose noise-free step ratios lie nearest 0 and 0.62, among the stable codes."""
    ratios = {}
    for code in range(32):
        if model.pole_magnitude(*model.coefficients(params, band, n, code, fine_range)) >= 1:
            continue
        try:
            ratios[code] = step_ratio(params, band, n, code, fine_range)
        except ValueError:
            continue
    acquisition = min(ratios, key=lambda code: abs(ratios[code]))
    tracking = min(ratios, key=lambda code: abs(ratios[code] - 0.62))
    return acquisition, tracking


def reachable(params, channels):
    found = []
    for n in channels:
        try:
            model.band_for(params, n * F_REF)
            found.append(n)
        except model.ModelError:
            pass
    return found


async def bring_up(dut, params, n, jitter_ps=JITTER_PS, seed=1, limit=2000, before_start=None):
    loop = model.Loop(params, seed=seed, jitter_ps=jitter_ps)
    if before_start:
        before_start(loop)
    harness = Harness(dut, loop)
    await harness.start()
    dut.en.value = 1
    await harness.write(WINDOW, window_code(params))
    await harness.write(N, n)
    await harness.write(CONTROL, START)
    taken = await harness.wait_for(lambda controls: controls["lock"], limit)
    if taken is None:
        harness.stop()
        raise AssertionError(f"no lock within {limit} cycles of the start at N = {n}")
    return harness, loop


async def change_channel(harness, n, limit):
    began = harness.cycle
    await harness.write(N, n)
    taken = await harness.wait_for(lambda controls: not controls["lock"], 10)
    if taken is None:
        raise AssertionError(f"lock stayed high after the change to N = {n}")
    if await harness.wait_for(lambda controls: controls["lock"], limit) is None:
        raise AssertionError(f"no lock within {limit} cycles of the change to N = {n}")
    return harness.cycle - began


class Trace:
    def __init__(self, harness):
        self.entries = []
        harness.observers.append(lambda cycle, controls, sense: self.entries.append((cycle, controls, sense)))

    def since(self, cycle):
        return [entry for entry in self.entries if entry[0] > cycle]

    def phases(self, cycle):
        """Runs of the sequencer's outputs since cycle, for a failure message."""
        runs = []
        for _, controls, sense in self.since(cycle):
            key = (f"band {controls['band']}" + "".join(
                f" {name}" for name in ("ring_en", "vint_preset", "pump_en", "sample_en", "lock") if controls[name])
                + (" stepped" if controls["delay_code"] != DELAY_NOMINAL else "")
                + "".join(f" {name}" for name in ("vint_high", "vint_low") if sense[name]))
            if runs and runs[-1][0] == key:
                runs[-1][1] += 1
            else:
                runs.append([key, 1])
        return "; ".join(f"{key} x{count}" for key, count in runs[:40])


def outside_run(errors, settled, gain, window_v):
    """Samples after a step, from the first, whose error (rad) times gain (V/rad) lies outside +-window_v."""
    if not errors:
        raise ValueError("no samples after the step")
    if not (gain > 0 and window_v > 0) or any(math.isnan(error) for error in [settled] + list(errors)):
        raise ValueError("gain, window or an error sample is not usable")
    for count, error in enumerate(errors):
        if abs(error - settled) * gain <= window_v:
            return count
    raise ValueError(f"the error stays outside the window for all {len(errors)} samples")


# CASES
RESULTS = Path(os.environ.get("LOGIC_BENCH_RESULTS", "logic_cases.jsonl"))
CASES = []


def case(corner):
    def wrap(function):
        async def test(dut):
            began = time.perf_counter()
            try:
                detail = await function(dut)
            except Exception as error:
                record(function.__name__, corner, False, f"{type(error).__name__}: {error}", began)
                raise
            record(function.__name__, corner, True, detail or "", began)

        test.__name__ = test.__qualname__ = function.__name__
        CASES.append(function.__name__)
        return cocotb.test()(test)
    return wrap


def record(name, corner, passed, detail, began):
    with RESULTS.open("a") as stream:
        stream.write(json.dumps({"case": name, "corner": corner, "passed": passed, "detail": detail,
                                 "seconds": round(time.perf_counter() - began, 1)}) + "\n")


@case("tt")
async def register_access(dut):
    harness = Harness(dut, model.Loop(load_params("tt"), seed=1, jitter_ps=0))
    await harness.start()
    expected = {N: 20, STATUS: 0, WINDOW: 30, BAND: 0, BASE_TRIM: 4, CAL_FIRST: 10, CAL_LAST: 20, FAIL_LOW: 0,
                FAIL_HIGH: 0, TRIM: MAJORITY_PRODUCT}
    for address, value in expected.items():
        read = await harness.read(address)
        assert read == value, f"register {address:#x} reads {read} after reset, not {value}"

    for address, value in [(N, 12), (WINDOW, 40), (BASE_TRIM, 3), (CAL_FIRST, 11), (CAL_LAST, 19), (TRIM, 8),
                           (INDEX, 0x13)]:
        await harness.write(address, value)
        assert await harness.read(address) == value, f"register {address:#x} did not take {value}"
    await harness.write(TABLE, 21)
    assert await harness.read(TABLE) == 21, "table entry of band 3, tracking end"
    await harness.write(INDEX, 0x03)
    assert await harness.read(TABLE) == RESET_ACQUISITION, "acquisition end of band 3 moved"

    refused = [(TRIM, 0), (TRIM, 9), (TRIM, 0x81), (N, 9), (N, 21), (WINDOW, 14), (WINDOW, 64), (TABLE, 32),
               (BASE_TRIM, 8), (CAL_FIRST, 25), (STATUS, 0xFF), (RELOCK, 1), (CONTROL, 0x10)]
    for address, value in refused:
        before = [await harness.read(a) for a in range(16)]
        await harness.write(address, value)
        after = [await harness.read(a) for a in range(16)]
        assert after[STATUS] & BAD_WRITE, f"write of {value} to {address:#x} not flagged"
        after[STATUS] &= ~BAD_WRITE
        assert before == after, f"refused write of {value} to {address:#x} changed a register"
        await harness.write(CONTROL, CLEAR)
        assert not await harness.read(STATUS) & BAD_WRITE, "clear left the bad-write flag"
    return f"{len(refused)} refused writes flagged, none changed a register"


@case("ss")
async def channel_changes(dut):
    params = load_params("ss")
    channels = reachable(params, (10, 14, 18, 12, 20))
    assert len(channels) >= 3, f"fewer than three channels reachable at ss: {channels}"
    harness, loop = await bring_up(dut, params, channels[0])
    times = []
    for n in channels[1:]:
        cycles = await change_channel(harness, n, 1000)
        times.append(cycles / F_REF * 1e6)
        band = await harness.read(BAND)
        assert band in acceptable_bands(params, n), f"N = {n} in band {band}"
    worst = max(times)
    assert worst <= 10.0, f"channel change took {worst:.2f} us, limit 10 us ({times})"
    return "lock after " + ", ".join(f"{t:.2f} us" for t in times)


@case("ff")
async def band_edge_counts(dut):
    params = load_params("ff")
    n = 15
    target = n * F_REF
    band = model.band_for(params, target)
    tempco = params["ring_tempco_per_k"]

    def shift_for(ratio):
        low, high = -200.0, 200.0
        for _ in range(60):
            middle = (low + high) / 2
            value = search_bottom(params, band, middle) / target - ratio
            if (value > 0) == (tempco > 0):
                high = middle
            else:
                low = middle
        return (low + high) / 2

    above, below = shift_for(1 + 0.8 / 64), shift_for(1 - 1.6 / 64)
    harness, loop = await bring_up(dut, params, n, before_start=lambda loop: loop.set_temperature_shift(above))
    first = await harness.read(BAND)
    assert first == band + 1, f"bottom 0.8 counts above the target: band {first}, expected {band + 1}"

    loop.set_temperature_shift(below)
    await change_channel(harness, n - 1, 1500)
    await change_channel(harness, n, 1500)
    second = await harness.read(BAND)
    assert second == band, f"bottom 1.6 counts below the target: band {second}, expected {band}"
    return f"N = {n}: band {first} at {above:+.1f} K, band {second} at {below:+.1f} K"


@case("tt")
async def enable_gap_with_temperature(dut):
    params = load_params("tt")
    tempco = params["ring_tempco_per_k"]
    choices = []
    for n in reachable(params, range(10, 21)):
        band = model.band_for(params, n * F_REF)
        if band < 15 and acceptable_bands(params, n) == {band}:
            shift = (n * F_REF * 1.03 / search_bottom(params, band) - 1) / tempco
            choices.append((abs(shift), shift, n, band))
    _, shift, n, band = min(choices)
    assert abs(shift) <= 100, f"no channel whose band moves with less than 100 K ({shift:.0f} K)"

    harness, loop = await bring_up(dut, params, n)
    trace = Trace(harness)

    # plain gap: restart from the stored band
    await harness.set_enable(0)
    await harness.cycles(100)
    assert not int(dut.lol.value), "loss of lock set while parked"
    began = harness.cycle
    await harness.set_enable(1)
    taken = await harness.wait_for(lambda controls: controls["lock"], 1500)
    assert taken is not None, "no lock after a plain EN gap"
    searched = any(controls["vint_preset"] for _, controls, _ in trace.since(began + 40))
    assert not searched, "a plain EN gap with N unchanged searched again"
    plain = harness.cycle - began

    # gap with the stored band's bottom moved above the target
    await harness.set_enable(0)
    await harness.cycles(50)
    loop.set_temperature_shift(shift)
    began = harness.cycle
    await harness.set_enable(1)
    taken = await harness.wait_for(lambda controls: controls["lock"], 3000)
    assert taken is not None, f"no lock after the EN gap with {shift:+.0f} K"
    # The railed helper moves to the slower neighbour at once, and searches only if that rails too
    searched = any(controls["vint_preset"] for _, controls, _ in trace.since(began + 40))
    now = await harness.read(BAND)
    assert now == band + 1, f"band {now} after the gap, expected {band + 1}: {trace.phases(began)}"
    return (f"N = {n}: plain restart {plain} cycles; {shift:+.0f} K moved band {band} to {now} in {taken} cycles, "
            f"{'with' if searched else 'without'} a search")


@case("tt")
async def ratcheted_window(dut):
    params = load_params("tt")
    n = 20
    band = model.band_for(params, n * F_REF)
    acquisition, tracking = model_codes(params, band, n, RESET_RANGE)

    loop = model.Loop(params, seed=1, jitter_ps=0.0)
    harness = Harness(dut, loop)
    await harness.start()
    dut.en.value = 1
    for end, code in ((0, acquisition), (1, tracking)):
        await harness.write(INDEX, end << 4 | band)
        await harness.write(TABLE, code)
    await harness.write(WINDOW, window_code(params))
    await harness.write(N, n)
    await harness.write(CONTROL, START)
    assert await harness.wait_for(lambda controls: controls["lock"], 2000) is not None, "no lock at N = 20"
    window = window_code(params)
    trace = Trace(harness)
    await harness.cycles(150)
    step_s = (math.pi / 4) / (2 * math.pi * n * F_REF)
    settles = []
    for index in range(12):
        reference = [sense["error_rad"] for _, _, sense in trace.entries[-10:]]
        settled = sum(reference) / len(reference)
        began = harness.cycle
        loop.shift_reference(step_s if index % 2 == 0 else -step_s)
        await harness.cycles(60)
        errors = [sense["error_rad"] - settled for _, _, sense in trace.since(began)]
        outside = [k for k, error in enumerate(errors) if abs(error) > 0.05]
        settles.append(outside[-1] + 1 if outside else 0)
    excursion = await harness.read(EXCURSION)
    assert excursion > window, f"excursion {excursion} did not ratchet above the window {window}"
    assert max(settles) <= 8, f"pi/4 steps settle in {settles} cycles with the window ratcheted to {excursion}"
    return (f"codes {acquisition}/{tracking} in band {band}; excursion {excursion} codes against a window of "
            f"{window}; settled in {settles} cycles")


@case("tt")
async def jitter_and_slip(dut):
    params = load_params("tt")
    harness, loop = await bring_up(dut, params, 20)
    await harness.write(CONTROL, CLEAR)
    pulses = []
    harness.observers.append(lambda cycle, controls, sense: pulses.append(
        controls["recentre_up"] + controls["recentre_down"]))
    await harness.cycles(20000)
    status = await harness.read(STATUS)
    assert not status & LOL, "loss of lock in 20000 locked cycles with the budget jitter"
    assert status & LOCK, "lock dropped in the locked run"

    loop.set_temperature_shift(20.0)
    for _ in range(400):
        await harness.cycles(1)
        if int(dut.lol.value):
            break
    assert int(dut.lol.value), "no loss of lock after a 20 K frequency slip"
    return f"20000 cycles without loss of lock ({sum(pulses)} re-centring pulses); slip flagged"


@case("tt, ss, ff")
async def relock_count(dut):
    results, problems = [], []
    for corner in ("tt", "ss", "ff"):
        try:
            results.append(await relock_at(dut, corner))
        except Exception as error:
            problems.append(f"{corner}: {type(error).__name__}: {error}")
        await Timer(100, unit="ns")
    misses = [r for r in results if abs(r[2] - r[3]) > 1]
    text = "; ".join([f"{c} N = {n}: logic {got}, model {want}" for c, n, got, want in results] + problems)
    assert not misses and not problems, text
    return text


async def relock_at(dut, corner):
    params = load_params(corner)
    n = max(reachable(params, range(10, 21)))
    harness, loop = await bring_up(dut, params, n)
    try:
        trace = Trace(harness)
        await harness.cycles(100)
        began = harness.cycle
        await harness.write(CONTROL, RELOCK_TEST)
        taken = await harness.wait_for(lambda controls: controls["delay_code"] == DELAY_NOMINAL, 400)
        assert taken is not None, f"{corner}: relock test did not return the delay code"
        await harness.cycles(40)
        count = await harness.read(RELOCK)

        entries = trace.since(began)
        first = next(k for k, (_, controls, _) in enumerate(entries) if controls["delay_code"] == DELAY_STEPPED)
        before = [sense["error_rad"] for _, _, sense in entries[max(0, first - 10):first]]
        settled = sum(before) / len(before)
        errors = [sense["error_rad"] for _, _, sense in entries[first:]]
        expected = outside_run(errors, settled, k_sspd(params, n), window_code(params) * 2e-3)
        return corner, n, count, expected
    finally:
        harness.stop()


# The gap lies just above the reset tracking entry, so that trim crosses it at once: codes 17, 19
# and then 18 between them, three codes a band.
GAP_LAST_LOW = RESET_TRACKING + 1


def kept_range(params, band, n):
    """Fine range that cold start keeps for the band at channel n, which it measures at gain code 0."""
    return model.range_for(params, band, [n * F_REF])


def failing_dac(params, n, bands):
    """Sample gain with a gap: the pole is near 0.3 up to GAP_LAST_LOW and near 0.85 above it, so no code lands in range.

    The gap is placed at the fine range that cold start keeps, because gain code 0 and so the range
    choice are left as they are.
    """
    broken = copy.deepcopy(params)
    gain0 = params["sample_gain_v_rad"][0]
    alpha = sum(model.alpha(params, band, n * F_REF, kept_range(params, band, n)) for band in bands) / len(bands)
    broken["sample_gain_v_rad"] = [gain0] + [gain0 * (0.70 if code <= GAP_LAST_LOW else 0.15) / alpha
                                             for code in range(1, 32)]
    return broken


@case("tt")
async def calibration_cannot_succeed(dut):
    params = load_params("tt")
    n = 20
    band = model.band_for(params, n * F_REF)
    bands = [band, band + 1] if band < 15 else [band]
    broken = failing_dac(params, n, bands)
    for trial in bands:
        fine_range = kept_range(params, trial, n)
        low = model.pole_magnitude(*model.coefficients(broken, trial, n, GAP_LAST_LOW, fine_range))
        high = model.pole_magnitude(*model.coefficients(broken, trial, n, GAP_LAST_LOW + 1, fine_range))
        assert low < 0.45 and high > 0.80, f"case set-up: band {trial} poles {low:.2f} and {high:.2f}"

    loop = model.Loop(broken, seed=2, jitter_ps=JITTER_PS)
    harness = Harness(dut, loop)
    await harness.start()
    dut.en.value = 1
    await harness.write(WINDOW, window_code(params))
    await harness.write(CAL_FIRST, n)
    await harness.write(CAL_LAST, n)
    await harness.write(N, n)
    await harness.write(CONTROL, CALIBRATE)
    await harness.cycles(10)
    for _ in range(400):
        await harness.cycles(1000)
        if await harness.read(STATE) == STATE_LOCKED:
            break
    state = await harness.read(STATE)
    assert state == STATE_LOCKED, f"calibration did not end (state {state})"
    await harness.cycles(50)

    status = await harness.read(STATUS)
    flags = await harness.read(FAIL_LOW) | await harness.read(FAIL_HIGH) << 8
    entries = {}
    for trial in bands:
        for end in (0, 1):
            await harness.write(INDEX, end << 4 | trial)
            entries[trial, end] = await harness.read(TABLE)
    assert status & TRIM_FAILURE, "status shows no trim failure"
    assert all(flags >> trial & 1 for trial in bands), f"failure flags {flags:#06x} miss bands {bands}"
    kept = all(entries[trial, 0] == RESET_ACQUISITION and entries[trial, 1] == RESET_TRACKING for trial in bands)
    assert kept, f"reset entries not kept: {entries}"
    assert not status & LOCK and not int(dut.lock.value), "lock claimed on a band whose trim failed"
    return f"bands {bands} flagged ({flags:#06x}), entries kept, no lock claimed"


def spans(params, band, n):
    low, high = model.band_curves(params)[1][band, [0, -1]]
    return low <= n * F_REF <= high


# FINE RANGE
def alpha_at(params, band, n, fine_range):
    return model.alpha(params, band, n * F_REF, fine_range)


def linear_pole(params, band, n, code, fine_range):
    return model.pole_magnitude(*model.coefficients(params, band, n, code, fine_range))


def scaled_k_fine(params, factors):
    """K_fine of every range times a factor per band (a dict; other bands keep theirs)."""
    changed = copy.deepcopy(params)
    changed["k_fine_hz_v"] = [[value * factors.get(band, 1.0) for band, value in enumerate(row)]
                              for row in model.fine_table(params).tolist()]
    return changed


def range_ruling(params, band, n):
    """Ranges that the choice may keep, and whether the band must be flagged for a low alpha.

    The largest range at or below 1.4 is expected; a neighbour is accepted when alpha lies within the
    tolerance of a limit. A flag is required below 0.85 at x1 and allowed within the tolerance of it.
    """
    alphas = [alpha_at(params, band, n, fine_range) for fine_range in range(4)]
    allowed = set()
    for fine_range in range(4):
        fits = alphas[fine_range] <= model.ALPHA_LIMIT * (1 + ALPHA_TOLERANCE)
        larger_fails = fine_range == 3 or alphas[fine_range + 1] >= model.ALPHA_LIMIT * (1 - ALPHA_TOLERANCE)
        if (fits or fine_range == 0) and larger_fails:
            allowed.add(fine_range)
    low = alphas[3] < model.ALPHA_FLOOR * (1 - ALPHA_TOLERANCE)
    maybe_low = alphas[3] < model.ALPHA_FLOOR * (1 + ALPHA_TOLERANCE)
    return alphas, allowed, low, maybe_low


# CALIBRATION
async def calibrate(dut, params, n, majority, seed=3, jitter_ps=JITTER_PS, first=None):
    """Cold start over channels first to n at a majority, read back once the sequencer is locked."""
    first = n if first is None else first
    loop = model.Loop(params, seed=seed, jitter_ps=jitter_ps)
    harness = Harness(dut, loop)
    result = {"harness": harness, "loop": loop, "averages": [], "trims": [], "readings": [], "base_trims": [],
              "choices": [], "passes": []}
    harness.observers.append(lambda cycle, controls, sense: result["averages"].append(loop.vavg - loop.vmid))
    trim = dut.core.table_trim
    samples = [None]

    # Each code's reading is taken in the cycle the trim evaluates it, as threshold codes of 2 mV
    def trim_codes(cycle, controls, sense):
        trims, readings, base_trims = result["trims"], result["readings"], result["base_trims"]
        state = int(trim.state.value)
        if int(trim.busy.value) and (not trims or trims[-1] != (controls["band"], controls["gain_code"])):
            trims.append((controls["band"], controls["gain_code"]))
        if state == TRIM_EVALUATE:
            second, third = trim.first_sample.value.to_signed(), trim.second_sample.value.to_signed()
            ratio = f"{third / second:.2f}" if second else "-"
            readings.append(f"band {controls['band']} x{model.RANGE_RATIOS[controls['fine_range']]} code "
                            f"{controls['gain_code']}: {second}/{third} = {ratio}"
                            + (" unstable" if int(trim.unstable.value) else ""))
        # The samples and the measured range are read while the choice runs, and the kept range once
        # the walk over the ranges ends
        if state == TRIM_RANGE_CHOICE:
            samples[0] = (int(trim.fine_range.value),
                          [getattr(trim, name).value.to_signed() for name in ("range_first", "range_second", "range_third")])
        elif samples[0] is not None:
            measured, found = samples[0]
            result["passes"].append((controls["band"], measured, found))
            if not int(trim.ranging.value):
                result["choices"].append((controls["band"], int(trim.fine_range.value), found))
            samples[0] = None
        if not base_trims or base_trims[-1][1] != controls["base_trim"]:
            base_trims.append((cycle, controls["base_trim"], round((loop.vavg - loop.vmid) * 1e3)))
    harness.observers.append(trim_codes)

    await harness.start()
    dut.en.value = 1
    await harness.write(WINDOW, window_code(params))
    await harness.write(TRIM, majority)
    await harness.write(CAL_FIRST, first)
    await harness.write(CAL_LAST, n)
    await harness.write(N, n)
    began = harness.cycle
    await harness.write(CONTROL, CALIBRATE)
    await harness.cycles(10)
    for _ in range(600 * (n - first + 1)):
        await harness.cycles(1000)
        if await harness.read(STATE) == STATE_LOCKED:
            break
    result["state"] = await harness.read(STATE)
    result["cycles"] = harness.cycle - began
    await harness.cycles(100)
    result["band"] = await harness.read(BAND)
    result["status"] = await harness.read(STATUS)
    result["flags"] = await harness.read(FAIL_LOW) | await harness.read(FAIL_HIGH) << 8
    result["majority"] = await harness.read(TRIM) & 0x0F
    result["codes"], result["ranges"], result["low"] = {}, {}, {}
    for trial in sorted({band for band, _ in result["trims"]} | {result["band"]}):
        for end in (0, 1):
            await harness.write(INDEX, end << 4 | trial)
            result["codes"][trial, end] = await harness.read(TABLE)
        value = await harness.read(TRIM)
        result["ranges"][trial], result["low"][trial] = value >> 4 & 3, value >> 6 & 1
    result["offset"] = sum(result["averages"][-100:]) / 100
    return result


def history(result):
    steps = ", ".join(f"({cycle}, {code}, {offset:+d})" for cycle, code, offset in result["base_trims"])
    passes = ", ".join(f"band {band} x{model.RANGE_RATIOS[fine_range]} {samples}"
                       for band, fine_range, samples in result["passes"])
    choices = ", ".join(f"band {band} x{model.RANGE_RATIOS[fine_range]}" for band, fine_range, _ in result["choices"])
    return (f"range measurements (first three samples in threshold codes) {passes}, chosen {choices}; "
            f"base trim (cycle, code, "
            f"vavg - vmid in mV) {steps}; trim readings (samples in threshold codes) {'; '.join(result['readings'])}")


def trimmed_bands(result):
    return sorted({band for band, _ in result["trims"]})


def check_ranges(params, n, result, bands):
    """Each band's first choice against the model's alpha, and the range it kept after any step down."""
    lines, problems = [], []
    chosen = {}
    for band, fine_range, _ in result["choices"]:
        chosen.setdefault(band, fine_range)
    for band in bands:
        alphas, allowed, low, maybe_low = range_ruling(params, band, n)
        first, kept, flagged = chosen.get(band), result["ranges"][band], result["low"][band]
        text = (f"band {band}: alpha {', '.join(f'{value:.2f}' for value in alphas)} at x0.35 to x1, "
                f"chose x{model.RANGE_RATIOS[first] if first is not None else '-'}, kept x{model.RANGE_RATIOS[kept]}"
                + (", low alpha" if flagged else ""))
        lines.append(text)
        if first not in allowed:
            problems.append(f"band {band} chose range {first}, expected one of {sorted(allowed)}")
        if kept not in (first, (first or 0) - 1):
            problems.append(f"band {band} kept range {kept} after choosing {first}")
        if flagged != low and not (maybe_low and flagged):
            problems.append(f"band {band} low-alpha flag {flagged} with alpha {alphas[3]:.2f} at x1")
        if flagged and not result["flags"] >> band & 1:
            problems.append(f"band {band} low alpha without its failure flag")
    return lines, problems


@case("tt")
async def cold_start(dut):
    params = load_params("tt")
    n = 20
    first = int(os.environ.get("LOGIC_CALIBRATE_FIRST", n))
    assert 10 <= first <= n, f"LOGIC_CALIBRATE_FIRST {first} is outside 10 to {n}"
    channels = range(first, n + 1)
    checks = sorted({(trial, channel) for channel in channels
                     for trial in (model.band_for(params, channel * F_REF), model.band_for(params, channel * F_REF) + 1)
                     if trial < 16 and spans(params, trial, channel)})
    result = await calibrate(dut, params, n, MAJORITY_PRODUCT, first=first)
    assert result["state"] == STATE_LOCKED, (
        f"cold start did not end in lock (state {result['state']} after {result['cycles']} cycles), "
        f"trim history (band, code) {result['trims']}, {history(result)}")
    assert result["majority"] == MAJORITY_PRODUCT, f"majority field reads {result['majority']}"
    band, status, codes = result["band"], result["status"], result["codes"]
    assert band in acceptable_bands(params, n), f"band {band} at N = {n}"
    assert status & LOCK and not status & (LOL | TRIM_FAILURE), (
        f"status {status:#04x} after the cold start, failure flags {result['flags']:#06x}, "
        f"table (band, end): code {codes}, ranges {result['ranges']}, trim history {result['trims']}, {history(result)}")
    offset = result["offset"]
    assert abs(offset) <= 0.05, f"vavg {offset * 1e3:+.0f} mV from vmid after the base trim, {history(result)}"
    range_lines, problems = check_ranges(params, n, result, trimmed_bands(result))
    assert not problems, f"{'; '.join(problems)}: {'; '.join(range_lines)}; {history(result)}"

    poles = []
    for trial, channel in checks:
        acquisition, tracking, fine_range = codes[trial, 0], codes[trial, 1], result["ranges"][trial]
        z = step_ratio(params, trial, channel, tracking, fine_range)
        linear = linear_pole(params, trial, channel, tracking, fine_range)
        poles.append((trial, channel, acquisition, tracking, z, linear))
    text = ", ".join(f"band {b} at N = {c}: codes {a}/{t}, step ratio {z:.2f} (linear law |z| {p:.2f})"
                     for b, c, a, t, z, p in poles)
    outside = [f"band {b} at N = {c}" for b, c, _, _, z, _ in poles if not 0.55 <= z <= 0.70]
    base_trim = await result["harness"].read(BASE_TRIM)
    assert not outside, (f"step ratio outside 0.55 to 0.70 for {', '.join(outside)}: {text}; "
                         f"base trim {base_trim}, {history(result)}")
    return (f"locked after {result['cycles']} cycles at a majority of {64 * MAJORITY_PRODUCT}, base trim "
            f"{base_trim}, vavg {offset * 1e3:+.0f} mV; {'; '.join(range_lines)}; {text}")


def clear_channel(params):
    """The highest channel whose band's bottom lies 2% or more below it, so that the search cannot
    pick the slower band that one_band lowers out of reach."""
    bottoms = model.band_curves(params)[1][:, 0]
    for n in sorted(reachable(params, range(10, 21)), reverse=True):
        if bottoms[model.band_for(params, n * F_REF)] <= 0.98 * n * F_REF:
            return n
    raise AssertionError("no channel lies 2% above its band's bottom")


def one_band(params, n):
    """The table with the slower neighbour of channel n's band lowered out of reach, so that a calibration
    of n trims that band alone."""
    band = model.band_for(params, n * F_REF)
    changed = copy.deepcopy(params)
    if band < 15:
        top = changed["band_hz"][band + 1][-1]
        changed["band_hz"][band + 1] = [value * 0.95 * n * F_REF / top for value in changed["band_hz"][band + 1]]
    return changed, band


@case("ss, ff")
async def range_choice(dut):
    """One band a corner trimmed at the product majority, its range checked against the model's alpha."""
    results, problems = [], []
    for corner in ("ss", "ff"):
        try:
            n = clear_channel(load_params(corner))
            params, band = one_band(load_params(corner), n)
            result = await calibrate(dut, params, n, MAJORITY_PRODUCT)
            try:
                lines, missed = check_ranges(params, n, result, trimmed_bands(result))
                problems += [f"{corner}: {text}" for text in missed]
                if result["state"] != STATE_LOCKED or result["flags"] >> band & 1:
                    problems.append(f"{corner}: state {result['state']}, failure flags {result['flags']:#06x}")
                tracking = result["codes"][band, 1]
                z = step_ratio(params, band, n, tracking, result["ranges"][band])
                linear = linear_pole(params, band, n, tracking, result["ranges"][band])
                if not 0.55 <= z <= 0.70:
                    problems.append(f"{corner}: step ratio {z:.2f} at code {tracking} (linear law |z| {linear:.2f})")
                results.append(f"{corner} N = {n}, {result['cycles']} cycles: {'; '.join(lines)}, code "
                               f"{result['codes'][band, 0]}/{tracking}, step ratio {z:.2f} (linear law |z| {linear:.2f})")
                if problems:
                    results.append(history(result))
            finally:
                result["harness"].stop()
        except Exception as error:
            problems.append(f"{corner}: {type(error).__name__}: {error}")
        await Timer(100, unit="ns")
    text = "; ".join(results + problems)
    assert not problems, text
    return text


@case("tt")
async def range_near_split_pole(dut):
    """A band at alpha = N/(N - 1) at x0.35 keeps x0.35, and its slower neighbour at 0.7 at x1 keeps x1, flagged.

    The ratio of the third to the second sample after the step is unbounded at that alpha, so a
    choice from it would keep the wrong range.
    """
    base = load_params("tt")
    n = next(m for m in range(20, 9, -1) if model.reachable(base, m) and model.band_for(base, m * F_REF) < 15
             and spans(base, model.band_for(base, m * F_REF) + 1, m))
    band = model.band_for(base, n * F_REF)
    slower = band + 1
    params = scaled_k_fine(base, {band: (n / (n - 1)) / alpha_at(base, band, n, 0),
                                  slower: 0.7 / alpha_at(base, slower, n, 3)})

    result = await calibrate(dut, params, n, MAJORITY_QUICK, jitter_ps=QUICK_JITTER_PS)
    try:
        lines, problems = check_ranges(params, n, result, [band, slower])
        text = f"N = {n}: {'; '.join(lines)}, flags {result['flags']:#06x}"
        assert result["ranges"][band] == 0 and not result["low"][band], f"{text}; {history(result)}"
        assert result["ranges"][slower] == 3 and result["low"][slower] and result["flags"] >> slower & 1, (
            f"{text}; {history(result)}")
        assert not result["flags"] >> band & 1 and result["status"] & LOCK, (
            f"band {band} flagged or no lock (status {result['status']:#04x}): {text}; {history(result)}")
        assert not problems, f"{'; '.join(problems)}; {history(result)}"
    finally:
        result["harness"].stop()
    return f"{text}; majority 64 at {QUICK_JITTER_PS:.1f} ps"


def spread_band(params):
    """A band over several channels whose top channel allows a larger range than its lowest, as
    (band, lowest, top), or None."""
    served = {}
    for n in reachable(params, range(10, 21)):
        served.setdefault(model.band_for(params, n * F_REF), []).append(n)
    for band, channels in sorted(served.items(), key=lambda item: -len(item[1])):
        lowest, top = min(channels), max(channels)
        if max(range_ruling(params, band, top)[1]) > max(range_ruling(params, band, lowest)[1]):
            return band, lowest, top
    return None


@case("ss")
async def range_at_lowest_channel(dut):
    """A band serving several channels, calibrated over all of them, keeps the range that fits its lowest."""
    params = load_params("ss")
    found = spread_band(params)
    assert found, "case set-up: no band at ss allows a larger range at its top channel than at its lowest"
    band, lowest, top = found

    result = await calibrate(dut, params, top, MAJORITY_QUICK, jitter_ps=QUICK_JITTER_PS, first=lowest)
    try:
        lines, problems = check_ranges(params, lowest, result, [band])
        measured = [(n, [round(alpha_at(params, band, n, fine_range), 2) for fine_range in range(4)])
                    for n in (lowest, top)]
        text = f"band {band} over N = {lowest} to {top}, alpha x0.35 to x1 {measured}: {'; '.join(lines)}"
        assert result["state"] == STATE_LOCKED and not result["flags"] >> band & 1, (
            f"state {result['state']}, flags {result['flags']:#06x}: {text}; {history(result)}")
        assert not problems, f"{'; '.join(problems)}: {text}; {history(result)}"
    finally:
        result["harness"].stop()
    return f"{text}; majority 64 at {QUICK_JITTER_PS:.1f} ps"


@case("tt")
async def short_top_code(dut):
    """A gain DAC that reaches gamma 0.6 only, with alpha 1.22 at x1: x1 misses 0.55 at code 31, steps down once and trims."""
    n = 20
    base, band = one_band(load_params("tt"), n)
    params = scaled_k_fine(base, {band: 1.22 / alpha_at(base, band, n, 3)})
    gain0 = params["sample_gain_v_rad"][0]
    params["sample_gain_v_rad"] = [gain0 * (1 - 0.6 * code / 31) for code in range(32)]
    top = step_ratio(params, band, n, 31, 3)
    lower = step_ratio(params, band, n, 31, 2)
    assert top < 0.55 < lower, f"case set-up: code 31 gives {top:.2f} at x1 and {lower:.2f} at x0.71"

    result = await calibrate(dut, params, n, MAJORITY_QUICK, jitter_ps=QUICK_JITTER_PS)
    try:
        lines, problems = check_ranges(params, n, result, [band])
        chosen = [fine_range for b, fine_range, _ in result["choices"] if b == band]
        kept, tracking = result["ranges"][band], result["codes"][band, 1]
        assert chosen == [3] and kept == 2, f"chose {chosen}, kept {kept}: {'; '.join(lines)}; {history(result)}"
        assert not result["flags"] >> band & 1 and result["state"] == STATE_LOCKED, (
            f"flags {result['flags']:#06x}, state {result['state']}; {history(result)}")
        z = step_ratio(params, band, n, tracking, kept)
        linear = linear_pole(params, band, n, tracking, kept)
        assert 0.55 <= z <= 0.70, (f"step ratio {z:.2f} (linear law |z| {linear:.2f}) at code {tracking}, "
                                   f"x{model.RANGE_RATIOS[kept]}; {history(result)}")
        assert not problems, "; ".join(problems)
    finally:
        result["harness"].stop()
    return (f"N = {n}: {'; '.join(lines)}, code 31 at x1 gives {top:.2f}; trimmed to code {tracking}, step ratio "
            f"{z:.2f}; majority 64 at {QUICK_JITTER_PS:.1f} ps")


# DRIVER
def run_reset_test(folder):
    vvp = folder / "logic_reset.vvp"
    build = subprocess.run(["iverilog", "-g2012", "-s", "logic_reset", "-o", str(vvp),
                            str(ROOT / "benches" / "logic_reset.sv")] + [str(ROOT / "rtl" / name) for name in RTL],
                           capture_output=True, text=True)
    if build.returncode != 0:
        raise RuntimeError(f"reset test does not compile: {build.stderr.strip()[:400]}")
    run = subprocess.run(["vvp", "-n", str(vvp)], capture_output=True, text=True)
    (folder / "logic_reset.log").write_text(run.stdout + run.stderr)
    found = re.search(r"^reset_unknown_outputs = (\d+)$", run.stdout, re.MULTILINE)
    if run.returncode != 0 or not found:
        raise RuntimeError("reset test printed no count")
    return int(found.group(1))


def run_cases(folder):
    from cocotb_tools.runner import get_runner

    results = folder / "logic_cases.jsonl"
    results.unlink(missing_ok=True)
    runner = get_runner("icarus")
    build = folder / "sim_build"
    # The packed top reads the controls as one word a cycle, which runs about three times faster
    sources = [ROOT / "rtl" / name for name in RTL] + [write_packed_top(build)]
    runner.build(sources=sources, hdl_toplevel="model_top", build_dir=build,
                 timescale=("1ps", "1ps"), log_file=folder / "build.log")
    environment = {"PYTHONPATH": f"{ROOT}{os.pathsep}{ROOT / 'benches'}", "LOGIC_BENCH_RESULTS": str(results)}
    for name in ("PANHOLD_PARAMS", "LOGIC_CALIBRATE_FIRST"):
        if os.environ.get(name):
            environment[name] = os.environ[name]
    runner.test(hdl_toplevel="model_top", test_module="logic", test_dir=ROOT / "benches", build_dir=build,
                results_xml=str(folder / "results.xml"), seed=1, extra_env=environment,
                log_file=folder / "cases.log", test_filter=os.environ.get("LOGIC_BENCH_ONLY"))
    recorded = {}
    if results.exists():
        for line in results.read_text().splitlines():
            entry = json.loads(line)
            recorded[entry["case"]] = entry
    outcome = {}
    if (folder / "results.xml").exists():
        for testcase in ElementTree.parse(folder / "results.xml").getroot().iter("testcase"):
            outcome[testcase.get("name")] = testcase.find("failure") is None and testcase.find("error") is None
    return recorded, outcome


def main():
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if netlist is not None:
        if not Path(netlist).is_file():
            print(f"SIGNOFF_NETLIST {netlist} does not exist", file=sys.stderr)
            return 2
        Path(netlist).read_bytes()
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic_bench").resolve()
    folder.mkdir(parents=True, exist_ok=True)
    for tool in ("iverilog", "vvp"):
        if not shutil.which(tool):
            print(f"{tool} is not on PATH", file=sys.stderr)
            return 2

    began = time.perf_counter()
    unknown = run_reset_test(folder)
    recorded, outcome = run_cases(folder)

    failures = 0
    for name in CASES:
        entry = recorded.get(name)
        passed = bool(entry and entry["passed"] and outcome.get(name, False))
        failures += not passed
        corner = entry["corner"] if entry else "-"
        detail = entry["detail"] if entry else "did not run to an end"
        seconds = f"{entry['seconds']:.0f} s" if entry else "-"
        print(f"case {name} [{corner}]: {'pass' if passed else 'FAIL'} ({seconds}) {detail}")
    print(f"bench time {time.perf_counter() - began:.0f} s")
    print(f"failures = {failures}")
    print(f"reset_unknown_outputs = {unknown}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
