import math
from typing import NamedTuple

import numpy as np


class Crossing(NamedTuple):
    value: float
    flag: str


def _series(time, signal):
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal)
    if time.ndim != 1 or time.shape != signal.shape:
        raise ValueError("time and signal must be 1-D arrays of one length")
    if time.size < 2:
        raise ValueError("a waveform needs at least two samples")
    if not np.all(np.isfinite(time)) or not np.all(np.isfinite(signal)):
        raise ValueError("waveform holds nan or inf")
    if np.any(np.diff(time) <= 0):
        raise ValueError("time must rise strictly")
    return time, signal


def _slice(time, signal, start, stop):
    """Samples from start to stop, with the two ends interpolated onto the record."""
    # a window end computed from a period count may miss the record by rounding
    slack = 1e-9 * (stop - start)
    if time[0] - slack <= start < time[0]:
        start = time[0]
    if time[-1] < stop <= time[-1] + slack:
        stop = time[-1]
    if start < time[0] or stop > time[-1] or stop <= start:
        raise ValueError(f"window {start:g} to {stop:g} is not inside the record {time[0]:g} to {time[-1]:g}")
    inside = (time > start) & (time < stop)
    ends = np.interp([start, stop], time, signal.real)
    if np.iscomplexobj(signal):
        ends = ends + 1j * np.interp([start, stop], time, signal.imag)
    return (np.concatenate(([start], time[inside], [stop])),
            np.concatenate((ends[:1], signal[inside], ends[1:])))


def _trapezoid(signal, time):
    return np.sum((signal[1:] + signal[:-1]) * np.diff(time)) / 2


def whole_periods(start, stop, frequency):
    """End of the last whole period of frequency that fits between start and stop."""
    if frequency <= 0:
        raise ValueError("frequency must be positive")
    count = math.floor((stop - start) * frequency * (1 + 1e-9))
    if count < 1:
        raise ValueError(f"no whole period of {frequency:g} Hz between {start:g} and {stop:g}")
    return start + count / frequency


def period_mean(time, signal, start, stop, frequency):
    """Mean over the whole periods of frequency from start, trapezoid rule on the samples."""
    time, signal = _series(time, signal)
    end = whole_periods(start, stop, frequency)
    window_time, window_signal = _slice(time, signal, start, end)
    return _trapezoid(window_signal, window_time) / (end - start)


def fourier(time, signal, frequency, start, stop, harmonic=1):
    """Phasor X of a harmonic over whole periods, so that the signal holds Re(X exp(j w t)).

    Each step between samples is taken as a straight line and integrated exactly
    against the exponential, which keeps coarse or uneven transient steps accurate."""
    time, signal = _series(time, signal)
    end = whole_periods(start, stop, frequency)
    window_time, window_signal = _slice(time, signal, start, end)
    if harmonic == 0:
        return complex(_trapezoid(window_signal, window_time) / (end - start))

    omega = 2 * math.pi * frequency * harmonic
    left, right = window_time[:-1], window_time[1:]
    slope = np.diff(window_signal) / np.diff(window_time)
    offset = window_signal[:-1] - slope * left

    def antiderivative(t):
        return np.exp(-1j * omega * t) * ((offset + slope * t) / (-1j * omega) + slope / omega**2)

    integral = np.sum(antiderivative(right) - antiderivative(left))
    return complex(2 * integral / (end - start))


def thd_percent(time, signal, frequency, start, stop, harmonics=10):
    """Total harmonic distortion from harmonics 2 to harmonics, in percent of the fundamental."""
    if harmonics < 2:
        raise ValueError("at least the second harmonic is needed")
    fundamental = abs(fourier(time, signal, frequency, start, stop))
    if fundamental == 0:
        raise ValueError("no fundamental")
    power = sum(abs(fourier(time, signal, frequency, start, stop, k)) ** 2 for k in range(2, harmonics + 1))
    return 100 * math.sqrt(power) / fundamental


