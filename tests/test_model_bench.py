import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(Path(__file__).parent))

import model as bench  # noqa: E402
import model_logic  # noqa: E402
from panhold import model  # noqa: E402
from test_model import table  # noqa: E402

VDD = 1.8


# HOLD BUFFER
def settling(tau, before=0.44, after=0.527):
    time = np.linspace(0, 20e-9, 20001)
    clock = np.where(time < 6.05e-9, VDD, 0.0)
    out = np.where(time < 6.05e-9, before, after + (before - after) * np.exp(-(time - 6.05e-9) / tau))
    return time, out, clock


def test_hold_figures_known_answer():
    vin = np.linspace(0.3, 1.5, 61)
    vfine = 0.44 + 0.87 * (vin - 0.9)
    time, out, clock = settling(0.5e-9)
    figures = bench.hold_figures(vin, vfine, time, out, clock, VDD)
    assert figures["a_sf"] == pytest.approx(0.87, rel=1e-3)
    assert figures["hold_tau_s"] == pytest.approx(0.5e-9, rel=0.02)
    slow = bench.hold_figures(vin, vfine, *settling(1e-9), VDD)
    assert slow["hold_tau_s"] == pytest.approx(2 * figures["hold_tau_s"], rel=0.02)


def test_hold_figures_reject_a_falling_follower_and_a_dead_step():
    vin = np.linspace(0.3, 1.5, 61)
    with pytest.raises(bench.BenchError):
        bench.hold_figures(vin, 1.0 - 0.8 * vin, *settling(0.5e-9), VDD)
    with pytest.raises(bench.BenchError):
        bench.hold_figures(vin, 0.8 * vin, *settling(0.5e-9, 0.44, 0.441), VDD)


# RING
def clock_wave(frequency, stop=14e-9):
    time = np.linspace(0, stop, 14001)
    return {"time": time, "v(p1)": VDD / 2 * (1 + np.sin(2 * math.pi * frequency * time)),
            "v(vfine)": np.full_like(time, 0.44)}


STEPS = bench.STEPS_PER_CYCLE


def test_cycle_frequency_known_answer():
    for frequency in (1e9, 0.5e9, 0.3e9):
        edges = bench.case_edges(clock_wave(frequency), VDD)
        assert bench.cycle_frequency(edges, 1, 3) == pytest.approx(frequency, rel=1e-4)


def test_cycle_frequency_counts_only_its_edges():
    time = np.linspace(0, 14e-9, 14001)
    frequency = np.where(time < 7e-9, 0.5e9, 1e9)
    phase = np.cumsum(frequency) * (time[1] - time[0])
    edges = bench.case_edges({"time": time, "v(p1)": VDD / 2 * (1 + np.sin(2 * math.pi * phase))}, VDD)
    assert bench.cycle_frequency(edges, 4, 9) == pytest.approx(1e9, rel=1e-2)
    assert bench.cycle_frequency(edges, 0, 2) == pytest.approx(0.5e9, rel=1e-2)


def test_cycle_frequency_too_few_edges():
    edges = bench.case_edges(clock_wave(0.15e9), VDD)
    assert bench.cycle_frequency(edges, 0, 1) is None
    assert bench.cycle_frequency(edges, 0, 5) is None
    flat = clock_wave(1e9)
    flat["v(p1)"] = np.full_like(flat["time"], 0.2)
    assert bench.cycle_frequency(bench.case_edges(flat, VDD), 0, 3) is None


def drifting_record(frequency, drift, cycles=7, steps=STEPS, phase=0.3, vfine=0.44):
    """A ring-like record whose period settles by `drift` over its first cycles, stepped as a case run
    at a guess 5% above frequency."""
    period = 1 / (1.05 * frequency)
    time = np.arange(0, cycles * period + period / steps / 2, period / steps)
    rate = frequency * (1 + drift * np.exp(-time * frequency / 3))
    angle = 2 * math.pi * np.concatenate([[0], np.cumsum(0.5 * (rate[1:] + rate[:-1]) * np.diff(time))]) + phase
    wave = VDD / 2 * (1 + np.tanh(3 * np.sin(angle)))
    return {"time": time, "v(p1)": wave, "v(vfine)": np.full_like(time, vfine)}


