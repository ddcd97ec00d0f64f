"""Figures of the filter from simulated waveforms and spectra."""
import numpy as np


class MeasureError(Exception):
    """A response that gives no trustworthy figure."""


DC_GAIN_WINDOW_DB = (-1.0, 0.5)
FIT_SPAN = 1.5


def db(value):
    return 20 * np.log10(np.abs(value))


def check_dc_gain(frequency, response):
    """The gain at the lowest frequency in dB, refused outside the window that a working filter gives."""
    low, high = DC_GAIN_WINDOW_DB
    order = np.argsort(frequency)
    gain = float(db(np.asarray(response)[order][0]))
    if not low <= gain <= high:
        raise MeasureError(f"DC gain {gain:.2f} dB lies outside {low} to {high} dB: the filter is not working")
    return gain


def fit_biquad(frequency, response):
    """f0 (Hz) and Q of a second-order low-pass, by a least-squares fit of 1/|H|^2 to a quadratic in w^2.

    Only points below FIT_SPAN times f0 are fitted, so f0 is estimated first and the fit repeated.
    """
    frequency = np.asarray(frequency, dtype=float)
    response = np.asarray(response)
    check_dc_gain(frequency, response)
    if len(frequency) < 5 or np.any(frequency <= 0):
        raise MeasureError("too few points, or a frequency that is not positive")
    magnitude = np.abs(response)
    below = magnitude < magnitude[np.argmin(frequency)] / np.sqrt(2)
    if not below.any():
        raise MeasureError("the response never falls 3 dB: no pole in the sweep")
    f0 = frequency[np.argmax(below)]

    for _ in range(4):
        chosen = frequency <= FIT_SPAN * f0
        if chosen.sum() < 5:
            raise MeasureError("fewer than 5 points below 1.5 f0")
        # x in units of the current estimate keeps the normal equations well scaled
        x = (frequency[chosen] / f0) ** 2
        y = 1 / magnitude[chosen] ** 2
        # relative weights, so the flat passband and the skirt count alike
        matrix = np.vstack([np.ones_like(x), x, x ** 2]).T / y[:, None]
        a, b, c = np.linalg.lstsq(matrix, np.ones_like(y), rcond=None)[0]
        if a <= 0 or c <= 0:
            raise MeasureError("the fit is not a low-pass biquad")
        ratio = (a / c) ** 0.25
        inverse_q_squared = 2 + b * ratio ** 2 / a
        if inverse_q_squared <= 0:
            raise MeasureError("the fit gives no real Q")
        f0 *= ratio
    return float(f0), float(1 / np.sqrt(inverse_q_squared))


def peaking_db(frequency, response):
    """The largest gain above the DC gain, in dB (zero for a response that never rises)."""
    gain = check_dc_gain(frequency, response)
    return max(0.0, float(np.max(db(response))) - gain)


def rejection_db(frequency, response, at):
    """Attenuation at frequency `at` relative to DC, in dB, interpolated on a log scale."""
    frequency = np.asarray(frequency, dtype=float)
    if not frequency.min() <= at <= frequency.max():
        raise MeasureError(f"{at:g} Hz lies outside the sweep")
    gain = check_dc_gain(frequency, response)
    order = np.argsort(frequency)
    there = np.interp(np.log(at), np.log(frequency[order]), db(np.asarray(response)[order]))
    return float(gain - there)


def group_delay(frequency, response):
    """Group delay (s), -d(phase)/d(omega), by central differences on the grid given."""
    frequency = np.asarray(frequency, dtype=float)
    phase = np.unwrap(np.angle(np.asarray(response)))
    return -np.gradient(phase, 2 * np.pi * frequency)


def resample(time, value, start, stop, count):
    """count uniform samples of a waveform on [start, stop)."""
    time = np.asarray(time, dtype=float)
    if start < time[0] or stop > time[-1] * (1 + 1e-9):
        raise MeasureError(f"the window {start:g} to {stop:g} s is not inside the run ({time[0]:g} to {time[-1]:g} s)")
    if np.any(np.diff(time) < 0):
        raise MeasureError("time runs backwards")
    grid = start + (stop - start) * np.arange(count) / count
    return np.interp(grid, time, np.asarray(value, dtype=float))


def harmonics(time, value, frequency, periods=8, count=8192, highest=9, stop=None):
    """Complex amplitudes (peak) of the fundamental and its harmonics up to `highest`, by a coherent DFT over
    the `periods` periods that end at `stop` (the end of the run by default)."""
    stop = float(time[-1]) if stop is None else stop
    samples = resample(time, value, stop - periods / frequency, stop, count)
    spectrum = np.fft.rfft(samples) * 2 / count
    bins = [periods * order for order in range(1, highest + 1)]
    if bins[-1] >= len(spectrum):
        raise MeasureError("too few samples for the harmonics asked for")
    return spectrum[bins]


def thd_db(time, value, frequency, periods=8, highest=9):
    """Total harmonic distortion in dB, harmonics 2 to `highest` over the fundamental."""
    amplitudes = np.abs(harmonics(time, value, frequency, periods, highest=highest))
    if amplitudes[0] <= 0:
        raise MeasureError("no fundamental")
    return float(20 * np.log10(np.sqrt(np.sum(amplitudes[1:] ** 2)) / amplitudes[0]))


