import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import loop  # noqa: E402
from panhold import measure, model  # noqa: E402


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


def test_band_search_times_each_band_once():
    calls = []
    bottoms = ring_bottoms(3)

    def counted(band):
        calls.append(band)
        return bottoms(band)

    assert loop.search_band(counted) == 4
    assert sorted(calls) == sorted(set(calls))


def test_preset_start_brackets_the_table_point():
    params = model.load("ss")
    low, high = loop.preset_start(params, 0)
    assert low == pytest.approx(model.solve_vint(params, 0, loop.F_OUT))
    assert high - low == pytest.approx(loop.START_STEP)


def test_preset_start_falls_back_outside_the_band():
    params = model.load("ss")
    # band 5 of ss tops out under 1.0 GHz
    assert loop.preset_start(params, 5) == (0.8, 1.0)
    assert loop.preset_start({}, 0) == (0.8, 1.0)


def test_preset_vint_converges_from_its_start():
    calls = []

    def ring(vint):
        calls.append(vint)
        return {"frequency": 0.5e9 + 0.67e9 * vint - 0.1e9 * vint ** 2}

    (vint, point), _ = loop.preset_vint(ring, (0.75, 0.78))
    assert abs(point["frequency"] - loop.F_OUT) < 0.5e6
    assert calls[:2] == [0.75, 0.78]
    assert len(calls) <= 4


@pytest.mark.parametrize("lock_shift, duty", [(30e-12, 0.36), (500e-12, 0.64), (990e-12, 0.5)])
def test_three_points_bracket_a_clipped_node(lock_shift, duty):
    # Ring node high for `duty` of a period with 100 ps ramps, sampled as it is
    def node(shift):
        phase = (shift - lock_shift) % loop.T_OUT / loop.T_OUT
        wrapped = phase if phase < 0.5 + duty / 2 else phase - 1
        return 1.8 * float(np.clip(min(0.5 + wrapped / 0.1, 0.5 - (wrapped - duty) / 0.1), 0, 1))

    shift, value, slope = loop.lock_crossing(node, 0.9, loop.T_OUT)
    assert abs((shift - lock_shift + loop.T_OUT / 2) % loop.T_OUT - loop.T_OUT / 2) < 2e-12
    assert slope == pytest.approx(1.8 / 100e-12, rel=0.05)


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


def test_lock_crossing_finds_a_branch_between_scan_points():
    # Rises 150 ps from its foot at 350 ps and folds 30 ps past the lock, between 333 and 667 ps
    def narrow(shift):
        rising = shift - 350e-12
        return 0.0 if not 0 <= rising < 180e-12 else 0.9 + 6e9 * (rising - 150e-12)

    shift, value, slope = loop.lock_crossing(narrow, 0.9, loop.T_OUT)
    assert abs(shift - 500e-12) < 1e-12
    assert slope == pytest.approx(6e9, rel=0.05)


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


def test_lock_crossing_converges_on_a_bent_branch():
    def bent(shift):
        wrapped = (shift - 400e-12 + loop.T_OUT / 2) % loop.T_OUT - loop.T_OUT / 2
        return float(np.clip(0.9 + 3e9 * wrapped + 4e18 * wrapped ** 2, 0.0, 1.8))

    shift, value, _ = loop.lock_crossing(bent, 0.9, loop.T_OUT)
    assert abs(value - 0.9) <= loop.LOCK_TOLERANCE_V
    assert abs(shift - 400e-12) < 2e-12


def dac_gammas():
    """About 0.04 of gamma a code up to code 15 and 0.016 above."""
    return {code: 0.04 * code if code <= 15 else 0.6 + 0.016 * (code - 15) for code in range(32)}


def test_codes_from_alpha_and_gamma():
    acquisition, tracking, poles = loop.pick_codes(1.25, dac_gammas())
    assert acquisition == 5 and abs(poles[5]) < 1e-9
    assert tracking == 21 and poles[21] == pytest.approx(0.62, abs=0.005)


def test_codes_follow_alpha():
    acquisition, tracking, poles = loop.pick_codes(1.6, dac_gammas())
    assert (acquisition, tracking) == (9, 25)
    assert poles[25] == pytest.approx(1 - 1.6 * 0.24)


@pytest.mark.parametrize("order", [1, -1])
def test_codes_take_the_nearest_of_a_noisy_table(order):
    gammas = dict(list({0: 0.0, 5: 0.2, 22: 0.66, 23: 0.70}.items())[::order])
    assert loop.pick_codes(1.25, gammas)[1] == 23
    gammas[22], gammas[23] = 0.70, 0.66
    assert loop.pick_codes(1.25, gammas)[1] == 22


def test_codes_fail_without_a_tracking_code():
    with pytest.raises(loop.LoopError, match="no code above"):
        loop.pick_codes(0.3, dac_gammas())
    with pytest.raises(loop.LoopError, match="finite"):
        loop.pick_codes(1.25, {**dac_gammas(), 7: float("nan")})


STATE = """* Intermediate Transient Solution
* Circuit: * panhold closed loop
* Recorded at simulation time: 1.53e-08
.ic v(vdd) = 1.8
.ic v(refsrc) = 0
.ic v(p1) = 1.71
.ic v(hold1) = 0.75
.ic v(hold2) = 0.86
.ic v(vavg) = 0.79
.ic v(vint) = 0.797
.ic v(xdl.xgb1#dbody) = 0.1
.ic v(rst_n) = 1.8
"""