def test_read_cases_resolve_the_smallest_fine_step_under_start_up_drift():
    # The x0.35 step at ss moves band 0 by about 0.3% while the period still settles by 3%. Both
    # cases start from the same state, so only a settled pair is read at two phases.
    for frequency, step in ((1.08e9, -3.4e6), (0.25e9, -0.8e6)):
        for drift, phases in ((0.03, (0.3, 0.3)), (0, (0.3, 1.1)), (0, (1.1, 0.3))):
            low, high = bench.read_cases([drifting_record(frequency, drift, phase=phases[0]),
                                          drifting_record(frequency + step, drift, phase=phases[1], vfine=0.56)],
                                         bench.FINE_CYCLES[0], VDD)
            assert low[0] == pytest.approx(frequency, rel=0.03)
            assert high[1] == pytest.approx(0.56)
            assert (high[0] - low[0]) / (high[1] - low[1]) == pytest.approx(step / 0.12, rel=0.02)


def test_read_cases_refuse_a_coarse_step_and_a_short_record():
    with pytest.raises(bench.BenchError, match="coarser"):
        bench.read_cases([drifting_record(1e9, 0, steps=40)], 1, VDD)
    with pytest.raises(bench.BenchError, match="too few"):
        bench.read_cases([drifting_record(1e9, 0, cycles=2.5)], 1, VDD)
    # A frequency above its guess leaves fewer than 50 steps a cycle
    fast = drifting_record(1e9, 0)
    fast["v(p1)"] = VDD / 2 * (1 + np.tanh(3 * np.sin(2 * math.pi * 1.2e9 * fast["time"])))
    with pytest.raises(bench.BenchError, match="coarser"):
        bench.read_cases([fast], 1, VDD)
    # A short record shortens the count of its partner, and one without edges fails both
    pair = bench.read_cases([drifting_record(1e9, 0, cycles=12), drifting_record(1e9, 0)], 1, VDD)
    assert pair[0][0] == pytest.approx(1e9, rel=1e-4)
    flat = drifting_record(1e9, 0)
    flat["v(p1)"] = np.full_like(flat["time"], 0.2)
    with pytest.raises(bench.BenchError):
        bench.read_cases([drifting_record(1e9, 0), flat], 1, VDD)


def test_read_cases_wait_for_the_ring_to_settle():
    record = drifting_record(1e9, 0.03, cycles=16)
    settled = bench.read_cases([record], 2, VDD, bench.RING_SETTLE)[0][0]
    assert settled == pytest.approx(1e9, rel=2e-3)
    assert bench.read_cases([record], 2, VDD)[0][0] > 1.0025e9
    with pytest.raises(bench.BenchError, match="too few"):
        bench.read_cases([drifting_record(1e9, 0.03, cycles=9)], 2, VDD, bench.RING_SETTLE)


def test_ring_cases_cover_the_curve_and_every_range_both_ways():
    cases = bench.ring_cases()
    curve = cases[:len(bench.VINT_GRID)]
    assert [vint for vint, _, _ in curve] == sorted(bench.VINT_GRID, reverse=True)
    assert all(sign == 0 and fine_range == bench.TOP_RANGE for _, sign, fine_range in curve)
    fine = cases[len(bench.VINT_GRID):]
    assert sorted((fine_range, sign) for _, sign, fine_range in fine) == [
        (fine_range, sign) for fine_range in range(bench.FINE_RANGES) for sign in (-1, 1)]
    assert all(vint == bench.VINT_FINE for vint, _, _ in fine)


def test_ring_runs_chain_each_guess_from_a_faster_case():
    lines = bench.ring_runs(1.8, "ring").splitlines()
    runs = [index for index, line in enumerate(lines) if line.startswith("tran ")]
    assert len(runs) == 16 * len(bench.ring_cases())
    names = [line.split()[1] for line in lines if line.startswith("wrdata")]
    assert len(set(names)) == len(runs) and names[0] == "ring_00_00.dat" and names[-1] == "ring_15_12.dat"
    assert lines.count("set guess = $top") == 16 and lines.count("set guess = $fine") == 16
    assert lines.count("set top = $guess") == 16 and lines.count("set fine = $guess") == 16
    # Every band-curve case updates the guess and no K_fine case does
    assert sum(line.startswith("let faster = ") for line in lines) == 16 * len(bench.VINT_GRID)
    fine = lines.index("set guess = $fine")
    assert not any(line.startswith("let faster") for line in lines[fine:lines.index("set guess = $top", fine)])
    # The hold node steps either way about vmid, with the range bits LSB on fr0
    assert "alter Vv2 dc = 0.7" in lines and "alter Vv2 dc = 1.1" in lines
    first = lines.index("set guess = $fine")
    assert lines[first + 1:first + 5] == ["alter Vint dc = 0.9", "alter Vv2 dc = 0.7", "alter Vfr0 dc = 0",
                                          "alter Vfr1 dc = 0"]
    third = lines.index("alter Vfr0 dc = 1.8", first)
    assert lines[third + 1] == "alter Vfr1 dc = 0"


