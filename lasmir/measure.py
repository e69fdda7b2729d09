"""Measurements on simulated waveforms and code records."""
import numpy as np


class MeasureError(ValueError):
    pass


def _vector(values, name, minimum=1):
    array = np.asarray(values, dtype=float)
    if array.ndim != 1 or array.size < minimum:
        raise MeasureError(f"{name}: need a 1-D record of at least {minimum} values, got shape {array.shape}")
    if not np.all(np.isfinite(array)):
        raise MeasureError(f"{name}: record holds NaN or infinite values")
    return array


def sample(time, wave, at):
    """Values of a waveform at the given times, by linear interpolation inside the record."""
    time = _vector(time, "time", 2)
    wave = _vector(wave, "wave", 2)
    at = np.atleast_1d(np.asarray(at, dtype=float))
    if time.size != wave.size:
        raise MeasureError("time and wave differ in length")
    if np.any(np.diff(time) < 0):
        raise MeasureError("time is not monotonic")
    if at.size and (at.min() < time[0] or at.max() > time[-1]):
        raise MeasureError(f"sample times {at.min():.4g} to {at.max():.4g} lie outside the record")
    return np.interp(at, time, wave)


def logic_levels(volts, vdd, margin=0.2):
    """Bits from voltages; a level within margin * vdd of vdd/2 is undecided and fails."""
    volts = np.asarray(volts, dtype=float)
    if np.any(np.abs(volts - vdd / 2) < margin * vdd):
        raise MeasureError("a logic level is undecided at a sampling time")
    return (volts > vdd / 2).astype(int)


def decode_codes(levels, vdd, margin=0.2):
    """Codes from rows of output voltages, most significant bit first. A row with an undecided bit
    gives NaN, which fails any window that includes it."""
    levels = np.atleast_2d(np.asarray(levels, dtype=float))
    decided = np.all(np.abs(levels - vdd / 2) >= margin * vdd, axis=1)
    codes = twos_complement((levels > vdd / 2).astype(int)).astype(float)
    codes[~decided] = np.nan
    return codes


def twos_complement(bits):
    """Integers from rows of bits, most significant bit first."""
    bits = np.atleast_2d(np.asarray(bits, dtype=int))
    width = bits.shape[1]
    if width < 2 or np.any((bits != 0) & (bits != 1)):
        raise MeasureError("bits must be 0 or 1, at least two of them")
    values = bits @ (1 << np.arange(width - 1, -1, -1))
    return np.where(values >= 1 << (width - 1), values - (1 << width), values)