def tone_gain_db(time, output, reference, frequency, periods=8, stop=None):
    """Gain of the fundamental from reference to output, in dB."""
    out = harmonics(time, output, frequency, periods, highest=1, stop=stop)[0]
    into = harmonics(time, reference, frequency, periods, highest=1, stop=stop)[0]
    if abs(into) == 0:
        raise MeasureError("no tone at the input")
    return float(db(out / into))


def check_dc_follow(time, output, reference, frequency, periods=8, tolerance=0.1):
    """The output's mean less the input's over the last periods, refused beyond tolerance: a filter left in a dead
    operating point does not follow its input's DC."""
    stop = float(time[-1])
    start = stop - periods / frequency
    offset = float(np.mean(resample(time, output, start, stop, 4096)) - np.mean(resample(time, reference, start, stop, 4096)))
    if abs(offset) > tolerance:
        raise MeasureError(f"the output sits {offset * 1e3:.0f} mV off the input's DC: the filter is not working")
    return offset


def wake_error_db(time, output, reference, frequency, steady_start, event, after=5e-6, span=1e-6, periods=4):
    """Worst change of a tone's gain, read in slices of `periods` periods over `span` from `after` past the
    event, against its gain over the same number of periods from `steady_start`."""
    start = event + after
    if time[-1] * (1 + 1e-9) < start + span:
        raise MeasureError(f"the run ends at {time[-1]:g} s, before its window ends at {start + span:g} s")
    length = periods / frequency
    steady = tone_gain_db(time, output, reference, frequency, periods, stop=steady_start + length)
    slices = int(round(span / length))
    gains = [tone_gain_db(time, output, reference, frequency, periods, stop=start + (index + 1) * length)
             for index in range(slices)]
    return steady, gains, max(abs(gain - steady) for gain in gains)


def integrated_noise(frequency, density, start, stop):
    """RMS of a noise density (units/rtHz) integrated from start to stop (Hz), trapezoidal in frequency."""
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if frequency.min() > start * (1 + 1e-9) or frequency.max() < stop * (1 - 1e-9):
        raise MeasureError(f"the spectrum spans {frequency.min():g} to {frequency.max():g} Hz, not {start:g} to {stop:g} Hz")
    if np.any(density < 0):
        raise MeasureError("a noise density is negative")
    order = np.argsort(frequency)
    frequency, power = frequency[order], density[order] ** 2
    # the band edges are interpolated on log axes, so the sweep's own grid need not land on them
    edges = np.interp(np.log([start, stop]), np.log(frequency), np.log(np.maximum(power, 1e-300)))
    inside = (frequency > start) & (frequency < stop)
    grid = np.concatenate([[start], frequency[inside], [stop]])
    values = np.concatenate([[np.exp(edges[0])], power[inside], [np.exp(edges[1])]])
    return float(np.sqrt(np.trapezoid(values, grid)))


def settle_time(time, value, reference, after, tolerance=0.01):
    """Time from `after` until value last entered the band of `tolerance` around reference, for good.

    A waveform that ends outside the band has not settled: the whole run length is returned.
    """
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if reference == 0:
        raise MeasureError("a reference of zero has no band")
    outside = np.abs(value - reference) > tolerance * abs(reference)
    if outside[-1]:
        return float(time[-1])
    if not outside.any():
        return 0.0
    last = np.nonzero(outside)[0][-1]
    return max(0.0, float(time[last + 1]) - after)


def loop_gain_tian(voltage_run, current_run):
    """Loop gain at a break point from two AC runs (Tian's double injection, Middlebrook's combination).

    voltage_run: (v_driver, v_load) with the series probe driven; current_run: (i_probe, i_injected), where
    i_probe flows from the driver side to the load side and i_injected enters the driver side.
    """
    v_driver, v_load = (np.asarray(part) for part in voltage_run)
    i_probe, i_injected = (np.asarray(part) for part in current_run)
    voltage_ratio = -v_driver / v_load
    current_ratio = (i_injected - i_probe) / i_probe
    return (voltage_ratio * current_ratio - 1) / (voltage_ratio + current_ratio + 2)


def phase_margin(frequency, loop_gain):
    """Phase margin in degrees and unity-gain frequency in Hz of a loop gain T (negative feedback: 1 + T)."""
    frequency = np.asarray(frequency, dtype=float)
    magnitude = np.abs(loop_gain)
    if magnitude[0] <= 1:
        raise MeasureError(f"loop gain {magnitude[0]:.3g} at the lowest frequency: no unity crossing")
    crossing = np.nonzero(magnitude < 1)[0]
    if not len(crossing):
        raise MeasureError("the loop gain never falls below one in the sweep")
    high = crossing[0]
    low = high - 1
    share = np.log(magnitude[low]) / (np.log(magnitude[low]) - np.log(magnitude[high]))
    unity = np.exp(np.log(frequency[low]) + share * (np.log(frequency[high]) - np.log(frequency[low])))
    phase = np.unwrap(np.angle(loop_gain))
    phase -= 2 * np.pi * np.round(phase[0] / (2 * np.pi))
    at_unity = phase[low] + share * (phase[high] - phase[low])
    return float(180 + np.degrees(at_unity)), float(unity)


def worst(values, limit):
    """The value nearest to failing: the largest against a 'max' limit, the smallest against a 'min' limit."""
    values = [float(value) for value in values]
    if not values:
        raise MeasureError("no values to choose from")
    if any(np.isnan(values)):
        raise MeasureError("a value is not a number")
    if limit == "max":
        return max(values)
    if limit == "min":
        return min(values)
    raise ValueError(f"limit is 'max' or 'min', not {limit!r}")
