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
    "mon_threshold": 7, "recentre_up": 1, "recentre_down": 1, "fine_range": 2,
}

# Fine range codes 0 to 3 scale K_fine by these ratios. A caller that drives no fine_range gets the
# x1 range, which is the only range of the ring that the older parameter tables were measured on.
RANGE_RATIOS = (0.35, 0.5, 0.71, 1.0)
TOP_RANGE = 3
DEFAULTS = {"fine_range": TOP_RANGE}
LIMITS = [(name, 1 << width) for name, width in CONTROLS.items()]
NOISE_BLOCK = 3 * 4096
ALPHA_LIMIT = 1.4
ALPHA_FLOOR = 0.85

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
    if len(params["sample_gain_v_rad"]) != CODES:
        raise ModelError("sample_gain_v_rad needs 32 codes")
    fine_table(params)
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


# FINE GAIN
def fine_table(params):
    """K_fine in Hz/V indexed [fine_range][band], from a per-range table or the old x1 list scaled by range."""
    raw = params["k_fine_hz_v"]
    try:
        values = np.asarray(raw, dtype=float)
    except (TypeError, ValueError):
        raise ModelError("k_fine_hz_v must hold numbers, one per band or four lists of one per band") from None
    if values.shape == (16,):
        values = np.outer(RANGE_RATIOS, values)
    elif values.shape != (len(RANGE_RATIOS), 16):
        raise ModelError(f"k_fine_hz_v must be 16 bands or {len(RANGE_RATIOS)} ranges of 16 bands, "
                         f"got shape {values.shape}")
    if not np.all(np.isfinite(values)) or np.any(values == 0):
        raise ModelError("k_fine_hz_v holds a gain that is zero or not finite")
    return values


def ranges_measured(params):
    return np.ndim(params["k_fine_hz_v"]) == 2


def fine_source(params):
    """How the table's K_fine covers the fine ranges, for a bench's output."""
    if ranges_measured(params):
        return "K_fine measured at each fine range"
    ratios = ", ".join(f"{ratio:g}" for ratio in RANGE_RATIOS)
    return f"K_fine of the x1 range only, scaled by {ratios} for ranges 0 to 3"


def fine_range_code(fine_range):
    if isinstance(fine_range, bool) or not isinstance(fine_range, (int, np.integer)) \
            or not 0 <= fine_range < len(RANGE_RATIOS):
        raise ModelError(f"fine range {fine_range!r} is not a code from 0 to {len(RANGE_RATIOS) - 1}")
    return int(fine_range)


def k_fine(params, band, fine_range=TOP_RANGE):
    return float(fine_table(params)[fine_range_code(fine_range), band])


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


def alpha(params, band, frequency, fine_range=TOP_RANGE):
    """alpha = 2 pi K_SSPD A_SF K_fine T_ref, with K_SSPD = S / (2 pi f)."""
    k_sspd = slope(params) / (2 * math.pi * frequency)
    return 2 * math.pi * k_sspd * a_sf(params) * abs(k_fine(params, band, fine_range)) * T_REF


def range_for(params, band, frequencies):
    """The range cold start keeps for a band: the largest whose alpha stays at or below the limit.

    alpha is taken at the worst of the given channel frequencies. A band below the floor even at
    x1, or above the limit even at x0.35, keeps the end range, as the logic does.
    """
    frequencies = list(frequencies)
    if not frequencies:
        raise ModelError(f"band {band} serves no channel to set its fine range on")
    for fine_range in range(TOP_RANGE, -1, -1):
        if max(alpha(params, band, frequency, fine_range) for frequency in frequencies) <= ALPHA_LIMIT:
            return fine_range
    return 0


def channel_ranges(params, temperature_shift=0.0):
    """Band and the model's own range choice at every reachable channel, {n: (band, fine_range)}."""
    served = {}
    for n in N_RANGE:
        if reachable(params, n, temperature_shift):
            served.setdefault(band_for(params, n * F_REF, temperature_shift), []).append(n)
    choice = {}
    for band, channels in served.items():
        fine_range = range_for(params, band, [n * F_REF for n in channels])
        for n in channels:
            choice[n] = (band, fine_range)
    return dict(sorted(choice.items()))


