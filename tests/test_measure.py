import numpy as np
import pytest

from andivo import measure
from andivo.measure import MeasurementError
from andivo.post import impulse_figures, load
from andivo.shapes import delta, triangle

A = 1 / 150e-9
AT = 1.0e-6
CHARGE = 80e-15


def channel(scale=1.0, a=A, start=AT + 1e-9, base=0.8, tail=0.0, end=4e-6):
    """OUT of an ideal channel at 2.46 mV/fC: negative pulse on a baseline."""
    t = np.arange(0, end, 1e-9)
    height = 2.46e-3 * 80 * scale
    pulse = height * delta(t - start, a) / np.exp(-np.pi / 2)
    pulse = pulse + tail * height * (t > start + 0.5e-6)
    return t, base - pulse


def test_ideal_channel_figures():
    t, out = channel()
    figures = impulse_figures(t, out, CHARGE)
    assert figures["gain_mv_per_fc"] == pytest.approx(2.46, rel=1e-3)
    assert figures["peak_time_ns"] == pytest.approx(235.6, abs=0.5)
    assert figures["tau_ns"] == pytest.approx(150, rel=1e-3)
    assert figures["shape_error_pct"] < 0.05
    assert figures["tail_pct"] < 0.01


def test_gain_off_by_two_is_seen():
    t, out = channel(scale=2.0)
    assert impulse_figures(t, out, CHARGE)["gain_mv_per_fc"] == pytest.approx(4.92, rel=1e-3)


def test_shifted_time_constant_is_seen():
    t, out = channel(a=A / 1.2)
    figures = impulse_figures(t, out, CHARGE)
    assert figures["tau_ns"] == pytest.approx(180, rel=2e-3)
    assert figures["peak_time_ns"] == pytest.approx(282.7, abs=0.5)


def test_garbled_waveform_gives_shape_error():
    t, out = channel()
    rng = np.random.default_rng(7)
    noisy = out + rng.normal(0, 0.02, out.size)
    assert impulse_figures(t, noisy, CHARGE)["shape_error_pct"] > 3.0


def test_undershooting_tail_is_caught():
    t, out = channel(tail=-0.006)
    assert impulse_figures(t, out, CHARGE)["tail_pct"] == pytest.approx(0.6, abs=0.02)


def test_overshooting_tail_is_caught():
    t, out = channel(tail=0.006)
    assert impulse_figures(t, out, CHARGE)["tail_pct"] == pytest.approx(0.6, abs=0.02)


def test_positive_pulse_is_not_taken_for_negative():
    t, out = channel()
    with pytest.raises(MeasurementError):
        impulse_figures(t, 1.6 - out, CHARGE)


def test_triangle_peak_from_closed_form():
    t = np.arange(0, 4e-6, 1e-9)
    response = triangle(t - AT, A, 430e-9)
    t_peak, height = measure.peak(t, -response, 0.0, AT, AT + 2e-6)
    dense = np.linspace(0, 2e-6, 200001)
    reference = triangle(dense, A, 430e-9)
    assert height == pytest.approx(np.max(reference), rel=1e-5)
    assert t_peak - AT == pytest.approx(dense[np.argmax(reference)], abs=1e-9)


def hump_channel(hump):
    """Ideal channel with a Gaussian bump of the given share of the peak 0.9 us after the peak."""
    t, out = channel(end=5e-6)
    height = 2.46e-3 * 80
    t_peak = AT + 1e-9 + 150e-9 * np.pi / 2
    return t, out - hump * height * np.exp(-(((t - t_peak - 0.9e-6) / 0.15e-6) ** 2)), t_peak, height


