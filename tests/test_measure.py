import math
import shutil
from pathlib import Path

import numpy as np
import pytest

from panhold.measure import (
    MeasureError,
    centred_reference,
    crossings,
    linear_range,
    lock_error,
    mean_power,
    nearest_edge_errors,
    read_wrdata,
    relative_to_final,
    settle_cycles,
    spur_dbc,
    time_constant,
)

CASES = Path(__file__).parent / "cases"
NAMED = CASES / "wrdata_named.txt"
PLAIN = CASES / "wrdata_plain.txt"
VECTORS = ["v(in)", "i(vsup)"]

F_OUT = 1.0e9
F_REF = 50.0e6
PHASE = 0.3  # keeps crossings between samples


def bessel(order, x):
    return sum((-1) ** m / (math.factorial(m) * math.factorial(m + order)) * (x / 2) ** (2 * m + order)
               for m in range(20))


def sine(cycles, points=50, phase=PHASE):
    time = np.arange(cycles * points + 1) / (points * F_OUT)
    return time, np.sin(2 * math.pi * F_OUT * time + phase)


def rising_zeros(count, phase=PHASE):
    return (np.arange(count) + 1 - phase / (2 * math.pi)) / F_OUT


def edited_copy(tmp_path, source, edit):
    lines = source.read_text().splitlines()
    edit(lines)
    path = tmp_path / source.name
    path.write_text("\n".join(lines) + "\n")
    return path


# READ_WRDATA

def test_read_wrdata_header_and_plain_agree():
    named = read_wrdata(NAMED, VECTORS)
    plain = read_wrdata(PLAIN, VECTORS)
    assert list(named) == ["time"] + VECTORS
    for key in named:
        np.testing.assert_array_equal(named[key], plain[key])


def test_read_wrdata_values():
    data = read_wrdata(NAMED, VECTORS)
    assert data["time"][0] == 0.0
    assert data["time"][-1] == pytest.approx(1e-9)
    assert data["v(in)"][-1] == pytest.approx(1.8)
    assert np.all(np.diff(data["time"]) > 0)
    # the 1k load draws current out of the source's positive node
    np.testing.assert_allclose(data["i(vsup)"], -data["v(in)"] / 1e3, rtol=1e-6, atol=1e-15)


def test_read_wrdata_name_aliases():
    data = read_wrdata(NAMED, ["IN", "vsup#branch"])
    assert list(data) == ["time", "IN", "vsup#branch"]


@pytest.mark.parametrize("names", [["i(vsup)", "v(in)"], ["v(in)", "i(vdd)"]])
def test_read_wrdata_header_mismatch(names):
    with pytest.raises(MeasureError, match="asked for"):
        read_wrdata(NAMED, names)


@pytest.mark.parametrize("path", [NAMED, PLAIN])
def test_read_wrdata_wrong_vector_count(path):
    with pytest.raises(MeasureError, match="expected 2|expected 6"):
        read_wrdata(path, ["v(in)"])
    with pytest.raises(MeasureError):
        read_wrdata(path, ["v(in)", "i(vsup)", "v(out)"])


def test_read_wrdata_single_scale(tmp_path):
    def drop_scale(lines):
        lines[:] = [" ".join(line.split()[:2] + line.split()[3:]) for line in lines]
    for source in (NAMED, PLAIN):
        path = edited_copy(tmp_path, source, drop_scale)
        with pytest.raises(MeasureError, match="wr_singlescale"):
            read_wrdata(path, VECTORS)


def test_read_wrdata_missing_file(tmp_path):
    with pytest.raises(MeasureError, match="cannot read"):
        read_wrdata(tmp_path / "absent.txt", VECTORS)


def test_read_wrdata_empty_file(tmp_path):
    path = tmp_path / "empty.txt"
    path.write_text("\n")
    with pytest.raises(MeasureError, match="empty"):
        read_wrdata(path, VECTORS)


def set_line(index, text):
    def edit(lines):
        lines[index] = text
    return edit


