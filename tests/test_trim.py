import shutil
from pathlib import Path

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import FallingEdge, ReadOnly, RisingEdge, Timer

try:
    from cocotb_tools.runner import get_results, get_runner
except ImportError:
    from cocotb.runner import get_results, get_runner

ROOT = Path(__file__).resolve().parents[1]
MAJORITY_UNIT = 8
STEPS = MAJORITY_UNIT
BLOCK = 4
TESTS = ["tracking_found", "acquisition_from_above", "acquisition_from_below", "no_code_in_range",
         "stepped_across_range", "railed_second_sample", "offset_cancels", "unstable_code_abandoned",
         "nearer_neighbour_kept", "early_decisions", "start_from_last_success", "failure_keeps_start_codes",
         "top_code_tried", "top_code_steps_down_then_fails", "neighbours_crossed", "bottom_code_tried",
         "range_choice", "range_limits_follow_n", "low_alpha_keeps_x1", "railed_first_sample_keeps_x035",
         "step_down_then_found", "climb_to_target", "contradicted_reading_resumes"]
STEPPING, EVALUATE, RANGE_CHOICE = 2, 3, 6
FULL_BIT_CYCLES = STEPS // 2 * 16
RANGE_RATIOS = (1.0, 0.5 / 0.35, 0.71 / 0.35, 1 / 0.35)   # K_fine of each range over x0.35


def signed(value, width):
    return value - (1 << width) if value >> (width - 1) else value


async def run_trim(dut, pole, amplitude=0.2, offset=0.001, acquisition=10, tracking=16, limit=40000, reset=True,
                   ranged=False, n=20):
    """First-order loop: a two-code delay step moves the sample by amplitude, which then decays by pole(code).

    With ranged True the pole is pole(code, fine_range). A first-order loop reads alpha = 1 - pole at
    code 0. The default offset of half a threshold code keeps every known answer away from a decision
    edge. With reset False the trim starts again without a reset, so it keeps what the last run left.
    The first-order loop has no late share, so it reads alpha exactly where the logic's limits expect
    the first close's reading at channel n.
    """
    if reset:
        cocotb.start_soon(Clock(dut.clk, 20, unit="ns").start())
        dut.rst_n.value = 0
        dut.enable.value = 1
        dut.start.value = 0
        dut.majority.value = 1
        dut.mon_high.value = 0
        dut.mon_low.value = 0
        await Timer(50, unit="ns")
    await FallingEdge(dut.clk)
    dut.rst_n.value = 1
    dut.divide_n.value = n
    dut.reset_acquisition.value = acquisition
    dut.reset_tracking.value = tracking
    dut.start.value = 1
    await FallingEdge(dut.clk)
    dut.start.value = 0

    error, stepped, writes = 0.0, 0, {}
    cycles_at, evaluations, order, passes = {}, {}, [], []
    run_trim.cycles_at, run_trim.evaluations, run_trim.order, run_trim.passes = cycles_at, evaluations, order, passes
    stepping = 0
    for _ in range(limit):
        await RisingEdge(dut.clk)
        await ReadOnly()
        if int(dut.write_enable.value):
            writes[int(dut.write_tracking.value)] = int(dut.write_code.value)
        if int(dut.done.value):
            run_trim.range, run_trim.low_alpha = int(dut.fine_range.value), int(dut.low_alpha.value)
            return int(dut.fail.value), writes
        step = int(dut.delay_step.value) * (0.5 if int(dut.single_step.value) else 1.0)
        code = int(dut.code.value)
        cycles_at[code] = cycles_at.get(code, 0) + 1
        if int(dut.state.value) == STEPPING:
            stepping += 1
        if int(dut.state.value) == RANGE_CHOICE:
            stepping = 0
        if int(dut.state.value) == EVALUATE:
            evaluations[code] = evaluations.get(code, 0) + 1
            order.append(code)
            passes.append(stepping)
            stepping = 0
        factor = pole(code, int(dut.fine_range.value)) if ranged else pole(code)
        error = factor * error + amplitude * (step - stepped)
        error = max(-0.5, min(0.5, error))
        stepped = step
        threshold = signed(int(dut.threshold.value), 7) * 2e-3
        await Timer(1, unit="ns")
        dut.mon_high.value = int(error + offset > threshold)
        dut.mon_low.value = int(error + offset < -threshold)
    raise AssertionError("trim did not finish")


