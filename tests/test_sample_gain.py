import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import sample_gain  # noqa: E402

VINTS = [0.6, 0.95, 1.3]
BANDS = [0, 7, 15]


def band_period(band, vint_index):
    """Period grows by 6% a band code, frequency by 10% a vint step."""
    return (1 + 0.06 * band) / (1.1e9 * [0.8, 0.9, 1.0][vint_index])


def band_periods():
    return np.array([[band_period(band, index) for index in range(3)] for band in BANDS])


# BAND AND VINT

def test_ring_settings_known_band_and_vint():
    band, vint = sample_gain.ring_settings(band_periods(), BANDS, VINTS, [1 / band_period(5, 1)])[0]
    assert band == 5
    assert vint == pytest.approx(0.95)


def test_ring_settings_interpolates_vint():
    target = 1 / (0.5 * (band_period(9, 1) + band_period(9, 2)))
    band, vint = sample_gain.ring_settings(band_periods(), BANDS, VINTS, [target])[0]
    assert band == 8
    assert 0.95 < vint < 1.3


def test_ring_settings_slower_target_higher_band():
    fast, slow = sample_gain.ring_settings(band_periods(), BANDS, VINTS, [1 / band_period(2, 1), 1 / band_period(12, 1)])
    assert fast[0] == 2 and slow[0] == 12


def test_ring_settings_out_of_reach_takes_nearest_end():
    band, vint = sample_gain.ring_settings(band_periods(), BANDS, VINTS, [3e9])[0]
    assert band == 0
    assert vint == pytest.approx(1.3)


@pytest.mark.parametrize("edit", ["shape", "rising", "nan", "vints"])
def test_ring_settings_bad_curves(edit):
    periods, vints = band_periods(), VINTS
    if edit == "shape":
        periods = periods[:2]
    elif edit == "rising":
        periods = periods[:, ::-1]
    elif edit == "nan":
        periods = periods.copy()
        periods[1, 1] = np.nan
    else:
        vints = [0.6, 1.3, 0.95]
    with pytest.raises(sample_gain.BenchError):
        sample_gain.ring_settings(periods, BANDS, vints, [0.8e9])


# BASE TRIM
CODES = len(sample_gain.TRIM_CODES)


def test_best_trim_picks_smallest_worst_channel():
    steps = np.arange(CODES) * 10e-12
    errors = [steps - 35e-12, steps - 25e-12, steps - 42e-12]
    code, worst = sample_gain.best_trim(errors)
    assert code == 3
    assert worst == pytest.approx(12e-12)


@pytest.mark.parametrize("order", [1, -1])
def test_best_trim_either_channel_order(order):
    errors = [np.arange(CODES) * 10e-12 - 40e-12, np.arange(CODES) * 20e-12 - 45e-12][::order]
    code, worst = sample_gain.best_trim(errors)
    assert code == 3
    assert worst == pytest.approx(15e-12)


def test_best_trim_top_code_when_all_late():
    code, worst = sample_gain.best_trim([np.arange(CODES) * 10e-12 - 48e-12])
    assert code == CODES - 1
    assert worst == pytest.approx(2e-12)


@pytest.mark.parametrize("shift", [-55e-12, -50e-12])
def test_best_trim_early_at_top_code(shift):
    with pytest.raises(sample_gain.BenchError, match="early"):
        sample_gain.best_trim([np.arange(CODES) * 10e-12 - 20e-12, np.arange(CODES) * 10e-12 + shift])


def test_best_trim_falling_error():
    with pytest.raises(sample_gain.BenchError, match="rise"):
        sample_gain.best_trim([np.arange(CODES) * -10e-12 + 60e-12])


@pytest.mark.parametrize("errors", [[], [[0.0] * (CODES - 1)], [[0.0] * (CODES + 1)],
                                    [list(np.arange(CODES - 1) * 1e-11) + [np.nan]]])
