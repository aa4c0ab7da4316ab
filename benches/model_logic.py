import json
import math
import os
import sys
import time
from pathlib import Path

import cocotb

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from panhold import model  # noqa: E402
from panhold.harness import Harness  # noqa: E402

# REGISTERS
N, CONTROL, STATUS, RELOCK, BAND, INDEX, TABLE, STATE, FAIL_LOW, FAIL_HIGH = 0x0, 0x1, 0x2, 0x5, 0x6, 0x7, 0x8, 0xE, 0xA, 0xB
CAL_FIRST, CAL_LAST, TRIM = 0xC, 0xD, 0xF
START, CALIBRATE, RELOCK_TEST = 0x01, 0x02, 0x04
LOCKED = 8
NOMINAL_DELAY = 8

CHANNEL_ORDER = [15, 10, 20, 11, 19, 12, 18, 13, 17, 14, 16, 15]
CHANGE_CYCLES = 600          # 12 us after each channel write
FINAL_CYCLES = 50            # the error's final value is its mean over these
TOLERANCE = 0.05
TRACE = bool(os.environ.get("MODEL_TRACE"))
CALIBRATE_LIMIT = int(os.environ.get("MODEL_CALIBRATE_LIMIT", 600_000))   # about 4 times the cold start at tt
RELOCK_CHANNELS = [20, 15, 10]
RELOCK_WAIT = 4000
EDGE_MARGIN = 0.03           # two counts of the band search's 64-cycle window either side of the edge
PARK_CYCLES = 100
STATE_POLL = 16

# TRIM MAJORITY
# The bench trims at 64 votes where the product takes 256. The injected jitter is scaled by
# sqrt(64 / 256) while the logic trims, which keeps the error probability of each decision.
TRIM_MAJORITY = 64
PRODUCT_MAJORITY = 256
MAJORITY_UNIT = 64           # votes a count of the TRIM register's majority field
NOISE_SCALE = math.sqrt(TRIM_MAJORITY / PRODUCT_MAJORITY)


def band_edges(params):
    """Band-edge cases, one at each reachable channel, as (n, band, shifts).

    band is the band whose bottom lies nearest the channel among those with a slower neighbour, and
    the two ring temperature shifts put that bottom EDGE_MARGIN above and then below the channel's
    frequency, so that the search must return band + 1 and then band.
    """
    bottoms = [row[0] for row in params["band_hz"]]
    tempco = params["ring_tempco_per_k"]
    cases = []
    for n in model.N_RANGE:
        if not model.reachable(params, n):
            continue
        frequency = n * model.F_REF
        for band in sorted(range(15), key=lambda band: abs(frequency / bottoms[band] - 1)):
            shifts = [((frequency / bottoms[band]) * (1 + sign * EDGE_MARGIN) - 1) / tempco for sign in (1, -1)]
            try:
                found = [model.band_for(params, frequency, shift) for shift in shifts]
            except model.ModelError:
                continue
            if found == [band + 1, band]:
                cases.append((n, band, shifts))
                break
    return cases


class Recorder:
    """Keeps the error of every cycle, and the model's own count of outside samples after each delay step."""

    def __init__(self, loop):
        self.loop = loop
        self.errors = []
        self.counts = []
        self.stepped = False
        self.counting = False
        self.count = 0

    def __call__(self, cycle, controls, sense):
        self.errors.append(sense["error_rad"])
        stepped = controls["delay_code"] != NOMINAL_DELAY
        if stepped and not self.stepped:
            self.counting, self.count = True, 0
        self.stepped = stepped
        if self.counting:
            threshold = abs(model._signed(controls["mon_threshold"], 7)) * 2e-3
            if abs(self.loop.v1 - self.loop.vavg) > threshold:
                self.count += 1
            else:
                self.counts.append(self.count)
                self.counting = False


class Guard:
    """Plant wrapper that stops the model at its first error and keeps the logic clocked."""

    QUIET = {"sched_high": 0, "sched_low": 0, "mon_high": 0, "mon_low": 0, "avg_high": 0, "avg_low": 0,
             "vint_high": 0, "vint_low": 0, "div_edges": [], "error_rad": float("nan")}

    def __init__(self, loop):
        self.loop = loop
        self.error = None

    def reference_edge(self, controls):
        if self.error is None:
            try:
                return self.loop.reference_edge(controls)
            except model.ModelError as error:
                self.error = f"model stopped: {error}"
        return dict(self.QUIET)

    def __getattr__(self, name):
        return getattr(self.loop, name)


