import math
import re
from pathlib import Path

import numpy as np


class MeasureError(ValueError):
    pass


# INPUT CHECKS

def _array(values, what):
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError) as error:
        raise MeasureError(f"{what} is not numeric: {error}") from None
    if array.ndim != 1:
        raise MeasureError(f"{what} must be one-dimensional, got shape {array.shape}")
    if array.size == 0:
        raise MeasureError(f"{what} is empty")
    bad = np.flatnonzero(~np.isfinite(array))
    if bad.size:
        raise MeasureError(f"{what} has a non-finite value at index {bad[0]}")
    return array


def _increasing(array, what):
    steps = np.diff(array)
    bad = np.flatnonzero(steps <= 0)
    if bad.size:
        index = bad[0] + 1
        raise MeasureError(
            f"{what} is not strictly increasing at index {index} "
            f"({array[index - 1]!r} then {array[index]!r})")
    return array


def _scalar(value, what, positive=False):
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise MeasureError(f"{what} is not a number: {value!r}") from None
    if not math.isfinite(number):
        raise MeasureError(f"{what} is not finite: {value!r}")
    if positive and number <= 0:
        raise MeasureError(f"{what} must be positive, got {number!r}")
    return number


def _count(value, what, minimum):
    if isinstance(value, bool) or not isinstance(value, (int, np.integer)):
        raise MeasureError(f"{what} must be an integer, got {value!r}")
    if value < minimum:
        raise MeasureError(f"{what} must be at least {minimum}, got {value}")
    return int(value)


def _waveform(time, value, what="value"):
    time = _array(time, "time")
    value = _array(value, what)
    if time.size != value.size:
        raise MeasureError(
            f"time has {time.size} samples but {what} has {value.size}")
    if time.size < 2:
        raise MeasureError("a waveform needs at least 2 samples")
    _increasing(time, "time")
    return time, value


def _window(time, t_start, t_stop):
    t_start = _scalar(t_start, "t_start")
    t_stop = _scalar(t_stop, "t_stop")
    if t_stop <= t_start:
        raise MeasureError(f"empty window: t_start {t_start!r} is not before t_stop {t_stop!r}")
    if t_start < time[0] or t_stop > time[-1]:
        raise MeasureError(
            f"window [{t_start!r}, {t_stop!r}] is outside the record "
            f"[{time[0]!r}, {time[-1]!r}]")
    return t_start, t_stop


# WRDATA FILES

def _vector_key(name):
    key = re.sub(r"\s+", "", name).lower()
    branch = re.fullmatch(r"(.+)#branch", key)
    if branch:
        return f"i({branch.group(1)})"
    voltage = re.fullmatch(r"v\(([^,()]+)\)", key)
    if voltage:
        return voltage.group(1)
    return key


def _is_number(token):
    try:
        float(token)
    except ValueError:
        return False
    return True


def _column_count_error(path, number, found, what, names):
    columns = 2 * len(names)
    message = f"{path} line {number}: {found} {what}, expected {columns} for {len(names)} vectors"
    if len(names) > 1 and found == len(names) + 1:
        message += " (wr_singlescale files are not read, unset it)"
    return MeasureError(message)


def _find_bad_line(path, numbered, names):
    for number, line in numbered:
        tokens = line.split()
        if len(tokens) != 2 * len(names):
            raise _column_count_error(path, number, len(tokens), "columns", names)
        if not all(_is_number(token) for token in tokens):
            raise MeasureError(f"{path} line {number}: cannot parse {line.strip()!r}")
    raise MeasureError(f"{path}: data rows cannot be parsed")


