"""Closed-form responses of the CR-Sallen-Key shaper."""

import numpy as np

ELECTRON = 1.602176634e-19


def delta(t, a):
    """Unit charge-impulse response e^(-at)(1 - cos at), zero before t = 0."""
    t = np.asarray(t, dtype=float)
    x = a * np.clip(t, 0.0, None)
    return np.where(t > 0, np.exp(-x) * (1.0 - np.cos(x)), 0.0)


def step(t, a):
    """Unit-step response, the integral of delta."""
    t = np.asarray(t, dtype=float)
    x = a * np.clip(t, 0.0, None)
    e = np.exp(-x)
    value = (-e + 0.5 * e * np.cos(x) - 0.5 * e * np.sin(x) + 0.5) / a
    return np.where(t > 0, value, 0.0)


def ramp(t, a):
    """Unit-slope ramp response, the integral of step."""
    t = np.asarray(t, dtype=float)
    x = a * np.clip(t, 0.0, None)
    e = np.exp(-x)
    value = 0.5 * (2.0 * e + e * np.sin(x) + x - 2.0) / a**2
    return np.where(t > 0, value, 0.0)


def triangle(t, a, width):
    """Response to a current that falls linearly from 1 to 0 over width."""
    t = np.asarray(t, dtype=float)
    return step(t, a) - ramp(t, a) / width + ramp(t - width, a) / width