def level_at_thd(levels, thds, limit=1.0):
    """Input level at which THD reaches limit, log-log between the two points that straddle it.

    Returns the level and a flag: "interpolated"; "upper_bound" when even the lowest
    level is over the limit (the answer is at most the lowest level); "lower_bound"
    when the highest level is still under it (the answer is at least that level)."""
    levels = np.asarray(levels, dtype=float)
    thds = np.asarray(thds, dtype=float)
    if levels.ndim != 1 or levels.shape != thds.shape or levels.size == 0:
        raise ValueError("levels and THD values must be two lists of one length")
    if not (np.all(np.isfinite(levels)) and np.all(np.isfinite(thds))):
        raise ValueError("levels or THD values hold nan")
    if np.any(levels <= 0) or np.any(thds <= 0) or limit <= 0:
        raise ValueError("log-log interpolation needs positive levels and THD")
    order = np.argsort(levels)
    levels, thds = levels[order], thds[order]
    if np.any(np.diff(levels) == 0):
        raise ValueError("a level appears twice")

    if thds[0] >= limit:
        return Crossing(float(levels[0]), "upper_bound")
    for index in range(len(levels) - 1):
        if thds[index] < limit <= thds[index + 1]:
            low, high = np.log(levels[index:index + 2]), np.log(thds[index:index + 2])
            share = (math.log(limit) - high[0]) / (high[1] - high[0])
            return Crossing(float(math.exp(low[0] + share * (low[1] - low[0]))), "interpolated")
    return Crossing(float(levels[-1]), "lower_bound")


def _crossing_frequency(frequency, magnitude, index, level):
    """Log-log interpolation of the frequency where magnitude passes level between index and index+1."""
    f = np.log(frequency[index:index + 2])
    m = np.log(magnitude[index:index + 2])
    share = (math.log(level) - m[0]) / (m[1] - m[0])
    return float(math.exp(f[0] + share * (f[1] - f[0])))


def _sweep(frequency, response):
    frequency = np.asarray(frequency, dtype=float)
    magnitude = np.abs(np.asarray(response))
    if frequency.ndim != 1 or frequency.shape != magnitude.shape or frequency.size < 2:
        raise ValueError("frequency and response must be 1-D arrays of one length")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(magnitude))):
        raise ValueError("sweep holds nan or inf")
    if np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0):
        raise ValueError("frequency must be positive and rising")
    if np.any(magnitude <= 0):
        raise ValueError("response is zero somewhere")
    return frequency, magnitude


def midband_gain_db(frequency, response, at=None):
    """Gain in dB at frequency at (log interpolation), or the peak of the sweep."""
    frequency, magnitude = _sweep(frequency, response)
    if at is None:
        return float(20 * np.log10(magnitude.max()))
    if not frequency[0] <= at <= frequency[-1]:
        raise ValueError(f"{at:g} Hz lies outside the sweep")
    return float(20 * np.interp(math.log(at), np.log(frequency), np.log10(magnitude)))


def corners(frequency, response, at=None):
    """High-pass and low-pass -3 dB frequencies around the midband gain.

    The midband is the peak of the sweep, or the gain at frequency at. A corner
    that the sweep does not reach raises, because a guess would pass for a figure."""
    frequency, magnitude = _sweep(frequency, response)
    reference = 10 ** (midband_gain_db(frequency, magnitude, at) / 20)
    centre = int(np.argmax(magnitude)) if at is None else int(np.searchsorted(frequency, at))
    centre = min(centre, len(frequency) - 1)
    level = reference / math.sqrt(2)

    low = None
    for index in range(centre - 1, -1, -1):
        if magnitude[index] < level <= magnitude[index + 1]:
            low = _crossing_frequency(frequency, magnitude, index, level)
            break
    high = None
    for index in range(centre, len(frequency) - 1):
        if magnitude[index] >= level > magnitude[index + 1]:
            high = _crossing_frequency(frequency, magnitude, index, level)
            break
    if low is None or high is None:
        raise ValueError("the sweep does not reach both -3 dB corners")
    return low, high


