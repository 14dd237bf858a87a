import numpy as np
import pytest

from andivo.measure import MeasurementError
from andivo.model import CHARGE, CHARGE_AT, chain_response, fit_decay, fit_shaper, solve_compression
from andivo.shapes import delta

CF = 300e-15
TAU_F = 7.0


def test_ideal_chain_is_the_cr_sallen_key_response():
    t = np.arange(0, 2.0, 1e-4)
    response = chain_response(t, CHARGE, CF, TAU_F, TAU_F, 1.87, 1 / 0.15, np.sqrt(0.5), 1e-6)
    ideal = 2 * 1.87 * CHARGE / CF * delta(t * 1e-6, 1 / 150e-9)
    assert np.max(response) == pytest.approx(0.4158 * 1.87 * CHARGE / CF, rel=2e-3)
    assert t[np.argmax(response)] == pytest.approx(0.2356, abs=1e-3)
    assert np.max(np.abs(response - ideal)) < 2e-3 * np.max(ideal)


def synthetic(gain, a, q_sk, tau_stage, base=1.4):
    time = np.arange(0, 4e-6, 0.5e-9)
    pulse = chain_response((time - CHARGE_AT) * 1e6, CHARGE, CF, TAU_F, TAU_F, gain, a, q_sk, tau_stage)
    return time, base - pulse


def test_shaper_fit_recovers_its_parameters():
    time, value = synthetic(2.0, 6.0, 0.75, 0.04)
    gain, a, q_sk, tau_stage, rms = fit_shaper(time, value, 1.4, CF, TAU_F, TAU_F)
    assert gain == pytest.approx(2.0, rel=1e-3)
    assert a == pytest.approx(6.0e6, rel=1e-3)
    assert q_sk == pytest.approx(0.75, rel=1e-3)
    assert tau_stage == pytest.approx(40e-9, rel=1e-2)
    assert rms < 1e-4


def test_shaper_fit_sees_a_gain_off_by_two_and_a_shifted_time_constant():
    time, value = synthetic(4.0, 6.0 / 1.2, 0.75, 0.04)
    gain, a, _, _, _ = fit_shaper(time, value, 1.4, CF, TAU_F, TAU_F)
    assert gain == pytest.approx(4.0, rel=1e-2)
    assert a == pytest.approx(5.0e6, rel=1e-2)


def test_decay_fit_and_a_rising_output():
    time = np.arange(0, 5e-6, 1e-8)
    value = 0.6 + 0.27 * np.exp(-time / 7e-6)
    assert fit_decay(time, value, 0.6, 1e-6, 4.9e-6) == pytest.approx(7e-6, rel=1e-4)
    with pytest.raises(MeasurementError):
        fit_decay(time, 0.6 - (value - 0.6), 0.6, 1e-6, 4.9e-6)


def test_compression_from_two_heights():
    linear, k = 0.2, 0.08
    small = linear - k * linear**2
    large = 2 * linear - k * (2 * linear) ** 2
    found_k, found_linear = solve_compression(small, large)
    assert found_k == pytest.approx(k, rel=1e-6)
    assert found_linear == pytest.approx(linear, rel=1e-6)
    assert solve_compression(0.2, 0.4)[0] == pytest.approx(0.0, abs=1e-12)