def alpha_spread(params, ranges):
    """(alpha_min, alpha_max) over the channels of ranges, a mapping {n: (band, fine_range)}."""
    if not ranges:
        raise ModelError("no channel to take alpha over")
    values = [alpha(params, band, n * F_REF, fine_range) for n, (band, fine_range) in ranges.items()]
    return min(values), max(values)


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


def coefficients(params, band, n, code, fine_range=TOP_RANGE):
    """(alpha, gamma, s1, s) of the tracking loop at band, divider ratio n, gain code and fine range."""
    frequency = n * F_REF
    return (alpha(params, band, frequency, fine_range), gamma(params, code)) + late_shares(params, frequency)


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


def schedule_max_abs_z(params, table, ranges=None):
    """Largest pole magnitude over the entries of a gain table, at every channel its band serves.

    table maps a band to the codes it holds (both ends and the ramp codes between them), and
    ranges maps a band to its fine range (x1 for a band it leaves out).
    """
    ranges = ranges or {}
    worst = 0.0
    for n in N_RANGE:
        frequency = n * F_REF
        for band, codes in table.items():
            low, high = band_curves(params)[1][band, [0, -1]]
            if not low <= frequency <= high:
                continue
            for code in codes:
                z = pole_magnitude(*coefficients(params, band, n, code, ranges.get(band, TOP_RANGE)))
                worst = max(worst, z)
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