@pytest.mark.parametrize("source", [NAMED, PLAIN])
@pytest.mark.parametrize("edit, message", [
    (set_line(5, " 5.0e-11  9.0e-02  5.0e-11  abc"), "cannot parse"),
    (set_line(0, " 0.0e+00  0.0e+00  0.0e+00  abc"), "line 1: cannot parse"),
    (set_line(0, " time  v(in)  time"), "3 names in the header"),
    (set_line(5, " 5.0e-11  9.0e-02  5.0e-11"), "3 columns"),
    (set_line(5, " 5.0e-11  nan  5.0e-11  -9.0e-05"), "non-finite"),
    (set_line(5, " 5.0e-11  9.0e-02  6.0e-11  -9.0e-05"), "time columns disagree"),
    (set_line(5, " 0.0e+00  9.0e-02  0.0e+00  -9.0e-05"), "time does not increase"),
])
def test_read_wrdata_garbled(tmp_path, source, edit, message):
    path = edited_copy(tmp_path, source, edit)
    with pytest.raises(MeasureError, match=message):
        read_wrdata(path, VECTORS)


def test_read_wrdata_truncated_file(tmp_path):
    path = edited_copy(tmp_path, NAMED, lambda lines: lines.__delitem__(slice(2, None)))
    with pytest.raises(MeasureError, match="1 data rows"):
        read_wrdata(path, VECTORS)


def test_read_wrdata_time_backwards(tmp_path):
    def swap(lines):
        lines[10], lines[11] = lines[11], lines[10]
    path = edited_copy(tmp_path, PLAIN, swap)
    with pytest.raises(MeasureError, match="line 12: time does not increase"):
        read_wrdata(path, VECTORS)


def test_read_wrdata_repeated_time(tmp_path):
    def repeat(lines):
        lines[12] = lines[11]
    path = edited_copy(tmp_path, PLAIN, repeat)
    with pytest.raises(MeasureError, match="line 13: time does not increase.*numdgt"):
        read_wrdata(path, VECTORS)


def test_read_wrdata_bad_names(tmp_path):
    path = tmp_path / PLAIN.name
    shutil.copy(PLAIN, path)
    for names in ([], ["v(in)", "v(in)"], ["time", "v(in)"]):
        with pytest.raises(MeasureError):
            read_wrdata(path, names)


# CROSSINGS

def test_crossings_rise_and_fall():
    time, value = sine(10)
    rise = crossings(time, value, 0.0, "rise")
    fall = crossings(time, value, 0.0, "fall")
    np.testing.assert_allclose(rise, rising_zeros(10), atol=1e-14)
    np.testing.assert_allclose(fall, rising_zeros(10) - 0.5 / F_OUT, atol=1e-14)


def test_crossings_level():
    time, value = sine(4)
    level = 0.5
    rise = crossings(time, value, level, "rise")
    expected = (np.arange(4) + (math.asin(level) - PHASE) / (2 * math.pi)) / F_OUT
    expected = expected[expected > 0]
    np.testing.assert_allclose(rise, expected, atol=2e-13)


def test_crossings_interpolate_linearly():
    time = np.array([0.0, 1.0, 2.0, 4.0, 5.0])
    value = np.array([0.0, 0.5, 1.0, 0.0, 0.0])
    np.testing.assert_allclose(crossings(time, value, 0.5, "rise"), [1.0])
    np.testing.assert_allclose(crossings(time, value, 0.25, "rise"), [0.5])
    np.testing.assert_allclose(crossings(time, value, 0.25, "fall"), [3.5])


@pytest.mark.parametrize("edge", ["rising", "Rise", "both", None])
def test_crossings_bad_edge(edge):
    time, value = sine(2)
    with pytest.raises(MeasureError, match="edge"):
        crossings(time, value, 0.0, edge)