def linear(slope, intercept):
    return lambda code: slope * code + intercept


def two_ends(code):
    """Tracking range reached at code 24 (0.61, its neighbour 0.66); pole 0.3 at code 10 and -0.1 at code 8."""
    return 0.05 * code - 0.59 if code > 12 else 0.2 * code - 1.7


@cocotb.test()
async def tracking_found(dut):
    fail, writes = await run_trim(dut, two_ends)
    assert fail == 0
    assert writes == {1: 24, 0: 8}, writes


@cocotb.test()
async def acquisition_from_above(dut):
    fail, writes = await run_trim(dut, two_ends, acquisition=10)
    assert fail == 0 and writes == {1: 24, 0: 8}, writes


@cocotb.test()
async def acquisition_from_below(dut):
    fail, writes = await run_trim(dut, two_ends, acquisition=8)
    assert fail == 0 and writes == {1: 24, 0: 8}, writes


@cocotb.test()
async def no_code_in_range(dut):
    fail, writes = await run_trim(dut, linear(0.01, 0.1))
    assert fail == 1 and writes == {}, writes


@cocotb.test()
async def stepped_across_range(dut):
    fail, writes = await run_trim(dut, lambda code: 0.5 if code <= 16 else 0.75)
    assert fail == 1 and writes == {}, writes


@cocotb.test()
async def railed_second_sample(dut):
    # 0.3 V puts the second sample of code 24 at 0.18 V, beyond the 126 mV threshold range
    fail, writes = await run_trim(dut, two_ends, amplitude=0.3)
    assert fail == 0 and writes[1] == 24, writes
    assert run_trim.evaluations[24] == 1, f"code 24 measured {run_trim.evaluations[24]} times"


@cocotb.test()
async def offset_cancels(dut):
    fail, writes = await run_trim(dut, two_ends, offset=-0.019)
    assert fail == 0 and writes == {1: 24, 0: 8}, writes


@cocotb.test()
async def unstable_code_abandoned(dut):
    def pole(code):
        return 0.45 if code <= 16 else 0.62 if code == 17 else -1.5
    fail, writes = await run_trim(dut, pole, acquisition=16, tracking=16)
    assert fail == 0 and writes[1] == 17, (writes, run_trim.cycles_at)
    assert run_trim.cycles_at[18] < 2 * BLOCK * 16 + 20, f"{run_trim.cycles_at[18]} cycles at the unstable code"


@cocotb.test()
async def nearer_neighbour_kept(dut):
    def pole(code):
        return 0.04 * code - 0.31 if code > 12 else 0.2 * code - 1.7

    # 22 lands inside at 0.57, and its neighbour 23 at 0.61 is nearer 0.62
    fail, writes = await run_trim(dut, pole)
    assert fail == 0 and writes == {1: 23, 0: 8}, writes


@cocotb.test()
async def climb_to_target(dut):
    def pole(code):
        return 0.03 * code - 0.095 if code > 12 else 0.2 * code - 1.7

    # 22 lands inside at 0.565, and the climb passes 23 at 0.595 to 24 at 0.625
    fail, writes = await run_trim(dut, pole)
    assert fail == 0 and writes == {1: 24, 0: 8}, (writes, run_trim.order)


