import shutil
import sys
import time
from pathlib import Path

import cocotb
import pytest

try:
    from cocotb_tools.runner import get_results, get_runner
except ImportError:
    from cocotb.runner import get_results, get_runner

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(Path(__file__).parent))

from panhold.harness import Harness  # noqa: E402
from plant_stub import StubLoop  # noqa: E402

RTL = ["regs.sv", "sequencer.sv", "band_search.sv", "schedule.sv", "trim.sv", "monitor.sv", "panhold_logic.sv"]
TESTS = ["cold_start_locks", "enable_parks_and_restarts", "garbled_sense_raises"]
START, STATUS, BAND = 0x1, 0x2, 0x6


def expected_band(loop, n):
    return next(band for band in range(16) if loop.bottom_hz(band) < n * 50e6)


@cocotb.test()
async def cold_start_locks(dut):
    loop = StubLoop()
    harness = Harness(dut, loop)
    await harness.start()
    dut.en.value = 1
    began = time.perf_counter()
    await harness.write(START, 0x01)
    taken = await harness.wait_for(lambda controls: controls["lock"], 1000)
    rate = harness.cycle / (time.perf_counter() - began)
    dut._log.info(f"lock after {taken} cycles, {rate:.0f} cycles/s")
    assert taken is not None, "no lock within 1000 cycles"
    assert await harness.read(BAND) == expected_band(loop, 20)
    assert abs(loop.theta) < 0.05
    assert await harness.read(STATUS) & 0x04 == 0, "busy after lock"


@cocotb.test()
async def enable_parks_and_restarts(dut):
    loop = StubLoop()
    harness = Harness(dut, loop)
    await harness.start()
    dut.en.value = 1
    await harness.write(START, 0x01)
    assert await harness.wait_for(lambda controls: controls["lock"], 1000) is not None
    await harness.set_enable(0)
    await harness.cycles(3)
    assert harness.controls["ring_en"] == 0 and harness.controls["lock"] == 0
    await harness.cycles(50)
    assert int(dut.lol.value) == 0, "a parked loop must not set loss of lock"
    await harness.set_enable(1)
    taken = await harness.wait_for(lambda controls: controls["lock"], 1000)
    assert taken is not None and taken < 260, f"restart without a search must be quick, took {taken}"


@cocotb.test()
async def garbled_sense_raises(dut):
    class Broken(StubLoop):
        def reference_edge(self, controls):
            sense = super().reference_edge(controls)
            del sense["mon_high"]
            return sense

    controls = dict.fromkeys(("ring_en", "band", "fine_range", "vint_preset", "hold_preset", "pump_en", "sample_en",
                              "average_fast", "gain_code", "delay_code", "base_trim", "mon_threshold",
                              "recentre_up", "recentre_down"), 0)
    controls["divide_n"] = 20
    with pytest.raises(KeyError):
        Harness.check_sense(Broken().reference_edge(controls))
    sense = StubLoop().reference_edge(controls)
    sense["avg_low"] = 0.5
    with pytest.raises(ValueError):
        Harness.check_sense(sense)
    assert Harness.check_sense(StubLoop().reference_edge(controls))["vint_high"] in (0, 1)


def test_harness(tmp_path):
    assert shutil.which("iverilog") and shutil.which("vvp"), "test_harness needs Icarus Verilog (iverilog, vvp)"
    runner = get_runner("icarus")
    runner.build(sources=[ROOT / "rtl" / name for name in RTL], hdl_toplevel="panhold_logic",
                 build_dir=tmp_path, timescale=("1ps", "1ps"))
    results = runner.test(hdl_toplevel="panhold_logic", test_module="test_harness",
                          test_dir=Path(__file__).parent, build_dir=tmp_path,
                          results_xml=str(tmp_path / "results.xml"), seed=1,
                          extra_env={"PYTHONPATH": f"{ROOT}:{Path(__file__).parent}"})
    total, failed = get_results(Path(results))
    assert total == len(TESTS) and failed == 0, f"{failed} of {total} cocotb tests failed"
