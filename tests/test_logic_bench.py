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


# RANGE CHECKS
def synthetic_band(alpha_x1):
    """Synthetic tt table with band 4 scaled to alpha_x1 at x1 and N = 20."""
    from logic import alpha_at, model, scaled_k_fine

    params = model.check(synthetic_params())
    band = model.band_for(params, 1e9)
    return scaled_k_fine(params, {band: alpha_x1 / alpha_at(params, band, 20, 3)}), band


@pytest.mark.parametrize("alpha_x1, allowed, low", [
    (1.20, {3}, False),           # x1 fits
    (2.40, {1}, False),           # twice as large: x0.5 at 1.20
    (1.05 / 0.35, {0, 1}, False), # N/(N - 1) at x0.35, and 1.50 at x0.5 lies within the tolerance
    (3.30, {0}, False),
    (0.70, {3}, True),
    (1.45, {2, 3}, False),        # within the tolerance of 1.4 at x1
])
def test_range_ruling_known_answers(alpha_x1, allowed, low):
    from logic import range_ruling

    params, band = synthetic_band(alpha_x1)
    alphas, found, flagged, _ = range_ruling(params, band, 20)
    assert abs(alphas[3] - alpha_x1) < 1e-9 and abs(alphas[0] - 0.35 * alpha_x1) < 1e-9
    assert found == allowed and flagged == low, (alphas, found, flagged)


def ruling_result(band, chosen, kept, low=0, flags=0):
    return {"choices": [(band, chosen, [50, 25, 12])], "ranges": {band: kept}, "low": {band: low}, "flags": flags}


def test_check_ranges_finds_a_wrong_choice():
    from logic import check_ranges

    params, band = synthetic_band(1.20)
    assert check_ranges(params, 20, ruling_result(band, 3, 3), [band])[1] == []
    assert check_ranges(params, 20, ruling_result(band, 3, 2), [band])[1] == [], "a step down is allowed"
    for chosen, kept in [(2, 2), (0, 0), (3, 1)]:
        assert check_ranges(params, 20, ruling_result(band, chosen, kept), [band])[1], (chosen, kept)


def test_check_ranges_needs_the_flag_and_the_choice():
    from logic import check_ranges

    params, band = synthetic_band(0.70)
    assert check_ranges(params, 20, ruling_result(band, 3, 3, low=1, flags=1 << band), [band])[1] == []
    assert check_ranges(params, 20, ruling_result(band, 3, 3, low=0), [band])[1], "missing low-alpha flag"
    assert check_ranges(params, 20, ruling_result(band, 3, 3, low=1, flags=0), [band])[1], "flag without FAIL bit"
    missing = dict(ruling_result(band, 3, 3, low=1, flags=1 << band), choices=[])
    assert check_ranges(params, 20, missing, [band])[1], "no recorded choice must fail"
    with pytest.raises(KeyError):
        check_ranges(params, 20, dict(missing, ranges={}), [band])


def test_one_band_lowers_only_the_slower_neighbour():
    from logic import clear_channel, model, one_band, spans

    params = model.check(synthetic_params("ss"))
    n = clear_channel(params)
    changed, band = one_band(params, n)
    assert spans(params, band + 1, n) and not spans(changed, band + 1, n)
    assert model.band_for(changed, n * 50e6) == band
    assert changed["band_hz"][band] == params["band_hz"][band] and changed["band_hz"][band + 2] == params["band_hz"][band + 2]


def test_spread_band_finds_a_band_whose_top_fits_a_larger_range():
    from logic import spread_band
    from panhold import model
    from test_model import table

    # band 0 serves N = 18 to 20, so alpha at N = 18 is 20/18 of that at N = 20
    params = model.check(table())
    scale = 1.45 / model.alpha(params, 0, 20 * model.F_REF, 3)
    params["k_fine_hz_v"] = [value * scale for value in params["k_fine_hz_v"]]
    assert spread_band(params) == (0, 18, 20)

    # at alpha 1.0 at N = 20 both ends allow x1, so no band qualifies
    params["k_fine_hz_v"] = [value / 1.45 for value in params["k_fine_hz_v"]]
    assert spread_band(params) is None