def loop_gain_double_injection(v_in, v_out, i_in, i_out):
    """Loop gain from a voltage-injection run and a current-injection run at one break point.

    v_in and v_out are the voltages on the two sides of the series source in the
    voltage run (v_in on the side that feeds the amplifier input), i_in and i_out the
    currents in the current run (i_in flowing on into the amplifier input side,
    i_out arriving from the amplifier output side). With T_v = -v_out/v_in and
    T_i = -i_out/i_in the loop gain is (T_v T_i - 1)/(T_v + T_i + 2), which holds for
    a loop with reverse transmission and finite impedances on both sides of the break
    (Tian et al., "Striving for Small-Signal Stability")."""
    v_in, v_out, i_in, i_out = (np.asarray(x, dtype=complex) for x in (v_in, v_out, i_in, i_out))
    if not (v_in.shape == v_out.shape == i_in.shape == i_out.shape):
        raise ValueError("the four injection responses must have one length")
    if np.any(v_in == 0) or np.any(i_in == 0):
        raise ValueError("an injection response is zero")
    voltage_ratio = -v_out / v_in
    current_ratio = -i_out / i_in
    return (voltage_ratio * current_ratio - 1) / (voltage_ratio + current_ratio + 2)


def phase_margin(frequency, loop_gain):
    """Phase margin in degrees and unity-gain frequency of a loop gain T (closed loop 1/(1+T)).

    The first downward crossing of |T| = 1 is interpolated on log-log axes and the
    unwrapped phase linearly in log frequency."""
    frequency = np.asarray(frequency, dtype=float)
    loop_gain = np.asarray(loop_gain, dtype=complex)
    frequency, magnitude = _sweep(frequency, loop_gain)
    phase = np.degrees(np.unwrap(np.angle(loop_gain)))
    for index in range(len(frequency) - 1):
        if magnitude[index] >= 1 > magnitude[index + 1]:
            unity = _crossing_frequency(frequency, magnitude, index, 1.0)
            share = math.log(unity / frequency[index]) / math.log(frequency[index + 1] / frequency[index])
            angle = phase[index] + share * (phase[index + 1] - phase[index])
            return float(180 + angle), unity
    raise ValueError("the loop gain does not cross unity within the sweep")


def settling_time(time, waveforms, band, start, finals=None):
    """Time from start until every waveform stays within band of its final value.

    finals defaults to each waveform's last sample. A waveform that is still outside
    the band at the end of the record raises."""
    time = np.asarray(time, dtype=float)
    if not waveforms:
        raise ValueError("no waveform")
    if band <= 0:
        raise ValueError("band must be positive")
    if finals is None:
        finals = [np.asarray(waveform, dtype=float)[-1] for waveform in waveforms]
    if len(finals) != len(waveforms):
        raise ValueError("one final value per waveform")
    if not time[0] <= start < time[-1]:
        raise ValueError("start lies outside the record")

    latest = start
    for waveform, final in zip(waveforms, finals):
        _, waveform = _series(time, np.asarray(waveform, dtype=float))
        error = np.abs(waveform - final)
        if error[-1] > band:
            raise ValueError("a waveform has not settled by the end of the record")
        outside = np.nonzero((error > band) & (time >= start))[0]
        if outside.size == 0:
            continue
        last = outside[-1]
        share = (error[last] - band) / (error[last] - error[last + 1])
        latest = max(latest, time[last] + share * (time[last + 1] - time[last]))
    return float(latest - start)


def step_height(time, signal, edge, delay, before):
    """Signal at delay after edge, less the baseline at before ahead of the edge."""
    time, signal = _series(time, signal)
    if delay <= 0 or before <= 0:
        raise ValueError("delay and before must be positive")
    if edge - before < time[0] or edge + delay > time[-1]:
        raise ValueError("the step reading lies outside the record")
    baseline, reading = np.interp([edge - before, edge + delay], time, signal)
    return float(reading - baseline)


