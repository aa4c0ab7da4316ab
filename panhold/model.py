import bisect
import json
import math
from pathlib import Path

import numpy as np
from scipy.interpolate import PchipInterpolator

F_REF = 50e6
T_REF = 1 / F_REF
CODES = 32
N_RANGE = range(10, 21)
PARAMS = Path(__file__).resolve().parent / "params"

# Control ports the plant reads, with their widths
CONTROLS = {
    "ring_en": 1, "band": 4, "divide_n": 5, "vint_preset": 1, "hold_preset": 1, "pump_en": 1,
    "sample_en": 1, "average_fast": 1, "gain_code": 5, "delay_code": 4, "base_trim": 3,
    "mon_threshold": 7, "recentre_up": 1, "recentre_down": 1,
}

# Share of the injected jitter common to both closes (ring 6 ps, reference 1 ps) and own to each close
# (sampler and delay line 2 ps), from the jitter budget.
COMMON_SHARE = math.hypot(6, 1) / math.sqrt(41)
OWN_SHARE = 2 / math.sqrt(41)
JITTER_BUDGET_PS = 7.0


class ModelError(ValueError):
    pass


# PARAMETER TABLES
REQUIRED = (
    "corner", "vdd", "vmid", "band_vint", "band_hz", "k_fine_hz_v", "vfine_ref", "hold_vin", "hold_vfine",
    "hold_tau_s", "delay_codes", "delay_code_s", "sampler_offset1_s", "sampler_v1", "sampler_offset2_s", "sampler_v2", "sample_gain_v_rad", "delay_step_s",
    "clk1_delay_s", "base_trim_s", "base_period_s", "base_trim_code", "pair_b_range_v", "schedule_window_v",
    "average_cycles",
    "average_fast_cycles", "pump_a", "filter_r", "filter_c", "filter_c_ripple", "dead_zone_s",
    "vint_min", "vint_max", "vint_leakage_a", "recentre_v", "base_trim_step_s", "ring_tempco_per_k",
)


def load(path):
    """Parameter table of one corner, from a path or a corner name."""
    path = Path(path)
    if not path.suffix:
        path = PARAMS / f"{path}.json"
    try:
        params = json.loads(path.read_text())
    except OSError as error:
        raise ModelError(f"cannot read {path}: {error.strerror or error}") from None
    except json.JSONDecodeError as error:
        raise ModelError(f"{path} is not JSON: {error}") from None
    return check(params)


def check(params):
    missing = [name for name in REQUIRED if name not in params]
    if missing:
        raise ModelError(f"parameter table lacks {', '.join(missing)}")
    bands = np.asarray(params["band_hz"], dtype=float)
    vint = np.asarray(params["band_vint"], dtype=float)
    if bands.ndim != 2 or bands.shape[0] != 16 or bands.shape[1] != vint.size or vint.size < 3:
        raise ModelError(f"band_hz must be 16 rows of {vint.size} frequencies, got shape {bands.shape}")
    if not np.all(np.isfinite(bands)) or np.any(bands <= 0):
        raise ModelError("band_hz holds a frequency that is not positive")
    if np.any(np.diff(bands, axis=1) <= 0):
        raise ModelError("a band curve does not rise with vint")
    if len(params["sample_gain_v_rad"]) != CODES or len(params["k_fine_hz_v"]) != 16:
        raise ModelError("sample_gain_v_rad needs 32 codes and k_fine_hz_v 16 bands")
    if params["sample_gain_v_rad"][0] is None:
        raise ModelError("sample gain of code 0 is missing")
    for index in (1, 2):
        offset, curve = params[f"sampler_offset{index}_s"], params[f"sampler_v{index}"]
        if len(offset) != len(curve) or len(offset) < 4:
            raise ModelError(f"sampler_v{index} and sampler_offset{index}_s differ in length or are too short")
        if np.any(np.diff(offset) <= 0):
            raise ModelError(f"sampler_offset{index}_s must increase")
        centre(offset, curve, params["vmid"])
    return params


def centre(offset, curve, level):
    """Offset at which a sampler's transfer curve rises through level."""
    offset, curve = np.asarray(offset, dtype=float), np.asarray(curve, dtype=float)
    rising = np.flatnonzero((curve[:-1] < level) & (curve[1:] >= level))
    if rising.size == 0:
        raise ModelError(f"sampler curve never rises through {level:.3f} V")
    index = rising[np.argmin(np.abs(offset[rising]))] if rising.size > 1 else rising[0]
    fraction = (level - curve[index]) / (curve[index + 1] - curve[index])
    return float(offset[index] + fraction * (offset[index + 1] - offset[index]))


