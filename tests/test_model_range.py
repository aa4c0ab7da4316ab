import math

import numpy as np
import pytest

from panhold import model
from test_model import table


def per_range(params):
    """Per-range table with unequal entries, so that a swapped index or ratio shows."""
    return [[-(10 + 5 * fine_range) * 1e6 * (1 + 0.01 * band) for band in range(16)] for fine_range in range(4)]


# FINE GAIN
def test_old_list_is_the_x1_range_scaled():
    params = table()
    assert not model.ranges_measured(params)
    for fine_range, ratio in enumerate((0.35, 0.5, 0.71, 1.0)):
        assert model.k_fine(params, 3, fine_range) == pytest.approx(-20e6 * ratio)
    assert model.k_fine(params, 3) == pytest.approx(-20e6)
    assert "x1 range only" in model.fine_source(params)


def test_per_range_table_is_indexed_range_then_band():
    params = dict(table(), k_fine_hz_v=per_range(table()))
    model.check(params)
    assert model.ranges_measured(params)
    assert model.k_fine(params, 2, 1) == pytest.approx(-15e6 * 1.02)
    assert model.k_fine(params, 1, 2) == pytest.approx(-20e6 * 1.01)
    assert model.k_fine(params, 5) == pytest.approx(-25e6 * 1.05)
    assert "each fine range" in model.fine_source(params)


def test_alpha_follows_the_range():
    params = table()
    full = model.alpha(params, 3, 1e9)
    assert model.alpha(params, 3, 1e9, 3) == full
    assert model.alpha(params, 3, 1e9, 0) == pytest.approx(0.35 * full)
    assert model.alpha(params, 3, 1e9, 2) == pytest.approx(0.71 * full)
    alpha, *_ = model.coefficients(params, 3, 20, 8, 1)
    assert alpha == pytest.approx(0.5 * full)


@pytest.mark.parametrize("gains", [
    [[-20e6] * 16] * 3, [-20e6] * 15, [[-20e6] * 15] * 4, "fast", [-20e6] * 15 + [0.0], [-20e6] * 15 + [math.nan],
])
def test_garbled_fine_gain_raises(gains):
    with pytest.raises(model.ModelError, match="k_fine_hz_v"):
        model.check(dict(table(), k_fine_hz_v=gains))


@pytest.mark.parametrize("fine_range", [4, -1, True, 1.0])
def test_range_code_outside_0_to_3_raises(fine_range):
    with pytest.raises(model.ModelError):
        model.alpha(table(), 3, 1e9, fine_range)


# RANGE CHOICE
def test_range_choice_keeps_the_largest_range_within_the_limit():
    params = table()
    at_x1 = model.alpha(params, 3, 1e9)          # 1.29
    assert model.range_for(params, 3, [1e9]) == 3
    assert model.alpha(params, 3, 0.8e9) == pytest.approx(at_x1 / 0.8)
    assert model.range_for(params, 3, [0.8e9]) == 2
    # The worst channel decides, in either order
    assert model.range_for(params, 3, [1e9, 0.5e9]) == model.range_for(params, 3, [0.5e9, 1e9]) == 1
    huge = dict(params, k_fine_hz_v=[-200e6] * 16)
    assert model.range_for(huge, 3, [1e9]) == 0
    with pytest.raises(model.ModelError):
        model.range_for(params, 3, [])


def test_channel_ranges_and_alpha_spread():
    params = table()
    ranges = model.channel_ranges(params)
    assert set(ranges) == set(model.N_RANGE)
    low, high = model.alpha_spread(params, ranges)
    assert low < high <= 1.4
    for n, (band, fine_range) in ranges.items():
        assert band == model.band_for(params, n * model.F_REF)
        assert model.alpha(params, band, n * model.F_REF, fine_range) == pytest.approx(
            min(max(model.alpha(params, band, n * model.F_REF, fine_range), low), high))
    reversed_ranges = dict(reversed(list(ranges.items())))
    assert model.alpha_spread(params, reversed_ranges) == (low, high)
    with pytest.raises(model.ModelError):
        model.alpha_spread(params, {})


