import copy
import json
import math

import numpy as np
import pytest

from panhold import model

S = 3.7e9          # V/s
A_SF = 0.87
K_FINE = -20e6     # Hz/V, higher vfine is slower
VMID = 0.9


def table(gamma_per_code=0.05):
    """A plausible corner: linear band curves, clipped linear samplers, linear follower."""
    vint = [0.5, 0.7, 0.9, 1.1, 1.3]
    bands = [[(1.2e9 - 0.05e9 * band) * (0.75 + 0.25 * (v - 0.5) / 0.8 * 1.3) for v in vint] for band in range(16)]
    offset = list(np.linspace(-500e-12, 500e-12, 41))
    curve = list(VMID + S * np.clip(np.array(offset), -95e-12, 95e-12))
    vin = list(np.linspace(0.3, 1.5, 61))
    gains = [0.59 * (1 - gamma_per_code * code) for code in range(32)]
    return {
        "corner": "tt", "vdd": 1.8, "vmid": VMID, "band_vint": vint, "band_hz": bands,
        "k_fine_hz_v": [K_FINE] * 16, "vfine_ref": 0.44, "hold_vin": vin,
        "hold_vfine": list(0.44 + A_SF * (np.array(vin) - VMID)), "hold_tau_s": 0.5e-9,
        "sampler_offset1_s": offset, "sampler_v1": curve, "sampler_offset2_s": offset, "sampler_v2": curve,
        "sample_gain_v_rad": gains, "delay_step_s": 30e-12, "clk1_delay_s": 1.5e-9,
        "delay_codes": [6, 8, 10], "delay_code_s": [-60e-12, 0.0, 60e-12], "base_trim_s": [1e-9 + (code - 4) * 20e-12 for code in range(8)],
        "base_period_s": 1e-9, "base_trim_code": 4,
        "pair_b_range_v": 0.45, "schedule_window_v": 0.06, "average_cycles": 100, "average_fast_cycles": 8,
        "pump_a": 20e-6, "filter_r": 20e3, "filter_c": 20e-12, "filter_c_ripple": 1e-12, "dead_zone_s": 1.3e-9,
        "vint_min": 0.5, "vint_max": 1.3, "vint_leakage_a": 0.0, "recentre_v": 1e-4, "base_trim_step_s": 20e-12,
        "ring_tempco_per_k": -1.5e-3,
    }


# LOOP LAW
def test_bandwidth_known_answers():
    # z = 0.70 and 0.55 without the split update give 2.87 and 4.89 MHz at 50 MHz
    assert model.bandwidth(0.30, 0.0) == pytest.approx(2.87e6, rel=0.01)
    assert model.bandwidth(0.90, 0.5) == pytest.approx(4.89e6, rel=0.01)


def test_poles_with_and_without_the_split_update():
    assert sorted(np.abs(model.poles(0.8, 0.5))) == pytest.approx([0.0, 0.6], abs=1e-9)
    # With gamma = 0 only the follower's settling lands late
    assert model.pole_magnitude(0.4, 0.0, 0.1, 0.1) == pytest.approx(0.6, abs=1e-9)
    assert model.pole_magnitude(0.8, 0.5, 0.05, 0.075) != pytest.approx(0.6, abs=1e-3)


def test_unstable_loop_raises():
    with pytest.raises(model.ModelError):
        model.bandwidth(2.5, 0.0)
    with pytest.raises(model.ModelError):
        model.bandwidth(1.0, 1.2)


def test_alpha_from_block_figures():
    params = table()
    expected = 2 * math.pi * (S / (2 * math.pi * 1e9)) * A_SF * 20e6 * model.T_REF
    assert model.alpha(params, 3, 1e9) == pytest.approx(expected, rel=0.01)
    assert model.alpha(params, 3, 0.5e9) == pytest.approx(2 * expected, rel=0.01)