def test_best_trim_bad_input(errors):
    with pytest.raises(sample_gain.BenchError):
        sample_gain.best_trim(errors)


def test_last_of_each_code_reads_the_settled_cycle():
    first = [100 + code for code in range(CODES)]
    settled = [code for code in range(CODES)]
    cycles = [value for pair in zip(first, settled) for value in pair]
    assert sample_gain.last_of_each_code(cycles, 2) == settled


def test_last_of_each_code_single_cycle():
    assert sample_gain.last_of_each_code(range(CODES), 1) == list(range(CODES))


@pytest.mark.parametrize("cycles, hold", [(range(2 * CODES - 1), 2), (range(2 * CODES + 1), 2), (range(CODES), 0),
                                          ([], 2)])
def test_last_of_each_code_bad_count(cycles, hold):
    with pytest.raises(sample_gain.BenchError):
        sample_gain.last_of_each_code(cycles, hold)


# GAMMA

def slope_rows(dt2dv1):
    rows = []
    for slope in dt2dv1:
        for sign in (1, -1):
            rows.append({"edge": 0.0, "t2": 1e-9 + slope * sign * sample_gain.DV1})
    return rows


def test_gamma_table_known_answer():
    slopes = -np.linspace(0, 0.3e-9, 32)
    gamma = sample_gain.gamma_table(slope_rows(slopes), 3e9)
    assert gamma == pytest.approx(np.linspace(0, 0.9, 32))


def test_gamma_table_sign():
    gamma = sample_gain.gamma_table(slope_rows(np.full(32, 0.1e-9)), 3e9)
    assert np.all(gamma < 0)


def test_gamma_table_wrong_count():
    with pytest.raises(sample_gain.BenchError):
        sample_gain.gamma_table(slope_rows(np.zeros(31)), 3e9)


def test_gamma_steps_near_tracking():
    gamma = np.concatenate([np.linspace(0, 0.5, 16), 0.62 + 0.018 * np.arange(16)])
    step, down = sample_gain.gamma_steps(gamma)
    assert step == pytest.approx(0.018)
    assert down == 0


@pytest.mark.parametrize("order", [1, -1])
def test_gamma_steps_counts_falls(order):
    gamma = np.array([0.5, 0.6, 0.58, 0.7, 0.72, 0.8])[::order]
    step, down = sample_gain.gamma_steps(gamma, 0.55, 0.85)
    assert step == pytest.approx(0.12)
    assert down == (1 if order == 1 else 4)


def test_gamma_steps_jump_across_the_range():
    step, down = sample_gain.gamma_steps([0.3, 0.5, 0.9, 0.95, 0.93])
    assert step == pytest.approx(0.4)
    assert down == 1


@pytest.mark.parametrize("gamma", [[0.7], [0.1, 0.2, 0.3], [0.85, 0.9, 0.95], [0.6, np.nan, 0.7]])
def test_gamma_steps_bad_input(gamma):
    with pytest.raises(sample_gain.BenchError):
        sample_gain.gamma_steps(gamma)


def test_sampled_gamma_known_answer():
    gamma = sample_gain.sampled_gamma([0.5, 0.25, 0.05])
    assert gamma == pytest.approx([0.0, 0.5, 0.9])


def test_sampled_gamma_above_one_when_gain_turns_negative():
    assert sample_gain.sampled_gamma([0.4, -0.04])[-1] == pytest.approx(1.1)


@pytest.mark.parametrize("gain", [[0.5], [0.0, 0.2], [-0.5, -0.2], [0.5, np.nan], [[0.5, 0.2]]])
def test_sampled_gamma_bad_input(gain):
    with pytest.raises(sample_gain.BenchError):
        sample_gain.sampled_gamma(gain)


def w0_rows(low, high):
    return [{"t1": 0.0, "t2": value} for pair in zip(low, high) for value in pair]