def test_state_keeps_the_circuit_nodes(tmp_path):
    path = tmp_path / "state.ic"
    path.write_text(STATE)
    state = loop.read_state(path)
    assert state == {"p1": 1.71, "hold1": 0.75, "hold2": 0.86, "vavg": 0.79, "vint": 0.797}


def test_state_refuses_a_garbled_or_short_file(tmp_path):
    path = tmp_path / "state.ic"
    with pytest.raises(loop.LoopError, match="no node voltages"):
        loop.read_state(path)
    path.write_text(STATE.replace("0.86", "0.8x6"))
    with pytest.raises(loop.LoopError, match="unreadable"):
        loop.read_state(path)
    path.write_text(STATE.replace(".ic v(vint) = 0.797\n", ""))
    with pytest.raises(loop.LoopError, match="lack vint"):
        loop.read_state(path)


def test_state_moves_vavg_and_frees_its_followers():
    state = {"vavg": 0.79, "xdl.cs": 0.7, "xdl.vavgg": 0.77, "vavgb": 0.77, "hold1": 0.75}
    moved = loop.with_vavg(state, 0.74)
    assert moved == {"vavg": 0.74, "xdl.cs": 0.74, "hold1": 0.75}
    assert state["vavg"] == 0.79


def holds(v1, v2, vavg, v1a=None):
    return {"v(hold1)": v1, "v(hold2)": v2, "v(vavg)": vavg, "v(xdl.v1a)": v1 if v1a is None else v1a}


def test_lock_vavg_takes_out_v2_and_the_second_close():
    # v1 - v2 = 60 mV with v1a 40 mV above vavg at gamma 0.5 leaves 40 mV above vmid
    assert loop.lock_vavg([holds(0.84, 0.78, 0.80)], 0.5, 0.9) == pytest.approx(0.94)
    assert loop.lock_vavg([holds(0.84, 0.78, 0.88)], 0.5, 0.9) == pytest.approx(0.98)
    assert loop.lock_vavg([holds(0.78, 0.84, 0.80)], 0.5, 0.9) == pytest.approx(0.85)


def test_lock_vavg_is_the_same_at_every_phase():
    # A later phase raises v1 and v1a by the shift and v2 by (1 - gamma) of it
    rows = [holds(0.80 + shift, 0.76 + 0.4 * shift, 0.82, 0.79 + shift) for shift in (-0.05, 0.0, 0.07)]
    for row in rows:
        assert loop.lock_vavg([row], 0.6, 0.9) == pytest.approx(loop.lock_vavg(rows[:1], 0.6, 0.9))


def test_lock_vavg_uses_v1a_against_vavg():
    assert loop.lock_vavg([holds(0.84, 0.78, 0.80, 0.82)], 0.5, 0.9) == pytest.approx(0.95)


def test_lock_vavg_averages_the_rows_in_either_order():
    rows = [holds(0.84, 0.78, 0.84), holds(0.86, 0.78, 0.86)]
    assert loop.lock_vavg(rows, 0.5, 0.9) == pytest.approx(0.97)
    assert loop.lock_vavg(rows[::-1], 0.5, 0.9) == pytest.approx(0.97)


def test_lock_vavg_needs_rows_with_every_hold():
    with pytest.raises(loop.LoopError, match="no holds"):
        loop.lock_vavg([], 0.5, 0.9)
    with pytest.raises(KeyError):
        loop.lock_vavg([{"v(hold1)": 0.84, "v(hold2)": 0.78, "v(vavg)": 0.80}], 0.5, 0.9)


def test_reference_carried_on_starts_low():
    time, value = pwl_waveform(loop.reference_pwl(1.8, loop.reference_edges(8e-9, 3, {}), start_high=False))
    assert value[0] == 0.0
    rises = measure.crossings(time, value, 0.9, "rise")
    np.testing.assert_allclose(rises, 8e-9 + np.arange(3) * loop.T_REF, atol=1e-15)
    assert len(measure.crossings(time, value, 0.9, "fall")) == 3


def test_frequency_offset_of_a_slow_ring():
    # A ring 1 MHz slow falls 2 pi / 50 of an output cycle behind each reference cycle
    drift = 2 * np.pi * 1e6 / loop.F_REF
    assert loop.frequency_offset(0.3, 0.3 + drift) == pytest.approx(-1e6)
    assert loop.frequency_offset(0.3 + drift, 0.3) == pytest.approx(1e6)


def test_frequency_offset_across_the_nearest_edge_flip():
    # Errors of 3.05 and then -3.11 rad are a drift of +0.12 rad, not of -6.17 rad
    drift = 0.12
    assert loop.frequency_offset(3.05, 3.05 + drift - 2 * np.pi) == pytest.approx(-drift * loop.F_REF / (2 * np.pi))
    assert loop.frequency_offset(-3.11, -3.11 - drift + 2 * np.pi) == pytest.approx(drift * loop.F_REF / (2 * np.pi))
    assert loop.frequency_offset(3.05 + drift - 2 * np.pi, 3.05) == pytest.approx(drift * loop.F_REF / (2 * np.pi))


def test_loop_offset_takes_out_the_fine_path():
    # The hold node 0.1 V high at -20 MHz/V slows the ring by 2 MHz of the 3 MHz seen
    drift = 2 * np.pi * 3e6 / loop.F_REF
    assert loop.loop_offset(0.0, drift, 0.1, -20e6) == pytest.approx(-1e6)
    assert loop.loop_offset(0.0, drift, -0.1, -20e6) == pytest.approx(-5e6)