def test_ngspice_stop_on_its_time_step_is_not_a_pass(tmp_path):
    deck = "aborted run\nV1 a 0 pwl(0 0 1n 1)\nR1 a 0 1k\n.control\ntran 0.1n 2n\necho 'doAnalyses: TRAN:  Timestep too small; time = 1e-09'\n.endc\n.end\n"
    with pytest.raises(bench.BenchError):
        bench.ngspice(tmp_path, "aborted", deck, "tt")
    assert bench.ngspice(tmp_path, "aborted", deck, "tt", tolerate_aborts=True)
    broken = deck.replace("echo 'doAnalyses: TRAN:  Timestep too small; time = 1e-09'", "echo 'Error: unknown device'")
    with pytest.raises(bench.BenchError):
        bench.ngspice(tmp_path, "broken", broken, "tt", tolerate_aborts=True)
    clean = deck.replace("echo 'doAnalyses: TRAN:  Timestep too small; time = 1e-09'\n", "")
    assert bench.ngspice(tmp_path, "clean", clean, "tt") == []
    rejected = deck.replace("echo 'doAnalyses: TRAN:  Timestep too small; time = 1e-09'", "echo 'Error: 7e+178, 2 out of range for ^'")
    assert bench.ngspice(tmp_path, "rejected", rejected, "tt") == []


# OPERATING POINT
GOOD_LOG = """Circuit: sampling path on a replica ring edge, for the loop model
Doing analysis at TEMP = -40.000000 and TNOM = 27.000000
Note: Starting dynamic gmin stepping
Note: Dynamic gmin stepping completed
No. of Data Rows : 2000
"""


def test_run_problems_pass_a_converged_op_and_count_the_analyses():
    assert bench.run_problems(GOOD_LOG, "curve.sp", "ff", 1) == []
    assert bench.run_problems(GOOD_LOG, "curve.sp", "ff", 2)
    assert bench.run_problems("", "curve.sp", "ff", 1)
    assert bench.run_problems("\x00\x7f garbled \ufffd\n", "curve.sp", "ff", 1)


def test_run_problems_name_the_deck_and_corner_of_a_failed_op():
    failed = GOOD_LOG.replace("Note: Dynamic gmin stepping completed", """Warning: Dynamic gmin stepping failed
Note: Starting true gmin stepping
Warning: True gmin stepping failed
Note: Starting source stepping
Warning: source stepping failed
Note: Transient op started
Note: Transient op finished successfully""")
    problems = bench.run_problems(failed, "curve.sp", "ff", 1)
    assert len(problems) == 1 and "curve.sp" in problems[0] and "ff" in problems[0]
    assert bench.run_problems(GOOD_LOG + "Note: Transient op started\n", "curve.sp", "ff", 1)


def test_ngspice_stops_on_a_failed_op(tmp_path):
    deck = "failed op\nV1 a 0 1\nR1 a 0 1k\n.control\nop\necho 'Note: Transient op started'\n.endc\n.end\n"
    with pytest.raises(bench.BenchError, match="failed_op.sp at ss found no operating point"):
        bench.ngspice(tmp_path, "failed_op", deck, "ss")
    assert bench.ngspice(tmp_path, "converged_op", deck.replace("echo 'Note: Transient op started'\n", ""), "ss") == []
    # A deck whose second analysis never starts
    short = deck.replace("echo 'Note: Transient op started'", "quit\nop")
    with pytest.raises(bench.BenchError, match="1 analyses starting where the deck runs 2"):
        bench.ngspice(tmp_path, "short", short, "ss")


BIAS_LOG = """v(nbias) = 7.816530000000000e-01
v(pbias) = 5.743260000000000e-01
v(vmid) = 9.450000000000000e-01
v(vwp) = 9.977380000000000e-01
v(vwn) = 8.922620000000000e-01
v(xbias.st) = 1.847030000000000e+00
v(xbias.ns) = 7.466510000000000e-02
v(xbias.sd) = 3.381830000000000e-01
"""