def test_crossings_bad_waveforms():
    time, value = sine(2)
    with pytest.raises(MeasureError, match="samples"):
        crossings(time[:-1], value, 0.0, "rise")
    spoiled = value.copy()
    spoiled[7] = np.nan
    with pytest.raises(MeasureError, match="non-finite"):
        crossings(time, spoiled, 0.0, "rise")
    backwards = time.copy()
    backwards[[20, 21]] = backwards[[21, 20]]
    with pytest.raises(MeasureError, match="not strictly increasing"):
        crossings(backwards, value, 0.0, "rise")
    with pytest.raises(MeasureError, match="at least 2"):
        crossings(time[:1], value[:1], 0.0, "rise")
    with pytest.raises(MeasureError, match="empty"):
        crossings([], [], 0.0, "rise")
    with pytest.raises(MeasureError, match="level"):
        crossings(time, value, np.nan, "rise")


def test_crossings_none_found():
    time, value = sine(2)
    with pytest.raises(MeasureError, match="no rise crossing"):
        crossings(time, value, 1.5, "rise")


# NEAREST_EDGE_ERRORS

SHIFTS = np.array([50e-12, -120e-12, 0.0, 300e-12, -450e-12, 7e-12])


def test_nearest_edge_errors_known_shifts():
    time, value = sine(130)
    ring = crossings(time, value, 0.0, "rise")
    cycles = 20 * np.arange(1, SHIFTS.size + 1)
    ref = rising_zeros(cycles[-1] + 1)[cycles - 1] - SHIFTS
    errors = nearest_edge_errors(ref, ring, F_OUT)
    np.testing.assert_allclose(errors, 2 * math.pi * F_OUT * SHIFTS, atol=1e-4)


def test_nearest_edge_errors_picks_nearest_on_either_side():
    ring = np.array([1.0, 2.0, 3.0, 4.0]) * 1e-9
    ref = np.array([1.4, 2.6, 3.9]) * 1e-9
    expected = 2 * math.pi * np.array([-0.4, 0.4, 0.1])
    np.testing.assert_allclose(nearest_edge_errors(ref, ring, F_OUT), expected, atol=1e-9)


def test_nearest_edge_errors_lost_lock():
    ring = np.delete(np.arange(1, 41) * 1e-9, [18, 19, 20])
    ref = np.array([10.0, 20.0, 30.0]) * 1e-9
    with pytest.raises(MeasureError, match="reference edge 1"):
        nearest_edge_errors(ref, ring, F_OUT)


def test_nearest_edge_errors_outside_ring_record():
    ring = np.arange(1, 21) * 1e-9
    with pytest.raises(MeasureError, match="no ring edge"):
        nearest_edge_errors([10e-9, 40e-9], ring, F_OUT)
    with pytest.raises(MeasureError, match="no ring edge"):
        nearest_edge_errors([-5e-9], ring, F_OUT)


def test_centred_reference_keeps_one_edge_near_half_period():
    ring = np.arange(1, 500) * 1e-9
    offsets = np.array([0.0, 0.1, -0.1, 0.08, -0.06] * 4) * 1e-9
    ref = 20e-9 * np.arange(1, 21) - 0.48e-9 + offsets
    errors = relative_to_final(nearest_edge_errors(centred_reference(ref, ring, F_OUT, 10), ring, F_OUT))
    expected = -2 * math.pi * F_OUT * (offsets - offsets[-10:].mean())
    np.testing.assert_allclose(errors, expected, atol=1e-6)


def test_centred_reference_shift_sign():
    ring = np.arange(1, 500) * 1e-9
    ref = 20e-9 * np.arange(1, 21) - 0.2e-9
    np.testing.assert_allclose(centred_reference(ref, ring, F_OUT, 10) - ref, 0.2e-9, atol=1e-15)
    ref = 20e-9 * np.arange(1, 21) + 0.3e-9
    np.testing.assert_allclose(centred_reference(ref, ring, F_OUT, 10) - ref, -0.3e-9, atol=1e-15)


def test_centred_reference_bad_inputs():
    ring = np.arange(1, 500) * 1e-9
    with pytest.raises(MeasureError):
        centred_reference(20e-9 * np.arange(1, 5), ring, F_OUT, 10)
    with pytest.raises(MeasureError):
        centred_reference(20e-9 * np.arange(1, 30), ring, F_OUT, 10)
    with pytest.raises(MeasureError):
        centred_reference(20e-9 * np.arange(1, 15), [], F_OUT, 10)


