import cocotb
from cocotb.clock import Clock
from cocotb.triggers import FallingEdge, RisingEdge, Timer

from logic_runner import run_cocotb

TESTS = ["picks_fastest_band_below", "count_of_64_or_more_is_not_below", "count_below_64_is_below", "slowest_band_when_none"]
PERIOD_PS = 20000


async def divided_clock(dut, ratio):
    """div_clk at ratio(band) times the reference."""
    while True:
        half = int(PERIOD_PS / ratio(int(dut.band.value)) / 2)
        dut.div_clk.value = 1
        await Timer(half, unit="ps")
        dut.div_clk.value = 0
        await Timer(half, unit="ps")


async def search(dut, ratio):
    cocotb.start_soon(Clock(dut.ref_clk, PERIOD_PS, unit="ps").start())
    dut.rst_n.value = 0
    dut.enable.value = 1
    dut.start.value = 0
    dut.div_clk.value = 0
    await Timer(50000, unit="ps")
    dut.rst_n.value = 1
    cocotb.start_soon(divided_clock(dut, ratio))
    await FallingEdge(dut.ref_clk)
    dut.start.value = 1
    await FallingEdge(dut.ref_clk)
    dut.start.value = 0
    for cycle in range(400):
        await RisingEdge(dut.ref_clk)
        if int(dut.done.value):
            return int(dut.band.value), cycle + 1
    raise AssertionError("band search did not finish")


@cocotb.test()
async def picks_fastest_band_below(dut):
    band, cycles = await search(dut, lambda band: 1.3 * 0.95 ** band)
    assert band == 6, band
    assert cycles == 4 * 68 + 1, cycles


@cocotb.test()
async def count_of_64_or_more_is_not_below(dut):
    band, _ = await search(dut, lambda band: 1.0 + 0.4 / 64 if band <= 9 else 0.9)
    assert band == 10, band


@cocotb.test()
async def count_below_64_is_below(dut):
    band, _ = await search(dut, lambda band: 1.2 if band < 9 else 1.0 - 1.5 / 64)  # 62 or 63 counts
    assert band == 9, band


@cocotb.test()
async def slowest_band_when_none(dut):
    band, _ = await search(dut, lambda band: 1.5)
    assert band == 15, band


def test_band_search(tmp_path):
    run_cocotb(tmp_path, ["band_search.sv"], "band_search", "test_band_search", TESTS)