def test_bias_point_reads_every_node_and_refuses_a_dead_or_garbled_bias():
    point = bench.bias_point(BIAS_LOG, 1.89)
    assert point["nbias"] == pytest.approx(0.781653) and point["xbias.st"] == pytest.approx(1.84703)
    assert bench.bias_hold(point).startswith(".ic v(nbias)=0.781653 v(pbias)=0.574326")
    with pytest.raises(bench.BenchError, match="xbias.sd"):
        bench.bias_point(BIAS_LOG.replace("v(xbias.sd)", "v(xbias.sx)"), 1.89)
    with pytest.raises(bench.BenchError, match="unreadable"):
        bench.bias_point(BIAS_LOG.replace("3.381830000000000e-01", "3.38#1"), 1.89)
    with pytest.raises(bench.BenchError, match="did not start"):
        bench.bias_point(BIAS_LOG.replace("1.847030000000000e+00", "2.0e-01"), 1.89)


def test_ring_figures_signs():
    bands = np.array([[1e9 * (1 - 0.05 * band) * (0.8 + 0.1 * step) for step in range(5)] for band in range(16)])
    scale = np.array([0.35, 0.5, 0.71, 1.0])
    fine = np.stack([np.array([[1e9 + 0.02e9 * factor, 1e9 - 0.02e9 * factor]] * 16) for factor in scale])
    vfine = np.array([[[0.35, 0.53]] * 16] * 4)
    figures = bench.ring_figures(bands, fine, vfine, 0.44)
    k_fine = np.asarray(figures["k_fine_hz_v"])
    assert k_fine.shape == (4, 16)
    assert k_fine[3][0] == pytest.approx(-0.04e9 / 0.18)
    assert k_fine[0][5] == pytest.approx(-0.35 * 0.04e9 / 0.18)
    assert figures["k_coarse_hz_v"][0] == pytest.approx(0.1e9 / 0.2)
    with pytest.raises(bench.BenchError):
        bench.ring_figures(bands, fine[..., ::-1], vfine, 0.44)
    with pytest.raises(bench.BenchError):
        bench.ring_figures(bands[:, ::-1], fine, vfine, 0.44)
    # Ranges in the wrong order, a missing range or a missing step must fail
    with pytest.raises(bench.BenchError):
        bench.ring_figures(bands, fine[::-1], vfine, 0.44)
    with pytest.raises(bench.BenchError):
        bench.ring_figures(bands, fine[:3], vfine[:3], 0.44)
    with pytest.raises(bench.BenchError):
        bench.ring_figures(bands, fine[..., :1], vfine[..., :1], 0.44)


# SAMPLER
def test_sampler_curve_centre_and_wrap():
    offsets = np.arange(0, 1000e-12, 50e-12)
    values = 0.9 + 3.6e9 * np.clip(offsets - 400e-12, -200e-12, 200e-12)
    centre, axis, curve = bench.sampler_curve(offsets, values, 0.9)
    assert centre == pytest.approx(400e-12)
    assert axis[0] >= centre - 500e-12 and axis[-1] < centre + 500e-12
    assert np.all(np.diff(axis) > 0)
    with pytest.raises(bench.BenchError):
        bench.sampler_curve(offsets, np.full_like(offsets, 0.2), 0.9)


def test_unfilled_token_raises(tmp_path):
    env = {"SIGNOFF_HEADER": "h.spice", "SIGNOFF_NETLIST": "n.spice"}
    with pytest.raises(bench.BenchError):
        bench.fill("model_ring.sp", env)
    assert "@" not in bench.fill("model_hold.sp", env).split(".control")[0].split("\n", 1)[1]


# GAIN TABLE
def probe_rows(references, probes):
    """Rows of closes: references as (t1 - edge, t2 - t1) at code 0, then one row a probe."""
    rows = []
    for index, (first, base) in enumerate(references + probes):
        edge = 20e-9 * index
        rows.append({"edge": edge, "t1": edge + first, "t2": edge + first + base})
    return rows


def test_gain_span_follows_the_latest_second_close():
    rows = [{"edge": 0.0, "t2": 2.5e-9}, {"edge": 20e-9, "t2": 22.6e-9}]
    expected = 2.6e-9 + bench.READ_AFTER + bench.PACE_MARGIN
    assert bench.gain_span(rows) == pytest.approx(expected)
    assert bench.gain_span(rows[::-1]) == pytest.approx(expected)
    assert bench.gain_span([{"edge": 0.0, "t2": 3.4e-9}]) == bench.PACE_SPAN


