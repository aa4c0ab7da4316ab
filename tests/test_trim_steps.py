import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
sys.path.insert(0, str(Path(__file__).resolve().parent))

import trim_steps  # noqa: E402
from synthetic_corner import synthetic_params  # noqa: E402
from trim_steps import delay_step, model, reference_step, repeated_steps  # noqa: E402


def kinked(below, above):
    """Synthetic corner whose first sampler has one slope (V/s) below its centre and another above."""
    params = synthetic_params()
    params["sampler_v1"] = [0.9 + max(-0.35, min(0.35, (below if t < 0 else above) * t))
                            for t in params["sampler_offset1_s"]]
    return model.check(params)


@pytest.fixture(scope="module")
def linear():
    params = model.check(synthetic_params())
    return params, model.band_for(params, 1e9)


def test_linear_corner_known_answer(linear):
    params, band = linear
    alpha = model.alpha(params, band, 1e9)
    expected = 1 - alpha * (1 - 0.9 * 24 / 31)
    small = reference_step(params, band, 20, 24, 2e-12)
    assert abs(small - expected) < 0.08, f"2 ps step {small:.3f}, first-order pole {expected:.3f}"
    up, down = delay_step(params, band, 20, 24), delay_step(params, band, 20, 24, up=False)
    assert abs(up - small) < 0.01 and abs(down - small) < 0.01, "a linear loop answers both steps alike"
    repeated = repeated_steps(params, band, 20, 24, periods=20)
    assert max(repeated) - min(repeated) < 0.01, f"repeated steps on a linear loop: {repeated}"
    assert 0 < repeated[2] - small < 0.05, "one step from lock lets vavg follow it and lowers the ratio"
    held = dict(params, average_cycles=trim_steps.HELD_AVERAGE)
    assert abs(delay_step(held, band, 20, 24) - repeated[2]) < 0.01, "with vavg held one step reads as the period"


def test_kink_orders_up_and_down(linear):
    _, band = linear
    above, below = kinked(3e9, 4e9), kinked(4e9, 3e9)
    up_above, down_above = delay_step(above, band, 20, 24), delay_step(above, band, 20, 24, up=False)
    up_below, down_below = delay_step(below, band, 20, 24), delay_step(below, band, 20, 24, up=False)
    assert up_above - down_above > 0.1, "the up step runs on the steeper slope above the centre"
    assert abs(up_above - down_below) < 0.02 and abs(down_above - up_below) < 0.02, "mirrored kink swaps the steps"
    repeated = repeated_steps(above, band, 20, 24, periods=20)
    assert repeated[0] > repeated[2] > repeated[1], f"both together lie between the steps: {repeated}"


def test_refuses_a_missing_step(linear):
    params, band = linear
    flat = dict(params, delay_code_s=[0.0] * 5, delay_step_s=0.0)
    with pytest.raises(ValueError):
        delay_step(flat, band, 20, 24)
    with pytest.raises(ValueError):
        repeated_steps(flat, band, 20, 24, periods=2)
    with pytest.raises(ValueError):
        reference_step(params, band, 20, 24, 0.0)
    with pytest.raises(ValueError):
        repeated_steps(params, band, 20, 24, periods=0)


def test_command_fails_on_bad_input(tmp_path, capsys):
    garbled = tmp_path / "tt.json"
    garbled.write_text("{ not json")
    assert trim_steps.main([str(garbled), "2", "20", "30"]) == 1
    assert trim_steps.main([str(tmp_path / "missing.json"), "2", "20", "30"]) == 1
    assert trim_steps.main(["tt", "2", "20", "40"]) == 1, "gain code 40 does not exist"
    assert trim_steps.main(["tt", "16", "20", "30"]) == 1, "band 16 does not exist"
    assert "trim_steps:" in capsys.readouterr().err
