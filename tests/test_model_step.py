import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(Path(__file__).parent))

import model as bench  # noqa: E402
from panhold import model  # noqa: E402
from test_model import VMID, table  # noqa: E402

ENV = {"SIGNOFF_HEADER": "h", "SIGNOFF_NETLIST": "n", "SIGNOFF_VDD": "1.8", "SIGNOFF_CORNER": "tt",
       "SIGNOFF_TEMP": "27"}
STEP = 0.1
BEFORE = 5


def presets(**changes):
    params = table(0.05)
    values = {"band": model.band_for(params, 1e9), "vint": 0.9, "trim": 4, "delay_code": 8, "acquisition_code": 8,
              "tracking_code": 8, "v1": VMID, "v2": VMID, "step_rad": STEP, "cycles_after": 20}
    values.update(changes)
    return values


def linear_law(params, cycles):
    """Errors of the linear loop after a late reference step, the known answer for the model."""
    alpha, gamma, s1, s = model.coefficients(params, model.band_for(params, 1e9), 20, 8)
    phase, second, errors = -STEP, 0.0, []
    for _ in range(cycles):
        errors.append(phase)
        before, second = second, (1 - gamma) * phase - alpha * s1 * second
        phase -= alpha * ((1 - s) * second + s * before)
    return np.array(errors)


@pytest.fixture
def measured(monkeypatch):
    calls = []

    def fake(env, folder, codes=None):
        calls.append(codes)
        return table(0.05)

    monkeypatch.setattr(bench, "measure_blocks", fake)
    return calls


def transistor(errors):
    return np.concatenate([np.zeros(BEFORE), errors])


# KNOWN ANSWERS
def test_step_matches_the_linear_law(measured, tmp_path):
    expected = linear_law(table(0.05), 20)
    expected -= expected[-10:].mean()
    percent, errors = bench.step_error_pct(ENV, tmp_path, transistor(expected), BEFORE, presets())
    assert percent < 2
    assert len(errors) == 10
    assert errors[0] == pytest.approx(-STEP, abs=0.01 * STEP)
    assert measured == [[8]]


def test_step_catches_a_factor_of_two_and_a_swapped_sign(measured, tmp_path):
    expected = linear_law(table(0.05), 20)
    expected -= expected[-10:].mean()
    doubled, _ = bench.step_error_pct(ENV, tmp_path, transistor(2 * expected), BEFORE, presets())
    swapped, _ = bench.step_error_pct(ENV, tmp_path, transistor(-expected), BEFORE, presets())
    assert doubled == pytest.approx(100, abs=3)
    assert swapped == pytest.approx(200, abs=5)


def test_step_difference_in_percent_of_the_step():
    window = np.array([-0.1, -0.05] + [0.0] * 8)
    model_errors = np.array([-0.1, -0.04] + [0.0] * 8)
    assert bench.step_difference(window, model_errors, 0.1) == pytest.approx(10)
    assert bench.step_difference(window, model_errors, -0.1) == pytest.approx(10)


def test_schedule_codes_hold_the_ramp():
    assert bench.schedule_codes(1, 8) == [1, 3, 5, 8]
    assert bench.schedule_codes(8, 8) == [8]


# BAD INPUTS
@pytest.mark.parametrize("change", [
    {"band": 16}, {"trim": 8}, {"tracking_code": -1}, {"delay_code": 2.0}, {"step_rad": "pi/4"},
    {"step_rad": 0.0}, {"v1": float("nan")}, {"cycles_after": 5}, {"acquisition_code": True},
])
def test_garbled_presets_raise(change, measured, tmp_path):
    with pytest.raises(bench.BenchError):
        bench.step_error_pct(ENV, tmp_path, np.zeros(30), BEFORE, presets(**change))
    assert measured == []


@pytest.mark.parametrize("name", bench.PRESETS)
def test_missing_preset_raises(name, measured, tmp_path):
    values = presets()
    del values[name]
    with pytest.raises(bench.BenchError, match=name):
        bench.step_error_pct(ENV, tmp_path, np.zeros(30), BEFORE, values)


@pytest.mark.parametrize("errors, index", [
    (np.zeros(12), BEFORE), (np.zeros(30), -1), (np.zeros(30), 2.5), (np.zeros((3, 10)), 0),
    (np.r_[np.zeros(BEFORE + 3), math.nan, np.zeros(20)], BEFORE), (["a"] * 30, 0),
])
def test_bad_transistor_errors_raise(errors, index, measured, tmp_path):
    with pytest.raises((bench.BenchError, ValueError)):
        bench.step_error_pct(ENV, tmp_path, errors, index, presets())
    assert measured == []


def test_missing_environment_raises(measured, tmp_path):
    env = dict(ENV)
    del env["SIGNOFF_NETLIST"]
    with pytest.raises(bench.BenchError, match="SIGNOFF_NETLIST"):
        bench.step_error_pct(env, tmp_path, np.zeros(30), BEFORE, presets())


# BASE TRIM AND AVERAGER
def test_base_trim_takes_the_code_nearest_the_lock_eps():
    delays = [1e-9 + (code - 4) * 12e-12 for code in range(8)]
    found = bench.base_trim(delays, 1.01e-9, -25e-12)
    assert found["base_trim_code"] == 3
    assert found["base_trim_step_s"] == pytest.approx(12e-12)
    assert model.base_error({**table(), **found}, 3) == pytest.approx(-22e-12)


def test_base_trim_counts_codes_that_add_no_delay():
    delays = [1e-9 + (code - 4) * 12e-12 for code in range(8)]
    delays[5] = delays[4]
    assert bench.base_trim(delays, 1e-9, 0.0)["base_trim_steps_down"] == 1
    with pytest.raises(bench.BenchError):
        bench.base_trim(delays[::-1], 1e-9, 0.0)
    with pytest.raises(bench.BenchError):
        bench.base_trim(delays[:7], 1e-9, 0.0)