def test_state_moves_vint_with_its_capacitor():
    # vint 0.3 mV below the capacitor keeps that drop
    state = {"vint": 0.7302, "xpfd.xr.x0.rb": 0.7303, "xpfd.vz": 0.7305, "p1": 1.7}
    moved = loop.with_vint(state, 2e-3)
    assert moved == pytest.approx({"vint": 0.7322, "xpfd.xr.x0.rb": 0.7323, "xpfd.vz": 0.7325, "p1": 1.7})
    moved = loop.with_vint(state, -1e-3)
    assert moved["vint"] == pytest.approx(0.7292) and moved["xpfd.vz"] == pytest.approx(0.7295)


def test_state_move_of_vint_needs_the_capacitor():
    with pytest.raises(loop.LoopError, match="xpfd.vz"):
        loop.with_vint({"vint": 0.73, "xpfd.xr.x0.rb": 0.73, "p1": 1.7}, 1e-3)


# HAND-OVER AT THE LOOP'S OWN EQUILIBRIUM
def kicked_run(late_before, late_after, edges=(8e-9, 28e-9), stop=40e-9):
    """Model ring frequency along a run: a kick after each close and at the reference's fall, and a
    late frequency that steps at the last close."""
    time = np.linspace(0.0, stop, 40001)
    excess = np.where(time < edges[-1], late_before, late_after)
    for edge in edges:
        excess = excess + 2e6 * ((time > edge) & (time < edge + 2e-9))
        excess = excess + 1e6 * ((time > edge + 10e-9) & (time < edge + 11e-9))
    return time, loop.F_OUT + excess, list(edges), stop


def test_cycle_offset_of_a_steady_ring():
    time = np.linspace(0.0, 40e-9, 4001)
    assert loop.cycle_offset(time, np.full_like(time, loop.F_OUT - 0.1e6), [8e-9, 28e-9], 40e-9) == \
        pytest.approx(-0.1e6, rel=1e-6)


def test_cycle_offset_takes_the_last_close_and_every_kick():
    # Kicks of 2 MHz for 2 ns and 1 MHz for 1 ns add 0.25 MHz to each cycle's mean
    assert loop.cycle_offset(*kicked_run(-0.4e6, -0.3e6)) == pytest.approx(-0.05e6, abs=2e3)
    assert loop.cycle_offset(*kicked_run(-0.3e6, -0.4e6)) == pytest.approx(-0.15e6, abs=2e3)


def test_cycle_offset_needs_a_whole_cycle():
    time, frequency, edges, stop = kicked_run(-0.4e6, -0.3e6)
    with pytest.raises(loop.LoopError):
        loop.cycle_offset(time, frequency, edges[1:], stop)
    with pytest.raises(loop.LoopError):
        loop.cycle_offset(time, frequency, edges, edges[-1] + 6e-9)
    with pytest.raises(loop.LoopError):
        loop.cycle_offset(time[time < 35e-9], frequency[time < 35e-9], edges, stop)


FIT = {"kc": 700e6, "kc2": 0.0, "vint0": 0.8}


def test_equilibrium_speeds_up_a_slow_ring():
    state = {"vint": 0.8, "xpfd.vz": 0.8003, "xpfd.xr.x0.rb": 0.8, "xring.psi": 10.0, "hold2": 0.9}
    moved = loop.at_equilibrium(state, -0.14e6, FIT, 12e-9)
    assert moved["vint"] == pytest.approx(0.8 + 0.2e-3)
    assert moved["xpfd.vz"] == pytest.approx(0.8005)
    # 0.14 MHz over 12 ns is 1.68 millicycles of phase
    assert moved["xring.psi"] == pytest.approx(11.68)
    assert moved["hold2"] == 0.9


def test_equilibrium_slows_a_fast_ring():
    moved = loop.at_equilibrium({"vint": 0.8, "xpfd.vz": 0.8, "xpfd.xr.x0.rb": 0.8, "xring.psi": 10.0}, 0.07e6, FIT, 12e-9)
    assert moved["vint"] == pytest.approx(0.8 - 0.1e-3)
    assert moved["xring.psi"] == pytest.approx(9.16)


def test_equilibrium_needs_the_model_phase():
    with pytest.raises(loop.LoopError, match="phase"):
        loop.at_equilibrium({"vint": 0.8, "p1": 1.7}, -0.14e6, FIT, 12e-9)


# BIAS POINT
BIAS_LOG = """Circuit: * bias alone, operating point

Doing analysis at TEMP = -40.000000 and TNOM = 27.000000

v(nbias) = 7.816528765938592e-01
v(pbias) = 5.743257717483152e-01
v(vmid) = 9.450000000000001e-01
v(vwp) = 9.977383264063524e-01
v(vwn) = 8.922616735936485e-01
v(xbias.st) = 1.847034672773655e+00
v(xbias.ns) = 7.466514112695863e-02
v(xbias.sd) = 3.381832844100941e-01
Note: Simulation executed from .control section
"""


def test_bias_point_reads_every_node(tmp_path):
    log = tmp_path / "bias_point.log"
    log.write_text(BIAS_LOG)
    point = loop.read_bias_point(log, 1.89)
    assert list(point) == list(loop.BIAS_NODES)
    assert point["nbias"] == pytest.approx(0.78165, abs=1e-5)
    assert point["pbias"] == pytest.approx(0.57433, abs=1e-5)
    assert point["xbias.st"] == pytest.approx(1.84703, abs=1e-5)