def test_schedule_spread_stops_at_the_last_usable_code():
    low = [1000e-12, 1002e-12, 1004e-12, 1050e-12]
    high = [1000e-12, 999e-12, 1001e-12, 900e-12]
    spread, last = sample_gain.schedule_spread(w0_rows(low, high), [0.0, 0.4, 0.8, 0.9])
    assert last == 2
    assert spread == pytest.approx(4e-12)


@pytest.mark.parametrize("order", [1, -1])
def test_schedule_spread_takes_the_worse_level(order):
    levels = ([1000e-12, 1003e-12, 1001e-12], [1000e-12, 993e-12, 1000e-12])[::order]
    spread, last = sample_gain.schedule_spread(w0_rows(*levels), [0.0, 0.3, 0.6])
    assert last == 2
    assert spread == pytest.approx(7e-12)


@pytest.mark.parametrize("rows, gamma", [
    (w0_rows([1e-9] * 3, [1e-9] * 3), [0.0, 0.5]),
    (w0_rows([1e-9] * 2, [1e-9] * 2), [0.0, 0.9]),
    (w0_rows([1e-9] * 2, [1e-9] * 2), [0.0, np.nan]),
])
def test_schedule_spread_bad_input(rows, gamma):
    with pytest.raises(sample_gain.BenchError):
        sample_gain.schedule_spread(rows, gamma)


# REPLICA EDGE FIT

def test_fall_for_slope_known_answer():
    fall = sample_gain.fall_for_slope([250e-12, 500e-12], [6.5e9, 5.5e9], 5.9e9)
    assert fall == pytest.approx(400e-12)


def test_fall_for_slope_either_order():
    forward = sample_gain.fall_for_slope([250e-12, 500e-12], [6.5e9, 5.5e9], 6.2e9)
    backward = sample_gain.fall_for_slope([500e-12, 250e-12], [5.5e9, 6.5e9], 6.2e9)
    assert forward == pytest.approx(backward) == pytest.approx(325e-12)


@pytest.mark.parametrize("falls, slopes, target", [
    ([250e-12, 500e-12], [6.5e9, 5.5e9], 3.0e9),
    ([250e-12, 500e-12], [6.0e9, 6.0e9], 5.9e9),
    ([250e-12, 250e-12], [6.5e9, 5.5e9], 5.9e9),
    ([250e-12, 500e-12], [6.5e9, np.nan], 5.9e9),
    ([250e-12], [6.5e9], 5.9e9),
])
def test_fall_for_slope_bad_input(falls, slopes, target):
    with pytest.raises(sample_gain.BenchError):
        sample_gain.fall_for_slope(falls, slopes, target)


# CPU TABLE

def test_cpu_minutes_known_answer(tmp_path):
    table = tmp_path / "cpu.txt"
    table.write_text("search 54.5\nprobe 65.5\n")
    assert sample_gain.cpu_minutes(table) == pytest.approx(2.0)


@pytest.mark.parametrize("text", [None, "", "probe\n", "probe 1.0 2.0\n", "probe many\n"])
def test_cpu_minutes_missing_or_garbled(tmp_path, text):
    table = tmp_path / "cpu.txt"
    if text is not None:
        table.write_text(text)
    with pytest.raises(sample_gain.BenchError):
        sample_gain.cpu_minutes(table)


def test_run_cpu_counts_the_child(tmp_path):
    busy = "import time\nstart = time.process_time()\nwhile time.process_time() - start < 0.3: pass\n"
    code, out, err, seconds = sample_gain.run_cpu([sys.executable, "-c", busy + "print('done')"], tmp_path)
    assert code == 0 and out.strip() == "done"
    assert 0.25 < seconds < 0.6


def test_run_cpu_exit_code(tmp_path):
    code, _, _, _ = sample_gain.run_cpu([sys.executable, "-c", "import sys; sys.exit(3)"], tmp_path)
    assert code == 3