@cocotb.test()
async def contradicted_reading_resumes(dut):
    def pole(code):
        if code <= 12:
            return 0.2 * code - 1.7
        return {20: 0.57, 21: 0.50, 22: 0.52}.get(code, 0.03 * code - 0.095)

    # 20 reads inside as a noisy reading would, and 21 above it reads low, so the walk goes on
    fail, writes = await run_trim(dut, pole)
    assert fail == 0 and writes == {1: 24, 0: 8}, (writes, run_trim.order)


@cocotb.test()
async def early_decisions(dut):
    # Without noise the votes agree, so a bit ends after 2 or 3 periods rather than STEPS / 2. The
    # up and down halves can split a vote near a threshold, which costs a pass up to 3 periods more.
    fail, writes = await run_trim(dut, two_ends)
    assert fail == 0 and writes == {1: 24, 0: 8}, writes
    passes = run_trim.passes
    assert len(passes) == 8, passes
    assert all(7 * 2 * 16 <= cycles <= (7 * 3 + 3) * 16 for cycles in passes), (
        f"passes of {passes} cycles, {7 * FULL_BIT_CYCLES} each without early ends")


@cocotb.test()
async def start_from_last_success(dut):
    fail, writes = await run_trim(dut, two_ends)
    assert fail == 0 and writes == {1: 24, 0: 8}, writes

    # The second run starts at 24 and 8 rather than at the band's entries of 16 and 10
    fail, writes = await run_trim(dut, two_ends, reset=False)
    assert fail == 0 and writes == {1: 24, 0: 8}, writes
    assert run_trim.order[0] == 24, f"second trim started at code {run_trim.order[0]}"
    assert 16 not in run_trim.order and 10 not in run_trim.order, run_trim.order
    assert run_trim.order.index(8) > run_trim.order.index(24), run_trim.order


@cocotb.test()
async def failure_keeps_start_codes(dut):
    fail, writes = await run_trim(dut, two_ends)
    assert fail == 0, writes
    fail, writes = await run_trim(dut, lambda code: 0.5 if code <= 25 else 0.75, reset=False)
    assert fail == 1 and writes == {}, writes
    assert run_trim.order[0] == 24, run_trim.order

    # A failed run leaves the start codes of the last success
    fail, writes = await run_trim(dut, two_ends, reset=False)
    assert fail == 0 and writes == {1: 24, 0: 8} and run_trim.order[0] == 24, (writes, run_trim.order)


@cocotb.test()
async def top_code_tried(dut):
    # From code 30 the next two-code step would pass 31, so 31 is measured instead
    fail, writes = await run_trim(dut, lambda code: 0.45 if code <= 30 else 0.62, tracking=30)
    assert fail == 0 and writes[1] == 31, (writes, run_trim.order)
    assert run_trim.order[:2] == [30, 31], run_trim.order


def ranged_alpha(alpha, other=None):
    """Pole of a loop with alpha at x0.35 scaled by each range at code 0, and other(code) elsewhere."""
    return lambda code, fine_range: 1 - alpha * RANGE_RATIOS[fine_range] if code == 0 else other(code)


@cocotb.test()
async def top_code_steps_down_then_fails(dut):
    # alpha 0.6 at x0.35 keeps x0.71, and a top code short of the range steps it down once
    fail, writes = await run_trim(dut, ranged_alpha(0.6, lambda code: 0.45), tracking=30, ranged=True)
    assert fail == 1 and writes == {}, writes
    assert run_trim.order == [30, 31, 30, 31], run_trim.order
    assert run_trim.range == 1, f"range {run_trim.range} after the step down"


@cocotb.test()
async def neighbours_crossed(dut):
    # 30 below the range and 31 above it have no code between, so the band fails at once
    fail, writes = await run_trim(dut, lambda code: 0.45 if code <= 30 else 0.8, tracking=30)
    assert fail == 1 and writes == {}, writes
    assert run_trim.order == [30, 31], run_trim.order


@cocotb.test()
async def bottom_code_tried(dut):
    fail, writes = await run_trim(dut, lambda code: 0.62 if code == 0 else 0.8, tracking=1)
    assert fail == 0 and writes[1] == 0, (writes, run_trim.order)
    assert run_trim.order[:2] == [1, 0], run_trim.order


