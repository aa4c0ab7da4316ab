import shutil
from pathlib import Path

import pytest

try:
    import cocotb
    from cocotb.clock import Clock
    from cocotb.triggers import FallingEdge, ReadOnly, RisingEdge, Timer
except ImportError as error:
    raise ImportError("test_schedule needs cocotb (pip install cocotb)") from error

try:
    from cocotb_tools.runner import get_results, get_runner
except ImportError:
    from cocotb.runner import get_results, get_runner

ROOT = Path(__file__).resolve().parents[1]
ACQUISITION = 5
TRACKING = 14
TESTS = ["reset_value", "acquisition_and_ramp", "outside_during_ramp", "enable_low", "rounding", "table_and_freeze"]


def ramp(acquisition, tracking):
    """Codes after the first three inside samples; division truncates toward zero."""
    difference = tracking - acquisition
    return [acquisition + int(difference * step / 3) for step in (1, 2, 3)]


# COCOTB TESTS

def idle_inputs(dut):
    dut.band.value = 0
    dut.freeze.value = 0
    dut.frozen_code.value = 0
    dut.write_enable.value = 0
    dut.write_band.value = 0
    dut.write_tracking.value = 0
    dut.write_code.value = 0
    dut.read_band.value = 0
    dut.read_tracking.value = 0


async def write_entry(dut, band, tracking, code):
    await FallingEdge(dut.clk)
    dut.write_enable.value = 1
    dut.write_band.value = band
    dut.write_tracking.value = tracking
    dut.write_code.value = code
    await FallingEdge(dut.clk)
    dut.write_enable.value = 0


async def start(dut):
    cocotb.start_soon(Clock(dut.clk, 20, unit="ns").start())
    idle_inputs(dut)
    dut.rst_n.value = 0
    dut.enable.value = 1
    dut.high.value = 0
    dut.low.value = 0
    await Timer(35, unit="ns")
    await FallingEdge(dut.clk)
    dut.rst_n.value = 1


async def cycle(dut, high=0, low=0):
    """Present one comparator decision and return the code after the edge that samples it."""
    await FallingEdge(dut.clk)
    dut.high.value = high
    dut.low.value = low
    await RisingEdge(dut.clk)
    await ReadOnly()
    return int(dut.gain_code.value)


@cocotb.test()
async def reset_value(dut):
    cocotb.start_soon(Clock(dut.clk, 20, unit="ns").start())
    idle_inputs(dut)
    dut.rst_n.value = 0
    dut.enable.value = 1
    dut.high.value = 1
    dut.low.value = 0
    for _ in range(3):
        await RisingEdge(dut.clk)
        await ReadOnly()
        assert dut.gain_code.value.is_resolvable, "gain_code unknown in reset"
        assert int(dut.gain_code.value) == TRACKING, "reset must give the tracking code"
    await FallingEdge(dut.clk)
    dut.high.value = 0
    dut.rst_n.value = 1
    assert await cycle(dut) == TRACKING


@cocotb.test()
async def acquisition_and_ramp(dut):
    await start(dut)
    assert await cycle(dut) == TRACKING
    assert await cycle(dut, high=1) == ACQUISITION, "sample above the window"
    assert await cycle(dut, high=1) == ACQUISITION
    codes = [await cycle(dut) for _ in range(4)]
    assert codes == [8, 11, 14, 14], f"ramp {codes}"
    assert await cycle(dut, low=1) == ACQUISITION, "sample below the window"
    codes = [await cycle(dut) for _ in range(3)]
    assert codes == ramp(ACQUISITION, TRACKING), f"ramp {codes}"


@cocotb.test()
async def outside_during_ramp(dut):
    await start(dut)
    assert await cycle(dut, low=1) == ACQUISITION
    assert await cycle(dut) == 8
    assert await cycle(dut, high=1) == ACQUISITION, "outside sample in the first ramp step"
    assert await cycle(dut) == 8
    assert await cycle(dut) == 11
    assert await cycle(dut, high=1, low=1) == ACQUISITION, "outside sample in the second ramp step"
    codes = [await cycle(dut) for _ in range(3)]
    assert codes == [8, 11, 14], f"ramp {codes}"


@cocotb.test()
async def enable_low(dut):
    await start(dut)
    assert await cycle(dut, high=1) == ACQUISITION
    await FallingEdge(dut.clk)
    dut.enable.value = 0
    await Timer(1, unit="ns")
    assert int(dut.gain_code.value) == TRACKING, "enable low must give the tracking code at once"
    assert await cycle(dut, high=1) == TRACKING, "enable low must ignore the comparators"
    await FallingEdge(dut.clk)
    dut.enable.value = 1
    dut.high.value = 0
    await RisingEdge(dut.clk)
    await ReadOnly()
    assert int(dut.gain_code.value) == TRACKING, "ramp state must be cleared while disabled"