# LOOP LAW
def gamma(params, code):
    """Trip gain per code from the measured sample gain, gamma = 1 - G(code) / G(0)."""
    gain = params["sample_gain_v_rad"]
    if gain[code] is None:
        raise ModelError(f"gain code {code} gave no second close on the block bench at this corner")
    return 1 - gain[code] / gain[0]


def slope(params, index=2):
    """Sampled slope S of a close at its centre, in V/s (the second close unless index is 1)."""
    offset = np.asarray(params[f"sampler_offset{index}_s"], dtype=float)
    curve = np.asarray(params[f"sampler_v{index}"], dtype=float)
    middle = centre(offset, curve, params["vmid"])
    low, high = middle - 30e-12, middle + 30e-12
    return float((np.interp(high, offset, curve) - np.interp(low, offset, curve)) / (high - low))


def alpha(params, band, frequency):
    """alpha = 2 pi K_SSPD A_SF K_fine T_ref, with K_SSPD = S / (2 pi f)."""
    k_sspd = slope(params) / (2 * math.pi * frequency)
    return 2 * math.pi * k_sspd * a_sf(params) * abs(params["k_fine_hz_v"][band]) * T_REF


def a_sf(params):
    vin, vfine = np.asarray(params["hold_vin"]), np.asarray(params["hold_vfine"])
    centre = int(np.argmin(np.abs(vin - params["vmid"])))
    low, high = max(centre - 1, 0), min(centre + 1, vin.size - 1)
    return float((vfine[high] - vfine[low]) / (vin[high] - vin[low]))


def late_shares(params, frequency):
    """Shares of a cycle from the first close to the second (s1), and to the settled vfine (s)."""
    first = (1 / frequency + base_error(params, params["base_trim_code"])) / T_REF
    return first, first + params["hold_tau_s"] / T_REF


def delay(params, code):
    """Delay of a delay code against code 8, measured near 8 and extended by the mean step beyond."""
    codes, delays = params["delay_codes"], params["delay_code_s"]
    if codes[0] <= code <= codes[-1]:
        return float(np.interp(code, codes, delays))
    end = 0 if code < codes[0] else -1
    return delays[end] + (code - codes[end]) * params["delay_step_s"]


def base_error(params, base_trim):
    """eps, second close's base delay less the ring period it was measured on, at a base trim code."""
    if not 0 <= base_trim < len(params["base_trim_s"]):
        raise ModelError(f"base trim {base_trim} is outside the measured codes")
    return params["base_trim_s"][base_trim] - params["base_period_s"]


# The second close sees the ring after one output period on the previous vfine, and the new vfine
# lands after that period and the follower's settling. With u the second sample in phase units:
#   u[k] = (1 - gamma) x[k] - alpha s1 u[k-1]
#   x[k+1] = x[k] - alpha ((1 - s) u[k] + s u[k-1])
# With s1 = s = 0 this is the plan's z = 1 - alpha (1 - gamma).
def characteristic(alpha, gamma, s1, s):
    c = alpha * (1 - gamma)
    return [1.0, alpha * s1 - 1 + c * (1 - s), c * s - alpha * s1]


def poles(alpha, gamma, s1=0.0, s=0.0):
    return np.roots(characteristic(alpha, gamma, s1, s))


def pole_magnitude(alpha, gamma, s1=0.0, s=0.0):
    return float(np.max(np.abs(poles(alpha, gamma, s1, s))))


def response(alpha, gamma, s1, s, frequency):
    """Closed-loop transfer from reference phase to ring phase."""
    z = np.exp(2j * math.pi * np.asarray(frequency, dtype=float) * T_REF)
    c = alpha * (1 - gamma)
    forward = c * ((1 - s) * z + s)
    return forward / ((z - 1) * (z + alpha * s1) + forward)


