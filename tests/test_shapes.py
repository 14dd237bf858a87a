import numpy as np
import pytest

from andivo.shapes import delta, ramp, step, triangle

A = 1 / 150e-9


def test_impulse_peak_is_e_to_minus_half_pi_at_236_ns():
    t = np.linspace(0, 2e-6, 200001)
    response = delta(t, A)
    index = np.argmax(response)
    assert t[index] == pytest.approx(235.6e-9, abs=0.1e-9)
    assert response[index] == pytest.approx(np.exp(-np.pi / 2), rel=1e-9)


def test_step_and_ramp_are_integrals_of_delta():
    t = np.linspace(0, 3e-6, 300001)
    dt = t[1] - t[0]
    assert np.allclose(np.cumsum(delta(t, A)) * dt, step(t, A), atol=2e-10)
    assert np.allclose(np.cumsum(step(t, A)) * dt, ramp(t, A), atol=5e-16)


def test_triangle_matches_convolution():
    width = 430e-9
    t = np.linspace(0, 3e-6, 30001)
    dt = t[1] - t[0]
    current = np.where(t < width, 1 - t / width, 0.0)
    convolved = np.convolve(current, delta(t, A))[: t.size] * dt
    assert np.allclose(convolved, triangle(t, A, width), atol=2e-3 * np.max(convolved))


def test_shifted_time_constant_changes_triangle():
    t = np.linspace(0, 3e-6, 3001)
    nominal = triangle(t, A, 430e-9)
    shifted = triangle(t, A / 1.1, 430e-9)
    assert np.max(np.abs(nominal - shifted)) > 0.02 * np.max(nominal)