@cocotb.test()
async def rounding(dut):
    await start(dut)
    for acquisition, tracking in [(14, 5), (5, 15), (3, 4), (31, 0), (0, 31), (4, 6), (6, 4), (9, 9)]:
        await write_entry(dut, 0, 0, acquisition)
        await write_entry(dut, 0, 1, tracking)
        assert await cycle(dut, high=1) == acquisition
        codes = [await cycle(dut) for _ in range(3)]
        assert codes == ramp(acquisition, tracking), f"{acquisition} to {tracking}: {codes}"


@cocotb.test()
async def table_and_freeze(dut):
    await start(dut)
    await write_entry(dut, 3, 0, 2)
    await write_entry(dut, 3, 1, 20)
    await FallingEdge(dut.clk)
    dut.read_band.value = 3
    dut.read_tracking.value = 1
    await Timer(1, unit="ns")
    assert int(dut.read_code.value) == 20, "table read of band 3, tracking end"
    dut.read_tracking.value = 0
    await Timer(1, unit="ns")
    assert int(dut.read_code.value) == 2, "table read of band 3, acquisition end"
    assert int(dut.acquisition_code.value) == ACQUISITION, "band 0 must keep its reset entry"

    dut.band.value = 3
    assert await cycle(dut) == 20
    assert await cycle(dut, high=1) == 2, "band 3 acquisition code"
    assert await cycle(dut) == 8

    await FallingEdge(dut.clk)
    dut.freeze.value = 1
    dut.frozen_code.value = 27
    assert await cycle(dut, low=1) == 27, "frozen code must hold against an outside sample"
    assert await cycle(dut) == 27
    await FallingEdge(dut.clk)
    dut.freeze.value = 0
    await Timer(1, unit="ns")
    assert int(dut.gain_code.value) == 20, "a freeze must leave the ramp settled"


# PYTEST ENTRY

def test_schedule(tmp_path):
    assert shutil.which("iverilog") and shutil.which("vvp"), "test_schedule needs Icarus Verilog (iverilog, vvp)"
    runner = get_runner("icarus")
    runner.build(
        sources=[ROOT / "rtl" / "schedule.sv"],
        hdl_toplevel="schedule",
        build_dir=tmp_path,
        parameters={"RESET_ACQUISITION": ACQUISITION, "RESET_TRACKING": TRACKING},
        timescale=("1ns", "1ps"),
    )
    results = runner.test(
        hdl_toplevel="schedule",
        test_module="test_schedule",
        test_dir=Path(__file__).parent,
        build_dir=tmp_path,
        results_xml=str(tmp_path / "results.xml"),
        seed=1,
    )
    total, failed = get_results(Path(results))
    assert total == len(TESTS) and failed == 0, f"{failed} of {total} cocotb tests failed"


# RESET TABLE AGAINST THE MODEL TABLES
@pytest.mark.parametrize("corner", ["tt", "ss", "ff"])
def test_reset_table_poles(corner):
    """Every code of the reset schedule keeps |z| below 0.9 for alpha from 0.5 to 1.6 at the corner's table.

    Cold start measures alpha at the x0.35 fine range, where the ring keeps it at or below 1.6.
    """
    import re
    import sys

    import numpy as np

    sys.path.insert(0, str(ROOT))
    from panhold import model

    text = (ROOT / "rtl" / "schedule.sv").read_text()
    found = {name: re.search(rf"{name}\s*=\s*5'd(\d+)", text) for name in ("RESET_ACQUISITION", "RESET_TRACKING")}
    assert all(found.values()), f"reset entries not found in schedule.sv: {found}"
    acquisition, tracking = (int(match.group(1)) for match in found.values())
    codes = model.table_codes({0: (acquisition, tracking)})[0]

    # The largest |z| is not always at an end of the alpha range once the late shares add a pole.
    params = model.load(corner)
    worst = 0.0
    for alpha in np.linspace(0.5, 1.6, 23):
        for n in model.N_RANGE:
            shares = model.late_shares(params, n * model.F_REF)
            for code in codes:
                worst = max(worst, model.pole_magnitude(alpha, model.gamma(params, code), *shares))
    channels = model.schedule_max_abs_z(params, {band: codes for band in range(16)})
    gammas = ", ".join(f"{model.gamma(params, code):.2f}" for code in codes)
    print(f"{corner}: gamma {gammas} at codes {codes}; largest |z| {worst:.2f} for alpha 0.5 to 1.6, "
          f"{channels:.2f} over the bands and channels")
    assert worst < 0.9, f"{corner}: reset codes {codes} reach |z| = {worst:.2f}"
    assert channels < 0.9, f"{corner}: reset codes {codes} reach |z| = {channels:.2f} over the bands"