def bandwidth(alpha, gamma, s1=0.0, s=0.0):
    """Exact -3 dB bandwidth of the sampled loop, in Hz, up to the Nyquist frequency."""
    if not (0 < alpha * (1 - gamma) and pole_magnitude(alpha, gamma, s1, s) < 1):
        raise ModelError(f"loop with alpha = {alpha:.3f}, gamma = {gamma:.3f} is not stable")
    grid = np.linspace(1e3, F_REF / 2, 4000)
    below = np.flatnonzero(np.abs(response(alpha, gamma, s1, s, grid)) < math.sqrt(0.5))
    if below.size == 0:
        raise ModelError(f"loop with alpha = {alpha:.3f}, gamma = {gamma:.3f} stays above -3 dB to Nyquist")
    index = below[0]
    if index == 0:
        raise ModelError("loop gain is below -3 dB at the lowest frequency")
    low, high = grid[index - 1], grid[index]
    for _ in range(50):
        middle = (low + high) / 2
        if abs(response(alpha, gamma, s1, s, middle)) < math.sqrt(0.5):
            high = middle
        else:
            low = middle
    return (low + high) / 2


def coefficients(params, band, n, code):
    """(alpha, gamma, s1, s) of the tracking loop at band, divider ratio n and gain code."""
    frequency = n * F_REF
    return (alpha(params, band, frequency), gamma(params, code)) + late_shares(params, frequency)


def band_for(params, frequency, temperature_shift=0.0):
    """Fastest band whose bottom lies below the target, as the band search picks it."""
    bottoms = band_curves(params, temperature_shift)[1][:, 0]
    below = np.flatnonzero(bottoms <= frequency)
    if below.size == 0:
        raise ModelError(f"no band reaches down to {frequency / 1e9:.3f} GHz")
    band = int(below[0])
    if band_curves(params, temperature_shift)[1][band, -1] < frequency:
        raise ModelError(f"band {band} does not reach {frequency / 1e9:.3f} GHz")
    return band


def reachable(params, n, temperature_shift=0.0):
    bands = band_curves(params, temperature_shift)[1]
    return bool(np.any((bands[:, 0] <= n * F_REF) & (bands[:, -1] >= n * F_REF)))


def channel_bands(params):
    """Band of every reachable channel, with the adjacent band that a one-count search error could pick."""
    used = set()
    for n in N_RANGE:
        if not reachable(params, n):
            continue
        band = band_for(params, n * F_REF)
        used.add(band)
        if band + 1 < 16 and band_curves(params)[1][band + 1, 0] <= n * F_REF * 1.02:
            used.add(band + 1)
    return sorted(used)


def schedule_max_abs_z(params, table):
    """Largest pole magnitude over the entries of a gain table, at every channel its band serves.

    table maps a band to the codes it holds (both ends and the ramp codes between them).
    """
    worst = 0.0
    for n in N_RANGE:
        frequency = n * F_REF
        for band, codes in table.items():
            low, high = band_curves(params)[1][band, [0, -1]]
            if not low <= frequency <= high:
                continue
            for code in codes:
                worst = max(worst, pole_magnitude(*coefficients(params, band, n, code)))
    return worst


class Table:
    """Piecewise-linear lookup of a curve, clamped at its ends, for scalar calls in the cycle loop."""

    def __init__(self, x, y):
        self.x = [float(value) for value in x]
        self.y = [float(value) for value in y]

    def __call__(self, value):
        x, y = self.x, self.y
        if value <= x[0]:
            return y[0]
        if value >= x[-1]:
            return y[-1]
        index = bisect.bisect_right(x, value) - 1
        return y[index] + (y[index + 1] - y[index]) * (value - x[index]) / (x[index + 1] - x[index])


def table_codes(table):
    """Codes each band's schedule can apply: both ends and the two ramp codes between them."""
    codes = {}
    for band, (acquisition, tracking) in table.items():
        difference = tracking - acquisition
        codes[band] = sorted({acquisition, tracking, acquisition + int(difference / 3),
                              acquisition + int(2 * difference / 3)})
    return codes


def band_curves(params, temperature_shift=0.0):
    vint = np.asarray(params["band_vint"], dtype=float)
    bands = np.asarray(params["band_hz"], dtype=float) * (1 + params["ring_tempco_per_k"] * temperature_shift)
    return vint, bands


