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
CAL_FIRST, CAL_LAST = 0xC, 0xD
START, CALIBRATE, RELOCK_TEST = 0x01, 0x02, 0x04
LOCKED = 8
NOMINAL_DELAY = 8

CHANNEL_ORDER = [15, 10, 20, 11, 19, 12, 18, 13, 17, 14, 16, 15]
CHANGE_CYCLES = 750          # 15 us after each channel write
FINAL_CYCLES = 50            # the error's final value is its mean over these
TOLERANCE = 0.05
TRACE = bool(os.environ.get("MODEL_TRACE"))
CALIBRATE_LIMIT = int(os.environ.get("MODEL_CALIBRATE_LIMIT", 1_200_000))   # 2 to 3 times the calibration at tt
RELOCK_CHANNELS = [20, 15, 10]
RELOCK_WAIT = 4000
EDGE_MARGIN = 0.03           # two counts of the band search's 64-cycle window either side of the edge
PARK_CYCLES = 100
STATE_POLL = 16


def band_edge(params):
    """Reachable channel nearest a band bottom, that band, and the two ring temperature shifts that
    put the bottom EDGE_MARGIN above and below the channel's frequency."""
    bottoms = [row[0] for row in params["band_hz"]]
    best = None
    for n in model.N_RANGE:
        if not model.reachable(params, n):
            continue
        for band, bottom in enumerate(bottoms):
            distance = abs(n * model.F_REF / bottom - 1)
            if best is None or distance < best[0]:
                best = (distance, n, band, bottom)
    _, n, band, bottom = best
    tempco = params["ring_tempco_per_k"]
    shifts = [((n * model.F_REF / bottom) * (1 + sign * EDGE_MARGIN) - 1) / tempco for sign in (1, -1)]
    return n, band, shifts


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
    results = {"seed": seed, "jitter_ps": jitter_ps}
    began = time.perf_counter()

    loop = model.Loop(params, seed=seed, jitter_ps=jitter_ps)
    guard = Guard(loop)
    harness = Harness(dut, guard)
    recorder = Recorder(loop)
    harness.observers.append(recorder)
    await harness.start()
    dut.en.value = 1

    reachable = [n for n in model.N_RANGE if model.reachable(params, n)]
    results["unreachable"] = [n for n in model.N_RANGE if n not in reachable]
    results["reset_table"] = await read_table(harness)

    # TRIM ONLY
    # A trim run is a cold start that calibrates one channel, which trims its band and the neighbour.
    trim_channel = os.environ.get("MODEL_TRIM_CHANNEL")
    if trim_channel:
        n = int(trim_channel)
        # A trim starts from its band's entries, so entries of an earlier cold start spare the walk from reset
        start_table = json.loads(os.environ.get("MODEL_START_TABLE") or "{}")
        for band, codes in start_table.items():
            for tracking, code in enumerate(codes):
                await harness.write(INDEX, int(band) | tracking << 4)
                await harness.write(TABLE, int(code))
        results["start_table"] = await read_table(harness)
        await harness.write(CAL_FIRST, n)
        await harness.write(CAL_LAST, n)
        await harness.write(N, n)
        await harness.write(CONTROL, CALIBRATE)
        taken = await wait_locked(harness, CALIBRATE_LIMIT)
        band = await harness.read(BAND)
        table = await read_table(harness)
        failed = await harness.read(FAIL_LOW) | await harness.read(FAIL_HIGH) << 8
        results["trims"] = [{"n": n, "band": band, "cycles": taken, "tracking_code": table[band][1], "failed": failed}]
        dut._log.info(f"trim at N = {n}: band {band}, {taken} cycles, tracking code {table[band][1]}")
        if taken is None:
            results["error"] = guard.error or f"no lock after calibrating N = {n} within {CALIBRATE_LIMIT} cycles"
        results["seconds"] = time.perf_counter() - began
        harness.stop()
        write(results)
        return

    # COLD START AND TRIM
    # Calibration covers the channels the bands reach; one that no band reaches would search forever.
    await harness.write(CAL_FIRST, reachable[0])
    await harness.write(CAL_LAST, reachable[-1])
    await harness.write(N, 15)
    await harness.write(CONTROL, CALIBRATE)
    taken = await wait_locked(harness, CALIBRATE_LIMIT)
    results["calibrate_cycles"] = taken
    results["trimmed_table"] = await read_table(harness)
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
        start = len(recorder.errors)
        await harness.write(N, n)
        await harness.cycles(CHANGE_CYCLES)
        cycles = settle_cycles(recorder.errors[start:])
        band = await harness.read(BAND)
        changes.append({"n": n, "band": band, "cycles": cycles})
        dut._log.info(f"N = {n}: band {band}, settled after {cycles} cycles")
    results["channel_changes"] = changes

    # BAND EDGE
    # The ring is moved by temperature so that the channel lies just above and then just below a
    # band's bottom, and the band search must return each band in turn.
    edge_n, edge_band, shifts = band_edge(params)
    edges = []
    for shift in shifts:
        loop.set_temperature_shift(shift)
        away = 15 if edge_n != 15 else 14
        await harness.write(N, away)
        await wait_locked(harness, RELOCK_WAIT)
        await harness.write(N, edge_n)
        taken = await wait_locked(harness, RELOCK_WAIT)
        band = await harness.read(BAND)
        try:
            expected = model.band_for(params, edge_n * model.F_REF, shift)
        except model.ModelError:
            expected = None
        edges.append({"n": edge_n, "shift_k": shift, "band": band, "expected": expected, "cycles": taken})
        dut._log.info(f"band edge at N = {edge_n}, {shift:+.1f} K: band {band}, expected {expected}, lock in {taken}")
    loop.set_temperature_shift(0.0)
    results["band_edges"] = edges

    # EN RESTART
    # EN falls and rises at the same N, so the sequencer restarts from its stored band with the
    # measured eps on the second close.
    restarts = []
    for n in (edge_n, 15):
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
async def model_speed(dut):
    """A cold start that calibrates one channel, stopped after a fixed count of reference cycles."""
    params = model.load(os.environ["MODEL_PARAMS"])
    cycles = int(os.environ["MODEL_SPEED_CYCLES"])
    n = int(os.environ["MODEL_SPEED_CHANNEL"])
    loop = model.Loop(params, seed=1, jitter_ps=model.JITTER_BUDGET_PS)
    timed = Timed(Guard(loop))

    harness = Harness(dut, timed)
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