def test_bias_point_goes_into_the_preset_deck(tmp_path):
    log = tmp_path / "bias_point.log"
    log.write_text(BIAS_LOG)
    presets = {"vint": 0.6318, "v1": 0.945, "v2": 0.945, "bias": loop.read_bias_point(log, 1.89)}
    lines = loop.initial_conditions(presets).splitlines()
    assert lines[-1].split() == [".ic", "v(nbias)=0.781653", "v(pbias)=0.574326", "v(vmid)=0.945",
                                 "v(vwp)=0.997738", "v(vwn)=0.892262", "v(xbias.st)=1.84703",
                                 "v(xbias.ns)=0.0746651", "v(xbias.sd)=0.338183"]
    assert "nbias" not in loop.initial_conditions(presets, state={"p1": 0.0})


def test_bias_point_fails_without_its_log(tmp_path):
    with pytest.raises(loop.LoopError, match="no bias operating point"):
        loop.read_bias_point(tmp_path / "bias_point.log", 1.89)


@pytest.mark.parametrize("old, new", [
    ("v(pbias) = 5.743257717483152e-01\n", ""),
    ("7.816528765938592e-01", "7.8165287.65e-01"),
    ("7.816528765938592e-01", "nan"),
])
def test_bias_point_fails_on_a_garbled_log(tmp_path, old, new):
    log = tmp_path / "bias_point.log"
    log.write_text(BIAS_LOG.replace(old, new))
    with pytest.raises(loop.LoopError):
        loop.read_bias_point(log, 1.89)


def test_bias_point_fails_for_a_bias_that_has_not_started(tmp_path):
    # Stuck with no unit current, st sits low and nbias and pbias meet
    log = tmp_path / "bias_point.log"
    log.write_text(BIAS_LOG.replace("1.847034672773655e+00", "2.1e-02"))
    with pytest.raises(loop.LoopError, match="did not start"):
        loop.read_bias_point(log, 1.89)


# RING AND DELAY-LINE INSTANCES
def test_ring_line_at_the_smallest_range():
    assert loop.ring_line("Xvco", 5, 0) == "Xvco vint vfine 0 0 vdd 0 vdd 0 p1 p2 p3 vdd 0 ring_vco"


def test_ring_line_puts_the_range_after_vfine():
    assert loop.ring_line("Xvco", 5, 2) == "Xvco vint vfine 0 vdd vdd 0 vdd 0 p1 p2 p3 vdd 0 ring_vco"


def test_delay_line_line_puts_the_range_after_vfine():
    words = loop.delay_line_line(3, 1, 6).split()
    assert words[words.index("vfine") + 1:words.index("vfine") + 3] == ["vdd", "0"]
    ports = (ROOT / "spice" / "delay_line.spice").read_text().split(".subckt delay_line ")[1].split("\n")[0].split()
    assert len(words) == len(ports) + 2
    assert words[-1] == "delay_line" and words[4:8] == loop.bits(loop.DELAY_CODE, 4)


def test_fine_range_from_the_table():
    params = model.load("tt")
    band, chosen = model.channel_ranges(params)[20]
    assert loop.fine_range(params, band) == chosen
    assert loop.fine_range({"fine_range": [0, 1, 2, 3]}, 2) == 2
    with pytest.raises(loop.LoopError, match="2-bit"):
        loop.fine_range({"fine_range": [0, 4]}, 1)


# RING FIGURES AND MODEL FIT
def trapezoid(frequency, rise, fall, duty, cycles=14, step=2e-12, vdd=1.8):
    """Rail-to-rail trapezoid with ramps of rise and fall seconds and the falling crossing at duty."""
    time = np.arange(0, cycles / frequency, step)
    phase = (time * frequency + 0.3) % 1.0 - 0.3
    value = np.clip(np.minimum(0.5 + phase / (rise * frequency),
                               0.5 - (phase - duty) / (fall * frequency)), 0, 1)
    return time, vdd * value


def test_ring_figures_of_a_known_trapezoid():
    time, node = trapezoid(1e9, 300e-12, 450e-12, 0.52)
    figures = loop.ring_figures(time, node, np.full(time.size, 0.41), 1.8, after=1e-9, periods=10)
    assert figures["frequency"] == pytest.approx(1e9, rel=1e-4)
    assert figures["rise"] == pytest.approx(0.6 * 300e-12, rel=0.02)
    assert figures["fall"] == pytest.approx(0.6 * 450e-12, rel=0.02)
    assert figures["duty"] == pytest.approx(0.52, abs=0.003)
    assert figures["vfine"] == pytest.approx(0.41)


def test_ring_figures_fail_on_a_short_record():
    time, node = trapezoid(1e9, 300e-12, 450e-12, 0.52, cycles=5)
    with pytest.raises(loop.LoopError, match="ring edges"):
        loop.ring_figures(time, node, np.zeros(time.size), 1.8, after=1e-9, periods=10)


def point(frequency, vfine, rise=190e-12, fall=260e-12, duty=0.52):
    return {"frequency": frequency, "vfine": vfine, "rise": rise, "fall": fall, "duty": duty}