def test_nearest_edge_errors_bad_inputs():
    ring = np.arange(1, 21) * 1e-9
    with pytest.raises(MeasureError, match="non-finite"):
        nearest_edge_errors([5e-9, np.nan], ring, F_OUT)
    with pytest.raises(MeasureError, match="empty"):
        nearest_edge_errors([], ring, F_OUT)
    with pytest.raises(MeasureError, match="ring_times is not strictly increasing"):
        nearest_edge_errors([5e-9], ring[::-1], F_OUT)
    with pytest.raises(MeasureError, match="f_out"):
        nearest_edge_errors([5e-9], ring, 0.0)


# RELATIVE_TO_FINAL, LOCK_ERROR AND SETTLE_CYCLES

def test_relative_to_final():
    errors = np.array([1.0, 0.5, 0.2, 0.1, 0.3])
    np.testing.assert_allclose(relative_to_final(errors, last=3), errors - 0.2, atol=1e-15)
    np.testing.assert_allclose(relative_to_final(errors, last=1), errors - 0.3, atol=1e-15)


def test_relative_to_final_too_short():
    with pytest.raises(MeasureError, match="last 10"):
        relative_to_final(np.zeros(9))
    with pytest.raises(MeasureError, match="last"):
        relative_to_final(np.zeros(9), last=0)
    with pytest.raises(MeasureError, match="non-finite"):
        relative_to_final([0.0, np.inf, 0.0], last=2)


@pytest.mark.parametrize("window", [
    [0.03, 0, 0, 0, 0, 0, 0, 0, 0, -0.08],
    [-0.08, 0, 0, 0, 0, 0, 0, 0, 0, 0.03],
])
def test_lock_error_worst_in_either_order(window):
    errors = np.concatenate((np.full(5, 1.0), window))
    assert lock_error(errors) == pytest.approx(0.075)
    assert lock_error(errors, last=9) == pytest.approx(
        np.max(np.abs(np.array(window[-9:]) - np.mean(window[-9:]))))


def test_lock_error_too_short():
    with pytest.raises(MeasureError, match="last 10"):
        lock_error(np.zeros(9))


def test_settle_cycles_decay():
    before = [0.0, 0.3, 0.0, 0.0, 0.0]
    after = 0.7 * 0.5 ** np.arange(12)  # first inside 0.05 at the fifth entry
    errors = np.concatenate((before, after))
    assert settle_cycles(errors, len(before)) == 4
    assert settle_cycles(-errors, len(before)) == 4
    assert settle_cycles(errors, len(before), tolerance=0.1) == 3


def test_settle_cycles_counts_last_exit():
    errors = np.array([0.0, 0.0, 0.6, -0.3, 0.04, -0.02, -0.07, 0.01, 0.0, 0.0])
    assert settle_cycles(errors, 2) == 5
    assert settle_cycles(errors, 7) == 0


def test_settle_cycles_never_leaves():
    assert settle_cycles(np.full(8, 0.04), 3) == 0


def test_settle_cycles_not_settled():
    errors = np.array([0.0, 0.5, 0.2, 0.1, 0.06])
    with pytest.raises(MeasureError, match="not settled"):
        settle_cycles(errors, 1)


@pytest.mark.parametrize("step_index", [-1, 5, 1.0])
def test_settle_cycles_bad_step_index(step_index):
    with pytest.raises(MeasureError, match="step_index"):
        settle_cycles(np.zeros(5), step_index)


# MEAN_POWER

def test_mean_power_by_hand():
    time = np.array([0.0, 1.0, 2.0, 4.0])
    current = np.array([-1.0, -1.0, -3.0, -3.0]) * 1e-3
    assert mean_power(time, current, 1.8, 0.5, 2.5) == pytest.approx(1.8e-3 * 4.0 / 2.0)
    assert mean_power(time, current, 1.8, 0.0, 1.0) == pytest.approx(1.8e-3)