def test_ideal_pulse_gives_its_own_small_hump():
    # e^-x (1 - cos x) rises again after x = 2 pi, to 0.19 % of its peak about 0.94 us later
    t, out, t_peak, height = hump_channel(0.0)
    x = np.linspace(2 * np.pi, 4 * np.pi, 200001)
    ideal = np.exp(-x) * (1 - np.cos(x))
    expected = ideal.max() / np.exp(-np.pi / 2)
    delay, share = measure.second_extremum(t, out, 0.8, t_peak, height)
    assert share == pytest.approx(expected, rel=0.05)
    assert delay == pytest.approx(x[ideal.argmax()] * 150e-9 - t_peak + AT + 1e-9, abs=20e-9)


def test_second_hump_is_found():
    t, out, t_peak, height = hump_channel(0.013)
    delay, share = measure.second_extremum(t, out, 0.8, t_peak, height)
    assert delay == pytest.approx(0.9e-6, abs=40e-9)
    assert 0.013 < share < 0.016


def test_undershoot_is_negative():
    t, out, t_peak, height = hump_channel(-0.02)
    delay, share = measure.second_extremum(t, out, 0.8, t_peak, height)
    assert delay == pytest.approx(0.9e-6, abs=40e-9)
    assert -0.02 < share < -0.017


def test_exponential_return_has_no_second_extremum():
    t = np.arange(0, 5e-6, 1e-9)
    out = 0.8 - 0.2 * np.exp(-np.clip(t - 1.2e-6, 0, None) / 150e-9) * (t >= 1.2e-6)
    assert measure.second_extremum(t, out, 0.8, 1.2e-6, 0.2) is None


def test_short_record_for_hump_fails():
    t, out, t_peak, height = hump_channel(0.013)
    with pytest.raises(MeasurementError):
        measure.second_extremum(t, out, 0.8, t_peak, height, span=6e-6)


@pytest.mark.parametrize("order", [("tt", "ss_cold", "ff_hot"), ("ff_hot", "ss_cold", "tt")])
def test_worst_corner_in_either_order(order):
    figures = {"tt": 0.12, "ss_cold": 0.31, "ff_hot": 0.08}
    values = {name: figures[name] for name in order}
    assert measure.worst(values, "max") == ("ss_cold", 0.31)
    assert measure.worst(values, "min") == ("ff_hot", 0.08)


def test_worst_corner_with_missing_value_fails():
    with pytest.raises(MeasurementError):
        measure.worst({"tt": 1.0, "ss_cold": None})


def test_white_noise_integration():
    f = np.linspace(0, 1e6, 1001)
    assert measure.integrate_noise(f, np.full(f.size, 10e-9)) == pytest.approx(10e-6, rel=1e-9)


def test_enc_of_known_noise():
    # 1 mV rms at 1 mV/fC is one femtocoulomb, 6241.5 electrons
    assert measure.enc_electrons(1e-3, 1e-3 / 1e-15) == pytest.approx(6241.5, rel=1e-4)


def test_nonlinearity_of_bent_line():
    charges = np.array([20, 40, 80, 120, 160.0])
    heights = 2.5e-3 * charges * (1 - 2e-4 * charges)
    inl = measure.nonlinearity(charges, heights)
    assert 0.002 < inl < 0.005
    assert measure.nonlinearity(charges, 2.5e-3 * charges) < 1e-12


def test_settling_time_of_exponential():
    t = np.linspace(0, 100e-6, 100001)
    v = 0.8 - 0.1 * np.exp(-(t - 5e-6) / 5e-6) * (t > 5e-6)
    assert measure.settling_time(t, v, 5e-6, 2e-3) == pytest.approx(5e-6 * np.log(50), rel=1e-3)


def test_settling_that_never_ends_fails():
    t = np.linspace(0, 1e-6, 100)
    with pytest.raises(MeasurementError):
        measure.settling_time(t, np.sin(1e8 * t), 0, 1e-3, final=0.0)


def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasurementError):
        load(tmp_path / "absent.txt", 1)


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "garbled.txt"
    path.write_text("0 0.8\n1e-9 zz\n")
    with pytest.raises(MeasurementError):
        load(path, 1)


def test_short_rows_fail(tmp_path):
    path = tmp_path / "short.txt"
    path.write_text("0 0.8 0 0.5\n1e-9 0.8\n")
    with pytest.raises(MeasurementError):
        load(path, 2)