def law(vint, vfine):
    return 1e9 + 600e6 * (vint - 0.8) - 900e6 * (vint - 0.8) ** 2 - 25e6 * (vfine - 0.41) + 8e6 * (vfine - 0.41) ** 2


def fitted(**edges):
    lock = (0.8, point(law(0.8, 0.41), 0.41, **edges))
    coarse = [(vint, point(law(vint, 0.41), 0.41)) for vint in (0.78, 0.82)]
    fine = [point(law(0.8, vfine), vfine) for vfine in (0.28, 0.54)]
    return loop.fit_ring(lock, coarse, fine, lock[1])


def test_fit_recovers_the_ring_law():
    fit = fitted()
    assert fit["kc"] == pytest.approx(600e6)
    assert fit["kc2"] == pytest.approx(-900e6)
    assert fit["kf"] == pytest.approx(-25e6)
    assert fit["kf2"] == pytest.approx(8e6)
    for vint, vfine in ((0.79, 0.3), (0.81, 0.5)):
        assert loop.model_frequency(fit, vint, vfine) == pytest.approx(law(vint, vfine), abs=1)


def test_fit_turns_edge_times_into_ramps_with_the_wrap_in_the_low_part():
    fit = fitted(rise=180e-12, fall=270e-12)
    assert fit["rise"] == pytest.approx(0.3) and fit["fall"] == pytest.approx(0.45)
    # Both ramps are clipped at the wrap, one period apart
    assert 0.5 + fit["wrap"] / fit["rise"] <= 0
    assert 0.5 - (fit["wrap"] + 1 - fit["duty"]) / fit["fall"] <= 0


def test_fit_fails_for_edges_too_slow_for_the_duty_cycle():
    with pytest.raises(loop.LoopError, match="do not fit"):
        fitted(rise=400e-12, fall=400e-12, duty=0.6)


def test_fit_fails_when_the_hold_probes_do_not_move_vfine():
    lock = (0.8, point(1e9, 0.41))
    coarse = [(0.78, point(0.99e9, 0.41)), (0.82, point(1.01e9, 0.41))]
    with pytest.raises(loop.LoopError, match="1 mV apart"):
        loop.fit_ring(lock, coarse, [point(1e9, 0.41), point(1e9, 0.4105)], lock[1])


def check_points(shift_hz=0.0, gain=1.0, rise=1.0, fall=1.0):
    points = [point(1.002e9, 0.34), point(0.998e9, 0.48), point(1.013e9, 0.41)]
    changed = [dict(entry) for entry in points]
    changed[1]["frequency"] = changed[0]["frequency"] + gain * (points[1]["frequency"] - points[0]["frequency"])
    for entry in changed:
        entry["frequency"] += shift_hz
    changed[0]["rise"] *= rise
    changed[0]["fall"] *= fall
    return points, changed


def test_ring_check_passes_a_close_model():
    assert loop.compare_rings(*check_points(shift_hz=0.3e6, gain=1.05, rise=1.1, fall=0.9)) == []


@pytest.mark.parametrize("change, reason", [
    ({"shift_hz": 1.5e6}, "MHz on transistors"),
    ({"shift_hz": -1.5e6}, "MHz on transistors"),
    ({"gain": 2.0}, "fine gain"),
    ({"gain": 0.5}, "fine gain"),
    ({"rise": 1.3}, "rise time"),
    ({"fall": 0.7}, "fall time"),
])
def test_ring_check_names_what_misses(change, reason):
    reasons = loop.compare_rings(*check_points(**change))
    assert len(reasons) >= 1 and any(reason in text for text in reasons)


# DIVIDER DELAY
def test_divider_delay_of_a_known_divider():
    time = np.arange(0, 60e-9, 5e-12)
    clock = 1.8 * (((time - 0.2e-9) % 1e-9) < 0.5e-9)
    edges = 0.2e-9 + 7e-9 + np.arange(3) * 20e-9 + 340e-12
    divided = 1.8 * np.any([(time >= edge) & (time < edge + 10e-9) for edge in edges], axis=0)
    assert loop.divider_delay(time, clock, divided, 1.8) == pytest.approx(340e-12, abs=6e-12)


def test_divider_delay_fails_on_a_wrong_ratio():
    time = np.arange(0, 60e-9, 5e-12)
    clock = 1.8 * ((time % 1e-9) < 0.5e-9)
    divided = 1.8 * ((time % 19e-9) < 9e-9)
    with pytest.raises(loop.LoopError, match="divide by 20"):
        loop.divider_delay(time, clock, divided, 1.8)


# STATE HANDED BETWEEN RUNS
def test_model_phase_is_carried_over_the_stop():
    state = {"xring.psi": 12.5, "vint": 0.8}
    carried = loop.carry_phase(state, 15.3e-9)
    assert carried["xring.psi"] == pytest.approx(12.5 + 300.0)
    assert loop.carry_phase({"vint": 0.8}, 15.3e-9) == {"vint": 0.8}
    assert loop.model_phase(carried, {}) == pytest.approx(0.3125)


def test_ring_start_time_matches_the_phase():
    rises = 1e-9 + np.arange(40) * 0.99e-9
    assert loop.matching_time(rises, 0.25, 25e-9) == pytest.approx(rises[25] + 0.25 * 0.99e-9)
    with pytest.raises(loop.LoopError, match="too few"):
        loop.matching_time(rises[:3], 0.25, 25e-9)


