import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
sys.path.insert(0, str(Path(__file__).resolve().parent))

from logic import outside_run  # noqa: E402
from synthetic_corner import synthetic_params  # noqa: E402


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