def read_wrdata(path, names):
    """Read an ngspice wrdata file written without wr_singlescale.

    Every vector takes two columns (scale, value). A header line from
    wr_vecnames is optional. When it is present, its vector names must
    match names, compared without case or blanks and taking v(x) as x and
    x#branch as i(x). The scale columns must agree with each other, and
    time must increase strictly. Write the file after 'set numdgt=15',
    because the default 9 digits repeat time values late in a long run.
    Returns {'time': array, name: array, ...} in the order of names.
    """
    if isinstance(names, str):
        names = [names]
    names = list(names)
    if not names:
        raise MeasureError("no vector names given")
    if len(set(names)) != len(names) or "time" in names:
        raise MeasureError(f"vector names must be unique and not 'time': {names}")

    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error.strerror or error}") from None

    lines = text.splitlines()
    numbered = [(number, line) for number, line in enumerate(lines, 1) if line.strip()]
    if not numbered:
        raise MeasureError(f"{path} is empty")
    columns = 2 * len(names)

    # header
    number, first = numbered[0]
    tokens = first.split()
    if not _is_number(tokens[0]):
        if len(tokens) != columns:
            raise _column_count_error(path, number, len(tokens), "names in the header", names)
        scales = tokens[0::2]
        if any(scale.lower() != "time" for scale in scales):
            raise MeasureError(f"{path} line {number}: scale columns are {scales}, not time")
        found = tokens[1::2]
        if [_vector_key(name) for name in found] != [_vector_key(name) for name in names]:
            raise MeasureError(f"{path} line {number}: file holds {found}, asked for {names}")
        numbered = numbered[1:]

    # data
    if len(numbered) < 2:
        raise MeasureError(f"{path} has {len(numbered)} data rows, at least 2 are needed")
    try:
        rows = np.loadtxt([line for _, line in numbered], comments=None, ndmin=2)
    except ValueError:
        rows = None
    if rows is None or rows.shape[1] != columns:
        _find_bad_line(path, numbered, names)
    if not np.all(np.isfinite(rows)):
        row = np.flatnonzero(~np.all(np.isfinite(rows), axis=1))[0]
        raise MeasureError(f"{path} line {numbered[row][0]}: non-finite value")

    time = rows[:, 0]
    for column in range(2, columns, 2):
        differ = np.flatnonzero(rows[:, column] != time)
        if differ.size:
            raise MeasureError(
                f"{path} line {numbered[differ[0]][0]}: time columns disagree")
    # wrdata prints 9 digits unless numdgt is set, which merges close time steps late in a run
    steps = np.flatnonzero(np.diff(time) <= 0)
    if steps.size:
        row = steps[0] + 1
        hint = " (repeated time, write with 'set numdgt=15')" if time[row] == time[row - 1] else ""
        raise MeasureError(f"{path} line {numbered[row][0]}: time does not increase{hint}")

    result = {"time": time.copy()}
    for index, name in enumerate(names):
        result[name] = rows[:, 2 * index + 1].copy()
    return result


# EDGES AND PHASE ERROR

def crossings(time, value, level, edge):
    """Times at which value crosses level on the given edge ('rise' or 'fall').

    A sample exactly at level counts as above it. Each crossing time is
    interpolated linearly between the two samples around it. A waveform
    with no crossing of that edge raises MeasureError.
    """
    if edge not in ("rise", "fall"):
        raise MeasureError(f"edge must be 'rise' or 'fall', got {edge!r}")
    time, value = _waveform(time, value)
    level = _scalar(level, "level")

    above = value >= level
    if edge == "rise":
        index = np.flatnonzero(~above[:-1] & above[1:])
    else:
        index = np.flatnonzero(above[:-1] & ~above[1:])
    if index.size == 0:
        raise MeasureError(
            f"no {edge} crossing of level {level!r} between "
            f"{time[0]!r} and {time[-1]!r}")

    before = value[index]
    after = value[index + 1]
    fraction = (level - before) / (after - before)
    return time[index] + fraction * (time[index + 1] - time[index])