def test_initial_solution_reads_the_node_table():
    text = """Circuit: * divider alone
Initial Transient Solution
--------------------------

Node                                   Voltage
----                                   -------
clk_div                            0.000331533
xdiv.x0.a1                             1.10428
vdd                                       1.89
vdd#branch                         -0.00012


Reference value :  0.00000e+00
"""
    values = loop.initial_solution(text)
    assert values == {"clk_div": 0.000331533, "xdiv.x0.a1": 1.10428, "vdd": 1.89}


def test_initial_solution_fails_without_its_table():
    with pytest.raises(loop.LoopError, match="no initial"):
        loop.initial_solution("Circuit: * divider alone\nReference value :  0.00000e+00\n")
    with pytest.raises(loop.LoopError, match="unreadable"):
        loop.initial_solution("Initial Transient Solution\n---\n\nNode Voltage\n---- ----\nxdiv.a1 high\n")


def test_divider_start_holds_the_lock_state_clock_and_output():
    env = {"SIGNOFF_HEADER": "h.spice", "SIGNOFF_NETLIST": "n.spice"}
    deck = loop.divider_start_deck(env, {"clk_div": 1.7, "div": 0.0, "p1": 0.3})
    assert "Xdiv clk_div 0 0 vdd 0 vdd div vdd 0 divider" in deck
    assert ".ic v(clk_div)=1.7 v(div)=0" in deck and "p1" not in deck
    with pytest.raises(loop.LoopError, match="clk_div"):
        loop.divider_start_deck(env, {"div": 0.0})


def test_presets_of_the_two_runs(tmp_path):
    env = {"SIGNOFF_HEADER": "h.spice", "SIGNOFF_NETLIST": "n.spice", "SIGNOFF_VDD": "1.8"}
    presets = {"band": 2, "range": 0, "trim": 3, "vint": 0.8, "v1": 0.9, "v2": 0.9, "divider_delay": 3.4e-10,
               "bias": {"nbias": 0.78}, "fit": fitted()}
    settle = loop.loop_presets(env, "settle", presets, [3e-9], 10e-9)
    assert "Xring vint vfine p1 p2 vdd 0 ring_model" in settle and "d_fdiv div_factor=20" in settle
    assert "Xlogic" in settle and "v(xring.psi)=0" in settle and "Xvco" not in settle
    transistor = loop.loop_presets(env, "transistor", presets, [3e-9], 10e-9, code=5, state={"p1": 1.7})
    assert "Xvco vint vfine 0 0 0 vdd 0 0 p1" in transistor and "Xlogic" not in transistor
    assert "Rg0 g0 vdd 1k" in transistor and "Rg1 g1 0 1k" in transistor and ".ic v(p1)=1.7" in transistor


@pytest.mark.parametrize("name", ["loop_settle", "loop_transistor"])
def test_decks_include_their_presets(name):
    text = (loop.ROOT / "benches" / f"{name}.sp").read_text()
    assert text.splitlines()[0].startswith("panhold closed loop")
    assert f".include {name}.presets.sp" in text and "set num_threads=1" in text
    assert f"wrdata {name}.dat" in text and f"wrnodev {name}.ic" in text


# SETTLING RUN FIGURES
def test_phase_errors_are_taken_from_the_reference_cycles():
    ring = np.arange(0, 100e-9, 1e-9) + 30e-12
    ref = np.array([10e-9, 30e-9, 50e-9, 70e-9]) + np.array([0, 0, 125e-12, 125e-12])
    errors = loop.phase_errors(ref, ring, slice(0, 2))
    np.testing.assert_allclose(errors, [0, 0, -2 * np.pi * 0.125, -2 * np.pi * 0.125], atol=1e-9)


def test_step_difference_takes_out_the_drift_of_the_start():
    edges = np.array([10e-9, 30e-9, 50e-9, 70e-9, 90e-9])
    drift = np.array([0, 5, 10, 15, 20]) * 1e-12
    still = np.arange(0, 110e-9, 1e-9) + 30e-12
    # Both runs drift alike; the stepped one lags its late reference by 100 ps, then 40 ps.
    still_ring = still + np.interp(still, edges, drift)
    stepped_ref = edges + np.array([0, 0, 125e-12, 125e-12, 125e-12])
    stepped_ring = still_ring + np.interp(still, edges, [0, 0, 25e-12, 85e-12, 125e-12])
    errors = loop.step_difference((stepped_ref, stepped_ring), (edges, still_ring), 2)
    np.testing.assert_allclose(errors, 2 * np.pi * 1e9 * np.array([0, 0, -100e-12, -40e-12, 0]), atol=1e-3)
    # The other order reads the same move with the other sign.
    swapped = loop.step_difference((edges, still_ring), (stepped_ref, stepped_ring), 2)
    np.testing.assert_allclose(swapped, -errors, atol=1e-3)


def test_step_difference_needs_runs_of_one_length():
    ring = np.arange(0, 110e-9, 1e-9) + 30e-12
    edges = np.array([10e-9, 30e-9, 50e-9, 70e-9])
    with pytest.raises(loop.LoopError):
        loop.step_difference((edges, ring), (edges[:3], ring), 2)
    with pytest.raises(measure.MeasureError):
        loop.step_difference((edges, ring), (edges, ring[:0]), 2)


