import shutil
import sys
import time
from pathlib import Path

import cocotb
from cocotb.triggers import FallingEdge
import pytest

try:
    from cocotb_tools.runner import get_results, get_runner
except ImportError:
    from cocotb.runner import get_results, get_runner

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(Path(__file__).parent))

from panhold import harness as harness_module  # noqa: E402
from panhold.harness import Harness  # noqa: E402
from plant_stub import StubLoop  # noqa: E402

RTL = ["regs.sv", "sequencer.sv", "band_search.sv", "schedule.sv", "trim.sv", "monitor.sv", "panhold_logic.sv"]
TESTS = ["cold_start_locks", "enable_parks_and_restarts", "garbled_sense_raises", "divided_edges_reach_the_logic",
         "search_edges_only"]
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


@cocotb.test()
async def divided_edges_reach_the_logic(dut):
    """Every divided edge the plant returns is counted once by the band counter, one to seven a cycle."""
    class Edges(StubLoop):
        def reference_edge(self, controls):
            sense = super().reference_edge(controls)
            sense["div_edges"] = [2e-9 + 0.8e-9 * index for index in range(self.cycle % 7 + 1)]
            return sense

    harness = Harness(dut, Edges())
    await harness.start()
    counter = dut.core.search.div_binary if harness.packed else dut.search.div_binary

    # Read half a cycle after an edge, once the last divided edge of that cycle has passed
    await harness.cycles(5)
    await FallingEdge(dut.ref_clk)
    before, cycle = int(counter.value), harness.plant.cycle
    await harness.cycles(30)
    await FallingEdge(dut.ref_clk)
    expected = sum(index % 7 + 1 for index in range(cycle + 1, harness.plant.cycle + 1))
    assert harness.plant.cycle - cycle == 30
    assert int(counter.value) - before == expected


@cocotb.test()
async def search_edges_only(dut):
    """With search_edges_only the band counter sees the edges of the cycles with vint_preset high, and no others."""
    class Edges(StubLoop):
        def reference_edge(self, controls):
            sense = super().reference_edge(controls)
            sense["div_edges"] = [2e-9 + 0.8e-9 * index for index in range(self.cycle % 3 + 1)]
            return sense

    harness = Harness(dut, Edges(), search_edges_only=True)
    harness.keep_history = True
    await harness.start()
    counter = dut.core.search.div_binary if harness.packed else dut.search.div_binary

    # idle, so vint_preset stays low
    await harness.cycles(5)
    await FallingEdge(dut.ref_clk)
    before = int(counter.value)
    await harness.cycles(30)
    await FallingEdge(dut.ref_clk)
    assert int(counter.value) == before, "edges reached the counter with vint_preset low"

    # the power-up wait and the search run with vint_preset high
    dut.en.value = 1
    await harness.write(START, 0x01)
    await FallingEdge(dut.ref_clk)
    before, first = int(counter.value), len(harness.history)
    await harness.cycles(60)
    await FallingEdge(dut.ref_clk)
    window = harness.history[first:]
    expected = sum(len(sense["div_edges"]) for controls, sense in window if controls["vint_preset"])
    assert sum(controls["vint_preset"] for controls, _ in window) >= 50
    assert int(counter.value) - before == expected


def build_and_run(tmp_path, sources, toplevel):
    runner = get_runner("icarus")
    runner.build(sources=sources, hdl_toplevel=toplevel, build_dir=tmp_path, timescale=("1ps", "1ps"))
    results = runner.test(hdl_toplevel=toplevel, test_module="test_harness", test_dir=Path(__file__).parent,
                          build_dir=tmp_path, results_xml=str(tmp_path / "results.xml"), seed=1,
                          extra_env={"PYTHONPATH": f"{ROOT}:{Path(__file__).parent}"})
    total, failed = get_results(Path(results))
    assert total == len(TESTS) and failed == 0, f"{failed} of {total} cocotb tests failed"


def test_harness(tmp_path):
    assert shutil.which("iverilog") and shutil.which("vvp"), "test_harness needs Icarus Verilog (iverilog, vvp)"
    build_and_run(tmp_path, [ROOT / "rtl" / name for name in RTL], "panhold_logic")


def test_harness_on_the_packed_top(tmp_path):
    assert shutil.which("iverilog") and shutil.which("vvp"), "test_harness needs Icarus Verilog (iverilog, vvp)"
    top = harness_module.write_packed_top(tmp_path)
    build_and_run(tmp_path, [ROOT / "rtl" / name for name in RTL] + [top], "model_top")


# PACKED TOP
def test_packed_top_carries_every_port():
    text, controls = harness_module.packed_top(harness_module.LOGIC_TOP)
    names = [name for name, _ in controls]
    assert set(harness_module.CONTROLS) <= set(names)
    assert sum(width for _, width in controls) <= 62
    for name in harness_module.SENSES:
        assert f".{name}(sense_word[{harness_module.SENSES.index(name)}])" in text
    assert "    timeunit 1ps;" in text


def test_packed_top_takes_a_new_output(tmp_path):
    source = harness_module.LOGIC_TOP.read_text().replace(
        "    output logic       recentre_down\n", "    output logic       recentre_down,\n    output logic [2:0] spare_code\n")
    path = tmp_path / "panhold_logic.sv"
    path.write_text(source)
    text, controls = harness_module.packed_top(path)
    assert controls[-1] == ("spare_code", 3)
    assert ".spare_code(spare_code)" in text
    assert "'d0, spare_code, recentre_down," in text


def test_packed_top_refuses_a_logic_without_a_control(tmp_path):
    path = tmp_path / "panhold_logic.sv"
    path.write_text(harness_module.LOGIC_TOP.read_text().replace("output logic [4:0] gain_code", "output logic [4:0] gain"))
    with pytest.raises(ValueError, match="gain_code"):
        harness_module.packed_top(path)
    path.write_text("module other (input logic a);\nendmodule\n")
    with pytest.raises(ValueError):
        harness_module.packed_top(path)


def test_divided_words_place_each_edge():
    first, later = harness_module.divided_words([5e-9], 1)
    assert later == []
    assert first & 1 == 1 and first >> 1 & 7 == 1
    assert first >> 4 & 0xFFF == harness_module.DIVIDED_PULSE_PS
    assert first >> 16 & 0xFFFF == 4999             # written 1 ps after the reference edge
    first, later = harness_module.divided_words([3e-9, 9e-9, 15e-9], 0)
    assert first >> 1 & 7 == 3 and first >> 16 & 0xFFFF == 2999
    assert abs((first >> 4 & 0xFFF) - 2700) <= 1    # 0.45 of the 6 ns spacing
    assert [(word & 0xFFFF, word >> 16 & 0xFFFF) for word in later] == [(8999, 14999)]
    first, later = harness_module.divided_words([2e-9 + 2.5e-9 * index for index in range(7)], 0)
    assert first >> 1 & 7 == 7
    assert [(word & 0xFFFF, word >> 16 & 0xFFFF) for word in later] == [(4499, 6999), (9499, 11999), (14499, 16999)]
    _, later = harness_module.divided_words([3e-9, 9e-9], 0)
    assert later == [8999]
    late, _ = harness_module.divided_words([39e-9], 0)
    assert late < 0 and late & 0xFFFF0000 == 38999 << 16    # signed, as the top's int holds it


@pytest.mark.parametrize("edges", [[1e-9 * index for index in range(1, 9)], [-1e-9], [41e-9]])
def test_divided_words_refuse_what_the_top_cannot_place(edges):
    with pytest.raises(ValueError):
        harness_module.divided_words(edges, 0)