# EDGE-BY-EDGE LOOP
class Loop:
    """The analog loop at one corner, advanced one reference cycle a call."""

    def __init__(self, params, seed=1, jitter_ps=JITTER_BUDGET_PS):
        self.params = check(params)
        self.random = np.random.default_rng(seed)
        self.jitter_s = float(jitter_ps) * 1e-12
        if self.jitter_s < 0:
            raise ModelError("jitter_ps must not be negative")
        self.temperature_shift = 0.0
        self._curves()

        self.vmid = params["vmid"]
        self.offset1 = np.asarray(params["sampler_offset1_s"], dtype=float)
        self.offset2 = np.asarray(params["sampler_offset2_s"], dtype=float)
        self.curve1 = np.asarray(params["sampler_v1"], dtype=float)
        self.curve2 = np.asarray(params["sampler_v2"], dtype=float)
        self.slope1 = slope(params, 1)
        self.centre1 = centre(self.offset1, self.curve1, self.vmid)
        self.centre2 = centre(self.offset2, self.curve2, self.vmid)
        self.sampler1 = Table(self.offset1, self.curve1)
        self.sampler2 = Table(self.offset2, self.curve2)
        self.hold = Table(params["hold_vin"], params["hold_vfine"])
        self.gammas = [None if params["sample_gain_v_rad"][code] is None else gamma(params, code)
                       for code in range(CODES)]
        self.delays = [delay(params, code) for code in range(16)]
        self.noise = np.empty(0)
        self.drawn = 0
        self._last_controls = (None, None)
        self.tau_filter = params["filter_r"] * params["filter_c"] * params["filter_c_ripple"] / (
            params["filter_c"] + params["filter_c_ripple"])

        # STATE
        self.phase = float(self.random.uniform(0, 1))   # ring phase at the reference edge, cycles
        self.count = 0                                   # ring cycles since the last divided edge
        self.vint = params["vint_min"]
        self.vz = params["vint_min"]
        self.v1 = self.v2 = self.vavg = self.vmid
        self.vfine = self.follower(self.vmid)
        self.running = False
        self.up_since = None                             # PFD flip-flops, absolute time of their set
        self.down_since = None
        self.time = 0.0
        self.reference_shift = 0.0
        self.cycle = 0

    def _curves(self):
        """Band curves and their slopes on a dense vint grid, from a monotone cubic through the measured points."""
        vint, bands = band_curves(self.params, self.temperature_shift)
        grid = np.linspace(vint[0], vint[-1], 401)
        self.bands, self.gains = [], []
        for row in bands:
            curve = PchipInterpolator(vint, row)
            self.bands.append(Table(grid, curve(grid)))
            self.gains.append(Table(grid, curve.derivative()(grid)))

    def set_temperature_shift(self, kelvin):
        self.temperature_shift = float(kelvin)
        self._curves()

    def shift_reference(self, seconds):
        """Moves the reference edge late by seconds from the next cycle on (a reference phase step)."""
        self.reference_shift += float(seconds)

    # BLOCKS
    def follower(self, v2):
        return self.hold(v2)

    def sample(self, index, offset):
        """Held voltage of sampler 1 or 2 closing offset seconds after the ring edge, saturating at the curve ends."""
        return self.sampler1(offset) if index == 1 else self.sampler2(offset)

    def frequency(self, band, vint, vfine):
        return self.bands[band](vint) + self.params["k_fine_hz_v"][band] * (vfine - self.params["vfine_ref"])

    def coarse_gain(self, band, vint):
        return self.gains[band](vint)

    def _normal(self):
        """Unit normal draws, taken from the seeded generator in blocks."""
        if self.drawn >= self.noise.size:
            self.noise = self.random.standard_normal(3 * 4096)
            self.drawn = 0
        self.drawn += 1
        return float(self.noise[self.drawn - 1])

    # RING PHASE OVER ONE CYCLE
    def _plan(self, band, switch, vfine_next):
        """Frequency over this cycle: vint relaxes towards the filter's mean, vfine steps at switch."""
        params = self.params
        c_r, c = params["filter_c_ripple"], params["filter_c"]
        vbar = (c_r * self.vint + c * self.vz) / (c_r + c)
        self.plan = {
            "base": self.frequency(band, vbar, self.vfine),
            "k_coarse": self.coarse_gain(band, vbar),
            "vint_excess": self.vint - vbar,
            "k_fine": params["k_fine_hz_v"][band],
            "switch": switch,
            "vfine_step": vfine_next - self.vfine,
            "tau_hold": params["hold_tau_s"],
        }

    def _phase_at(self, t):
        plan = self.plan
        phase = self.phase + plan["base"] * t
        phase += plan["k_coarse"] * plan["vint_excess"] * self.tau_filter * (1 - math.exp(-t / self.tau_filter))
        late = t - plan["switch"]
        if late > 0 and plan["vfine_step"]:
            tau = plan["tau_hold"]
            phase += plan["k_fine"] * plan["vfine_step"] * (late - tau * (1 - math.exp(-late / tau)))
        return phase

    def _rate_at(self, t):
        plan = self.plan
        rate = plan["base"] + plan["k_coarse"] * plan["vint_excess"] * math.exp(-t / self.tau_filter)
        late = t - plan["switch"]
        if late > 0:
            rate += plan["k_fine"] * plan["vfine_step"] * (1 - math.exp(-late / plan["tau_hold"]))
        return rate

    def _crossing(self, target, guess):
        t = guess
        for _ in range(30):
            step = (self._phase_at(t) - target) / self._rate_at(t)
            t -= step
            if abs(step) < 1e-15:
                break
        return t

    def _edge_near(self, t):
        """Rising edge nearest t, as (time, integer phase)."""
        phase = self._phase_at(t)
        number = round(phase)
        return self._crossing(number, t - (phase - number) / self._rate_at(t)), number

    # ONE REFERENCE CYCLE
    def reference_edge(self, controls):
        controls = self._controls(controls)
        params = self.params
        band, n = controls["band"], controls["divide_n"]
        if not 8 <= n <= 31:
            raise ModelError(f"divide_n {n} is outside the divider's 8 to 31")
        sense = {"div_edges": [], "error_rad": float("nan")}

        # PRESETS
        if controls["vint_preset"]:
            self.vint = self.vz = params["vint_min"]
        if controls["hold_preset"]:
            self.v1 = self.v2 = self.vavg = self.vmid

        # RING START AND STOP
        if controls["ring_en"] and not self.running:
            self.phase = float(self.random.uniform(0, 1))
            self.count = 0
            self.up_since = self.down_since = None
        self.running = bool(controls["ring_en"])

        # CLOSES, DIVIDER AND PUMP
        vfine_next = self.vfine
        charge = 0.0
        if self.running:
            self._plan(band, T_REF, self.vfine)
            switch, vfine_next = self._close(controls, n * F_REF, sense)
            self._plan(band, switch, vfine_next)
            sense["div_edges"] = self._divide(n)
            charge = self._pump(controls, sense["div_edges"])
            self.phase = self._phase_at(T_REF)
        else:
            self.up_since = self.down_since = None

        # LOOP FILTER
        self._filter(charge, controls)

        self.vfine = vfine_next
        self.time += T_REF
        self.cycle += 1
        sense.update(self._comparators(controls))
        return sense

    def _controls(self, controls):
        # The logic holds its outputs for long stretches, so an unchanged set is not checked again
        if controls == self._last_controls[0]:
            return self._last_controls[1]
        missing = [name for name in CONTROLS if name not in controls]
        if missing:
            raise ModelError(f"controls lack {', '.join(missing)}")
        checked = {}
        for name, width in CONTROLS.items():
            value = controls[name]
            if isinstance(value, bool):
                value = int(value)
            if not isinstance(value, (int, np.integer)) or not 0 <= value < 1 << width:
                raise ModelError(f"control {name} = {value!r} is not a {width}-bit integer")
            checked[name] = int(value)
        self._last_controls = (dict(controls), checked)
        return checked

    # SAMPLERS AND TRIP
    def _close(self, controls, frequency, sense):
        """Both closes of this cycle; returns when the new vfine lands and its value."""
        params = self.params
        common = self._normal() * COMMON_SHARE * self.jitter_s
        own1 = self._normal() * OWN_SHARE * self.jitter_s
        own2 = self._normal() * OWN_SHARE * self.jitter_s

        # First close, clk1 from t0 through the zero-gain ramp copy
        start = self.reference_shift + self.delays[controls["delay_code"]] + params["clk1_delay_s"]
        first = start + common + own1
        edge, number = self._edge_near(first - self.centre1)
        v1 = self.sample(1, first - edge)
        sense["error_rad"] = _wrap(2 * math.pi * frequency * (edge - (start - self.centre1)))

        # Second close, one output period plus eps after t0, moved by the trip law on v1 - vavg.
        # gamma comes from the measured sample gain, so it holds for v1's own slope, not the second close's.
        limit = params["pair_b_range_v"]
        difference = min(max(v1 - self.vavg, -limit), limit)
        if self.gammas[controls["gain_code"]] is None:
            raise ModelError(f"gain code {controls['gain_code']} gave no second close on the block bench")
        trip = -self.gammas[controls["gain_code"]] / self.slope1 * difference
        second = start + 1 / frequency + base_error(params, controls["base_trim"]) + trip + common + own2
        edge2 = self._crossing(number + 1, edge + 1 / frequency)
        v2 = self.sample(2, second - edge2)

        # Held values and vavg
        if controls["hold_preset"]:
            return T_REF, self.follower(self.vmid)
        self.v1 = v1
        cycles = params["average_fast_cycles"] if controls["average_fast"] else params["average_cycles"]
        self.vavg += (v1 - self.vavg) / cycles
        if not controls["sample_en"]:
            return T_REF, self.follower(self.vmid)
        self.v2 = v2
        return second, self.follower(v2)

    # DIVIDER AND HELPER
    def _divide(self, n):
        """Divided edges of this cycle; only the ring edges that end a count are solved for."""
        first = math.ceil(self._phase_at(0.0))
        last = math.ceil(self._phase_at(T_REF)) - 1
        rate = self.plan["base"]
        edges = []
        number = first + (n - 1 - self.count) % n
        while number <= last:
            edges.append(self._crossing(number, (number - self.phase) / rate))
            number += n
        self.count = (self.count + last - first + 1) % n
        return edges

    def _pump(self, controls, div_edges):
        """Charge the dead-zone pump delivers this cycle; the PFD runs even while the pump is off."""
        params = self.params
        dead = params["dead_zone_s"]
        start, stop = self.time, self.time + T_REF
        events = [(start + self.reference_shift, "up")] + [(start + t, "down") for t in div_edges]
        charge = 0.0

        def conducted(since, until):
            on = max(since + dead, start)
            return max(0.0, min(until, stop) - on)

        for when, kind in sorted(events):
            if kind == "up":
                self.up_since = when if self.up_since is None else self.up_since
            else:
                self.down_since = when if self.down_since is None else self.down_since
            if self.up_since is not None and self.down_since is not None:
                charge += params["pump_a"] * (conducted(self.up_since, when) - conducted(self.down_since, when))
                self.up_since = self.down_since = None
        if self.up_since is not None:
            charge += params["pump_a"] * conducted(self.up_since, stop)
        if self.down_since is not None:
            charge -= params["pump_a"] * conducted(self.down_since, stop)
        return charge if controls["pump_en"] else 0.0

    def _filter(self, charge, controls):
        params = self.params
        c_r, c = params["filter_c_ripple"], params["filter_c"]
        vbar = (c_r * self.vint + c * self.vz) / (c_r + c)
        decay = math.exp(-T_REF / self.tau_filter)
        self.vint = vbar + (self.vint - vbar) * decay
        self.vz = vbar + (self.vz - vbar) * decay
        self.vint += charge / c_r
        self.vz -= params["vint_leakage_a"] * T_REF / c
        self.vz += params["recentre_v"] * (controls["recentre_up"] - controls["recentre_down"])
        self.vint = min(max(self.vint, params["vint_min"]), params["vint_max"])
        self.vz = min(max(self.vz, params["vint_min"]), params["vint_max"])

    # COMPARATORS
    def _comparators(self, controls):
        params = self.params
        difference = self.v1 - self.vavg
        threshold = _signed(controls["mon_threshold"], 7) * 2e-3
        window = params["schedule_window_v"]
        margin = 0.01
        return {
            "sched_high": int(difference > window), "sched_low": int(difference < -window),
            "mon_high": int(difference > threshold), "mon_low": int(difference < -threshold),
            "avg_high": int(self.vavg > self.vmid + 0.05), "avg_low": int(self.vavg < self.vmid - 0.05),
            "vint_high": int(self.vint >= params["vint_max"] - margin),
            "vint_low": int(self.vint <= params["vint_min"] + margin),
        }

    # LOCK PRESET
    def preset_lock(self, n, band=None, code=0, trim=None, delay_code=8, held=None):
        """Puts the loop at lock on channel n: vint for the target at vfine of vmid, hold nodes and vavg settled.

        held gives the starting v1 and v2 (vmid if None), which the settling cycles then move.
        """
        frequency = n * F_REF
        band = band_for(self.params, frequency, self.temperature_shift) if band is None else band
        vint = solve_vint(self.params, band, frequency, self.temperature_shift)
        self.vint = self.vz = vint
        v1, v2 = (self.vmid, self.vmid) if held is None else held
        self.v1 = self.vavg = v1
        self.v2 = v2
        self.vfine = self.follower(v2)
        self.running = True
        self.up_since = self.down_since = None
        trim = self.params["base_trim_code"] if trim is None else trim
        controls = idle_controls(band, n, code, trim, delay_code)

        # Ring phase that puts the second close on vmid, then vavg settles on the fast and normal averages
        self.phase = self._lock_phase(controls, frequency)
        for cycle in range(400):
            controls["average_fast"] = int(cycle < 100)
            self.reference_edge(controls)
        return controls

    def _lock_phase(self, controls, frequency):
        params = self.params
        start = self.delays[controls["delay_code"]] + params["clk1_delay_s"] + self.reference_shift
        second = start + 1 / frequency + base_error(params, controls["base_trim"])
        self._plan(controls["band"], T_REF, self.vfine)
        return (self.phase - self._phase_at(second - self.centre2)) % 1.0