def test_mean_power_linear_current_on_uneven_steps():
    steps = np.random.default_rng(7).uniform(0.2e-12, 3e-12, 2000)
    time = np.concatenate(([0.0], np.cumsum(steps)))
    span = time[-1]
    current = -(2e-3 + 4e-3 * time / span)
    t_start, t_stop = 0.13 * span, 0.71 * span
    expected = 1.8 * (2e-3 + 4e-3 * (t_start + t_stop) / (2 * span))
    assert mean_power(time, current, 1.8, t_start, t_stop) == pytest.approx(expected, rel=1e-9)


def test_mean_power_supply_waveform_from_file():
    data = read_wrdata(NAMED, VECTORS)
    # the 1k load sees a ramp to 1.8 V, so it takes 1.8**2 / 1k / 3 on average
    power = mean_power(data["time"], data["i(vsup)"], data["v(in)"], 0.0, 1e-9)
    assert power == pytest.approx(1.8 ** 2 / 1e3 / 3, rel=1e-3)


def test_mean_power_absorbing_supply():
    time = np.linspace(0, 1e-9, 11)
    with pytest.raises(MeasureError, match="i\\(vdd\\)"):
        mean_power(time, np.full(11, 1e-3), 1.8, 0.0, 1e-9)


def test_mean_power_bad_window():
    time = np.linspace(0, 1e-9, 11)
    current = np.full(11, -1e-3)
    for t_start, t_stop in ((5e-10, 5e-10), (6e-10, 4e-10)):
        with pytest.raises(MeasureError, match="empty window"):
            mean_power(time, current, 1.8, t_start, t_stop)
    with pytest.raises(MeasureError, match="outside the record"):
        mean_power(time, current, 1.8, 0.0, 2e-9)


def test_mean_power_bad_inputs():
    time = np.linspace(0, 1e-9, 11)
    current = np.full(11, -1e-3)
    with pytest.raises(MeasureError, match="samples"):
        mean_power(time, current[:-1], 1.8, 0.0, 1e-9)
    with pytest.raises(MeasureError, match="vdd"):
        mean_power(time, current, np.full(10, 1.8), 0.0, 1e-9)
    with pytest.raises(MeasureError, match="vdd"):
        mean_power(time, current, np.nan, 0.0, 1e-9)
    spoiled = current.copy()
    spoiled[3] = np.nan
    with pytest.raises(MeasureError, match="non-finite"):
        mean_power(time, spoiled, 1.8, 0.0, 1e-9)


# SPUR_DBC

def phase_modulated(periods, beta, square=False, uneven=False):
    count = int(periods * 50 * F_OUT / F_REF)
    if uneven:
        steps = np.random.default_rng(3).uniform(0.5, 1.5, count + 200)
        time = np.concatenate(([0.0], np.cumsum(steps))) / (50 * F_OUT)
    else:
        time = np.arange(count + 1) / (50 * F_OUT)
    phase = 2 * math.pi * F_OUT * time + PHASE + beta * np.sin(2 * math.pi * F_REF * time + 0.7)
    if square:
        return time, 0.9 + 0.9 * np.tanh(4 * np.sin(phase))
    return time, np.sin(phase)


@pytest.mark.parametrize("beta", [0.04, 0.004])
@pytest.mark.parametrize("square, uneven", [(False, False), (True, True)])
def test_spur_dbc_phase_modulation(beta, square, uneven):
    time, value = phase_modulated(10, beta, square, uneven)
    expected = 20 * math.log10(bessel(1, beta) / bessel(0, beta))
    assert spur_dbc(time, value, F_OUT, F_REF, 0.0, 10 / F_REF) == pytest.approx(expected, abs=0.5)


def test_spur_dbc_partial_period_window():
    time, value = phase_modulated(12, 0.04)
    expected = 20 * math.log10(bessel(1, 0.04) / bessel(0, 0.04))
    assert spur_dbc(time, value, F_OUT, F_REF, 1.3 / F_REF, 5.9 / F_REF) == pytest.approx(expected, abs=0.5)