class BandTable:
    """A band's frequency and its slope over vint on an evenly spaced grid, looked up together."""

    def __init__(self, grid, frequency, slope):
        self.start = float(grid[0])
        self.scale = (len(grid) - 1) / (float(grid[-1]) - self.start)
        self.last = len(grid) - 1
        self.frequency = [float(value) for value in frequency]
        self.slope = [float(value) for value in slope]

    def pair(self, vint):
        position = (vint - self.start) * self.scale
        if position <= 0:
            return self.frequency[0], self.slope[0]
        if position >= self.last:
            return self.frequency[-1], self.slope[-1]
        index = int(position)
        share = position - index
        frequency, slope = self.frequency, self.slope
        return (frequency[index] + (frequency[index + 1] - frequency[index]) * share,
                slope[index] + (slope[index + 1] - slope[index]) * share)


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
        self.k_fine = fine_table(params).tolist()
        self.gammas = [None if params["sample_gain_v_rad"][code] is None else gamma(params, code)
                       for code in range(CODES)]
        self.delays = [delay(params, code) for code in range(16)]
        self.base_errors = [base_error(params, code) for code in range(len(params["base_trim_s"]))]
        self._trims = len(self.base_errors)
        self.noise = []
        self.drawn = NOISE_BLOCK                         # the first draw fills the block
        self._last_controls = (None, None)
        self.tau_filter = params["filter_r"] * params["filter_c"] * params["filter_c_ripple"] / (
            params["filter_c"] + params["filter_c_ripple"])

        # Constants of the cycle loop
        c_r, c = params["filter_c_ripple"], params["filter_c"]
        self._capacitors = (c_r, c, c_r + c)
        self._decay = math.exp(-T_REF / self.tau_filter)
        self._tau_hold = params["hold_tau_s"]
        self._vfine_ref = params["vfine_ref"]
        self._first_offset = params["clk1_delay_s"]
        self._pair_limit = params["pair_b_range_v"]
        self._cycles = (params["average_cycles"], params["average_fast_cycles"])
        self._vint_range = (params["vint_min"], params["vint_max"])
        self._droop = params["vint_leakage_a"] * T_REF / c
        self._ripple_c = c_r
        self._pump_a = params["pump_a"]
        self._dead = params["dead_zone_s"]
        self._window = params["schedule_window_v"]
        self._recentre = params["recentre_v"]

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
        self.bands = []
        for row in bands:
            curve = PchipInterpolator(vint, row)
            self.bands.append(BandTable(grid, curve(grid), curve.derivative()(grid)))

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

    def frequency(self, band, vint, vfine, fine_range=TOP_RANGE):
        return self.bands[band].pair(vint)[0] + self.k_fine[fine_range][band] * (vfine - self._vfine_ref)

    def coarse_gain(self, band, vint):
        return self.bands[band].pair(vint)[1]

    # RING PHASE OVER ONE CYCLE
    def _plan(self, band, fine_range):
        """Ring phase terms of this cycle (see ring_phase), with no vfine step until the second close sets one."""
        c_r, c, total = self._capacitors
        vbar = (c_r * self.vint + c * self.vz) / total
        frequency, gain = self.bands[band].pair(vbar)
        base = frequency + self.k_fine[fine_range][band] * (self.vfine - self._vfine_ref)
        coarse_rate = gain * (self.vint - vbar)
        return (self.phase, base, coarse_rate * self.tau_filter, coarse_rate, self.tau_filter, T_REF, 0.0,
                self._tau_hold)

    # ONE REFERENCE CYCLE
    # The cycle runs in one method with its state in locals, because the logic runs against it for
    # hundreds of thousands of cycles a corner and every call and attribute lookup counts.
    def reference_edge(self, controls):
        controls = self._controls(controls)
        band, n, fine_range = controls["band"], controls["divide_n"], controls["fine_range"]
        if n < 8:
            raise ModelError(f"divide_n {n} is outside the divider's 8 to 31")
        sense = {"div_edges": [], "error_rad": math.nan}

        # PRESETS
        if controls["vint_preset"]:
            self.vint = self.vz = self._vint_range[0]
        if controls["hold_preset"]:
            self.v1 = self.v2 = self.vavg = self.vmid

        # RING START AND STOP
        if controls["ring_en"] and not self.running:
            self.phase = float(self.random.uniform(0, 1))
            self.count = 0
            self.up_since = self.down_since = None
        self.running = bool(controls["ring_en"])

        vfine_next = self.vfine
        charge = 0.0
        if self.running:
            gain = self.gammas[controls["gain_code"]]
            if gain is None:
                raise ModelError(f"gain code {controls['gain_code']} gave no second close on the block bench")
            trim = controls["base_trim"]
            if trim >= self._trims:
                raise ModelError(f"base trim {trim} is outside the measured codes")
            terms = self._plan(band, fine_range)
            frequency = n * F_REF
            period = 1 / frequency

            # JITTER
            drawn = self.drawn
            if drawn >= NOISE_BLOCK:
                self.noise = self.random.standard_normal(NOISE_BLOCK).tolist()
                drawn = 0
            self.drawn = drawn + 3
            common, own1, own2 = self.noise[drawn:drawn + 3]
            common *= COMMON_SHARE * self.jitter_s

            # FIRST CLOSE
            # clk1 runs from t0 through the zero-gain ramp copy
            start = self.reference_shift + self.delays[controls["delay_code"]] + self._first_offset
            first = start + common + own1 * OWN_SHARE * self.jitter_s
            guess = first - self.centre1
            phase = ring_phase(terms, guess)
            number = round(phase)
            edge = ring_crossing(terms, number, guess - (phase - number) / terms[1])
            v1 = self.sampler1(first - edge)
            sense["error_rad"] = (2 * math.pi * frequency * (edge - (start - self.centre1)) + math.pi) \
                % (2 * math.pi) - math.pi

            # SECOND CLOSE
            # One output period plus eps after t0, moved by the trip law on v1 - vavg. gamma comes
            # from the measured sample gain, so it holds for v1's own slope, not the second close's.
            # The close is solved only while its sample drives vfine.
            switch = T_REF
            if controls["hold_preset"]:
                vfine_next = self.hold(self.vmid)
            else:
                if controls["sample_en"]:
                    limit = self._pair_limit
                    difference = min(max(v1 - self.vavg, -limit), limit)
                    trip = -gain / self.slope1 * difference
                    second = start + period + self.base_errors[trim] + trip + common + own2 * OWN_SHARE * self.jitter_s
                    edge2 = ring_crossing(terms, number + 1, edge + period)
                    self.v2 = self.sampler2(second - edge2)
                    switch, vfine_next = second, self.hold(self.v2)
                else:
                    vfine_next = self.hold(self.vmid)

                # HELD VALUES AND VAVG
                self.v1 = v1
                self.vavg += (v1 - self.vavg) / self._cycles[controls["average_fast"]]
            if switch < T_REF:
                k_fine = self.k_fine[fine_range][band]
                terms = terms[:5] + (switch, k_fine * (vfine_next - self.vfine), terms[7])
            end_phase = ring_phase(terms, T_REF)

            # DIVIDER
            # Only the ring edges that end a count are solved for
            phase0 = terms[0]
            low = math.ceil(phase0)
            high = math.ceil(end_phase) - 1
            edges = sense["div_edges"]
            number = low + (n - 1 - self.count) % n
            while number <= high:
                edges.append(ring_crossing(terms, number, (number - phase0) / terms[1]))
                number += n
            self.count = (self.count + high - low + 1) % n

            # PFD AND PUMP
            # The PFD runs even while the pump is off
            dead, pump = self._dead, self._pump_a
            begin = self.time
            stop = begin + T_REF
            events = [(begin + self.reference_shift, 0)]
            if edges:
                events += [(begin + t, 1) for t in edges]
                events.sort()
            up, down = self.up_since, self.down_since
            for when, kind in events:
                if kind == 0:
                    if up is None:
                        up = when
                elif down is None:
                    down = when
                if up is not None and down is not None:
                    until = min(when, stop)
                    charge += pump * (max(0.0, until - max(up + dead, begin)) - max(0.0, until - max(down + dead, begin)))
                    up = down = None
            if up is not None:
                charge += pump * max(0.0, stop - max(up + dead, begin))
            if down is not None:
                charge -= pump * max(0.0, stop - max(down + dead, begin))
            self.up_since, self.down_since = up, down
            if not controls["pump_en"]:
                charge = 0.0
            self.phase = end_phase
        else:
            self.up_since = self.down_since = None

        # LOOP FILTER
        c_r, c, total = self._capacitors
        vbar = (c_r * self.vint + c * self.vz) / total
        decay = self._decay
        low, high = self._vint_range
        vint = vbar + (self.vint - vbar) * decay + charge / c_r
        vz = vbar + (self.vz - vbar) * decay - self._droop
        vz += self._recentre * (controls["recentre_up"] - controls["recentre_down"])
        self.vint = min(max(vint, low), high)
        self.vz = min(max(vz, low), high)

        self.vfine = vfine_next
        self.time += T_REF
        self.cycle += 1
        self._comparators(controls, sense)
        return sense

    def _controls(self, controls):
        # The logic holds its outputs for long stretches, so an unchanged set is not checked again
        last, checked = self._last_controls
        if controls == last:
            return checked
        missing = [name for name in CONTROLS if name not in controls and name not in DEFAULTS]
        if missing:
            raise ModelError(f"controls lack {', '.join(missing)}")
        checked = {}
        for name, limit in LIMITS:
            value = controls[name] if name in controls else DEFAULTS[name]
            if value.__class__ is not int:
                if isinstance(value, bool) or isinstance(value, np.integer):
                    value = int(value)
                elif not isinstance(value, int):
                    raise ModelError(f"control {name} = {value!r} is not an integer")
            if not 0 <= value < limit:
                raise ModelError(f"control {name} = {value!r} is not a {limit.bit_length() - 1}-bit integer")
            checked[name] = value
        self._last_controls = (dict(controls), checked)
        return checked

    # COMPARATORS
    def _comparators(self, controls, sense=None):
        sense = {} if sense is None else sense
        difference = self.v1 - self.vavg
        threshold = controls["mon_threshold"]
        threshold = (threshold - 128 if threshold & 64 else threshold) * 2e-3
        window = self._window
        margin = 0.01
        sense["sched_high"] = int(difference > window)
        sense["sched_low"] = int(difference < -window)
        sense["mon_high"] = int(difference > threshold)
        sense["mon_low"] = int(difference < -threshold)
        sense["avg_high"] = int(self.vavg > self.vmid + 0.05)
        sense["avg_low"] = int(self.vavg < self.vmid - 0.05)
        sense["vint_high"] = int(self.vint >= self._vint_range[1] - margin)
        sense["vint_low"] = int(self.vint <= self._vint_range[0] + margin)
        return sense

    # STATE
    STATE = ("phase", "count", "vint", "vz", "v1", "v2", "vavg", "vfine")

    def state(self):
        return {name: getattr(self, name) for name in self.STATE}

    def restore(self, state):
        unknown = sorted(set(state) - set(self.STATE))
        if unknown:
            raise ModelError(f"no loop state named {', '.join(unknown)}")
        for name, value in state.items():
            value = float(value)
            if not math.isfinite(value):
                raise ModelError(f"loop state {name} is not finite")
            setattr(self, name, int(value) if name == "count" else value)

    # LOCK PRESET
    def preset_lock(self, n, band=None, code=0, trim=None, delay_code=8, held=None, fine_range=TOP_RANGE):
        """Puts the loop at lock on channel n: vint for the target at vfine of vmid, hold nodes and vavg settled.

        held gives the starting v1 and v2 (vmid if None), which the settling cycles then move.
        """
        fine_range = fine_range_code(fine_range)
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
        controls = idle_controls(band, n, code, trim, delay_code, fine_range)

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
        terms = self._plan(controls["band"], controls["fine_range"])
        return (self.phase - ring_phase(terms, second - self.centre2)) % 1.0