def nearest_edge_errors(ref_times, ring_times, f_out):
    """Phase error of the output clock at every reference edge, in rad.

    For each reference edge the nearest ring edge is taken, and the error is
    (ring edge - reference edge) * 2*pi*f_out, so a late ring edge is
    positive. A reference edge with no ring edge within half an output
    period raises MeasureError.
    """
    ref_times = _increasing(_array(ref_times, "ref_times"), "ref_times")
    ring_times = _increasing(_array(ring_times, "ring_times"), "ring_times")
    f_out = _scalar(f_out, "f_out", positive=True)
    half_period = 0.5 / f_out

    after = np.searchsorted(ring_times, ref_times)
    later = np.clip(after, 0, ring_times.size - 1)
    earlier = np.clip(after - 1, 0, ring_times.size - 1)
    delay_later = ring_times[later] - ref_times
    delay_earlier = ring_times[earlier] - ref_times
    delay = np.where(np.abs(delay_earlier) <= np.abs(delay_later), delay_earlier, delay_later)

    lost = np.flatnonzero(np.abs(delay) > half_period)
    if lost.size:
        index = lost[0]
        raise MeasureError(
            f"reference edge {index} at {ref_times[index]!r} s has no ring edge "
            f"within half an output period ({half_period!r} s), the nearest is "
            f"{delay[index]!r} s away")
    return 2 * math.pi * f_out * delay


def centred_reference(ref_times, ring_times, f_out, last=10):
    """Reference edges moved by the mean lock offset, so that the nearest ring edge stays the same one.

    A loop may lock with its ring edge near half an output period from the
    reference edge, where the nearest edge would flip from cycle to cycle.
    The reference edges are shifted by the circular mean of the ring edge's
    phase over the last `last` reference edges, and errors are then taken
    against the shifted edges.
    """
    ref_times = _increasing(_array(ref_times, "ref_times"), "ref_times")
    ring_times = _increasing(_array(ring_times, "ring_times"), "ring_times")
    f_out = _scalar(f_out, "f_out", positive=True)
    final = _last(ref_times, last)

    after = np.clip(np.searchsorted(ring_times, final), 1, ring_times.size - 1)
    if ring_times.size < 2 or final[-1] > ring_times[-1] or final[0] < ring_times[0]:
        raise MeasureError("the ring edges do not span the last reference edges")
    delay = np.where(final - ring_times[after - 1] <= ring_times[after] - final,
                     ring_times[after - 1] - final, ring_times[after] - final)
    offset = np.angle(np.exp(2j * math.pi * f_out * delay).mean()) / (2 * math.pi * f_out)
    return ref_times + offset


# SETTLING AND LOCK

def _last(errors, last):
    last = _count(last, "last", 1)
    if errors.size < last:
        raise MeasureError(f"{errors.size} errors given, the last {last} are needed")
    return errors[-last:]


def relative_to_final(errors, last=10):
    """Errors less their mean over the last `last` entries."""
    errors = _array(errors, "errors")
    return errors - _last(errors, last).mean()


def settle_cycles(errors, step_index, tolerance=0.05):
    """Reference cycles from the step until the error stays in the band.

    The step is taken to act first on errors[step_index]. The result is
    k - step_index for the smallest k >= step_index such that every
    |errors[j]| <= tolerance for j >= k, so 0 means the error never left
    the band. Entries before step_index are ignored. A record that ends
    outside the band raises MeasureError.
    """
    errors = _array(errors, "errors")
    step_index = _count(step_index, "step_index", 0)
    if step_index >= errors.size:
        raise MeasureError(f"step_index {step_index} is past the last of {errors.size} errors")
    tolerance = _scalar(tolerance, "tolerance", positive=True)

    outside = np.flatnonzero(np.abs(errors[step_index:]) > tolerance)
    if outside.size == 0:
        return 0
    if outside[-1] == errors.size - step_index - 1:
        raise MeasureError(
            f"error is still outside +-{tolerance!r} at the last entry "
            f"({errors[-1]!r}), the loop has not settled")
    return int(outside[-1] + 1)


def lock_error(errors, last=10):
    """Largest |error - mean| over the last `last` entries, in rad."""
    window = _last(_array(errors, "errors"), last)
    return float(np.max(np.abs(window - window.mean())))


# POWER