def pacer_gate(text):
    table = text.split("pwl(time, ")[1].split(")")[0]
    values = [float(value) for value in table.split(", ")]
    return list(zip(values[0::2], values[1::2]))


def test_pacer_covers_each_edge_from_before_it_to_the_span():
    gate = pacer_gate(bench.pacer([20e-9, 40e-9], span=2e-9))
    on = [time for (time, level), (_, before) in zip(gate[1:], gate) if level == 1 and before == 0]
    off = [time for (time, level), (_, before) in zip(gate[1:], gate) if level == 1 and before == 1]
    assert on == pytest.approx([19.9e-9, 39.9e-9])
    assert off == pytest.approx([22e-9, 42e-9])
    assert gate[-1][1] == 0


def test_probed_delays_known_answer():
    references = [(1.70e-9, 1.00e-9), (1.70e-9, 1.01e-9)]
    steps = {6: -60e-12, 7: -30e-12, 9: 30e-12, 10: 60e-12}
    probes = [(1.70e-9 + steps.get(code, 0.0), 1.0e-9 + 5e-12 * (trim - bench.TRIM_CODE)) for code, trim in bench.PROBES]
    rows = probe_rows(references, probes)
    delays, base = bench.probed_delays(rows, [0, 0], 2)
    assert delays[8] == 0.0
    for code, step in steps.items():
        assert delays[code] == pytest.approx(step, abs=1e-15)
    assert np.mean(base[bench.TRIM_CODE]) == pytest.approx(1.005e-9)
    assert base[0][0] == pytest.approx(0.98e-9) and base[7][0] == pytest.approx(1.015e-9)


def test_probed_delays_reference_only_code_zero_rows():
    references = [(1.70e-9, 1.0e-9), (1.90e-9, 1.0e-9)]
    probes = [(1.64e-9, 1.0e-9)] + [(1.70e-9, 1.0e-9)] * (len(bench.PROBES) - 1)
    delays = bench.probed_delays(probe_rows(references, probes), [0, 12], 2)[0]
    assert delays[6] == pytest.approx(-60e-12, abs=1e-15)
    delays = bench.probed_delays(probe_rows(references[::-1], probes), [12, 0], 2)[0]
    assert delays[6] == pytest.approx(-60e-12, abs=1e-15)


def test_probed_delays_refuse_a_missing_close():
    references = [(1.70e-9, 1.0e-9)]
    probes = [(1.70e-9, 1.0e-9)] * len(bench.PROBES)
    rows = probe_rows(references, probes)
    rows[3] = {"edge": rows[3]["edge"], "t1": rows[3]["t1"]}
    with pytest.raises(bench.BenchError):
        bench.probed_delays(rows, [0], 1)
    with pytest.raises(bench.BenchError):
        bench.probed_delays(rows[:-1], [0], 1)
    with pytest.raises(bench.BenchError):
        bench.probed_delays(probe_rows(references, probes), [7], 1)


def test_dac_units_follow_the_bits():
    assert [bench.dac_units(code) for code in (0, 1, 15, 16, 17, 31)] == [0, 2, 30, 31, 32, 46]


def test_gain_table_interpolates_on_the_conductance():
    measured = {code: 0.5 - 0.01 * bench.dac_units(code) for code in bench.GAIN_CODES}
    table = bench.gain_table(measured, bench.GAIN_CODES)
    for code in range(model.CODES):
        assert table[code] == pytest.approx(0.5 - 0.01 * bench.dac_units(code), abs=1e-9)
    # Interpolated on the code instead, code 12 would read 0.29
    assert table[12] == pytest.approx(0.26)


def test_gain_table_keeps_gaps_and_only_the_codes_asked_for():
    tried = [0, 7, 12, 16, 23, 31]
    measured = {code: 0.5 - 0.01 * bench.dac_units(code) for code in tried if code != 23}
    table = bench.gain_table(measured, tried)
    assert all(table[code] is None for code in range(17, 31))
    assert table[16] is not None and table[31] is not None
    only = bench.gain_table({0: 0.5, 8: 0.34, 11: 0.28}, [0, 8, 11], interpolate=False)
    assert [code for code in range(model.CODES) if only[code] is not None] == [0, 8, 11]
    with pytest.raises(bench.BenchError):
        bench.gain_table({0: 0.5, 16: 0.2}, [0, 16])
    with pytest.raises(bench.BenchError):
        bench.gain_table({0: 0.5}, [0, 16, 31])