def edge_time(time, signal, threshold, after=None, rising=True):
    """First crossing of threshold (after time after), linearly interpolated."""
    time, signal = _series(time, signal)
    above = signal >= threshold if rising else signal <= threshold
    for index in range(len(time) - 1):
        if after is not None and time[index + 1] <= after:
            continue
        if not above[index] and above[index + 1]:
            share = (threshold - signal[index]) / (signal[index + 1] - signal[index])
            return float(time[index] + share * (time[index + 1] - time[index]))
    raise ValueError("no edge through the threshold")


def worst(values, highest=True):
    """Name and value of the largest (or smallest) of named figures."""
    if not values:
        raise ValueError("no values")
    for name, value in values.items():
        if value is None or not math.isfinite(value):
            raise ValueError(f"{name} has no finite value")
    pick = max if highest else min
    name = pick(values, key=values.get)
    return name, values[name]


def peak_deviation(time, signal, start, stop, reference):
    """Largest |signal - reference| between start and stop, sample ends interpolated."""
    time, signal = _series(time, signal)
    if not math.isfinite(reference):
        raise ValueError("reference must be finite")
    _, window = _slice(time, signal, start, stop)
    return float(np.max(np.abs(window - reference)))


def rfi_shift(channel_mv, rps_mv):
    """Input-referred carrier shift: the channel's own shift and the pseudo-resistor's, as magnitudes.

    The pseudo-resistor's part builds up far more slowly than the channel run, so the
    two cannot be summed with their signs: a negative part would hide a positive one."""
    for value in (channel_mv, rps_mv):
        if value is None or not math.isfinite(value):
            raise ValueError("a shift is missing or not finite")
    return abs(channel_mv) + abs(rps_mv)


def noise_shares(totals, total_name="inoise_total"):
    """Each device's share of an integrated noise power, largest first.

    totals maps ngspice's integrated noise vectors (total_name, total_name.DEVICE and
    total_name.DEVICE.SOURCE) to rms values; only whole devices are returned, as
    (device, rms, share of the total power)."""
    if total_name not in totals:
        raise ValueError(f"no {total_name} among the noise vectors")
    total = totals[total_name]
    if not math.isfinite(total) or total <= 0:
        raise ValueError("the total noise is not a positive number")
    prefix = total_name + "."
    devices = {}
    names = set(totals)
    for name, value in totals.items():
        if not name.startswith(prefix):
            continue
        device = name[len(prefix):]
        # a device's own sources (.id, .1overf, .rg ...) sit one level below it
        parent = prefix + device.rsplit(".", 1)[0]
        if "." in device and parent in names:
            continue
        devices[device] = value
    if not devices:
        raise ValueError("no per-device noise vectors")
    shares = [(device, value, (value / total) ** 2) for device, value in devices.items()]
    return sorted(shares, key=lambda item: item[1], reverse=True)


def zero_crossing(points):
    """Where a function given at (x, y) points crosses zero, linear between the two straddling points.

    Returns a Crossing whose flag is "interpolated", or "below" / "above" when every y
    has one sign and the zero lies beyond the first or the last x (the value is then
    that end point). Two or more sign changes raise."""
    if len(points) < 2:
        raise ValueError("at least two points are needed")
    points = sorted((float(x), float(y)) for x, y in points)
    xs = [x for x, _ in points]
    ys = [y for _, y in points]
    if not all(math.isfinite(v) for v in xs + ys):
        raise ValueError("a point is not finite")
    if len(set(xs)) != len(xs):
        raise ValueError("an x value appears twice")
    changes = [index for index in range(len(ys) - 1) if ys[index] == 0 or ys[index] * ys[index + 1] < 0]
    if ys[-1] == 0:
        changes.append(len(ys) - 1)
    if len(changes) > 1:
        raise ValueError("the function crosses zero more than once")
    if changes:
        index = changes[0]
        if ys[index] == 0:
            return Crossing(xs[index], "interpolated")
        share = ys[index] / (ys[index] - ys[index + 1])
        return Crossing(xs[index] + share * (xs[index + 1] - xs[index]), "interpolated")
    # one sign throughout: the zero lies past the end where |y| is smaller
    if abs(ys[0]) < abs(ys[-1]):
        return Crossing(xs[0], "below")
    return Crossing(xs[-1], "above")