def test_held_offset_reads_after_both_closes():
    time = np.linspace(0, 30e-9, 30001)
    hold = np.where(time < 3e-9, 0.2, 0.9)
    data = {"time": time, "v(hold1)": hold, "v(vavg)": np.full_like(time, 0.88)}
    assert loop.held_offset(data, 1e-9) == pytest.approx(0.02, abs=1e-9)
    data["v(vavg)"] = np.full_like(time, 0.92)
    assert loop.held_offset(data, 1e-9) == pytest.approx(-0.02, abs=1e-9)


def test_fast_averager_source_in_the_presets(tmp_path):
    log = tmp_path / "bias_point.log"
    log.write_text(BIAS_LOG)
    env = {"SIGNOFF_VDD": "1.8", "SIGNOFF_HEADER": "h.spice", "SIGNOFF_NETLIST": "n.spice"}
    presets = {"vint": 0.8, "v1": 0.9, "v2": 0.9, "bias": loop.read_bias_point(log, 1.8), "band": 2, "range": 3,
               "trim": 4}
    text = loop.loop_presets(env, "transistor", presets, [10e-9, 30e-9], 40e-9, fast_until=30.5e-9)
    assert "Vfast fastsrc 0 PWL(0 1.8 3.050000e-08 1.8 3.060000e-08 0)" in text
    assert loop.delay_line_line(2, 3, 4, fast="fast").split()[16] == "fast"
    plain = loop.loop_presets(env, "transistor", presets, [10e-9, 30e-9], 40e-9)
    assert "Vfast" not in plain and loop.delay_line_line(2, 3, 4).split()[16] == "0"


def test_settled_after_needs_two_cycles_inside():
    errors = [0.01, -0.01, 0.0, -0.8, -0.3, 0.2, 0.04, 0.02, -0.01]
    assert loop.settled_after(errors, 3) == 3
    assert loop.settled_after(errors[:8], 3) == 3
    assert loop.settled_after(errors[:7], 3) is None
    assert loop.settled_after([0.0, 0.01, 0.02], 1) == 0


def test_settled_after_fails_on_garbled_errors():
    with pytest.raises(loop.LoopError):
        loop.settled_after([0.0, float("nan"), 0.0], 1)
    with pytest.raises(loop.LoopError):
        loop.settled_after([0.0, 0.1], 5)


@pytest.mark.parametrize("order", [1, -1])
def test_step_error_takes_the_largest_difference(order):
    measured = np.array([-0.78, -0.30, 0.02, 0.01])[::order]
    predicted = np.array([-0.78, -0.40, 0.00, 0.01])[::order]
    assert loop.step_error_pct(measured, predicted, np.pi / 4) == pytest.approx(100 * 0.1 / (np.pi / 4))


def test_step_error_fails_on_garbled_responses():
    with pytest.raises(loop.LoopError):
        loop.step_error_pct([0.1, 0.2], [0.1], 0.78)
    with pytest.raises(loop.LoopError):
        loop.step_error_pct([0.1, float("nan")], [0.1, 0.2], 0.78)


# TRANSISTOR RUN CHECKS
def test_ring_edges_per_divided_period():
    ring = np.arange(0, 200e-9, 1e-9) + 0.1e-9
    divided = np.arange(5e-9, 200e-9, 20e-9)
    assert loop.ring_edges_per_period(divided, ring, 60e-9) == [20] * 6
    assert loop.ring_edges_per_period(divided, np.delete(ring, 100), 60e-9) == [20, 19, 20, 20, 20, 20]
    with pytest.raises(loop.LoopError, match="divided edges"):
        loop.ring_edges_per_period(divided[:3], ring, 60e-9)


PREDICTED = [-0.3927, -0.2224, -0.1251, -0.0670]


def test_correction_like_the_model_passes():
    measured = [-0.40, -0.25, -0.15, -0.08]
    assert loop.correction_faults(measured, PREDICTED) == []
    assert loop.size_factor(measured, PREDICTED) == pytest.approx((0.15 / 0.40) / (0.1251 / 0.3927), rel=1e-6)


@pytest.mark.parametrize("measured, reason", [
    ([0.40, 0.25, 0.15, 0.08], "first sample"),
    ([-0.40, -0.45, -0.30, -0.20], "corrects by"),
    ([-0.40, -0.20, -0.25, -0.15], "sample 2 corrects by"),
])
def test_correction_faults_name_the_sample(measured, reason):
    faults = loop.correction_faults(measured, PREDICTED)
    assert faults and any(reason in fault for fault in faults)


@pytest.mark.parametrize("measured, factor", [
    ([-0.40, -0.10, -0.03, -0.01], (0.0670 / 0.3927) / (0.01 / 0.40)),
    ([-0.40, -0.36, -0.25, -0.15], (0.15 / 0.40) / (0.0670 / 0.3927)),
    ([-0.40, -0.25, -0.15, 0.02], float("inf")),
])
def test_size_factor_takes_the_worst_share_either_way(measured, factor):
    assert loop.size_factor(measured, PREDICTED) == pytest.approx(factor, rel=1e-6)
    assert loop.size_factor(measured[:1] + measured[1:][::-1], PREDICTED[:1] + PREDICTED[1:][::-1]) == pytest.approx(
        factor, rel=1e-6)


def test_correction_fails_on_garbled_samples():
    with pytest.raises(loop.LoopError):
        loop.correction_faults([-0.4], [-0.4])
    with pytest.raises(loop.LoopError):
        loop.correction_faults([-0.4, float("nan")], [-0.4, -0.2])
    with pytest.raises(loop.LoopError):
        loop.size_factor([0.0, -0.2], [-0.4, -0.2])