def test_nan_waveform_fails():
    t, out = channel()
    out[100] = np.nan
    with pytest.raises(MeasurementError):
        impulse_figures(t, out, CHARGE)


def test_case_file_reads(tmp_path):
    from pathlib import Path
    t, (v,) = load(Path(__file__).parent / "cases" / "impulse_ideal.txt", 1)
    figures = impulse_figures(t, v, CHARGE)
    assert figures["gain_mv_per_fc"] == pytest.approx(2.46, rel=2e-3)


def test_noise_shares_are_grouped_by_instance(tmp_path):
    from andivo.post import generator_shares
    path = tmp_path / "shares.txt"
    path.write_text(
        "onoise_total = 5.0e-04\n"
        "onoise_total.m.xdut.xm1.msky130_fd_pr__nfet_01v8 = 3.0e-04\n"
        "onoise_total.m.xdut.xm1.msky130_fd_pr__nfet_01v8.id = 2.9e-04\n"
        "onoise_total_r.xdut.xr1.rbody = 3.0e-04\n"
        "onoise_total_r.xdut.xr1.rbody_thermal = 3.0e-04\n"
        "onoise_total_r.xdut.xr1.rhead = 4.0e-04\n"
        "onoise_total_r0 = 1.0e-05\n")
    shares = dict(generator_shares(path))
    assert shares["xdut_xr1"] == pytest.approx(5.0e-4, rel=1e-9)
    assert shares["xdut_xm1"] == pytest.approx(3.0e-4, rel=1e-9)
    assert shares["r0"] == pytest.approx(1.0e-5, rel=1e-9)
    assert list(shares)[0] == "xdut_xr1"


def test_garbled_noise_shares_fail(tmp_path):
    from andivo.post import generator_shares
    path = tmp_path / "shares.txt"
    path.write_text("onoise_total = 5.0e-04\nonoise_total.m.xdut.xm1.msky130_fd_pr__nfet_01v8 = ???\n")
    with pytest.raises(MeasurementError):
        generator_shares(path)
    path.write_text("onoise_total = 5.0e-04\n")
    with pytest.raises(MeasurementError):
        generator_shares(path)


def test_added_noise_is_led_by_rf_and_leakage():
    from andivo.post import added_input_noise
    # 4kT/25 MOhm at 27 C is 6.6e-28 A2/Hz and 2qI for 1 nA is 3.2e-28 A2/Hz
    values = {"rf": 25e6, "rpz": 416.5e3, "cf": 300e-15, "cd": 16.8e-12}
    density = added_input_noise(np.array([1e3]), 27.0, values)
    assert density[0] == pytest.approx(6.63e-28 + 3.20e-28, rel=0.02)
    halved = added_input_noise(np.array([1e3]), 27.0, dict(values, rf=12.5e6))
    assert halved[0] == pytest.approx(2 * 6.63e-28 + 3.20e-28, rel=0.02)


def test_noise_groups_add_up(tmp_path):
    from andivo.post import group_shares
    path = tmp_path / "shares.txt"
    path.write_text(
        "onoise_total = 4.819e-04\n"
        "onoise_total.m.xdut.xcsa.xamp.xm1.msky130_fd_pr__nfet_01v8 = 3.0e-04\n"
        "onoise_total.m.xdut.xcsa.xamp.xm10.msky130_fd_pr__nfet_01v8 = 3.0e-04\n"
        "onoise_total.m.xdut.xsk.xamp.xn9.msky130_fd_pr__nfet_01v8 = 2.0e-04\n"
        "onoise_total.m.xdut.xsk.xamp.xn9.msky130_fd_pr__nfet_01v8.id = 1.9e-04\n"
        "onoise_total_r.xdut.xpz.xnet.xrd.rbody = 1.1e-04\n"
        "onoise_total_rbias = 1.0e-05\n")
    groups = group_shares(path, {"xm1"})
    assert groups["input_device"] == pytest.approx(3.0e-4, rel=1e-9)
    assert groups["csa_rest"] == pytest.approx(3.0e-4, rel=1e-9)
    assert groups["sk_opamp"] == pytest.approx(2.0e-4, rel=1e-9)
    assert groups["pz_network"] == pytest.approx(1.1e-4, rel=1e-9)
    assert groups["bench"] == pytest.approx(1.0e-5, rel=1e-9)
    assert groups["pzamp"] == 0