def range_at_thd(crossing, lowest_thd, limit=1.0):
    """Input range from a level_at_thd crossing.

    When even the lowest level is over the limit, the range is extrapolated below it
    with third-order distortion, which grows with the square of the level."""
    if crossing.flag == "upper_bound":
        if not math.isfinite(lowest_thd) or lowest_thd < limit:
            raise ValueError("an upper bound needs the THD of the lowest level, at or over the limit")
        return crossing.value * math.sqrt(limit / lowest_thd)
    if crossing.flag in ("interpolated", "lower_bound"):
        return crossing.value
    raise ValueError(f"unknown crossing flag {crossing.flag!r}")


def test_mode_error(rise, fall, through, step):
    """Test-mode gain against the gain through the electrodes, in percent of the latter.

    rise and fall are the output steps of the positive and negative test steps, through
    the output step of an electrode step of the same size; all three are signed, so a
    test path of the wrong sign shows as an error near 200 %."""
    if step <= 0:
        raise ValueError("the step must be positive")
    if rise * fall >= 0:
        raise ValueError("the two test steps must move the output in opposite directions")
    if through == 0:
        raise ValueError("the electrode step did not move the output")
    test_gain = (rise - fall) / 2 / step
    electrode_gain = through / step
    return test_gain, electrode_gain, 100 * abs(test_gain - electrode_gain) / abs(electrode_gain)


def largest_magnitude(values):
    """Name and signed value of the figure with the largest magnitude."""
    if not values:
        raise ValueError("no values")
    for name, value in values.items():
        if value is None or not math.isfinite(value):
            raise ValueError(f"{name} has no finite value")
    name = max(values, key=lambda key: abs(values[key]))
    return name, values[name]


def mirror_mismatch_percent(first, second):
    """How far two mirror-image entries disagree in magnitude, over the larger one."""
    for value in (first, second):
        if value is None or not math.isfinite(value):
            raise ValueError("an entry is missing or not finite")
    larger = max(abs(first), abs(second))
    if larger == 0:
        raise ValueError("both entries are zero")
    return 100 * abs(abs(first) - abs(second)) / larger


def mean_current_null(levels, means):
    """Inner voltage at which a device's mean current crosses zero, from its means at rising levels.

    The mean current is close to exponential in the inner voltage, so a parabola through the
    bracket and its nearer neighbour refines the straight-line crossing."""
    levels = np.asarray(levels, dtype=float)
    means = np.asarray(means, dtype=float)
    if levels.ndim != 1 or levels.shape != means.shape or levels.size < 2:
        raise ValueError("levels and means must be 1-D, of one length, at least two")
    if not (np.all(np.isfinite(levels)) and np.all(np.isfinite(means))):
        raise ValueError("levels or means hold nan or inf")
    if np.any(np.diff(levels) <= 0):
        raise ValueError("the levels must rise")

    exact = np.flatnonzero(means == 0)
    if exact.size == 1:
        return float(levels[exact[0]])
    signs = np.sign(means)
    changes = np.flatnonzero(signs[:-1] * signs[1:] < 0)
    if changes.size != 1:
        raise ValueError(f"the mean current changes sign {changes.size} times over the levels, not once")
    index = changes[0]
    low, high = means[index], means[index + 1]
    zero = levels[index] + (levels[index + 1] - levels[index]) * low / (low - high)

    if len(levels) >= 3:
        nearer_low = abs(zero - levels[index]) < abs(zero - levels[index + 1])
        third = index - 1 if index > 0 and (index + 2 >= len(levels) or nearer_low) else index + 2
        picks = sorted((index, index + 1, third))
        curve = np.polyfit(levels[picks] - levels[index], means[picks], 2)
        roots = np.roots(curve) + levels[index]
        inside = [root.real for root in roots
                  if abs(root.imag) < 1e-12 and levels[index] <= root.real <= levels[index + 1]]
        if len(inside) == 1:
            zero = inside[0]
    return float(zero)