def test_gamma_from_sample_gain():
    params = table(0.05)
    assert model.gamma(params, 0) == 0
    assert model.gamma(params, 10) == pytest.approx(0.5)


def test_schedule_bound_picks_the_worst_in_either_order():
    params = table(0.05)
    band = model.band_for(params, 1e9)
    good, bad = 10, 19    # code 19 has gamma 0.95, a pole near 1
    first = model.schedule_max_abs_z(params, {band: [bad, good]})
    second = model.schedule_max_abs_z(params, {band: [good, bad]})
    assert first == second
    low, high = model.band_curves(params)[1][band, [0, -1]]
    served = [n for n in model.N_RANGE if low <= n * model.F_REF <= high]
    worst = max(model.pole_magnitude(*model.coefficients(params, band, n, bad)) for n in served)
    assert first == pytest.approx(worst)
    assert first > model.schedule_max_abs_z(params, {band: [good]})


# TABLES
def test_garbled_tables_raise(tmp_path):
    params = table()
    del params["pump_a"]
    with pytest.raises(model.ModelError, match="pump_a"):
        model.check(params)
    params = table()
    params["band_hz"][3][2] = params["band_hz"][3][1]
    with pytest.raises(model.ModelError):
        model.check(params)
    path = tmp_path / "bad.json"
    path.write_text("{not json")
    with pytest.raises(model.ModelError):
        model.load(path)
    with pytest.raises(model.ModelError):
        model.load(tmp_path / "missing.json")


def test_committed_tables_load():
    for corner in ("tt", "ss", "ff"):
        path = model.PARAMS / f"{corner}.json"
        if not path.exists():
            pytest.fail(f"{path} is missing; run make params")
        params = model.load(path)
        assert "generated" in json.loads(path.read_text())
        assert params["corner"] == corner


# EDGE-BY-EDGE LOOP
def test_controls_checked():
    loop = model.Loop(table(), jitter_ps=0)
    controls = model.idle_controls(3, 20, 0)
    del controls["gain_code"]
    with pytest.raises(model.ModelError):
        loop.reference_edge(controls)
    controls = model.idle_controls(3, 20, 0)
    controls["band"] = 16
    with pytest.raises(model.ModelError):
        loop.reference_edge(controls)


def test_locked_loop_holds_and_divides():
    params = table()
    loop = model.Loop(params, jitter_ps=0)
    controls = loop.preset_lock(20)
    errors, edges = [], 0
    for _ in range(50):
        sense = loop.reference_edge(controls)
        errors.append(sense["error_rad"])
        edges += len(sense["div_edges"])
    assert np.ptp(errors) < 1e-3
    assert edges == 50
    assert abs(loop.v2 - VMID) < 5e-3


def test_step_response_matches_the_linear_law():
    params = table(0.05)
    band = model.band_for(params, 1e9)
    code = 8
    alpha, gamma, s1, s = model.coefficients(params, band, 20, code)
    step = 0.1
    errors = model.step_response(params, step, 12, code, code, window_v=1.0)
    phase, second, expected = -step, 0.0, []
    for _ in range(12):
        expected.append(phase)
        before, second = second, (1 - gamma) * phase - alpha * s1 * second
        phase -= alpha * ((1 - s) * second + s * before)
    assert errors[0] == pytest.approx(-step, abs=1e-4)
    assert np.max(np.abs(errors - np.array(expected))) < 0.01 * step


def test_step_response_schedule_acquires_then_tracks():
    params = table(0.05)
    fast = model.step_response(params, math.pi / 4, 10, 0, 14, window_v=0.03)
    slow = model.step_response(params, math.pi / 4, 10, 14, 14, window_v=0.03)
    assert abs(fast[2]) < abs(slow[2])