# EDGE-BY-EDGE LOOP
def test_loop_frequency_follows_the_range_control():
    params = table()
    loop = model.Loop(params, jitter_ps=0)
    base = loop.frequency(3, 0.9, params["vfine_ref"])
    away = params["vfine_ref"] + 0.1
    assert loop.frequency(3, 0.9, away) - base == pytest.approx(-2e6)
    assert loop.frequency(3, 0.9, away, 0) - base == pytest.approx(-0.35 * 2e6)


def test_controls_without_a_range_run_at_x1():
    params = table()
    runs = {}
    for fine_range in (None, 3, 0):
        loop = model.Loop(params, seed=2, jitter_ps=0)
        controls = loop.preset_lock(20)
        if fine_range is None:
            del controls["fine_range"]
        else:
            controls["fine_range"] = fine_range
        loop.shift_reference(20e-12)
        runs[fine_range] = [loop.reference_edge(controls)["error_rad"] for _ in range(6)]
    assert runs[None] == runs[3]
    assert not np.allclose(runs[0], runs[3], atol=1e-3)
    loop = model.Loop(params, jitter_ps=0)
    controls = loop.preset_lock(20)
    controls["fine_range"] = 4
    with pytest.raises(model.ModelError):
        loop.reference_edge(controls)


def test_step_at_a_smaller_range_follows_its_alpha():
    params = table(0.05)
    band = model.band_for(params, 1e9)
    code, step = 8, 0.1
    errors = model.step_response(params, step, 12, code, code, window_v=1.0, fine_range=1)
    alpha, gamma, s1, s = model.coefficients(params, band, 20, code, 1)
    phase, second, expected = -step, 0.0, []
    for _ in range(5):
        expected.append(phase)
        before, second = second, (1 - gamma) * phase - alpha * s1 * second
        phase -= alpha * ((1 - s) * second + s * before)

    # vavg follows the slower residual at this alpha, so only the first cycles match the law closely
    assert np.max(np.abs(errors[:5] - np.array(expected))) < 0.01 * step
    full = model.step_response(params, step, 12, code, code, window_v=1.0)
    assert abs(full[1] - errors[1]) > 0.1 * step


def test_step_from_a_given_start_state():
    params = table(0.05)
    loop = model.Loop(params, jitter_ps=0)
    loop.preset_lock(20)
    state = loop.state()
    again = model.step_response(params, 0.1, 6, 8, 8, window_v=1.0, start=state)
    plain = model.step_response(params, 0.1, 6, 8, 8, window_v=1.0)
    assert np.allclose(again, plain, atol=1e-6)
    moved = model.step_response(params, 0.1, 6, 8, 8, window_v=1.0, start=dict(state, vint=state["vint"] + 0.01))
    assert not np.allclose(moved, plain, atol=1e-3)
    with pytest.raises(model.ModelError, match="band"):
        model.step_response(params, 0.1, 6, 8, 8, start={"band": 3})
    with pytest.raises(model.ModelError):
        model.step_response(params, 0.1, 6, 8, 8, start={"vint": math.nan})


def test_committed_tables_give_the_x1_figures():
    for corner in ("tt", "ss", "ff"):
        params = model.load(corner)
        band = model.band_for(params, 1e9) if model.reachable(params, 20) else 0
        values = np.asarray(params["k_fine_hz_v"], dtype=float)
        top = values[-1] if values.ndim == 2 else values
        assert model.k_fine(params, band) == pytest.approx(top[band])
        assert model.alpha(params, band, 1e9) == model.alpha(params, band, 1e9, 3)


def test_step_with_recorded_codes_follows_them():
    params = table(0.05)
    scheduled = model.step_response(params, 0.3, 6, 0, 14, window_v=0.03)
    held = model.step_response(params, 0.3, 6, 0, 14, window_v=0.03, codes=[14] * 6)
    frozen = model.step_response(params, 0.3, 6, 14, 14, window_v=0.03)
    assert np.allclose(held, frozen, atol=1e-9)
    assert not np.allclose(held, scheduled, atol=1e-3)
    with pytest.raises(model.ModelError):
        model.step_response(params, 0.3, 6, 0, 14, codes=[14] * 5)
    with pytest.raises(model.ModelError):
        model.step_response(params, 0.3, 6, 0, 14, codes=[14] * 5 + [32])
