import cocotb
from cocotb.clock import Clock
from cocotb.triggers import FallingEdge, ReadOnly, RisingEdge, Timer

from logic_runner import run_cocotb

TESTS = ["cold_start_order", "enable_restart", "calibration_flags_failure", "loss_of_lock_relocks",
         "ranges_stored_per_band"]
INPUTS = ("en", "start", "calibrate", "relock_test", "vint_high", "vint_low", "avg_high", "avg_low", "locked",
          "lol_event", "search_done", "search_band", "trim_done", "trim_fail", "trim_low_alpha", "trim_range",
          "relock_done")
OUTPUTS = ("ring_en", "vint_preset", "hold_preset", "pump_en", "sample_en", "average_fast", "search_start",
           "trim_start", "base_trim_up", "base_trim_down", "lock_claim", "hold_acquisition", "busy")


class Script:
    """Records the sequencer's outputs each cycle and answers band searches and trims."""

    def __init__(self, dut, search_band=5, trim_fail=0, trim_results=None):
        self.dut = dut
        self.search_band = search_band
        self.trim_fail = trim_fail
        self.trim_results = trim_results or {}      # band: (range, low alpha)
        self.log = []
        self.searches = 0
        self.trims = []
        cocotb.start_soon(self.run())

    async def run(self):
        dut = self.dut
        pending_search = pending_trim = None
        while True:
            await RisingEdge(dut.clk)
            await ReadOnly()
            outputs = {name: int(getattr(dut, name).value) for name in OUTPUTS}
            outputs["band"] = int(dut.band.value)
            outputs["divide_n"] = int(dut.divide_n.value)
            self.log.append(outputs)
            if outputs["search_start"]:
                self.searches += 1
                pending_search = 10
            if outputs["trim_start"]:
                self.trims.append(outputs["band"])
                pending_trim = 20
            await Timer(1, unit="ps")
            dut.search_done.value = 0
            dut.trim_done.value = 0
            if pending_search is not None:
                pending_search -= 1
                if pending_search == 0:
                    dut.search_done.value = 1
                    dut.search_band.value = self.search_band
                    pending_search = None
            if pending_trim is not None:
                pending_trim -= 1
                if pending_trim == 0:
                    dut.trim_done.value = 1
                    dut.trim_fail.value = self.trim_fail
                    dut.trim_range.value, dut.trim_low_alpha.value = self.trim_results.get(self.trims[-1], (0, 0))
                    pending_trim = None


async def start(dut, **script):
    cocotb.start_soon(Clock(dut.clk, 20000, unit="ps").start())
    for name in INPUTS:
        getattr(dut, name).value = 0
    dut.channel.value = 20
    dut.calibrate_first.value = 19
    dut.calibrate_last.value = 20
    dut.rst_n.value = 0
    await Timer(50000, unit="ps")
    await FallingEdge(dut.clk)
    dut.rst_n.value = 1
    dut.en.value = 1
    return Script(dut, **script)


async def pulse(dut, name):
    await FallingEdge(dut.clk)
    getattr(dut, name).value = 1
    await FallingEdge(dut.clk)
    getattr(dut, name).value = 0


async def cycles(dut, count):
    for _ in range(count):
        await RisingEdge(dut.clk)


def phases(log, key):
    """Run lengths of a one-bit output, as (value, cycles) pairs."""
    runs = []
    for entry in log:
        if runs and runs[-1][0] == entry[key]:
            runs[-1][1] += 1
        else:
            runs.append([entry[key], 1])
    return [tuple(run) for run in runs]


@cocotb.test()
async def cold_start_order(dut):
    script = await start(dut)
    await pulse(dut, "start")
    await cycles(dut, 32 + 10 + 150 + 30 + 5)
    dut.locked.value = 1
    dut.avg_high.value = 1
    await cycles(dut, 64 * 2 + 5)
    dut.avg_high.value = 0
    await cycles(dut, 64 + 30 + 20)
    log = script.log
    assert script.searches == 1
    assert log[-1]["lock_claim"] == 1 and log[-1]["busy"] == 0
    assert log[-1]["band"] == 5
    assert (1, 150) in phases(log, "pump_en"), phases(log, "pump_en")
    assert phases(log, "hold_acquisition").count((1, 30)) == 2, "hand-over after the helper and after the base trim"
    assert sum(entry["base_trim_up"] for entry in log) == 2
    assert not any(entry["pump_en"] and entry["sample_en"] for entry in log), "pump and sampler together"
    assert not any(entry["vint_preset"] and entry["pump_en"] for entry in log)
    first_ring = next(i for i, entry in enumerate(log) if entry["ring_en"])
    assert log[first_ring]["vint_preset"] and log[first_ring]["hold_preset"]


