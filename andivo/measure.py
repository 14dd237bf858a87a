"""Pulse, noise and settling measurements on simulated waveforms."""

import numpy as np
from scipy.optimize import least_squares

from andivo.shapes import ELECTRON, delta


class MeasurementError(ValueError):
    """A waveform that cannot be measured."""


def check_waveform(time, value, points=16):
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape:
        raise MeasurementError("time and value differ in shape")
    if time.size < points:
        raise MeasurementError(f"only {time.size} points")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise MeasurementError("waveform holds NaN or infinity")
    if np.any(np.diff(time) <= 0):
        raise MeasurementError("time is not increasing")
    return time, value


def baseline(time, value, start, stop):
    time, value = check_waveform(time, value)
    window = (time >= start) & (time <= stop)
    if np.count_nonzero(window) < 2:
        raise MeasurementError(f"no baseline samples between {start} and {stop}")
    return float(np.mean(value[window]))


def slope(time, value, start, stop):
    """Straight-line slope of value between start and stop, in units per second."""
    time, value = check_waveform(time, value)
    window = (time >= start) & (time <= stop)
    if np.count_nonzero(window) < 3:
        raise MeasurementError(f"no slope samples between {start} and {stop}")
    return float(np.polyfit(time[window] - start, value[window], 1)[0])


def peak(time, value, base, start, stop, sign=-1):
    """Time and height of the extreme of sign after start, refined by a parabola."""
    time, value = check_waveform(time, value)
    window = np.flatnonzero((time >= start) & (time <= stop))
    if window.size < 3:
        raise MeasurementError("no samples in the peak window")
    excursion = sign * (value[window] - base)
    index = int(window[np.argmax(excursion)])
    height = sign * (value[index] - base)
    if height <= 0:
        raise MeasurementError("no pulse of the expected sign")
    if 0 < index < time.size - 1:
        t0, t1, t2 = time[index - 1:index + 2]
        y0, y1, y2 = sign * (value[index - 1:index + 2] - base)
        denom = (t0 - t1) * (t0 - t2) * (t1 - t2)
        A = (t2 * (y1 - y0) + t1 * (y0 - y2) + t0 * (y2 - y1)) / denom
        B = (t2**2 * (y0 - y1) + t1**2 * (y2 - y0) + t0**2 * (y1 - y2)) / denom
        if A < 0:
            tv = -B / (2 * A)
            if t0 <= tv <= t2:
                C = y1 - A * t1**2 - B * t1
                return float(tv), float(A * tv**2 + B * tv + C)
    return float(time[index]), float(height)


def fit_impulse(time, value, base, start, stop, sign=-1, guess_tau=150e-9):
    """Fit base + sign*K*delta(t - t0, a) with K, a and t0 free. Returns K, a, t0, rms residual."""
    time, value = check_waveform(time, value)
    window = (time >= start) & (time <= stop)
    if np.count_nonzero(window) < 8:
        raise MeasurementError("too few samples to fit")
    t = time[window]
    y = sign * (value[window] - base)
    height = float(np.max(y))
    if height <= 0:
        raise MeasurementError("no pulse of the expected sign to fit")
    t_peak = float(t[np.argmax(y)])
    a0 = 1.0 / guess_tau
    x0 = [height / delta(np.pi / 2 / a0, a0), a0 * 1e-6, (t_peak - np.pi / 2 / a0) * 1e6]

    def residual(p):
        return p[0] * delta(t - p[2] * 1e-6, p[1] * 1e6) - y

    result = least_squares(residual, x0, x_scale=[height, 1.0, 0.1], method="lm")
    if not result.success:
        raise MeasurementError(f"fit failed: {result.message}")
    amplitude, a, t0 = result.x[0], result.x[1] * 1e6, result.x[2] * 1e-6
    if a <= 0 or amplitude <= 0:
        raise MeasurementError("fit gave a non-physical pulse")
    rms = float(np.sqrt(np.mean(result.fun**2)))
    return float(amplitude), float(a), float(t0), rms