@pytest.mark.parametrize("upper, lower", [(0.01, 0.003), (0.003, 0.01)])
def test_spur_dbc_larger_sideband_either_side(upper, lower):
    time = np.arange(int(8 * 50 * F_OUT / F_REF) + 1) / (50 * F_OUT)
    value = (np.cos(2 * math.pi * F_OUT * time)
             + upper * np.cos(2 * math.pi * (F_OUT + F_REF) * time)
             + lower * np.cos(2 * math.pi * (F_OUT - F_REF) * time))
    assert spur_dbc(time, value, F_OUT, F_REF, 0.0, 8 / F_REF) == pytest.approx(-40.0, abs=0.5)


def test_spur_dbc_short_window():
    time, value = phase_modulated(10, 0.04)
    with pytest.raises(MeasureError, match="at least 4"):
        spur_dbc(time, value, F_OUT, F_REF, 0.0, 3.9 / F_REF)


def test_spur_dbc_bad_inputs():
    time, value = phase_modulated(6, 0.04)
    with pytest.raises(MeasureError, match="empty window"):
        spur_dbc(time, value, F_OUT, F_REF, 5 / F_REF, 1 / F_REF)
    with pytest.raises(MeasureError, match="outside the record"):
        spur_dbc(time, value, F_OUT, F_REF, 0.0, 8 / F_REF)
    with pytest.raises(MeasureError, match="samples"):
        spur_dbc(time, value[1:], F_OUT, F_REF, 0.0, 5 / F_REF)
    spoiled = value.copy()
    spoiled[100] = np.inf
    with pytest.raises(MeasureError, match="non-finite"):
        spur_dbc(time, spoiled, F_OUT, F_REF, 0.0, 5 / F_REF)
    with pytest.raises(MeasureError, match="f_offset"):
        spur_dbc(time, value, F_OUT, 2 * F_OUT, 0.0, 5 / F_REF)
    with pytest.raises(MeasureError, match="per carrier period"):
        spur_dbc(time[::10], value[::10], F_OUT, F_REF, 0.0, 5 / F_REF)
    with pytest.raises(MeasureError, match="no carrier"):
        spur_dbc(time, np.zeros_like(value), F_OUT, F_REF, 0.0, 5 / F_REF)


# TIME CONSTANT

def relaxing(tau, target=1.1, start=0.2, cycles=12):
    return target - (target - start) * np.exp(-np.arange(cycles) / tau)


@pytest.mark.parametrize("tau", [8.0, 150.0])
def test_time_constant_known_answer(tau):
    values = relaxing(tau)
    assert time_constant(values[:-1], values[1:], 1.1) == pytest.approx(tau, rel=1e-6)


def test_time_constant_catches_a_factor_of_two():
    values = relaxing(8.0)
    assert time_constant(values[:-1:2], values[1::2], 1.1) == pytest.approx(8.0, rel=1e-6)
    assert time_constant(values[:-2:2], values[2::2], 1.1) == pytest.approx(4.0, rel=1e-6)


def test_time_constant_target_per_cycle():
    tau, targets = 20.0, np.array([1.0, 1.2, 0.9, 1.1])
    before = np.array([0.5, 0.6, 0.7, 0.8])
    after = targets - (targets - before) * math.exp(-1 / tau)
    assert time_constant(before, after, targets) == pytest.approx(tau)
    # A falling value relaxes as well
    assert time_constant(2 - before, 2 - after, 2 - targets) == pytest.approx(tau)


def test_time_constant_refuses_a_value_moving_away():
    values = relaxing(8.0)
    with pytest.raises(MeasureError):
        time_constant(values[1:], values[:-1], 1.1)
    with pytest.raises(MeasureError):
        time_constant(values[:-1], values[1:], 0.0)