async def start_locked(dut):
    script = await start(dut)
    await pulse(dut, "start")
    await cycles(dut, 240)
    dut.locked.value = 1
    await cycles(dut, 64 + 30 + 20)
    assert script.log[-1]["lock_claim"] == 1
    return script


@cocotb.test()
async def enable_restart(dut):
    script = await start_locked(dut)

    # same N: no search
    dut.en.value = 0
    dut.locked.value = 0
    await cycles(dut, 5)
    assert script.log[-1]["ring_en"] == 0 and script.log[-1]["lock_claim"] == 0
    dut.en.value = 1
    await cycles(dut, 32 + 150 + 30 + 5)
    dut.locked.value = 1
    await cycles(dut, 5)
    assert script.searches == 1 and script.log[-1]["lock_claim"] == 1

    # same N, railed vint after the helper: the faster neighbour, then a search when that rails too
    dut.en.value = 0
    dut.locked.value = 0
    await cycles(dut, 5)
    dut.vint_high.value = 1
    dut.en.value = 1
    await cycles(dut, 32 + 150 + 3)
    assert script.searches == 1 and script.log[-1]["band"] == 4 and script.log[-1]["pump_en"], script.log[-1]
    await cycles(dut, 150)
    assert script.searches == 2
    dut.vint_high.value = 0

    # new N: search
    await cycles(dut, 200)
    dut.locked.value = 1
    await cycles(dut, 5)
    dut.en.value = 0
    dut.locked.value = 0
    dut.channel.value = 14
    await cycles(dut, 5)
    dut.en.value = 1
    await cycles(dut, 40)
    assert script.searches == 3 and script.log[-1]["divide_n"] == 14

    # lock time-out: search
    await cycles(dut, 10 + 150 + 30 + 250 + 3)
    assert script.searches == 4


@cocotb.test()
async def calibration_flags_failure(dut):
    script = await start(dut, search_band=6, trim_fail=1)
    dut.locked.value = 1
    await pulse(dut, "calibrate")
    await cycles(dut, 3000)
    assert script.trims == [6, 7], script.trims
    assert int(dut.trim_failed.value) == 0b11000000
    assert script.log[-1]["divide_n"] == 20 and script.log[-1]["band"] == 6
    assert script.log[-1]["busy"] == 0 and script.log[-1]["lock_claim"] == 0, "lock claimed on a failed band"


@cocotb.test()
async def loss_of_lock_relocks(dut):
    script = await start_locked(dut)

    # Loss of lock runs the helper and the hand-over again on the stored band, without a search
    began = len(script.log)
    dut.locked.value = 0
    await pulse(dut, "lol_event")
    await cycles(dut, 150 + 30 + 5)
    dut.locked.value = 1
    await cycles(dut, 5)
    log = script.log[began:]
    assert (1, 150) in phases(log, "pump_en"), phases(log, "pump_en")
    assert (1, 30) in phases(log, "hold_acquisition"), phases(log, "hold_acquisition")
    assert script.searches == 1 and not any(entry["vint_preset"] for entry in log)
    assert all(entry["band"] == 5 for entry in log)
    assert script.log[-1]["lock_claim"] == 1


@cocotb.test()
async def ranges_stored_per_band(dut):
    # Band 6 keeps x0.71, band 7 keeps x1 with alpha too low, which flags it as a failed trim does
    script = await start(dut, search_band=6, trim_results={6: (2, 0), 7: (3, 1)})
    dut.locked.value = 1
    await pulse(dut, "calibrate")
    await cycles(dut, 3000)
    assert script.trims == [6, 7], script.trims
    ranges = int(dut.fine_ranges.value)
    assert [ranges >> (2 * band) & 3 for band in range(16)] == [0] * 6 + [2, 3] + [0] * 8, f"{ranges:#010x}"
    assert int(dut.low_alpha.value) == 1 << 7 and int(dut.trim_failed.value) == 1 << 7


def test_sequencer(tmp_path):
    run_cocotb(tmp_path, ["sequencer.sv"], "sequencer", "test_sequencer", TESTS)