def idle_controls(band, n, code, trim=4, delay_code=8):
    """Controls of a locked loop with the pump off, the sampler driving vfine and the monitor wide open."""
    return {
        "ring_en": 1, "band": band, "divide_n": n, "vint_preset": 0, "hold_preset": 0, "pump_en": 0,
        "sample_en": 1, "average_fast": 0, "gain_code": code, "delay_code": delay_code, "base_trim": trim,
        "mon_threshold": 63, "recentre_up": 0, "recentre_down": 0,
    }


def solve_vint(params, band, frequency, temperature_shift=0.0):
    vint, bands = band_curves(params, temperature_shift)
    row = bands[band]
    if not row[0] <= frequency <= row[-1]:
        raise ModelError(f"band {band} spans {row[0] / 1e9:.3f} to {row[-1] / 1e9:.3f} GHz, "
                         f"not {frequency / 1e9:.3f} GHz")
    curve = PchipInterpolator(vint, row)
    low, high = vint[0], vint[-1]
    for _ in range(60):
        middle = (low + high) / 2
        if curve(middle) < frequency:
            low = middle
        else:
            high = middle
    return (low + high) / 2


# PHASE-STEP RESPONSE
def step_response(params, step_rad, cycles, acquisition_code, tracking_code, n=20, band=None,
                  jitter_ps=0.0, seed=1, window_v=None, trim=None, delay_code=8, held=None, codes=None):
    """Phase error per reference cycle after the reference steps late by step_rad, from lock.

    Entry 0 is the first sample after the step. The schedule applies the acquisition code while
    |v1 - vavg| exceeds the window and ramps back to the tracking code over three cycles, one cycle
    after the sample that decides it. codes, when given, sets the gain code of each cycle in its
    place, as a transistor run recorded it.
    """
    if cycles < 1:
        raise ModelError("cycles must be at least 1")
    if not (0 <= acquisition_code < CODES and 0 <= tracking_code < CODES):
        raise ModelError("gain codes must lie in 0 to 31")
    if codes is not None and (len(codes) < cycles or not all(0 <= code < CODES for code in codes)):
        raise ModelError(f"codes must give one gain code in 0 to 31 for each of the {cycles} cycles")
    loop = Loop(params, seed=seed, jitter_ps=jitter_ps)
    window = params["schedule_window_v"] if window_v is None else window_v
    controls = loop.preset_lock(n, band, tracking_code, trim, delay_code, held)
    settled = loop.reference_edge(controls)["error_rad"]

    loop.shift_reference(step_rad / (2 * math.pi * n * F_REF))
    errors = []
    state, code = "settled", tracking_code
    third = int((tracking_code - acquisition_code) / 3)
    two_thirds = int(2 * (tracking_code - acquisition_code) / 3)
    for index in range(cycles):
        controls["gain_code"] = code if codes is None else int(codes[index])
        sense = loop.reference_edge(controls)
        errors.append(_wrap(sense["error_rad"] - settled))

        # Schedule, one cycle late
        if abs(loop.v1 - loop.vavg) > window:
            state = "acquire"
        else:
            state = {"acquire": "third", "third": "two_thirds"}.get(state, "settled")
        code = {"acquire": acquisition_code, "third": acquisition_code + third,
                "two_thirds": acquisition_code + two_thirds}.get(state, tracking_code)
    return np.array(errors)


def _wrap(angle):
    return (angle + math.pi) % (2 * math.pi) - math.pi


def _signed(value, width):
    return value - (1 << width) if value >> (width - 1) & 1 else value