def mean_power(time, current, vdd, t_start, t_stop):
    """Mean power delivered by a supply over [t_start, t_stop], in W.

    current is the ngspice branch current of the supply source, i(vdd),
    which is negative while the source delivers power, so the result is
    -mean(vdd * current). vdd is a number or a waveform on the same time
    base. The product is integrated by the trapezoidal rule with linear
    interpolation at the window ends. A source that absorbs power on
    average raises MeasureError, because that points at a swapped current
    sign rather than at a real supply.
    """
    time, current = _waveform(time, current, "current")
    if np.ndim(vdd) == 0:
        voltage = _scalar(vdd, "vdd", positive=True)
    else:
        voltage = _array(vdd, "vdd")
        if voltage.size != time.size:
            raise MeasureError(f"time has {time.size} samples but vdd has {voltage.size}")
    t_start, t_stop = _window(time, t_start, t_stop)

    power = -voltage * current
    inside = (time > t_start) & (time < t_stop)
    points = np.concatenate(([t_start], time[inside], [t_stop]))
    samples = np.interp(points, time, power)
    energy = np.sum(0.5 * (samples[1:] + samples[:-1]) * np.diff(points))
    mean = energy / (t_stop - t_start)
    if mean <= 0:
        raise MeasureError(
            f"supply delivers {mean!r} W on average. Pass the source current "
            "i(vdd), which is negative while the source delivers power")
    return float(mean)


# SPURS

def _blackman_harris(size):
    phase = 2 * math.pi * np.arange(size) / size
    return (0.35875 - 0.48829 * np.cos(phase)
            + 0.14128 * np.cos(2 * phase) - 0.01168 * np.cos(3 * phase))


def spur_dbc(time, value, f_carrier, f_offset, t_start, t_stop):
    """Larger sideband at f_carrier +- f_offset relative to the carrier, in dBc.

    The waveform is resampled uniformly by linear interpolation over the
    largest whole number M of periods of f_offset that fits in the window
    from t_start, so the sidebands lie exactly M bins from the carrier.
    A periodic 4-term Blackman-Harris window is applied. Its sidelobes are
    below -92 dB and its main lobe spans +-4 bins, so carrier leakage stays
    far below the spurs of interest once M >= 4, and a carrier that is not
    quite on a bin scallops the carrier and both sidebands alike. The
    carrier is taken as the largest bin within one bin of f_carrier.
    """
    time, value = _waveform(time, value)
    f_carrier = _scalar(f_carrier, "f_carrier", positive=True)
    f_offset = _scalar(f_offset, "f_offset", positive=True)
    if f_offset >= f_carrier:
        raise MeasureError(f"f_offset {f_offset!r} must be below f_carrier {f_carrier!r}")
    t_start, t_stop = _window(time, t_start, t_stop)

    periods = int(math.floor((t_stop - t_start) * f_offset * (1 + 1e-9)))
    if periods < 4:
        raise MeasureError(
            f"window of {t_stop - t_start!r} s holds {periods} periods of "
            f"f_offset, at least 4 are needed")
    duration = periods / f_offset
    t_end = min(t_start + duration, t_stop)

    native = np.count_nonzero((time >= t_start) & (time <= t_end))
    if native < 8 * f_carrier * duration:
        raise MeasureError(
            f"{native} samples in the window are fewer than 8 per carrier period")
    size = max(native, int(math.ceil(16 * (f_carrier + f_offset) * duration)))

    grid = t_start + duration * np.arange(size) / size
    samples = np.interp(grid, time, value)
    samples = (samples - samples.mean()) * _blackman_harris(size)
    spectrum = np.abs(np.fft.rfft(samples))

    nominal = int(round(f_carrier * duration))
    nearby = spectrum[nominal - 1:nominal + 2]
    carrier = nominal - 1 + int(np.argmax(nearby))
    if carrier - periods < 1:
        raise MeasureError(f"lower sideband at {f_carrier - f_offset!r} Hz is too close to DC")
    if spectrum[carrier] == 0:
        raise MeasureError("waveform has no carrier")
    sideband = max(spectrum[carrier - periods], spectrum[carrier + periods])
    return float(20 * np.log10(sideband / spectrum[carrier]))