def test_step_response_follows_a_recorded_code_sequence():
    params = table(0.05)
    held = model.step_response(params, math.pi / 4, 10, 0, 14, window_v=0.03, codes=[14] * 10)
    slow = model.step_response(params, math.pi / 4, 10, 14, 14, window_v=0.03)
    np.testing.assert_allclose(held, slow)
    recorded = model.step_response(params, math.pi / 4, 10, 14, 14, window_v=0.03, codes=[0, 0] + [14] * 8)
    assert abs(recorded[2]) < abs(slow[2])
    with pytest.raises(model.ModelError, match="codes"):
        model.step_response(params, math.pi / 4, 10, 0, 14, codes=[14] * 9)
    with pytest.raises(model.ModelError, match="codes"):
        model.step_response(params, math.pi / 4, 10, 0, 14, codes=[14] * 9 + [32])


def test_jitter_is_seeded():
    params = table()
    runs = []
    for seed in (3, 3, 4):
        loop = model.Loop(params, seed=seed, jitter_ps=7)
        controls = loop.preset_lock(20)
        runs.append([loop.reference_edge(controls)["error_rad"] for _ in range(20)])
    assert runs[0] == runs[1]
    assert runs[0] != runs[2]
    assert np.std(runs[0]) > 1e-3


def test_helper_pulls_a_slow_ring_towards_the_target():
    params = table()
    loop = model.Loop(params, jitter_ps=0)
    band = model.band_for(params, 1e9)
    controls = model.idle_controls(band, 20, 0)
    controls.update(sample_en=0, hold_preset=1, pump_en=1)
    for _ in range(300):
        loop.reference_edge(controls)
    assert loop.vint > params["vint_min"] + 0.1
    frequency = loop.frequency(band, loop.vint, loop.vfine)
    assert frequency == pytest.approx(1e9, rel=0.01)


def test_ring_stops_with_enable_low():
    params = table()
    loop = model.Loop(params, jitter_ps=0)
    controls = loop.preset_lock(20)
    controls["ring_en"] = 0
    sense = loop.reference_edge(controls)
    assert sense["div_edges"] == []
    assert math.isnan(sense["error_rad"])


def test_temperature_moves_band_bottoms():
    params = table()
    loop = model.Loop(params, jitter_ps=0)
    before = loop.frequency(3, 0.5, 0.44)
    loop.set_temperature_shift(20)
    assert loop.frequency(3, 0.5, 0.44) == pytest.approx(before * (1 - 0.03))


def test_comparators():
    params = table()
    loop = model.Loop(params, jitter_ps=0)
    controls = model.idle_controls(3, 20, 0)
    loop.v1, loop.vavg = VMID + 0.1, VMID
    controls["mon_threshold"] = 25          # 50 mV
    sense = loop._comparators(controls)
    assert (sense["mon_high"], sense["mon_low"], sense["sched_high"]) == (1, 0, 1)
    controls["mon_threshold"] = 128 - 60    # -120 mV
    sense = loop._comparators(controls)
    assert (sense["mon_high"], sense["mon_low"]) == (1, 1)


def test_delay_table_and_extension():
    params = table()
    assert model.delay(params, 8) == 0.0
    assert model.delay(params, 9) == pytest.approx(30e-12)
    assert model.delay(params, 12) == pytest.approx(120e-12)
    assert model.delay(params, 3) == pytest.approx(-150e-12)


def test_table_codes_hold_both_ends_and_the_ramp():
    assert model.table_codes({2: [5, 14]}) == {2: [5, 8, 11, 14]}
    assert model.table_codes({2: [14, 5]}) == {2: [5, 8, 11, 14]}
    assert model.table_codes({0: [10, 10]}) == {0: [10]}


def test_code_without_a_close_refuses_to_run():
    params = table()
    params["sample_gain_v_rad"][20] = None
    with pytest.raises(model.ModelError, match="code 20"):
        model.gamma(params, 20)
    loop = model.Loop(params, jitter_ps=0)
    controls = loop.preset_lock(20)
    controls["gain_code"] = 20
    with pytest.raises(model.ModelError):
        loop.reference_edge(controls)
