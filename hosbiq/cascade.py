"""Figures of the fourth-order cascade: its -3 dB frequency, both sections' poles, and currents from transients."""
import numpy as np

from .measure import MeasureError, check_dc_gain, db, fit_biquad

FIT_SPAN = 2.0
FIT_ROUNDS = 5
# the stages' own high poles act below the corner as a delay, searched on this grid
DELAYS_S = np.linspace(0, 3e-9, 61)


def corner_frequency(frequency, response, level_db=-3.0):
    """The first frequency where the gain falls level_db below the DC gain, interpolated on a log scale."""
    frequency = np.asarray(frequency, dtype=float)
    order = np.argsort(frequency)
    frequency, gain = frequency[order], db(np.asarray(response)[order])
    relative = gain - check_dc_gain(frequency, np.asarray(response)[order])
    below = np.nonzero(relative < level_db)[0]
    if len(below) == 0 or below[0] == 0:
        raise MeasureError(f"the response never falls {-level_db:g} dB inside the sweep")
    index = below[0]
    share = (level_db - relative[index - 1]) / (relative[index] - relative[index - 1])
    return float(np.exp(np.log(frequency[index - 1]) + share * np.log(frequency[index] / frequency[index - 1])))


def fit_sections(frequency, first, second):
    """Pole frequency (Hz) and Q of each section from its own response: the first from the input to the
    sections' junction, the second from the junction to the output."""
    return fit_biquad(frequency, first), fit_biquad(frequency, second)


def fit_fourth_order(frequency, response):
    """Pole frequencies (Hz) and Qs of the two sections of a fourth-order low-pass with a small excess delay.

    H = g exp(-s tau) / D(s) with D a real quartic in s, fitted to the complex response up to FIT_SPAN times the
    -3 dB frequency by Sanathanan-Koerner iteration for each delay of DELAYS_S, keeping the delay of least relative
    error. The delay takes up the phase of the stages' own high poles, which would otherwise move the sections'
    fitted poles. Returns ((f_low_q, q_low), (f_high_q, q_high)), the section of lower Q first, whichever order the
    sections come in.
    """
    frequency = np.asarray(frequency, dtype=float)
    response = np.asarray(response, dtype=complex)
    if len(frequency) < 12 or np.any(frequency <= 0) or not np.all(np.isfinite(response)):
        raise MeasureError("too few points, a frequency that is not positive, or a value that is not finite")
    corner = corner_frequency(frequency, response)
    chosen = frequency <= FIT_SPAN * corner
    if chosen.sum() < 10:
        raise MeasureError(f"fewer than 10 points below {FIT_SPAN} times the -3 dB frequency")

    # s in units of the corner keeps the equations well scaled
    s = 1j * frequency[chosen] / corner
    omega = 2 * np.pi * frequency[chosen]
    powers = np.vstack([s ** power for power in range(1, 5)]).T
    best = None
    for delay in DELAYS_S:
        delayed = response[chosen] * np.exp(1j * omega * delay)
        weight = np.ones(len(s))
        for _ in range(FIT_ROUNDS):
            # H exp(s tau) (1 + d1 s + ... + d4 s^4) - g = 0, each row divided by the last round's |D|
            rows = np.hstack([delayed[:, None] * powers, -np.ones((len(s), 1))]) / weight[:, None]
            target = -delayed / weight
            solution = np.linalg.lstsq(np.vstack([rows.real, rows.imag]),
                                       np.concatenate([target.real, target.imag]), rcond=None)[0]
            denominator = np.concatenate([[1.0], solution[:4]])
            weight = np.abs(np.polyval(denominator[::-1], s))
        error = np.sum(np.abs(solution[4] / (np.polyval(denominator[::-1], s) * delayed) - 1) ** 2)
        if best is None or error < best[0]:
            best = (error, denominator)
    denominator = best[1]
    if denominator[4] <= 0:
        raise MeasureError("the fit is not a fourth-order low-pass")

    poles = np.roots(denominator[::-1]) * 2 * np.pi * corner
    if np.any(poles.real >= 0):
        raise MeasureError("the fit has a pole that is not in the left half-plane")
    sections = [(abs(pole), abs(pole) / (-2 * pole.real)) for pole in poles if pole.imag > 1e-9 * abs(pole)]
    real_poles = [pole.real for pole in poles if abs(pole.imag) <= 1e-9 * abs(pole)]
    if len(real_poles) == 2:
        # two real poles make one section of Q at most 0.5
        product, total = real_poles[0] * real_poles[1], -(real_poles[0] + real_poles[1])
        sections.append((np.sqrt(product), np.sqrt(product) / total))
    elif real_poles:
        raise MeasureError(f"the fit gives {len(real_poles)} real poles, which pair into no two sections")
    if len(sections) != 2:
        raise MeasureError("the fit does not give two sections")
    sections.sort(key=lambda section: section[1])
    return tuple((float(omega_0 / (2 * np.pi)), float(q)) for omega_0, q in sections)


def mean_between(time, value, start, stop):
    """The time average of value from start to stop, refused where the data do not cover that span."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if len(time) < 2 or start < time[0] or stop > time[-1] or stop <= start:
        raise MeasureError(f"the data cover {time[0] if len(time) else 0:g} to "
                           f"{time[-1] if len(time) else 0:g} s, not {start:g} to {stop:g} s")
    if not np.all(np.isfinite(value)):
        raise MeasureError("a value that is not finite")
    grid = np.linspace(start, stop, 2001)
    return float(np.mean(np.interp(grid, time, value)))


def power_down_current(time, current, pd, threshold, settle=10e-6, window=1e-6):
    """The supply current averaged over the last `window` of the first span with pd high.

    The span must last `settle` plus `window`, so the bias has gone and only leakage is left.
    """
    time = np.asarray(time, dtype=float)
    high = np.asarray(pd, dtype=float) > threshold
    if not high.any():
        raise MeasureError("pd never rises")
    first = int(np.argmax(high))
    rest = np.nonzero(~high[first:])[0]
    end = time[first + rest[0]] if len(rest) else time[-1]
    if end - time[first] < settle + window:
        raise MeasureError(f"pd is high for {end - time[first]:g} s, less than {settle + window:g} s")
    return mean_between(time, current, end - window, end)