# Over one cycle vint relaxes towards the filter's mean and vfine steps at the second close. With the
# terms (phase, base, coarse, coarse_rate, tau_filter, switch, fine, tau_hold) from Loop._plan:
#   phase(t) = phase + base t + coarse (1 - exp(-t / tau_filter))
#              + fine (late - tau_hold (1 - exp(-late / tau_hold))),  late = t - switch > 0
def ring_phase(terms, t):
    phase, base, coarse, _, tau_filter, switch, fine, tau = terms
    phase += base * t + coarse * (1 - math.exp(-t / tau_filter))
    late = t - switch
    if late > 0 and fine:
        phase += fine * (late - tau * (1 - math.exp(-late / tau)))
    return phase


def ring_crossing(terms, target, t):
    """Time at which the ring phase reaches target, by Newton steps from t."""
    phase0, base, coarse, coarse_rate, tau_filter, switch, fine, tau = terms
    exp = math.exp
    for _ in range(30):
        relax = exp(-t / tau_filter)
        phase = phase0 + base * t + coarse * (1 - relax)
        rate = base + coarse_rate * relax
        late = t - switch
        if late > 0:
            settle = exp(-late / tau)
            phase += fine * (late - tau * (1 - settle))
            rate += fine * (1 - settle)
        step = (phase - target) / rate
        t -= step
        if abs(step) < 1e-15:
            break
    return t