@cocotb.test()
async def range_choice(dut):
    # Readings at N = 20 against 0.828, 1.023 (next range tried) and 1.328 (kept), in both orders.
    # A threshold code is about 0.02 of alpha here and a sample can read up to two codes low, so each
    # reading lies 0.04 or more from a limit.
    for alpha, expected in [(0.40, 3), (1.10, 0), (0.60, 2), (0.80, 1), (0.68, 1), (0.98, 0), (1.40, 0),
                            (0.53, 2), (0.44, 3)]:
        fail, writes = await run_trim(dut, ranged_alpha(alpha, two_ends), reset=alpha == 0.40, ranged=True)
        assert fail == 0 and writes[1] == 24, (alpha, writes)
        assert run_trim.range == expected and not run_trim.low_alpha, (
            f"alpha {alpha} at x0.35 kept range {run_trim.range}, expected {expected}")


@cocotb.test()
async def range_limits_follow_n(dut):
    # alpha 1.24 at x1 reads 1.29 (threshold codes 49, -13 and 2), below 1.328 at N = 20 and above 1.25
    # at N = 10, where the first close's late share is larger, in both orders
    for index, (n, expected) in enumerate([(20, 3), (10, 2), (20, 3)]):
        fail, writes = await run_trim(dut, ranged_alpha(0.435, two_ends), reset=index == 0, ranged=True, n=n)
        assert fail == 0 and run_trim.range == expected, f"N = {n}: range {run_trim.range}, expected {expected}"


@cocotb.test()
async def low_alpha_keeps_x1(dut):
    fail, writes = await run_trim(dut, ranged_alpha(0.25, two_ends), ranged=True)
    assert writes[1] == 24 and run_trim.range == 3 and run_trim.low_alpha == 1, (writes, run_trim.range)
    fail, writes = await run_trim(dut, ranged_alpha(0.32, two_ends), reset=False, ranged=True)
    assert run_trim.range == 3 and run_trim.low_alpha == 0, "alpha 0.91 at x1 flagged"


@cocotb.test()
async def railed_first_sample_keeps_x035(dut):
    # 0.3 V for one code is 150 mV, beyond the threshold range
    fail, writes = await run_trim(dut, lambda code: 0.6 if code == 0 else two_ends(code), amplitude=0.6)
    assert run_trim.range == 0 and run_trim.low_alpha == 0, run_trim.range


@cocotb.test()
async def step_down_then_found(dut):
    # alpha 0.6 at x0.35 keeps x0.71. There the top code stays below the range, and at x0.5 code 27
    # gives 0.62.
    def pole(code, fine_range):
        if code == 0:
            return 1 - 0.6 * RANGE_RATIOS[fine_range]
        return 0.45 if fine_range == 2 else 0.05 * code - 0.73

    fail, writes = await run_trim(dut, pole, tracking=25, ranged=True)
    assert fail == 0 and writes[1] == 27 and run_trim.range == 1, (writes, run_trim.range, run_trim.order)


def test_trim(tmp_path):
    assert shutil.which("iverilog") and shutil.which("vvp"), "test_trim needs Icarus Verilog (iverilog, vvp)"
    runner = get_runner("icarus")
    runner.build(sources=[ROOT / "rtl" / "trim.sv"], hdl_toplevel="trim", build_dir=tmp_path,
                 parameters={"MAJORITY_UNIT": MAJORITY_UNIT, "BLOCK": BLOCK}, timescale=("1ns", "1ps"))
    results = runner.test(hdl_toplevel="trim", test_module="test_trim", test_dir=Path(__file__).parent,
                          build_dir=tmp_path, results_xml=str(tmp_path / "results.xml"), seed=1)
    total, failed = get_results(Path(results))
    assert total == len(TESTS) and failed == 0, f"{failed} of {total} cocotb tests failed"