async def read_table(harness):
    table = {}
    for band in range(16):
        entries = []
        for tracking in (0, 1):
            await harness.write(INDEX, band | tracking << 4)
            entries.append(await harness.read(TABLE))
        table[band] = entries
    return table


async def read_ranges(harness):
    """Fine range and the low-alpha flag of every band, from the TRIM register with INDEX on the band."""
    ranges, low_alpha = {}, {}
    for band in range(16):
        await harness.write(INDEX, band)
        value = await harness.read(TRIM)
        ranges[band] = value >> 4 & 3
        low_alpha[band] = value >> 6 & 1
    return ranges, low_alpha


async def set_majority(harness, votes):
    await harness.write(TRIM, votes // MAJORITY_UNIT)
    found = (await harness.read(TRIM) & 0xF) * MAJORITY_UNIT
    if found != votes:
        raise RuntimeError(f"the TRIM register holds a majority of {found} votes after writing {votes}")


async def wait_locked(harness, limit):
    """Cycles until the sequencer reads LOCKED, checked every STATE_POLL cycles, or None at the limit.

    The LOCK pin stays low on a band whose trim failed, so the sequencer's state decides.
    """
    for taken in range(STATE_POLL, limit + STATE_POLL, STATE_POLL):
        await harness.cycles(STATE_POLL)
        if harness.plant.error:
            return None
        if TRACE and taken % (4 * STATE_POLL) == 0:
            controls, loop = harness.controls, harness.plant
            harness.dut._log.info(f"{taken}: N {controls['divide_n']} band {controls['band']} code {controls['gain_code']} "
                                  f"lock {controls['lock']} lol {controls['lol']} sample {controls['sample_en']} "
                                  f"pump {controls['pump_en']} vint {loop.vint:.3f} v1-vavg {loop.v1 - loop.vavg:+.3f} "
                                  f"vavg {loop.vavg:.3f} window {controls['mon_threshold']}")
        if taken % 100_000 == 0:
            controls = harness.controls
            harness.dut._log.info(f"cycle {harness.cycle}: N = {controls['divide_n']}, band {controls['band']}, "
                                  f"code {controls['gain_code']}, lock {controls['lock']}")
        if await harness.read(STATE) == LOCKED:
            return taken
    return None


def settle_cycles(errors):
    final = [value for value in errors[-FINAL_CYCLES:] if not math.isnan(value)]
    if len(final) < FINAL_CYCLES:
        return None
    centre = math.atan2(sum(math.sin(value) for value in final), sum(math.cos(value) for value in final))
    outside = [index for index, value in enumerate(errors)
               if math.isnan(value) or abs(model._wrap(value - centre)) > TOLERANCE]
    if outside and outside[-1] >= len(errors) - FINAL_CYCLES:
        return None
    return outside[-1] + 1 if outside else 0


@cocotb.test()
async def model_runs(dut):
    params = model.load(os.environ["MODEL_PARAMS"])
    seed = int(os.environ["MODEL_SEED"])
    jitter_ps = float(os.environ["MODEL_JITTER_PS"])
    results = {"seed": seed, "jitter_ps": jitter_ps, "trim_majority": TRIM_MAJORITY,
               "trim_jitter_ps": jitter_ps * NOISE_SCALE}
    began = time.perf_counter()

    loop = model.Loop(params, seed=seed, jitter_ps=jitter_ps * NOISE_SCALE)
    guard = Guard(loop)
    harness = Harness(dut, guard, search_edges_only=True)
    recorder = Recorder(loop)
    harness.observers.append(recorder)
    await harness.start()
    dut.en.value = 1
    await set_majority(harness, TRIM_MAJORITY)

    reachable = [n for n in model.N_RANGE if model.reachable(params, n)]
    results["unreachable"] = [n for n in model.N_RANGE if n not in reachable]
    results["reset_table"] = await read_table(harness)

    # COLD START AND TRIM
    # Calibration covers the channels the bands reach; one that no band reaches would search forever.
    await harness.write(CAL_FIRST, reachable[0])
    await harness.write(CAL_LAST, reachable[-1])
    await harness.write(N, 15)
    await harness.write(CONTROL, CALIBRATE)
    taken = await wait_locked(harness, CALIBRATE_LIMIT)
    results["calibrate_cycles"] = taken
    results["trimmed_table"] = await read_table(harness)
    results["fine_ranges"], results["low_alpha"] = await read_ranges(harness)
    results["trim_failed"] = await harness.read(FAIL_LOW) | await harness.read(FAIL_HIGH) << 8
    results["calibrate_seconds"] = time.perf_counter() - began
    dut._log.info(f"calibration took {taken} cycles, {results['calibrate_seconds']:.0f} s")
    if taken is None:
        results["error"] = guard.error or f"no lock after calibration within {CALIBRATE_LIMIT} cycles"
        write(results)
        return

    # CHANNEL CHANGES
    # Settling is judged on the noise-free loop, because 0.05 rad is within three sigma of the error
    # that the injected jitter alone leaves; the trimmed table above saw the jitter.
    loop.jitter_s = 0.0
    changes = []
    for n in [n for n in CHANNEL_ORDER[1:] if n in reachable]:
        changes.append(await change_channel(harness, recorder, n))
    results["channel_changes"] = changes

    # BAND EDGES
    # At every channel the ring is moved by temperature so that the channel lies just above and then
    # just below a band's bottom, and the band search must return each band in turn. All channels
    # take the first shift before any takes the second, so that every write changes N.
    cases = band_edges(params)
    edges = []
    for side in (0, 1):
        for n, band, shifts in cases:
            loop.set_temperature_shift(shifts[side])
            change = await change_channel(harness, recorder, n)
            expected = model.band_for(params, n * model.F_REF, shifts[side])
            edges.append(dict(change, shift_k=shifts[side], expected=expected, edge_band=band))
    loop.set_temperature_shift(0.0)
    results["band_edges"] = edges

    # EN RESTART
    # EN falls and rises at the same N, so the sequencer restarts from its stored band with the
    # measured eps on the second close.
    restarts = []
    for n in (cases[0][0] if cases else reachable[0], 15):
        await harness.write(N, n)
        await wait_locked(harness, RELOCK_WAIT)
        dut.en.value = 0
        await harness.cycles(PARK_CYCLES)
        dut.en.value = 1
        start = len(recorder.errors)
        taken = await wait_locked(harness, RELOCK_WAIT)
        await harness.cycles(CHANGE_CYCLES)
        cycles = settle_cycles(recorder.errors[start:])
        restarts.append({"n": n, "lock_cycles": taken, "settle_cycles": cycles, "band": await harness.read(BAND)})
        dut._log.info(f"EN restart at N = {n}: locked after {taken} cycles, settled after {cycles}")
    results["restarts"] = restarts

    # RELOCK TEST
    loop.jitter_s = jitter_ps * 1e-12
    relocks = []
    for n in [max(reachable)] + RELOCK_CHANNELS[1:]:
        await harness.write(N, n)
        if await wait_locked(harness, RELOCK_WAIT) is None:
            state = await harness.read(STATE)
            status = await harness.read(STATUS)
            relocks.append({"n": n, "error": f"no lock within {RELOCK_WAIT} cycles (state {state}, status {status:#x})"})
            continue
        await harness.cycles(300)
        before = len(recorder.counts)
        await harness.write(CONTROL, RELOCK_TEST)
        await harness.cycles(150)
        await wait_locked(harness, RELOCK_WAIT)
        register = await harness.read(RELOCK)
        counts = recorder.counts[before:]
        relocks.append({"n": n, "register": register, "model": counts[0] if counts else None})
        dut._log.info(f"relock at N = {n}: register {register}, model {relocks[-1]['model']}")
    results["relocks"] = relocks
    if guard.error:
        results["error"] = guard.error
    results["seconds"] = time.perf_counter() - began
    results["cycles"] = harness.cycle
    harness.stop()
    write(results)


@cocotb.test()
async def model_trims(dut):
    """Trim-only runs, each a cold start from reset that calibrates a channel's band from its lowest
    channel, which trims the band and its neighbour. Each run starts from the given entries, which
    spares the walk from reset."""
    params = model.load(os.environ["MODEL_PARAMS"])
    jitter_ps = float(os.environ["MODEL_JITTER_PS"])
    start_table = json.loads(os.environ.get("MODEL_START_TABLE") or "{}")
    results = []
    for seed, n in json.loads(os.environ["MODEL_TRIMS"]):
        began = time.perf_counter()
        guard = Guard(model.Loop(params, seed=seed, jitter_ps=jitter_ps * NOISE_SCALE))
        harness = Harness(dut, guard, search_edges_only=True)
        await harness.start()
        dut.en.value = 1
        await set_majority(harness, TRIM_MAJORITY)
        for band, codes in start_table.items():
            for tracking, code in enumerate(codes):
                await harness.write(INDEX, int(band) | tracking << 4)
                await harness.write(TABLE, int(code))
        # The calibration starts at the lowest channel of n's band, where a cold start sets its range
        await harness.write(CAL_FIRST, lowest_channel(params, n))
        await harness.write(CAL_LAST, n)
        await harness.write(N, n)
        await harness.write(CONTROL, CALIBRATE)
        taken = await wait_locked(harness, CALIBRATE_LIMIT)
        band = await harness.read(BAND)
        table = await read_table(harness)
        ranges, low_alpha = await read_ranges(harness)
        failed = await harness.read(FAIL_LOW) | await harness.read(FAIL_HIGH) << 8
        result = {"seed": seed, "cycles": harness.cycle, "seconds": time.perf_counter() - began,
                  "trims": [{"n": n, "band": band, "cycles": taken, "tracking_code": table[band][1], "failed": failed,
                             "fine_range": ranges[band], "low_alpha": low_alpha[band]}]}
        dut._log.info(f"seed {seed}, trim at N = {n}: band {band}, range {ranges[band]}, {taken} cycles, "
                      f"tracking code {table[band][1]}")
        if taken is None:
            result["error"] = guard.error or f"no lock after calibrating N = {n} within {CALIBRATE_LIMIT} cycles"
        results.append(result)
        harness.stop()
        dut.en.value = 0
    write(results)


def lowest_channel(params, n):
    """Lowest reachable channel that the band search puts on the same band as n."""
    band = model.band_for(params, n * model.F_REF)
    return min(m for m in model.N_RANGE if model.reachable(params, m) and model.band_for(params, m * model.F_REF) == band)


async def change_channel(harness, recorder, n):
    """Writes N and runs CHANGE_CYCLES; the settling counts from the write."""
    start = len(recorder.errors)
    await harness.write(N, n)
    if TRACE:
        for _ in range(CHANGE_CYCLES // 25):
            await harness.cycles(25)
            controls, loop = harness.controls, harness.plant
            harness.dut._log.info(f"N {controls['divide_n']} band {controls['band']} state {await harness.read(STATE)} "
                                  f"code {controls['gain_code']} pump {controls['pump_en']} sample {controls['sample_en']} "
                                  f"vint {loop.vint:.3f} v1-vavg {loop.v1 - loop.vavg:+.3f} vavg {loop.vavg:.3f} "
                                  f"error {recorder.errors[-1]:+.3f}")
    else:
        await harness.cycles(CHANGE_CYCLES)
    cycles = settle_cycles(recorder.errors[start:])
    band = await harness.read(BAND)
    locked = await harness.read(STATE) == LOCKED
    harness.dut._log.info(f"N = {n}: band {band}, settled after {cycles} cycles" + ("" if locked else ", not locked"))
    return {"n": n, "band": band, "cycles": cycles if locked else None}


@cocotb.test()
async def model_speed(dut):
    """A cold start that calibrates one channel, stopped after a fixed count of reference cycles."""
    params = model.load(os.environ["MODEL_PARAMS"])
    cycles = int(os.environ["MODEL_SPEED_CYCLES"])
    n = int(os.environ["MODEL_SPEED_CHANNEL"])
    loop = model.Loop(params, seed=1, jitter_ps=model.JITTER_BUDGET_PS)
    timed = Timed(Guard(loop))

    harness = Harness(dut, timed, search_edges_only=True)
    await harness.start()
    dut.en.value = 1
    await harness.write(CAL_FIRST, n)
    await harness.write(CAL_LAST, n)
    await harness.write(N, n)
    await harness.write(CONTROL, CALIBRATE)

    began, first, processor = time.perf_counter(), harness.cycle, time.process_time()
    timed.seconds = 0.0
    profile = None
    if os.environ.get("MODEL_PROFILE"):
        import cProfile
        profile = cProfile.Profile()
        profile.enable()
    await harness.cycles(cycles)
    seconds = time.perf_counter() - began
    processor = time.process_time() - processor
    if profile:
        profile.disable()
        profile.dump_stats(os.environ["MODEL_PROFILE"])

    results = {"cycles": harness.cycle - first, "seconds": seconds, "cpu_seconds": processor,
               "plant_seconds": timed.seconds,
               "state": await harness.read(STATE), "error": timed.plant.error}
    harness.stop()
    write(results)


class Timed:
    """Plant wrapper that adds up the time spent in the model."""

    def __init__(self, plant):
        self.plant = plant
        self.seconds = 0.0

    def reference_edge(self, controls):
        began = time.perf_counter()
        sense = self.plant.reference_edge(controls)
        self.seconds += time.perf_counter() - began
        return sense


def write(results):
    Path(os.environ["MODEL_RESULTS"]).write_text(json.dumps(results, indent=1))