def test_noise_groups_short_of_total_fail(tmp_path):
    from andivo.post import group_shares
    path = tmp_path / "shares.txt"
    path.write_text("onoise_total = 5.0e-04\n"
                    "onoise_total.m.xdut.xcsa.xamp.xm1.msky130_fd_pr__nfet_01v8 = 2.5e-04\n")
    with pytest.raises(MeasurementError):
        group_shares(path, {"xm1"})


def test_pulse_bench_figures(tmp_path, capsys):
    from andivo.post import pulse
    t = np.arange(0, 4.6e-6, 1e-9)
    height = 2.46e-3 * 80
    out = 0.8 - height * delta(t - AT - 1e-9, A) / np.exp(-np.pi / 2)
    (tmp_path / "pulse_out.txt").write_text("".join(f"{x:.6e} {y:.9e}\n" for x, y in zip(t, out)))
    (tmp_path / "pulse_sk.txt").write_text("".join(f"{x:.6e} {y + 0.1:.9e}\n" for x, y in zip(t, out)))
    pulse(tmp_path)
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["gain_mv_per_fc"]) == pytest.approx(2.46, rel=1e-3)
    assert float(printed["sk_gain_mv_per_fc"]) == pytest.approx(2.46, rel=1e-3)

    # a second pulse 1 us later reads the closed form's residue
    x = np.pi / 2 + A * 1e-6
    residue = np.exp(-x) * (1 - np.cos(x)) / np.exp(-np.pi / 2)
    assert float(printed["pair_error_1us_pct"]) == pytest.approx(100 * residue, abs=0.01)


def test_false_operating_point_fails(tmp_path):
    from andivo.post import pulse
    for level in (3.7e-6, 2.84):
        t, out = channel(base=level, end=8e-6)
        (tmp_path / "pulse_out.txt").write_text("".join(f"{x:.6e} {y:.9e}\n" for x, y in zip(t, out)))
        with pytest.raises(MeasurementError):
            pulse(tmp_path)


def test_slope_of_ramp_in_both_signs():
    t = np.linspace(0, 1e-6, 1001)
    assert measure.slope(t, 0.8 + 50.0 * t, 0.2e-6, 0.9e-6) == pytest.approx(50.0, rel=1e-6)
    assert measure.slope(t, 0.8 - 50.0 * t, 0.2e-6, 0.9e-6) == pytest.approx(-50.0, rel=1e-6)


def test_drifting_baseline_fails(tmp_path, capsys):
    from andivo.post import pulse
    t = np.arange(0, 8e-6, 1e-9)
    height = 2.46e-3 * 80
    out = 0.8 - height * delta(t - AT - 1e-9, A) / np.exp(-np.pi / 2)
    out = out - height * 2 / (430e-9 * np.exp(-np.pi / 2)) * triangle(t - 5e-6, A, 430e-9)
    path = tmp_path / "pulse_out.txt"
    path.write_text("".join(f"{x:.6e} {y:.9e}\n" for x, y in zip(t, out)))
    (tmp_path / "pulse_sk.txt").write_text(path.read_text())
    pulse(tmp_path)
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert abs(float(printed["baseline_drift_mv_per_us"])) < 1e-6
    # 1.2 mV/us, as a transient fallback left it
    path.write_text("".join(f"{x:.6e} {y:.9e}\n" for x, y in zip(t, out + 1.2e3 * t)))
    with pytest.raises(MeasurementError, match="drifts"):
        pulse(tmp_path)