# AVERAGER
def averaging_run(normal, fast_tau, modes, targets, start=0.9):
    """vavg and its v1 copy sampled 0.3 ns before each edge, with one share after each edge."""
    edges = [bench.FIRST_EDGE + index * bench.T_REF for index in range(len(modes))]
    vavg = [start]
    for index in range(len(modes) - 1):
        tau = fast_tau if modes[index] else normal
        vavg.append(targets[index] + (vavg[-1] - targets[index]) * math.exp(-1 / tau))
    time = np.array([edge - 0.3e-9 for edge in edges])
    return {"time": time, "v(vavg)": np.array(vavg), "v(xdl.v1a)": np.array(targets, dtype=float)}, edges


def test_averager_known_answer_with_a_target_per_share():
    modes = [0] * 10 + [1] * 10
    targets = [0.9 + 0.3 * math.sin(index) for index in range(20)]
    data, edges = averaging_run(150.0, 8.0, modes, targets)
    found = bench.averager(data, edges, modes)
    assert found["average_cycles"] == pytest.approx(150.0, rel=1e-3)
    assert found["average_fast_cycles"] == pytest.approx(8.0, rel=1e-3)
    swapped = bench.averager(*averaging_run(8.0, 150.0, modes, targets), modes)
    assert swapped["average_cycles"] == pytest.approx(8.0, rel=1e-3)
    assert swapped["average_fast_cycles"] == pytest.approx(150.0, rel=1e-3)


def test_averager_needs_shares_away_from_the_target():
    modes = [0] * 10 + [1] * 10
    data, edges = averaging_run(150.0, 8.0, modes, [0.9] * 20)
    with pytest.raises(bench.BenchError):
        bench.averager(data, edges, modes)
    data, edges = averaging_run(150.0, 8.0, [0] * 20, [0.9 + 0.3 * math.sin(index) for index in range(20)])
    with pytest.raises(bench.BenchError):
        bench.averager(data, edges, [0] * 20)


# LOGIC RESULTS
def test_settle_cycles():
    errors = [0.8, 0.3, 0.1, 0.04, 0.06, 0.01] + [0.0] * 60
    assert model_logic.settle_cycles(errors) == 5
    assert model_logic.settle_cycles([float("nan")] * 3 + [0.0] * 60) == 3
    assert model_logic.settle_cycles([0.0] * 20 + [0.3] * 60) == 20
    assert model_logic.settle_cycles([0.0] * 60 + [0.3, 0.0] * 30) is None


def run(cycles, tracking, relock, fine_range=3):
    reset = {str(band): [10, 16] for band in range(16)}
    trimmed = {str(band): [10, tracking] for band in range(16)}
    return {"seed": 1, "reset_table": reset, "trimmed_table": trimmed, "trim_failed": 0,
            "fine_ranges": {str(band): fine_range for band in range(16)},
            "channel_changes": [{"n": 20, "band": 2, "cycles": cycles}],
            "relocks": [{"n": 20, "register": relock, "model": 5}]}


def test_logic_figures_take_the_worst_in_either_order():
    params = table(0.05)
    early, late = run(100, 12, 5), run(300, 8, 7)
    first, _ = bench.logic_figures(params, [early, late])
    second, _ = bench.logic_figures(params, [late, early])
    assert first == second
    assert first["channel_change_us"] == pytest.approx(6.0)
    assert first["relock_count_error_cycles"] == 2
    assert first["tracking_bw_max_mhz"] > first["tracking_bw_min_mhz"]


def test_logic_figures_leave_out_what_a_run_missed():
    params = table(0.05)
    values, problems = bench.logic_figures(params, [run(100, 12, 5), run(None, 12, 5)])
    assert "channel_change_us" not in values and "tracking_bw_min_mhz" in values and problems
    broken = run(100, 12, 5)
    broken["relocks"] = [{"n": 20, "error": "no lock"}]
    values, problems = bench.logic_figures(params, [broken])
    assert "relock_count_error_cycles" not in values and problems
    values, problems = bench.logic_figures(params, [run(100, 12, 5), {"seed": 2, "error": "no lock"}])
    assert "channel_change_us" not in values and "tracking_bw_min_mhz" not in values and problems
    trim_only = {"seed": 2, "error": "no lock",
                 "trims": [{"n": 12, "band": 0, "cycles": None, "tracking_code": 12, "failed": 0, "fine_range": 3}]}
    values, problems = bench.logic_figures(params, [run(100, 12, 5), trim_only])
    assert "channel_change_us" in values and "relock_count_error_cycles" in values and problems
    assert "tracking_bw_min_mhz" not in values and "trim_failed_bands" not in values