def idle_controls(band, n, code, trim=4, delay_code=8, fine_range=TOP_RANGE):
    """Controls of a locked loop with the pump off, the sampler driving vfine and the monitor wide open."""
    return {
        "ring_en": 1, "band": band, "divide_n": n, "vint_preset": 0, "hold_preset": 0, "pump_en": 0,
        "sample_en": 1, "average_fast": 0, "gain_code": code, "delay_code": delay_code, "base_trim": trim,
        "mon_threshold": 63, "recentre_up": 0, "recentre_down": 0, "fine_range": fine_range,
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
                  jitter_ps=0.0, seed=1, window_v=None, trim=None, delay_code=8, held=None, codes=None,
                  fine_range=TOP_RANGE, start=None):
    """Phase error per reference cycle after the reference steps late by step_rad, from lock.

    Entry 0 is the first sample after the step. The schedule applies the acquisition code while
    |v1 - vavg| exceeds the window and ramps back to the tracking code over three cycles, one cycle
    after the sample that decides it. codes, when given, sets the gain code of each cycle in its
    place, as a transistor run recorded it. start, a mapping of Loop.STATE names, overrides the
    preset lock state just before the step (a lock state taken from another run, for example).
    """
    if cycles < 1:
        raise ModelError("cycles must be at least 1")
    if not (0 <= acquisition_code < CODES and 0 <= tracking_code < CODES):
        raise ModelError("gain codes must lie in 0 to 31")
    if codes is not None and (len(codes) < cycles or not all(0 <= code < CODES for code in codes)):
        raise ModelError(f"codes must give one gain code in 0 to 31 for each of the {cycles} cycles")
    loop = Loop(params, seed=seed, jitter_ps=jitter_ps)
    window = params["schedule_window_v"] if window_v is None else window_v
    controls = loop.preset_lock(n, band, tracking_code, trim, delay_code, held, fine_range)
    if start is not None:
        loop.restore(start)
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
