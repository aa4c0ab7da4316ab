import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import loop  # noqa: E402
from panhold import measure  # noqa: E402


def pwl_waveform(text):
    values = np.array(text.split(), dtype=float)
    return values[0::2], values[1::2]


def test_reference_steps_late_after_lock():
    edges = loop.reference_edges(1e-9, 5, {3: 125e-12})
    time, value = pwl_waveform(loop.reference_pwl(1.8, edges))
    found = measure.crossings(time, value, 0.9, "rise")
    expected = np.arange(5) * loop.T_REF + 1e-9
    expected[3:] += 125e-12
    np.testing.assert_allclose(found, expected, atol=1e-15)


def test_reference_second_step_adds_to_first():
    edges = loop.reference_edges(0.0, 6, {2: 125e-12, 4: 250e-12})
    expected = np.arange(6) * loop.T_REF + np.array([0, 0, 125, 125, 375, 375]) * 1e-12
    np.testing.assert_allclose(edges, expected, atol=1e-15)


def test_reference_falls_half_a_period_later():
    time, value = pwl_waveform(loop.reference_pwl(1.8, loop.reference_edges(1e-9, 2, {})))
    rises = measure.crossings(time, value, 0.9, "rise")
    falls = measure.crossings(time, value, 0.9, "fall")
    assert value[0] == 1.8 and falls[0] < 1e-9
    np.testing.assert_allclose(falls[1:] - rises, loop.T_REF / 2, atol=1e-15)


def ring_bottoms(slowest_above):
    """Band bottoms falling 5% a band, band 0 fastest, with band `slowest_above` the last above 1 GHz."""
    return lambda band: loop.F_OUT * 1.05 ** (slowest_above - band + 0.5)


@pytest.mark.parametrize("slowest_above", [0, 3, 7, 14])
def test_band_search_takes_fastest_band_below_target(slowest_above):
    assert loop.search_band(ring_bottoms(slowest_above)) == slowest_above + 1


def test_band_search_fails_when_every_band_is_too_fast():
    with pytest.raises(loop.LoopError, match="above"):
        loop.search_band(lambda band: 2 * loop.F_OUT)


def sawtooth(lock_shift, slope=3e9, floor=0.0, ceiling=1.8, target=0.9):
    """Second sample against the reference shift: linear through the lock, clipped, one wrap a period."""
    def sample(shift):
        wrapped = (shift - lock_shift + loop.T_OUT / 2) % loop.T_OUT - loop.T_OUT / 2
        return float(np.clip(target + slope * wrapped, floor, ceiling))
    return sample


@pytest.mark.parametrize("lock_shift", [30e-12, 260e-12, 610e-12, 990e-12])
def test_lock_crossing_finds_the_rising_branch(lock_shift):
    shift, value, slope = loop.lock_crossing(sawtooth(lock_shift), 0.9, loop.T_OUT)
    assert abs(value - 0.9) <= loop.LOCK_TOLERANCE_V
    assert abs((shift - lock_shift + loop.T_OUT / 2) % loop.T_OUT - loop.T_OUT / 2) < 1e-12
    assert slope == pytest.approx(3e9, rel=0.05)


def test_lock_crossing_fails_without_a_bracket():
    with pytest.raises(loop.LoopError, match="brackets"):
        loop.lock_crossing(lambda shift: 0.2, 0.9, loop.T_OUT)


def test_read_figures_needs_every_name():
    assert loop.read_figures("hold1_end = 0.91\nhold2_end = 8.9e-01\n", ("hold1_end", "hold2_end")) == {
        "hold1_end": 0.91, "hold2_end": 0.89}
    with pytest.raises(loop.LoopError, match="hold2_end"):
        loop.read_figures("hold1_end = 0.91\n", ("hold1_end", "hold2_end"))
    with pytest.raises(loop.LoopError, match="unreadable"):
        loop.read_figures("hold1_end = nan(ind)x\nhold2_end = 1\n", ("hold1_end", "hold2_end"))


def test_bits_least_significant_first():
    assert loop.bits(20, 5) == ["0", "0", "vdd", "0", "vdd"]
    assert loop.bits(1, 4) == ["vdd", "0", "0", "0"]


def test_gain_codes_read_after_each_edge():
    time = np.linspace(0, 40e-9, 4001)
    data = {"time": time}
    early, late = 0b00110, 0b10001
    for bit in range(5):
        level = np.where(time < 25e-9, 1.8 * (early >> bit & 1), 1.8 * (late >> bit & 1))
        data[f"v(g{bit})"] = level
    assert loop.gain_codes(data, np.array([1e-9, 21e-9]), 1.8) == [early, late]


def test_environment_needs_signoff(monkeypatch):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_CORNER"):
        monkeypatch.delenv(name, raising=False)
    with pytest.raises(loop.LoopError, match="not run by signoff"):
        loop.environment()


@pytest.mark.parametrize("lock_shift", [100e-12, 700e-12])
def test_lock_crossing_uses_a_good_guess(lock_shift):
    calls = []
    sample = sawtooth(lock_shift)

    def counted(shift):
        calls.append(shift)
        return sample(shift)

    shift, _, _ = loop.lock_crossing(counted, 0.9, loop.T_OUT, guess=lock_shift + 20e-12)
    assert abs(shift - lock_shift) < 1e-12
    assert len(calls) <= 4


def test_lock_crossing_scans_after_a_bad_guess():
    shift, _, _ = loop.lock_crossing(sawtooth(300e-12), 0.9, loop.T_OUT, guess=800e-12)
    assert abs(shift - 300e-12) < 1e-12


@pytest.mark.parametrize("offset, per_code, expected", [
    (0.0, 0.03, 4), (0.09, 0.03, 7), (-0.09, 0.03, 1), (0.09, -0.03, 1), (0.5, 0.03, 7), (-0.06, -0.03, 6)])
def test_best_trim_cancels_the_offset(offset, per_code, expected):
    assert loop.best_trim(offset, 4, per_code) == expected


def test_best_trim_needs_a_working_trim():
    with pytest.raises(loop.LoopError, match="does not move"):
        loop.best_trim(0.05, 4, 0.0)