class Held:
    v1 = 0.9
    vavg = 0.9


def test_recorder_counts_outside_samples_after_the_step():
    held = Held()
    recorder = model_logic.Recorder(held)
    samples = [(8, 0.0), (10, 0.15), (10, 0.08), (10, 0.03), (10, 0.1), (8, -0.1), (8, 0.0)]
    for delay, difference in samples:
        held.v1 = 0.9 + difference
        recorder(0, {"delay_code": delay, "mon_threshold": 30}, {"error_rad": 0.0})
    assert recorder.counts == [2]
    recorder = model_logic.Recorder(held)
    for delay, difference in [(8, 0.0), (10, -0.07), (10, 0.0)]:
        held.v1 = 0.9 + difference
        recorder(0, {"delay_code": delay, "mon_threshold": 128 - 30}, {"error_rad": 0.0})
    assert recorder.counts == [1]


def test_unreachable_channels_withhold_the_channel_change():
    params = table(0.05)
    partial = run(100, 12, 5)
    partial["unreachable"] = [19, 20]
    values, problems = bench.logic_figures(params, [partial])
    assert "channel_change_us" not in values
    assert values["channel_change_reached_us"] == pytest.approx(2.0)
    assert any("19" in problem for problem in problems)


# SEEDS AND CASES
def full_run():
    result = run(100, 12, 5)
    result["channel_changes"] = [{"n": 20, "band": 2, "cycles": 100}, {"n": 18, "band": 3, "cycles": 120},
                                 {"n": 16, "band": 4, "cycles": 110}]
    result["band_edges"] = [{"n": 13, "shift_k": -4.0, "band": 4, "expected": 4, "cycles": 40},
                            {"n": 13, "shift_k": 9.0, "band": 3, "expected": 3, "cycles": 40}]
    result["restarts"] = [{"n": 13, "lock_cycles": 235, "settle_cycles": 190, "band": 4}]
    return result


def test_worst_channels_are_the_bandwidth_extremes():
    params = table(0.05)
    found = dict(bench.channel_bandwidths(params, full_run()))
    low, high = min(found, key=found.get), max(found, key=found.get)
    assert bench.worst_channels(params, full_run()) == sorted({low, high})


def test_trim_runs_merge_into_one_seed_and_count_in_the_worst():
    params = table(0.05)
    trims = [{"seed": 2, "trims": [{"n": 20, "band": 2, "cycles": 9, "tracking_code": 14, "failed": 0, "fine_range": 3}]},
             {"seed": 2, "trims": [{"n": 16, "band": 4, "cycles": 9, "tracking_code": 10, "failed": 0b11,
                                    "fine_range": 3}]}]
    merged = bench.merge_trims(2, trims)
    assert [trim["n"] for trim in merged["trims"]] == [20, 16]
    values, problems = bench.logic_figures(params, [full_run(), merged])
    alone, _ = bench.logic_figures(params, [full_run()])
    assert values["trim_failed_bands"] == 2 and alone["trim_failed_bands"] == 0
    assert values["tracking_bw_max_mhz"] == pytest.approx(12.498, abs=0.01)
    assert values["tracking_bw_min_mhz"] == pytest.approx(3.674, abs=0.01)
    assert alone["tracking_bw_min_mhz"] == pytest.approx(5.513, abs=0.01)
    assert values["channel_change_us"] == alone["channel_change_us"] == pytest.approx(2.4)
    assert values["band_edge_wrong_bands"] == 0
    assert values["en_restart_us"] == pytest.approx(8.5)


def test_band_edge_needs_both_results_and_restarts_must_settle():
    params = table(0.05)
    same = full_run()
    same["band_edges"][1]["band"] = 4
    values, problems = bench.logic_figures(params, [same])
    assert "band_edge_wrong_bands" not in values and problems
    stuck = full_run()
    stuck["restarts"][0]["settle_cycles"] = None
    values, problems = bench.logic_figures(params, [stuck])
    assert "en_restart_us" not in values and problems


def test_band_edge_shifts_straddle_the_bottom():
    params = table(0.05)
    cases = model_logic.band_edges(params)
    assert [n for n, _, _ in cases] == [n for n in model.N_RANGE if model.reachable(params, n)]
    for n, band, shifts in cases:
        frequency = n * model.F_REF
        assert model.band_for(params, frequency, shifts[0]) == band + 1
        assert model.band_for(params, frequency, shifts[1]) == band
        bottom = params["band_hz"][band][0]
        assert all(abs(frequency / bottom - 1) <= abs(frequency / row[0] - 1) + 1e-12
                   for row in params["band_hz"][:band])


