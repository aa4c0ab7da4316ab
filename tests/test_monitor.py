import cocotb
from cocotb.clock import Clock
from cocotb.triggers import FallingEdge, ReadOnly, RisingEdge, Timer

from logic_runner import run_cocotb

TESTS = ["lock_after_eight_inside", "loss_after_eight_outside", "excursion_ratchets", "relock_count",
         "recentre_after_256", "inactive_clears"]
WINDOW = 30


def signed(value, width):
    return value - (1 << width) if value >> (width - 1) else value


class Samples:
    """Drives the comparator pair from a sample value in mV against the monitor's own threshold."""

    def __init__(self, dut):
        self.dut = dut
        self.value = 0.0
        self.stepped_value = None
        self.cycle = 0
        self.thresholds = []
        cocotb.start_soon(self.run())

    async def run(self):
        dut = self.dut
        while True:
            await RisingEdge(dut.clk)
            await ReadOnly()
            threshold = 2 * signed(int(dut.threshold.value), 7)
            value = self.value
            if self.stepped_value is not None and int(dut.delay_step.value):
                value = self.stepped_value(self.cycle)
                self.cycle += 1
            self.thresholds.append(threshold)
            await Timer(1, unit="ps")
            dut.mon_high.value = int(value > threshold)
            dut.mon_low.value = int(value < -threshold)


async def start(dut):
    cocotb.start_soon(Clock(dut.clk, 20000, unit="ps").start())
    for name in ("active", "armed", "mon_high", "mon_low", "avg_high", "avg_low", "clear", "relock_start"):
        getattr(dut, name).value = 0
    dut.window.value = WINDOW
    dut.rst_n.value = 0
    await Timer(50000, unit="ps")
    await FallingEdge(dut.clk)
    dut.rst_n.value = 1
    return Samples(dut)


async def cycles(dut, count):
    for _ in range(count):
        await RisingEdge(dut.clk)
    await ReadOnly()


async def window_samples_until(dut, signal, value, limit=40):
    """Window samples (cycles that are not ratchet cycles) seen until signal reads value."""
    count = 0
    for _ in range(limit):
        await RisingEdge(dut.clk)
        counted = not int(dut.ratchet_slot.value)
        await ReadOnly()
        count += counted
        if int(getattr(dut, signal).value) == value:
            return count
    raise AssertionError(f"{signal} never became {value}")


@cocotb.test()
async def lock_after_eight_inside(dut):
    await start(dut)
    await FallingEdge(dut.clk)
    dut.active.value = 1
    assert await window_samples_until(dut, "lock", 1) == 8, "lock must come with the eighth window sample"


@cocotb.test()
async def loss_after_eight_outside(dut):
    samples = await start(dut)
    await FallingEdge(dut.clk)
    dut.active.value = 1
    dut.armed.value = 1
    await cycles(dut, 20)
    assert int(dut.lock.value) == 1
    samples.value = 61.0
    await FallingEdge(dut.clk)
    assert await window_samples_until(dut, "lol", 1) == 8, "lol must come with the eighth window sample outside"
    samples.value = 0.0
    await cycles(dut, 20)
    assert int(dut.lol.value) == 1, "lol must be sticky"
    await FallingEdge(dut.clk)
    dut.clear.value = 1
    await FallingEdge(dut.clk)
    dut.clear.value = 0
    assert int(dut.lol.value) == 0

    # an inside sample restarts the count
    samples.value = 0.0
    await cycles(dut, 20)
    samples.value = -61.0
    for _ in range(30):
        await FallingEdge(dut.clk)
        samples.value = -61.0
        await cycles(dut, 5)
        samples.value = 10.0
        await cycles(dut, 8)
    assert int(dut.lol.value) == 0, "runs of outside samples broken by inside ones set lol"


@cocotb.test()
async def excursion_ratchets(dut):
    samples = await start(dut)
    await FallingEdge(dut.clk)
    dut.active.value = 1
    await cycles(dut, 20)
    samples.value = 71.0
    await cycles(dut, 100)
    assert int(dut.lol.value) == 0, "unarmed monitor set lol"
    assert int(dut.excursion.value) == 35, int(dut.excursion.value)
    samples.value = -87.0
    await cycles(dut, 200)
    assert int(dut.excursion.value) == 43, "excursion must stop at the largest sample"
    assert max(samples.thresholds[-150:]) == 88 and min(samples.thresholds[-150:]) == 2 * WINDOW


@cocotb.test()
async def relock_count(dut):
    samples = await start(dut)
    await FallingEdge(dut.clk)
    dut.active.value = 1
    await cycles(dut, 20)
    samples.stepped_value = lambda cycle: 188.0 * 0.62 ** cycle
    await FallingEdge(dut.clk)
    dut.relock_start.value = 1
    await FallingEdge(dut.clk)
    dut.relock_start.value = 0
    for _ in range(200):
        await RisingEdge(dut.clk)
        if int(dut.relock_done.value):
            break
    assert int(dut.relock_done.value) == 1
    # 188, 117, 72 mV are outside 60 mV, 45 mV is the first inside
    assert int(dut.relock_count.value) == 3, int(dut.relock_count.value)


@cocotb.test()
async def recentre_after_256(dut):
    await start(dut)
    await FallingEdge(dut.clk)
    dut.active.value = 1
    dut.armed.value = 1
    await cycles(dut, 20)
    pulses = {"up": [], "down": []}

    async def count():
        cycle = 0
        while True:
            await RisingEdge(dut.clk)
            await ReadOnly()
            cycle += 1
            if int(dut.recentre_up.value):
                pulses["up"].append(cycle)
            if int(dut.recentre_down.value):
                pulses["down"].append(cycle)

    cocotb.start_soon(count())
    await FallingEdge(dut.clk)
    dut.avg_high.value = 1
    await cycles(dut, 255)
    await FallingEdge(dut.clk)
    dut.avg_high.value = 0
    await cycles(dut, 5)
    assert pulses == {"up": [], "down": []}, "pulse after 255 cycles"
    await FallingEdge(dut.clk)
    dut.avg_low.value = 1
    await cycles(dut, 600)
    assert pulses["down"] == [] and len(pulses["up"]) == 2, pulses
    assert pulses["up"][1] - pulses["up"][0] == 256


@cocotb.test()
async def inactive_clears(dut):
    samples = await start(dut)
    await FallingEdge(dut.clk)
    dut.active.value = 1
    dut.armed.value = 1
    await cycles(dut, 20)
    await FallingEdge(dut.clk)
    dut.active.value = 0
    samples.value = 100.0
    await cycles(dut, 40)
    assert int(dut.lock.value) == 0 and int(dut.lol.value) == 0, "a parked monitor must not set lol"


def test_monitor(tmp_path):
    run_cocotb(tmp_path, ["monitor.sv"], "monitor", "test_monitor", TESTS)