def value_at(time, value, when):
    time, value = check_waveform(time, value)
    if when < time[0] or when > time[-1]:
        raise MeasurementError(f"{when} s is outside the waveform")
    return float(np.interp(when, time, value))


def tail_ratio(time, value, base, t_peak, height, delay=2e-6):
    """Magnitude of the departure from base at delay after the peak, as a share of the peak."""
    if height <= 0:
        raise MeasurementError("peak height must be positive")
    return abs(value_at(time, value, t_peak + delay) - base) / height


def second_extremum(time, value, base, t_peak, height, sign=-1, span=3e-6, step=10e-9):
    """First extremum after the peak's return: (delay after the peak, share of the peak), or None.

    A share below zero is an undershoot; above zero, a second hump of the pulse's own sign.
    """
    if height <= 0:
        raise MeasurementError("peak height must be positive")
    time, value = check_waveform(time, value)
    if t_peak + span > time[-1]:
        raise MeasurementError(f"the record ends before {span} s after the peak")

    # resample on a coarse grid so that the solver's steps make no false extremum
    grid = np.arange(t_peak, t_peak + span, step)
    excursion = sign * (np.interp(grid, time, value) - base) / height
    rising = np.diff(excursion) > 0

    # first turn from falling to rising, then, above zero, the next turn back
    turns = np.flatnonzero(rising[1:] & ~rising[:-1]) + 1
    if turns.size == 0:
        return None
    index = int(turns[0])
    if excursion[index] >= 0:
        falls = np.flatnonzero(~rising[index:])
        if falls.size == 0:
            return None
        index += int(falls[0])
    return float(grid[index] - t_peak), float(excursion[index])


def settling_time(time, value, start, band, final=None):
    """Time after start when value last leaves final +- band (final defaults to the last sample)."""
    time, value = check_waveform(time, value)
    if final is None:
        final = float(value[-1])
    outside = np.flatnonzero((time >= start) & (np.abs(value - final) > band))
    if outside.size == 0:
        return 0.0
    last = int(outside[-1])
    if last == time.size - 1:
        raise MeasurementError("never settles within the record")
    return float(time[last + 1] - start)


def integrate_noise(frequency, density):
    """rms value of a one-sided spectral density in units per root hertz."""
    frequency, density = check_waveform(frequency, density, points=4)
    if np.any(density < 0):
        raise MeasurementError("negative noise density")
    return float(np.sqrt(np.trapezoid(density**2, frequency)))


def enc_electrons(rms_volts, gain_volts_per_coulomb):
    if gain_volts_per_coulomb <= 0 or rms_volts < 0:
        raise MeasurementError("gain must be positive and noise non-negative")
    return rms_volts / gain_volts_per_coulomb / ELECTRON


def nonlinearity(charges, heights):
    """Largest departure from the best straight line, as a share of the full-scale height."""
    charges = np.asarray(charges, dtype=float)
    heights = np.asarray(heights, dtype=float)
    if charges.size < 3 or charges.shape != heights.shape:
        raise MeasurementError("need at least three points of equal count")
    if not (np.all(np.isfinite(charges)) and np.all(np.isfinite(heights))):
        raise MeasurementError("nonlinearity points hold NaN")
    slope, offset = np.polyfit(charges, heights, 1)
    full_scale = slope * np.max(charges) + offset
    if full_scale <= 0:
        raise MeasurementError("full scale is not positive")
    return float(np.max(np.abs(heights - (slope * charges + offset))) / full_scale)


def worst(values, sense="max"):
    """Name and value of the worst corner: the largest for a max limit, the smallest for a min."""
    if not values:
        raise MeasurementError("no corners")
    for name, value in values.items():
        if value is None or not np.isfinite(value):
            raise MeasurementError(f"corner {name} has no value")
    pick = max if sense == "max" else min
    name = pick(values, key=lambda key: values[key])
    return name, values[name]