def _running_integral(time, signal, omega):
    """Integral of signal exp(-j omega t) from the first sample, at any times inside the record.

    Each step between samples is a straight line and is integrated exactly, as in fourier."""
    left = time[:-1]
    slope = np.diff(signal) / np.diff(time)
    offset = signal[:-1] - slope * left

    def piece(index, t):
        if omega == 0:
            return offset[index] * t + slope[index] * t**2 / 2
        return np.exp(-1j * omega * t) * ((offset[index] + slope[index] * t) / (-1j * omega) + slope[index] / omega**2)

    steps = np.arange(time.size - 1)
    cumulative = np.concatenate(([0], np.cumsum(piece(steps, time[1:]) - piece(steps, left))))

    def at(t):
        index = np.clip(np.searchsorted(time, t, side="right") - 1, 0, time.size - 2)
        return cumulative[index] + piece(index, t) - piece(index, time[index])

    return at


def window_phasors(time, signal, frequency, ends, harmonic=1):
    """Phasor of a harmonic (harmonic 0: the mean) over the one period that ends at each of ends."""
    time, signal = _series(time, np.asarray(signal, dtype=float))
    if frequency <= 0:
        raise ValueError("frequency must be positive")
    ends = np.asarray(ends, dtype=float)
    period = 1 / frequency
    if ends.size == 0 or ends.min() - period < time[0] - 1e-9 * period or ends.max() > time[-1]:
        raise ValueError("every window must lie inside the record")
    integral = _running_integral(time, signal, 2 * math.pi * frequency * harmonic)
    starts = np.maximum(ends - period, time[0])
    total = (integral(ends) - integral(starts)) / period
    return total if harmonic == 0 else 2 * total


def settled_from(ends, values, final, band):
    """First window end from which every later value lies within band of final.

    values may be complex (phasors); the distance is then the magnitude of the difference.
    A last value outside the band raises: the record ends before the settling."""
    ends = np.asarray(ends, dtype=float)
    values = np.asarray(values)
    if ends.ndim != 1 or ends.shape != values.shape or ends.size == 0:
        raise ValueError("ends and values must be 1-D arrays of one length")
    if band <= 0:
        raise ValueError("band must be positive")
    outside = np.flatnonzero(np.abs(values - final) > band)
    if outside.size == 0:
        return float(ends[0])
    if outside[-1] == ends.size - 1:
        raise ValueError("the last window is still outside the band")
    return float(ends[outside[-1] + 1])


def final_value(time, signal, span, drift, frequency=None):
    """Mean (or phasor at frequency) over the last span of the record, checked against the span before.

    The two readings may differ by at most drift (a magnitude, relative to the last reading
    for a phasor); a record that is still moving raises, so no final value is taken from it."""
    time, signal = _series(time, np.asarray(signal, dtype=float))
    if span <= 0 or drift <= 0:
        raise ValueError("span and drift must be positive")
    stop = time[-1]
    if stop - 2 * span < time[0]:
        raise ValueError("the record is shorter than two spans")
    if frequency is None:
        readings = [period_mean(time, signal, begin, begin + span, 1 / span) for begin in (stop - 2 * span, stop - span)]
        change = abs(readings[1] - readings[0])
    else:
        readings = [fourier(time, signal, frequency, begin, begin + span) for begin in (stop - 2 * span, stop - span)]
        if readings[1] == 0:
            raise ValueError("the signal carries no tone at the end of the record")
        change = abs(readings[1] - readings[0]) / abs(readings[1])
    if change > drift:
        raise ValueError(f"the record still moves by {change:.3g} over its last span")
    return readings[1]