def rising_edges(time, wave, threshold):
    """Times at which a waveform crosses the threshold upwards, interpolated."""
    time = _vector(time, "time", 2)
    wave = _vector(wave, "wave", 2)
    above = wave > threshold
    index = np.nonzero(~above[:-1] & above[1:])[0]
    fraction = (threshold - wave[index]) / (wave[index + 1] - wave[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def check_window(start, interval_set, latency):
    """A code window must start at least the pipeline latency after its interval was set."""
    if start < interval_set + latency:
        raise MeasureError(f"window starts at code {start}, before the pipeline latency of {latency} codes "
                           f"after the interval was set at code {interval_set}")


def window_mean(codes, start, length=24):
    codes = np.asarray(codes, dtype=float)
    if codes.ndim != 1 or start < 0 or start + length > codes.size:
        raise MeasureError(f"window {start} to {start + length} lies outside {codes.size} codes")
    window = _vector(codes[start:start + length], "codes in the window")
    return float(window.mean())


def fixed_slope_error(intervals, means):
    """Largest deviation of the means from the intervals after one common offset (slope held at 1)."""
    intervals = _vector(intervals, "intervals", 2)
    means = _vector(means, "means", 2)
    if intervals.size != means.size:
        raise MeasureError("intervals and means differ in length")
    deviation = means - intervals
    return float(np.max(np.abs(deviation - deviation.mean())))


def best_fit_error(intervals, means):
    """Largest deviation of the means from their least-squares line."""
    intervals = _vector(intervals, "intervals", 3)
    means = _vector(means, "means", 3)
    if intervals.size != means.size:
        raise MeasureError("intervals and means differ in length")
    slope, offset = np.polyfit(intervals, means, 1)
    return float(np.max(np.abs(means - (slope * intervals + offset))))


class WakeNotShown(MeasureError):
    """The record holds no wake that it can show: VALID never rose, or a loop was still moving
    within the record's last cycles."""


def settled_from(samples, tail=8, floor=0.02):
    """First index from which every sample stays inside the steady-state band: the range of the
    last tail samples, widened on each side by that range's width and by at least floor."""
    samples = _vector(samples, "samples", tail + 1)
    low, high = samples[-tail:].min(), samples[-tail:].max()
    margin = max(high - low, floor)
    outside = np.nonzero((samples < low - margin) | (samples > high + margin))[0]
    return int(outside[-1] + 1) if outside.size else 0


def wake_time(sample_times, v1, v2, valid_rise, enable_rise, tail=8):
    """Time from ENABLE to the later of VALID's first rise after it and the first sample from
    which V1 and V2 both stay in their steady-state bands to the end of the record. The record
    must show them in their bands for tail samples before the tail that sets the bands."""
    sample_times = _vector(sample_times, "sample_times", tail + 1)
    v1 = _vector(v1, "v1", tail + 1)
    v2 = _vector(v2, "v2", tail + 1)
    if not sample_times.size == v1.size == v2.size:
        raise MeasureError("sample_times, v1 and v2 differ in length")
    valid_rise = np.atleast_1d(np.asarray(valid_rise, dtype=float))
    valid_rise = valid_rise[valid_rise > enable_rise]
    if valid_rise.size == 0:
        raise WakeNotShown("VALID did not rise after ENABLE")
    # A loop that settles only inside the tail, or one that drifts, is not shown to stay settled.
    first = max(settled_from(v1, tail), settled_from(v2, tail))
    if first > sample_times.size - 2 * tail:
        raise WakeNotShown(f"V1 or V2 was outside its band less than {2 * tail} cycles before the end")
    return float(max(valid_rise[0], sample_times[first]) - enable_rise)


def average(time, wave, start, stop):
    """Time average of a waveform over [start, stop], by the trapezoid rule on the simulator's own steps."""
    time = _vector(time, "time", 2)
    wave = _vector(wave, "wave", 2)
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError(f"averaging window {start:.4g} to {stop:.4g} lies outside the record")
    inside = (time > start) & (time < stop)
    grid = np.concatenate(([start], time[inside], [stop]))
    values = np.concatenate((np.interp([start], time, wave), wave[inside], np.interp([stop], time, wave)))
    return float(np.trapezoid(values, grid) / (stop - start))


def d2_window_start(d2, first, length=24, searches=10, lag=3):
    """First window start, from first on, at which stage 2's decision before the window's first
    code equals the one after its last, so the D2 terms of the 24-code sum cancel. d2[j] is the
    decision of cycle j, and the code of cycle n carries the D2 difference of cycles n - lag + 1
    and n - lag."""
    d2 = _vector(d2, "d2")
    if np.any((d2 != 0) & (d2 != 1)):
        raise MeasureError("d2: decisions must be 0 or 1")
    if first < lag:
        raise MeasureError(f"a window start of {first} reaches before the first decision")
    for start in range(first, first + searches):
        if start + length - lag >= d2.size:
            break
        if d2[start - lag] == d2[start + length - lag]:
            return start
    raise MeasureError(f"no start from {first} in {searches} tries has equal D2 at both ends of its window")


def d2_end_correction(d2, start, length=24, lag=3, weight=4):
    """What stage 2's ends add back to a window's mean: its codes sum to the coarse codes plus D1
    less weight times the change of D2 across the window, so a window whose ends differ reads
    weight / length off. Zero for a window that the D2 rule chose."""
    d2 = _vector(d2, "d2")
    if start < lag or start + length - lag >= d2.size:
        raise MeasureError(f"the D2 decisions do not reach both ends of the window at {start}")
    return float(weight * (d2[start + length - lag] - d2[start - lag]) / length)


def stage1_steps(v1_after, v1_next, d1):
    """Unit and constant charge of stage 1 from its per-cycle V1 steps. v1_after follows the
    residual event (P0), v1_next is V1 before the next one, and d1 the units removed in between.
    The removal step is fitted as -(constant + d1 * unit); returns (unit, constant), in the volts
    of the inputs."""
    v1_after = _vector(v1_after, "v1_after", 2)
    v1_next = _vector(v1_next, "v1_next", 2)
    d1 = _vector(d1, "d1", 2)
    if not v1_after.size == v1_next.size == d1.size:
        raise MeasureError("the V1 samples and D1 differ in length")
    if np.unique(d1).size < 2:
        raise MeasureError("the unit needs events with two values of D1 or more")
    slope, intercept = np.polyfit(d1, v1_next - v1_after, 1)
    if not slope < 0:
        raise MeasureError(f"the removal step does not fall with D1 (slope {slope:.3g} V)")
    return float(-slope), float(-intercept)


def residual_offset(d1, residual, v1_start, v1_end, unit):
    """Effective residual offset c in units: the mean of D1 that balances stage 1 over the
    cycles, less the tap residual, with V1's net change over the same cycles counted as charge
    not yet removed."""
    d1 = _vector(d1, "d1", 2)
    if not unit > 0:
        raise MeasureError("the unit must be positive")
    if not -1 <= residual <= 2:
        raise MeasureError(f"a tap residual of {residual:.3f} lies outside -1 to 2 taps")
    return float(d1.mean() + (v1_end - v1_start) / (d1.size * unit) - residual)


# COMPARATORS
def crossings(time, wave, threshold):
    """Times at which a waveform crosses the threshold either way, interpolated."""
    time = _vector(time, "time", 2)
    wave = _vector(wave, "wave", 2)
    if time.size != wave.size:
        raise MeasureError("time and wave differ in length")
    above = wave > threshold
    index = np.nonzero(above[:-1] != above[1:])[0]
    fraction = (threshold - wave[index]) / (wave[index + 1] - wave[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def staircase_bracket(levels, bits):
    """Indices of the two steps of a rising staircase between which a comparator's output,
    one decision per step, goes from 0 to 1."""
    levels = _vector(levels, "levels", 2)
    bits = _vector(bits, "bits", 2)
    if levels.size != bits.size:
        raise MeasureError("levels and bits differ in length")
    if np.any(np.diff(levels) <= 0):
        raise MeasureError("levels do not rise at every step")
    if np.any((bits != 0) & (bits != 1)):
        raise MeasureError("bits must be 0 or 1")
    changes = np.nonzero(np.diff(bits))[0]
    if changes.size != 1:
        raise MeasureError(f"the output changes {changes.size} times across the staircase, not once")
    index = int(changes[0])
    if bits[index] != 0:
        raise MeasureError("the output falls as the input rises")
    return index, index + 1


def staircase_threshold(levels, bits):
    """Input at which a comparator's output rises, from one decision per level of a rising
    staircase: the midpoint of the two levels between which the output goes from 0 to 1."""
    below, above = staircase_bracket(levels, bits)
    levels = np.asarray(levels, dtype=float)
    return float((levels[below] + levels[above]) / 2)


def threshold_spread(thresholds, offsets):
    """Largest offset magnitude, and the smallest gap between neighbouring thresholds given in
    rising order (L, M, H); a negative gap means two thresholds cross."""
    thresholds = _vector(thresholds, "thresholds", 2)
    offsets = _vector(offsets, "offsets")
    return float(np.max(np.abs(offsets))), float(np.min(np.diff(thresholds)))


class WrongSelect(MeasureError):
    """A cycle's selects ended on another select than its comparator decisions are due to give."""


def d1_select(low, middle, high):
    """Index of the high select, SEL7 to SEL10, from the decisions of L, M and H: M decides
    first, H counts only with M high and L only with M low."""
    return (3 if high else 2) if middle else (1 if low else 0)


def select_settle(time, selects, start, stop, vdd, due):
    """Time from start to the last mid-supply crossing of any select before stop, or None when
    no select moves. Exactly one select must be high at stop, the one of index due."""
    time = _vector(time, "time", 2)
    selects = [_vector(wave, "select", 2) for wave in selects]
    if not selects:
        raise MeasureError("no selects")
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError(f"window {start:.4g} to {stop:.4g} lies outside the record")
    high = logic_levels([sample(time, wave, stop)[0] for wave in selects], vdd)
    if high.sum() != 1:
        raise MeasureError(f"{high.sum()} selects end high, not one")
    if high[due] != 1:
        raise WrongSelect(f"select {int(np.argmax(high))} ends high where select {due} is due")
    inside = time <= stop
    last = [edges[(edges > start) & (edges <= stop)] for edges in
            (crossings(time[inside], wave[inside], vdd / 2) for wave in selects)]
    last = [edges.max() for edges in last if edges.size]
    return float(max(last) - start) if last else None


def worst_settle(times):
    """Largest settle time of the cycles in which a select moved."""
    moved = [value for value in times if value is not None]
    if not moved:
        raise MeasureError("no select moved in any cycle")
    return float(max(_vector(moved, "settle times")))
