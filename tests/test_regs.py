import cocotb
from cocotb.clock import Clock
from cocotb.triggers import FallingEdge, ReadOnly, RisingEdge, Timer

from logic_runner import run_cocotb

TESTS = ["reset_values", "accepted_writes", "refused_writes", "commands_and_clear", "base_trim_steps",
         "trim_register"]
N, CONTROL, STATUS, WINDOW, INDEX, TABLE, BASE_TRIM, CAL_FIRST, CAL_LAST, TRIM = 0, 1, 2, 3, 7, 8, 9, 0xC, 0xD, 0xF
BAD_WRITE = 0x10


async def start(dut):
    cocotb.start_soon(Clock(dut.clk, 20000, unit="ps").start())
    for name in ("write_enable", "base_trim_up", "base_trim_down", "table_read", "lock", "lol", "busy",
                 "trim_failed", "fine_ranges", "low_alpha", "excursion", "relock_count", "band", "state", "address",
                 "write_data"):
        getattr(dut, name).value = 0
    dut.rst_n.value = 0
    await Timer(50000, unit="ps")
    await FallingEdge(dut.clk)
    dut.rst_n.value = 1


async def write(dut, address, data):
    await FallingEdge(dut.clk)
    dut.address.value = address
    dut.write_data.value = data
    dut.write_enable.value = 1
    await FallingEdge(dut.clk)
    dut.write_enable.value = 0


async def read(dut, address):
    await FallingEdge(dut.clk)
    dut.address.value = address
    await Timer(1, unit="ps")
    return int(dut.read_data.value)


@cocotb.test()
async def reset_values(dut):
    await start(dut)
    expected = {N: 20, STATUS: 0, WINDOW: 30, BASE_TRIM: 4, CAL_FIRST: 10, CAL_LAST: 20, TRIM: 4}
    for address, value in expected.items():
        assert await read(dut, address) == value, f"address {address}"


@cocotb.test()
async def accepted_writes(dut):
    await start(dut)
    for address, value in [(N, 10), (N, 20), (N, 13), (WINDOW, 15), (WINDOW, 63), (BASE_TRIM, 7),
                           (CAL_FIRST, 12), (CAL_LAST, 19), (INDEX, 0x1F)]:
        await write(dut, address, value)
        assert await read(dut, address) == value, f"address {address} value {value}"
    assert int(dut.channel.value) == 13
    await write(dut, TABLE, 31)
    await RisingEdge(dut.clk)
    assert int(dut.table_band.value) == 15 and int(dut.table_tracking.value) == 1
    assert await read(dut, STATUS) & BAD_WRITE == 0


@cocotb.test()
async def refused_writes(dut):
    await start(dut)
    for address, value in [(N, 9), (N, 21), (N, 0xFF), (WINDOW, 14), (WINDOW, 64), (BASE_TRIM, 8),
                           (TABLE, 32), (CAL_FIRST, 9), (CAL_LAST, 21), (STATUS, 0), (0x4, 1), (TRIM, 0),
                           (TRIM, 9), (TRIM, 0x82)]:
        before = {a: await read(dut, a) for a in range(16)}
        await write(dut, address, value)
        assert await read(dut, STATUS) & BAD_WRITE, f"address {address} value {value} not flagged"
        after = {a: await read(dut, a) for a in range(16)}
        after[STATUS] &= ~BAD_WRITE
        before[STATUS] &= ~BAD_WRITE
        assert before == after, f"address {address} value {value} changed a register"
        await write(dut, CONTROL, 0x08)
        assert await read(dut, STATUS) & BAD_WRITE == 0


@cocotb.test()
async def commands_and_clear(dut):
    await start(dut)
    seen = []

    async def watch():
        while True:
            await RisingEdge(dut.clk)
            await ReadOnly()
            seen.append((int(dut.start.value), int(dut.calibrate.value), int(dut.relock_test.value),
                         int(dut.clear.value)))

    cocotb.start_soon(watch())
    await write(dut, CONTROL, 0x05)
    await write(dut, CONTROL, 0x02)
    await RisingEdge(dut.clk)
    assert seen.count((1, 0, 1, 0)) == 1 and seen.count((0, 1, 0, 0)) == 1, seen
    assert await read(dut, CONTROL) == 0


@cocotb.test()
async def base_trim_steps(dut):
    await start(dut)
    for line, count, expected in [("base_trim_up", 5, 7), ("base_trim_down", 9, 0)]:
        for _ in range(count):
            await FallingEdge(dut.clk)
            getattr(dut, line).value = 1
        await FallingEdge(dut.clk)
        getattr(dut, line).value = 0
        assert await read(dut, BASE_TRIM) == expected


@cocotb.test()
async def trim_register(dut):
    await start(dut)
    for value, majority in [(1, 1), (8, 8), (0x73, 3)]:
        await write(dut, TRIM, value)
        assert await read(dut, TRIM) & 0x0F == majority and int(dut.majority.value) == majority, value
        assert await read(dut, STATUS) & BAD_WRITE == 0, f"write of {value:#04x} refused"

    # Range and low-alpha flag of the band that INDEX selects, bands 2 and 13 unlike
    ranges = [0] * 16
    ranges[2], ranges[13] = 1, 2
    dut.fine_ranges.value = sum(code << (2 * band) for band, code in enumerate(ranges))
    dut.low_alpha.value = 1 << 13
    for band, expected in [(2, 0x10 | 3), (13, 0x60 | 3), (0, 3)]:
        await write(dut, INDEX, band)
        assert await read(dut, TRIM) == expected, f"band {band} reads {await read(dut, TRIM):#04x}"


def test_regs(tmp_path):
    run_cocotb(tmp_path, ["regs.sv"], "regs", "test_regs", TESTS)
