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
    time, value = pwl_waveform(loop.reference_pwl(1.8, 3, 2, 125e-12))
    edges = measure.crossings(time, value, 0.9, "rise")
    expected = np.arange(5) * loop.T_REF + 1e-9 + 50e-12
    expected[3:] += 125e-12
    np.testing.assert_allclose(edges, expected, atol=1e-15)


def test_reference_falls_half_a_period_later():
    time, value = pwl_waveform(loop.reference_pwl(1.8, 2, 0, 0.0))
    rises = measure.crossings(time, value, 0.9, "rise")
    falls = measure.crossings(time, value, 0.9, "fall")
    np.testing.assert_allclose(falls - rises, loop.T_REF / 2, atol=1e-15)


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