# CROSSINGS AND STEPS OF EITHER SIGN
def test_shrink_faults_pass_a_settling_step():
    assert loop.shrink_faults([-0.39, -0.25, -0.15, -0.09], 0.39) == []
    assert loop.shrink_faults([0.39, 0.25, 0.15, 0.09], -0.39) == []


@pytest.mark.parametrize("measured, step, reason", [
    ([0.39, 0.25, 0.15], 0.39, "first sample"),
    ([-0.39, -0.25, -0.15], -0.39, "first sample"),
    ([-0.39, -0.45, -0.15], 0.39, "sample 1"),
    ([0.39, 0.25, 0.30], -0.39, "sample 2"),
])
def test_shrink_faults_name_the_sample(measured, step, reason):
    faults = loop.shrink_faults(measured, step)
    assert len(faults) == 1 and reason in faults[0]


def test_shrink_faults_refuse_short_or_garbled_input():
    for measured in ([0.39], [0.39, float("nan")]):
        with pytest.raises(loop.LoopError):
            loop.shrink_faults(measured, 0.39)


def held_record(levels, edges, vdd=1.8):
    """A reference rising at each edge and a first hold that steps to each level 2 ns after it."""
    time = np.linspace(0, edges[-1] + 15e-9, 200001)
    ref = np.zeros_like(time)
    hold = np.full_like(time, levels[0])
    for edge, level in zip(edges, levels):
        ref[(time >= edge) & (time < edge + loop.T_REF / 2)] = vdd
        hold[time >= edge + 2e-9] = level
    return {"time": time, "v(ref)": ref, "v(hold1)": hold}


@pytest.mark.parametrize("step, level, expected", [
    (loop.STEP_PI4, 1.20, 0.30), (loop.STEP_PI4, 0.10, -0.80),
    (-loop.STEP_PI4, 0.10, 0.80), (-loop.STEP_PI4, 1.20, -0.30)])
def test_first_sample_move_is_signed_by_the_step(step, level, expected):
    edges = [2e-9 + index * loop.T_REF for index in range(5)]
    data = held_record([0.92, 0.88, 0.90, level, 0.9], edges)
    assert loop.first_sample_move(data, 1.8, 3, step) == pytest.approx(expected, abs=1e-6)


def test_first_sample_move_needs_the_step_edge():
    edges = [2e-9 + index * loop.T_REF for index in range(3)]
    with pytest.raises(loop.LoopError):
        loop.first_sample_move(held_record([0.9, 0.9, 0.9], edges), 1.8, 3, loop.STEP_PI4)


def test_steps_by_name_have_their_sign():
    assert loop.STEPS["pi4"] == -loop.STEPS["pi4_early"] == pytest.approx(125e-12)
    assert loop.STEPS["pi2"] == pytest.approx(250e-12)


def test_corner_table_prefers_the_corner_own(tmp_path):
    for name in ("ss", "ss_cold"):
        (tmp_path / f"{name}.json").write_text((model.PARAMS / "ss.json").read_text())
    params, borrowed = loop.corner_table("ss_cold", "ss", tmp_path)
    assert not borrowed
    (tmp_path / "ss_cold.json").unlink()
    params, borrowed = loop.corner_table("ss_cold", "ss", tmp_path)
    assert borrowed and params["corner"] == model.load("ss")["corner"]


def test_corner_table_fails_on_a_missing_or_garbled_table(tmp_path):
    with pytest.raises(loop.LoopError):
        loop.corner_table("ss_cold", "ss", tmp_path)
    (tmp_path / "ss.json").write_text("{not json")
    with pytest.raises(loop.LoopError):
        loop.corner_table("ss", "ss", tmp_path)


# Gamma of 0 to 0.646 over the 32 codes, as the DAC reaches at ss
SHORT_DAC = {code: code / 48 for code in range(32)}


def test_range_and_codes_keeps_the_largest_range_within_the_limit():
    code, acquisition, tracking, alpha = loop.range_and_codes({3: 2.09, 2: 1.46, 1: 1.03, 0: 0.72}.__getitem__,
                                                              SHORT_DAC)
    assert (code, alpha) == (1, 1.03)
    assert 0.55 <= 1 - alpha * (1 - SHORT_DAC[tracking]) <= 0.70 and acquisition < tracking
    assert loop.range_and_codes({3: 1.2, 2: 0.9, 1: 0.6, 0: 0.4}.__getitem__, SHORT_DAC)[0] == 3


def test_range_and_codes_steps_down_where_no_code_reaches_the_pole():
    # At 1.38 the top code gives z = 0.51, so the range steps down to 0.97
    code, _, tracking, alpha = loop.range_and_codes({3: 1.95, 2: 1.38, 1: 0.97, 0: 0.68}.__getitem__, SHORT_DAC)
    assert (code, alpha) == (1, 0.97)
    assert 0.55 <= 1 - alpha * (1 - SHORT_DAC[tracking]) <= 0.70


def test_range_and_codes_keeps_the_smallest_range_above_the_limit():
    alphas = {3: 4.0, 2: 3.0, 1: 2.0, 0: 1.5}
    assert loop.range_and_codes(alphas.__getitem__, {code: code / 34 for code in range(32)})[0] == 0
    with pytest.raises(loop.LoopError, match="no fine range"):
        loop.range_and_codes(alphas.__getitem__, SHORT_DAC)