def test_band_edges_count_in_the_channel_change():
    params = table(0.05)
    slow = full_run()
    slow["band_edges"][0]["cycles"] = 400
    values, _ = bench.logic_figures(params, [slow])
    assert values["channel_change_us"] == pytest.approx(8.0)
    missing = full_run()
    missing["band_edges"][1]["cycles"] = None
    values, problems = bench.logic_figures(params, [missing])
    assert "channel_change_us" not in values and "band_edge_wrong_bands" not in values and problems


# FINE RANGE
def test_bandwidth_and_alpha_take_the_chosen_range():
    params = table(0.05)
    full, small = run(100, 12, 5, 3), run(100, 12, 5, 0)
    wide, _ = bench.logic_figures(params, [full])
    narrow, _ = bench.logic_figures(params, [small])
    assert narrow["alpha_max"] == pytest.approx(0.35 * wide["alpha_max"])
    assert wide["alpha_min"] == pytest.approx(model.alpha(params, 2, 1e9))
    assert narrow["tracking_bw_max_mhz"] < wide["tracking_bw_max_mhz"]
    both, _ = bench.logic_figures(params, [small, full])
    assert (both["alpha_min"], both["alpha_max"]) == (narrow["alpha_min"], wide["alpha_max"])


def test_a_run_without_ranges_is_refused():
    params = table(0.05)
    broken = run(100, 12, 5)
    del broken["fine_ranges"]
    with pytest.raises(bench.BenchError, match="fine ranges"):
        bench.logic_figures(params, [broken])


def test_unreachable_channels_withhold_alpha():
    params = table(0.05)
    partial = run(100, 12, 5)
    partial["unreachable"] = [20]
    values, _ = bench.logic_figures(params, [partial])
    assert "alpha_min" not in values and "alpha_max" not in values


# RESET TABLE
def test_reset_codes_from_the_schedule(tmp_path):
    assert bench.reset_codes() == (16, 17)
    source = tmp_path / "schedule.sv"
    source.write_text("parameter logic [4:0] RESET_ACQUISITION = 5'd3,\nparameter logic [4:0] RESET_TRACKING    = 5'd12\n")
    assert bench.reset_codes(source) == (3, 12)
    source.write_text("parameter logic [4:0] RESET_ACQUISITION = 5'd3,\n")
    with pytest.raises(bench.BenchError):
        bench.reset_codes(source)
    with pytest.raises(bench.BenchError):
        bench.reset_codes(tmp_path / "missing.sv")


def test_reset_table_pole_grows_with_the_fine_gain():
    params = table(0.05)
    low = bench.reset_table_max_abs_z(params, (8, 8))
    wide = dict(params, k_fine_hz_v=[10 * value for value in params["k_fine_hz_v"]])
    assert bench.reset_table_max_abs_z(wide, (8, 8)) > 1 > 0.9 > low


def test_reset_table_counts_the_smallest_range_and_the_chosen_one():
    params = table(0.05)
    chosen = {band: fine_range for band, fine_range in model.channel_ranges(params).values()}
    table_codes = model.table_codes({band: (8, 8) for band in model.channel_bands(params)})
    at_smallest = model.schedule_max_abs_z(params, table_codes, dict.fromkeys(chosen, 0))
    at_chosen = model.schedule_max_abs_z(params, table_codes, chosen)
    assert at_smallest != at_chosen
    assert bench.reset_table_max_abs_z(params, (8, 8)) == pytest.approx(max(at_smallest, at_chosen))


def test_lowest_channel_of_a_band():
    params = model.check(table())
    # band 0 serves N = 18 to 20, and N = 17 and 16 have bands of their own
    assert [model_logic.lowest_channel(params, n) for n in (20, 19, 18)] == [18, 18, 18]
    assert [model_logic.lowest_channel(params, n) for n in (18, 20)] == [18, 18]
    assert [model_logic.lowest_channel(params, n) for n in (17, 16)] == [17, 16]


def test_lowest_channel_refuses_a_channel_out_of_reach():
    params = model.check(table())
    params["band_hz"] = [[value * 2 for value in row] for row in params["band_hz"]]
    with pytest.raises(model.ModelError):
        model_logic.lowest_channel(params, 10)