@pytest.mark.parametrize("before, after, target", [
    ([0.2, 0.3], [0.3], 1.0),
    ([0.2], [0.3], 1.0),
    ([0.2, float("nan")], [0.3, 0.4], 1.0),
    ([0.2, 0.3], [0.3, 0.4], [1.0]),
    ([0.2, 0.3], [0.3, 0.4], "high"),
    ([0.2, 0.3], [0.2, 0.3], [0.2005, 0.3]),
    ([], [], 1.0),
])
def test_time_constant_bad_inputs(before, after, target):
    with pytest.raises(MeasureError):
        time_constant(before, after, target)


# LINEAR RANGE

PS = 1e-12
LEVEL = 0.9
SLOPE = 3e9             # V/s


def clipped_ramp(lock, below, above, step=1 * PS, span=400 * PS):
    """Held value that follows the line out to `below` and `above` from the lock and is flat beyond."""
    phase = lock + np.arange(-span, span + step / 2, step)
    offset = np.clip(phase - lock, -below, above)
    return phase, LEVEL + SLOPE * offset


@pytest.mark.parametrize("below, above", [(100 * PS, 150 * PS), (150 * PS, 100 * PS)])
def test_linear_range_clipped_sides(below, above):
    # flat beyond the break: the error reaches 5% of the line at break / 0.95
    phase, held = clipped_ramp(330 * PS, below, above)
    found = linear_range(phase, held, LEVEL, 50 * PS)
    assert found == pytest.approx((below / 0.95, above / 0.95), abs=0.2 * PS)


def test_linear_range_bends_both_ways():
    # a quadratic bend leaves the lock slope alone and reaches 5% at 0.05 / curvature
    curvature = 1 / (2000 * PS)
    offset = np.arange(-300, 301) * PS
    held = LEVEL + SLOPE * offset * (1 - curvature * offset)
    below, above = linear_range(offset + 1e-9, held, LEVEL, 50 * PS)
    assert below == pytest.approx(100 * PS, abs=0.5 * PS)
    assert above == pytest.approx(100 * PS, abs=0.5 * PS)


def test_linear_range_tolerance_and_coarse_steps():
    phase, held = clipped_ramp(0.0, 120 * PS, 120 * PS, step=19 * PS)
    tight = linear_range(phase, held, LEVEL, 50 * PS, tolerance=0.05)
    loose = linear_range(phase, held, LEVEL, 50 * PS, tolerance=0.10)
    assert tight[0] == pytest.approx(120 * PS / 0.95, rel=0.02)
    assert loose[1] == pytest.approx(120 * PS / 0.90, rel=0.02)


def test_linear_range_sweep_too_short():
    phase, held = clipped_ramp(0.0, 500 * PS, 100 * PS)
    with pytest.raises(MeasureError, match="ends below"):
        linear_range(phase, held, LEVEL, 50 * PS)


def test_linear_range_bad_sweeps():
    phase, held = clipped_ramp(0.0, 100 * PS, 100 * PS)
    with pytest.raises(MeasureError, match="upwards 0 times"):
        linear_range(phase, 2 * LEVEL - held, LEVEL, 50 * PS)
    with pytest.raises(MeasureError, match="upwards 0 times"):
        linear_range(phase, held + 1.0, LEVEL, 50 * PS)
    twice = np.concatenate([held, held])
    with pytest.raises(MeasureError):
        linear_range(np.arange(twice.size) * PS, twice, LEVEL, 50 * PS)
    with pytest.raises(MeasureError, match="fewer than 2"):
        linear_range(phase[::60], held[::60], LEVEL, 50 * PS)
    with pytest.raises(MeasureError, match="non-finite"):
        linear_range(phase, np.where(phase > 0, np.nan, held), LEVEL, 50 * PS)
    with pytest.raises(MeasureError, match="samples"):
        linear_range(phase, held[:-1], LEVEL, 50 * PS)
    with pytest.raises(MeasureError, match="increasing"):
        linear_range(phase[::-1], held, LEVEL, 50 * PS)
    with pytest.raises(MeasureError, match="positive"):
        linear_range(phase, held, LEVEL, 0.0)