# RELAXATION

def time_constant(before, after, target):
    """Time constant in cycles of a value relaxing towards target by the same share each cycle.

    before and after hold the value at the start and end of each cycle, and target is one
    level for every cycle or one level a cycle. The result is the mean over cycles of
    -1 / ln((target - after) / (target - before)).
    """
    before = _array(before, "before")
    after = _array(after, "after")
    if before.size != after.size:
        raise MeasureError(f"before holds {before.size} cycles and after {after.size}")
    if before.size < 2:
        raise MeasureError("a time constant needs two or more cycles")
    if np.ndim(target) == 0:
        target = np.full(before.size, _scalar(target, "target"))
    else:
        target = _array(target, "target")
        if target.size != before.size:
            raise MeasureError(f"target holds {target.size} cycles and before {before.size}")
    distance = target - before
    if np.any(np.abs(distance) < 1e-3):
        raise MeasureError("the value starts within 1 mV of its target, too close to measure")
    kept = (target - after) / distance
    if not np.all((kept > 0) & (kept < 1)):
        raise MeasureError("the value does not move part of the way towards its target in every cycle")
    return float(-1 / np.mean(np.log(kept)))


# SAMPLER TRANSFER

def linear_range(phase, held, level, fit_span, tolerance=0.05):
    """Linear range of a sampled ramp below and above its lock point, in the unit of phase.

    phase and held are one sweep of the close against the edge, phase increasing. The lock
    point is the rising crossing of level, and the reference line runs through it with the
    least-squares slope of the samples within fit_span of it. Going outward from fit_span, a
    side ends where a sample first differs from the line by more than tolerance times the
    line's own excursion from level, interpolated between that sample and the last good one.
    Returns (below, above) as positive distances from the lock point.
    """
    phase, held = _waveform(phase, held, "held")
    level = _scalar(level, "level")
    fit_span = _scalar(fit_span, "fit_span", positive=True)
    tolerance = _scalar(tolerance, "tolerance", positive=True)

    above = held >= level
    rising = np.flatnonzero(~above[:-1] & above[1:])
    if rising.size != 1:
        raise MeasureError(f"the sweep crosses level {level!r} upwards {rising.size} times, not once")
    index = rising[0]
    fraction = (level - held[index]) / (held[index + 1] - held[index])
    lock = phase[index] + fraction * (phase[index + 1] - phase[index])

    # slope through the lock point
    offset = phase - lock
    near = np.abs(offset) <= fit_span
    if np.count_nonzero(near & (offset < 0)) < 2 or np.count_nonzero(near & (offset > 0)) < 2:
        raise MeasureError(f"fewer than 2 samples within {fit_span!r} on a side of the lock point")
    slope = np.sum(offset[near] * (held[near] - level)) / np.sum(offset[near] ** 2)
    if slope <= 0:
        raise MeasureError(f"the held value falls with phase at the lock point (slope {slope!r})")

    # each side outward
    error = np.abs(held - level - slope * offset) / (slope * np.maximum(np.abs(offset), 1e-30))
    sides = []
    for name, order in (("below", np.flatnonzero(offset < 0)[::-1]), ("above", np.flatnonzero(offset > 0))):
        checked = order[np.abs(offset[order]) >= fit_span]
        bad = np.flatnonzero(error[checked] > tolerance)
        if bad.size == 0:
            raise MeasureError(f"the sweep ends {name} the lock point inside the linear range")
        last_distance, last_error = fit_span, 0.0
        if bad[0] > 0:
            good = checked[bad[0] - 1]
            last_distance, last_error = abs(offset[good]), error[good]
        first = checked[bad[0]]
        distance, first_error = abs(offset[first]), error[first]
        share = (tolerance - last_error) / (first_error - last_error)
        sides.append(last_distance + share * (distance - last_distance))
    return sides[0], sides[1]
