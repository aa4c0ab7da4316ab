import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

from logic import outside_run  # noqa: E402


def test_outside_run_known_answer():
    errors = [0.5, 0.3, 0.1, 0.02, 0.3]
    assert outside_run(errors, 0.0, 0.5, 0.06) == 2
    assert outside_run(errors, 0.0, 1.0, 0.06) == 3, "twice the gain must count one more"
    assert outside_run([-e for e in errors], 0.0, 0.5, 0.06) == 2, "a negative step counts the same"
    assert outside_run([e + 1.0 for e in errors], 1.0, 0.5, 0.06) == 2, "the settled value is subtracted"
    assert outside_run([0.01, 0.5], 0.0, 0.5, 0.06) == 0


@pytest.mark.parametrize("errors, gain, window", [
    ([], 0.5, 0.06),
    ([0.5, float("nan"), 0.0], 0.5, 0.06),
    ([0.5, 0.4], 0.5, 0.06),
    ([0.5, 0.0], 0.0, 0.06),
    ([0.5, 0.0], 0.5, -0.06),
])
def test_outside_run_refuses(errors, gain, window):
    with pytest.raises(ValueError):
        outside_run(errors, 0.0, gain, window)


def synthetic_params():
    """A corner with a linear gain DAC (gamma 0.9 over 32 codes) and alpha near 1.3."""
    vint = [0.3, 0.5, 0.7, 0.9, 1.1, 1.3]
    offset = [-200e-12 + 5e-12 * i for i in range(81)]
    curve = [0.9 + max(-0.35, min(0.35, 3e9 * t)) for t in offset]
    vin = [0.3 + 0.05 * i for i in range(25)]
    return {
        "corner": "synthetic", "vdd": 1.8, "vmid": 0.9, "band_vint": vint,
        "band_hz": [[1.25e9 * 0.93 ** b * (1 + 0.25 * (v - 0.3)) for v in vint] for b in range(16)],
        "k_fine_hz_v": [-25e6 * 1.25 * 0.93 ** b for b in range(16)], "vfine_ref": 0.75,
        "hold_vin": vin, "hold_vfine": [0.85 * (v - 0.9) + 0.75 for v in vin], "hold_tau_s": 1e-9,
        "delay_codes": [6, 7, 8, 9, 10], "delay_code_s": [-60e-12, -30e-12, 0.0, 30e-12, 60e-12],
        "sampler_offset1_s": offset, "sampler_v1": curve, "sampler_offset2_s": offset, "sampler_v2": curve,
        "sample_gain_v_rad": [0.477 * (1 - 0.9 * c / 31) for c in range(32)], "delay_step_s": 30e-12,
        "clk1_delay_s": 0.0, "base_delay_s": 1.0e-9, "pair_b_range_v": 0.45, "schedule_window_v": 0.048,
        "average_cycles": 100, "average_fast_cycles": 8, "pump_a": 20e-6, "filter_r": 20e3,
        "filter_c": 20e-12, "filter_c_ripple": 1e-12, "dead_zone_s": 1.3e-9, "vint_min": 0.3, "vint_max": 1.3,
        "vint_leakage_a": 2e-12, "recentre_v": 2e-4, "base_trim_step_s": 20e-12, "ring_tempco_per_k": -1.5e-3,
    }


def test_step_ratio_known_answer():
    from logic import model, step_ratio

    params = model.check(synthetic_params())
    band = model.band_for(params, 1e9)
    alpha = model.alpha(params, band, 1e9)
    for code in (14, 20, 24):
        expected = 1 - alpha * (1 - 0.9 * code / 31)
        ratio = step_ratio(params, band, 20, code)
        assert abs(ratio - expected) < 0.08, f"code {code}: ratio {ratio:.3f}, first-order pole {expected:.3f}"
    assert step_ratio(params, band, 20, 24) > step_ratio(params, band, 20, 14), "ratio must rise with the code"


def test_step_ratio_refuses_a_missing_step():
    from logic import model, step_ratio

    params = model.check(synthetic_params())
    params["delay_code_s"] = [0.0] * 5
    params["delay_step_s"] = 0.0
    with pytest.raises(ValueError):
        step_ratio(params, model.band_for(params, 1e9), 20, 20)
