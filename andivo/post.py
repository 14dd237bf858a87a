"""Figures of the Andivo benches, from the waveforms that each deck writes."""

import os
import sys
from pathlib import Path

import numpy as np

from andivo import measure, netlist
from andivo.measure import MeasurementError
from andivo.shapes import ELECTRON

BOLTZMANN = 1.380649e-23

# Bench timing, as in the decks
IMPULSE_AT = 1.0e-6
IMPULSE_WIDTH = 2e-9
PD_RELEASE = 5.0e-6
BASELINE_FROM = 0.4e-6
TAIL_DELAY = 2.0e-6
PULSE_CHARGE = 80e-15
GAIN_LIMITS = (2.125, 2.875)
LINEARITY_CHARGES = (20e-15, 40e-15, 80e-15, 120e-15, 160e-15)
OUT_RANGE = (0.3, 1.3)
BASELINE_DRIFT = 200.0
CSA_OUT_RANGE = (0.3, 1.2)
SETTLED_DRIFT = 0.1e-3
SUPPLY_QUIET = 20e-6
SUPPLY_STEP = 1e-3

LEAKAGE_AMPS = 1e-9

# Supply rejection, at these frequencies and in these two bands
PSRR_FREQUENCIES = ((10e3, "10k"), (100e3, "100k"), (1e6, "1meg"), (5e6, "5meg"))
PSRR_BANDS = (("psrr_low_db", ("10k", "100k")), ("psrr_high_db", ("1meg", "5meg")))

# Noise groups, first match wins; the input device is every csa_amp device gated by IN
INPUT_PATH = "xdut_xcsa_xamp_"
NOISE_GROUPS = (
    ("input_device", INPUT_PATH, True),
    ("csa_rest", "xdut_xcsa_", False),
    ("pz_network", "xdut_xpz_xnet_", False),
    ("pzamp", "xdut_xpz_xamp_", False),
    ("sk_network", "xdut_xsk_xnet_", False),
    ("sk_opamp", "xdut_xsk_xamp_", False),
    ("bias", "xdut_xbias_", False),
    ("buffer", "xdut_xbuf_", False),
    ("top_level", "xdut_", False),
    ("bench", "", False),
)


def load(path, columns):
    """Read a wrdata file: x, then y for each vector (x repeated between them)."""
    path = Path(path)
    if not path.exists():
        raise MeasurementError(f"{path} was not written")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        fields = line.split()
        if not fields or fields[0].startswith("#"):
            continue
        if len(fields) != 2 * columns:
            raise MeasurementError(f"{path}:{number}: {len(fields)} fields, expected {2 * columns}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise MeasurementError(f"{path}:{number}: not a number") from None
    if not rows:
        raise MeasurementError(f"{path} is empty")
    data = np.array(rows)
    return data[:, 0], [data[:, 2 * i + 1] for i in range(columns)]


def emit(name, value):
    if not np.isfinite(value):
        raise MeasurementError(f"{name} is not finite")
    print(f"{name} = {value:.6g}", flush=True)


def check_level(name, value, bounds):
    """Fail on a level outside its working range, the mark of a false operating point."""
    low, high = bounds
    if not low <= value <= high:
        raise MeasurementError(f"{name} idles at {value:.4g} V, outside {low} to {high} V")


def check_settled(name, time, value, start, stop):
    """Fail on a baseline that drifts, the mark of an operating point that was not reached."""
    drift = measure.slope(time, value, start, stop)
    if abs(drift) > BASELINE_DRIFT:
        raise MeasurementError(f"{name} drifts by {drift * 1e-3:.3g} mV/us before the pulse, "
                               f"over {BASELINE_DRIFT * 1e-3:g} mV/us: the operating point was not settled")
    return drift


def impulse_figures(time, out, charge, at=IMPULSE_AT):
    base = measure.baseline(time, out, BASELINE_FROM, at - 0.05e-6)
    start = at + IMPULSE_WIDTH / 2
    t_peak, height = measure.peak(time, out, base, start, start + 1.0e-6)
    amplitude, a, t0, rms = measure.fit_impulse(time, out, base, at - 0.05e-6, t_peak + 0.6e-6)
    tail = measure.tail_ratio(time, out, base, t_peak, height, TAIL_DELAY)
    return {
        "baseline_v": base,
        "gain_mv_per_fc": height / (charge / 1e-15) * 1e3,
        "peak_time_ns": (t_peak - start) * 1e9,
        "tau_ns": 1e9 / a,
        "shape_error_pct": 100 * rms / height,
        "tail_pct": 100 * tail,
        "height_v": height,
        "peak_at": t_peak,
    }


def second_pulse(time, out, figures):
    """Hump after the peak, and the error of a second pulse at 1, 2 and 3 us by superposition."""
    base, height, t_peak = figures["baseline_v"], figures["height_v"], figures["peak_at"]
    hump = measure.second_extremum(time, out, base, t_peak, height)
    if hump is None:
        print("no second extremum within 3 us of the peak", flush=True)
    else:
        emit("hump_pct", 100 * hump[1])
        emit("hump_time_ns", hump[0] * 1e9)
    for spacing in (1, 2, 3):
        residue = -(measure.value_at(time, out, t_peak + spacing * 1e-6) - base) / height
        emit(f"pair_error_{spacing}us_pct", 100 * residue)


def pulse(folder):
    time, (out,) = load(folder / "pulse_out.txt", 1)
    figures = impulse_figures(time, out, PULSE_CHARGE)
    check_level("OUT", figures["baseline_v"], OUT_RANGE)
    drift = check_settled("OUT", time, out, BASELINE_FROM, IMPULSE_AT - 0.05e-6)
    for name in ("gain_mv_per_fc", "peak_time_ns", "tau_ns", "shape_error_pct", "tail_pct", "baseline_v"):
        emit(name, figures[name])
    low, high = GAIN_LIMITS
    emit("gain_margin_low_pct", 100 * (figures["gain_mv_per_fc"] / low - 1))
    emit("gain_margin_high_pct", 100 * (1 - figures["gain_mv_per_fc"] / high))
    emit("baseline_drift_mv_per_us", drift * 1e-3)
    second_pulse(time, out, figures)

    # Take the gain at the shaper output too, ahead of the buffer
    sk_time, (sk_out,) = load(folder / "pulse_sk.txt", 1)
    emit("sk_gain_mv_per_fc", impulse_figures(sk_time, sk_out, PULSE_CHARGE)["gain_mv_per_fc"])


def linearity(folder):
    worst = 0.0
    for shape in ("impulse", "triangle"):
        heights = []
        for charge in LINEARITY_CHARGES:
            label = f"{shape}_{round(charge / 1e-15)}"
            time, columns = load(folder / f"lin_{label}.txt", 16)
            out, csa_out, pz_out, sk_out, summing, vref = columns[:6]
            pz_driver, pz_sink, sk_source, sk_sink, sk_fold, sk_cascode, sk_mirror, sk_source_gm, sk_x1, sk_gate = (
                np.abs(c) for c in columns[6:])
            base = measure.baseline(time, out, BASELINE_FROM, IMPULSE_AT - 0.05e-6)
            check_level("OUT", base, OUT_RANGE)
            check_settled("OUT", time, out, BASELINE_FROM, IMPULSE_AT - 0.05e-6)
            check_level("CSA_OUT", measure.baseline(time, csa_out, BASELINE_FROM, IMPULSE_AT - 0.05e-6), CSA_OUT_RANGE)
            _, height = measure.peak(time, out, base, IMPULSE_AT, IMPULSE_AT + 2e-6)
            heights.append(height)
            emit(f"csa_out_before_{label}_v", measure.value_at(time, csa_out, IMPULSE_AT - 0.01e-6))
            emit(f"csa_out_max_{label}_v", float(np.max(csa_out)))
            emit(f"pz_out_min_{label}_v", float(np.min(pz_out)))
            emit(f"sk_out_min_{label}_v", float(np.min(sk_out)))
            emit(f"out_min_{label}_v", float(np.min(out)))
            emit(f"pz_sum_departure_{label}_mv", 1e3 * float(np.max(np.abs(summing - vref))))
            rest = time < IMPULSE_AT
            emit(f"pz_sink_peak_{label}_ua", 1e6 * float(np.max(pz_sink)))
            emit(f"pz_driver_least_{label}_pct", 100 * float(np.min(pz_driver) / np.mean(pz_driver[rest])))
            x1_rest, gate_rest = np.mean(sk_x1[rest]), np.mean(sk_gate[rest])
            coupling = np.clip((gate_rest - np.min(sk_gate)) / max(x1_rest - np.min(sk_x1), 1e-6), 0.0, 1.0)
            source_available = np.mean(sk_source[rest]) + np.mean(sk_source_gm[rest]) * coupling * x1_rest
            emit(f"sk_source_margin_{label}", float(source_available / np.max(sk_source - sk_sink)))
            emit(f"sk_slew_margin_{label}", float(np.mean(sk_fold[rest]) / np.max(sk_cascode - sk_mirror)))
        inl = 100 * measure.nonlinearity(np.array(LINEARITY_CHARGES) / 1e-15, heights)
        emit(f"inl_{shape}_pct", inl)
        worst = max(worst, inl)
    emit("inl_pct", worst)


def read_figures(path, names):
    """Figures printed as 'name = number' in a log, the last value of each; every name must be there."""
    path = Path(path)
    if not path.exists():
        raise MeasurementError(f"{path} was not written")
    values = {}
    for line in path.read_text().splitlines():
        name, equals, value = line.partition("=")
        name = name.strip()
        if equals and name in names:
            try:
                values[name] = float(value.split()[0])
            except (ValueError, IndexError):
                raise MeasurementError(f"{path}: cannot read {line!r}") from None
    missing = [name for name in names if name not in values]
    if missing:
        raise MeasurementError(f"{path} lacks {', '.join(missing)}")
    return values


def pole_zero_values(netlists, log):
    """Rf, R_pz, Cf and C_d from the unit counts of the simulated netlist and the units measured at the corner."""
    text = netlist.read_netlists(*netlists)
    counts = netlist.pole_zero_units(text)
    resistor, capacitor = netlist.bench_units(text)
    if resistor != counts["resistor_size"] or capacitor != counts["capacitor_size"]:
        raise MeasurementError(f"the bench's test units {resistor}, {capacitor} differ from the cells' "
                               f"{counts['resistor_size']}, {counts['capacitor_size']}")
    measured = read_figures(log, ("unit_r_ohms", "unit_c_ff"))
    unit_r, unit_c = measured["unit_r_ohms"], measured["unit_c_ff"] * 1e-15
    return {"rf": counts["rf"] * unit_r, "rpz": counts["rpz"] * unit_r,
            "cf": counts["cf"] * unit_c, "cd": counts["cd"] * unit_c, "counts": counts}


def added_input_noise(frequency, temperature, values):
    """Input-referred current density squared that ngspice leaves out.

    The res_xhigh_po bodies of Rf and R_pz are silent in .noise, and the bench's
    leakage source is noiseless, so their 4kT/R and 2qI are added at IN."""
    four_kt = 4 * BOLTZMANN * (temperature + 273.15)
    omega = 2 * np.pi * frequency
    rf, rpz, cf, cd = values["rf"], values["rpz"], values["cf"], values["cd"]
    rpz_share = np.abs(1j * omega * rpz * cf / (1 + 1j * omega * rpz * cd)) ** 2
    return four_kt / rf + four_kt / rpz * rpz_share + 2 * ELECTRON * LEAKAGE_AMPS


GENERATOR_PARTS = (".1overf", ".id", ".igb", ".igd", ".igs", ".rbdb", ".rbpb", ".rbpd", ".rbps",
                   ".rbsb", ".rd", ".rg", ".rs", "_1overf", "_thermal")


def instance_powers(path):
    """Integrated noise power at the output of each instance of an ngspice noise2 print, and the total.

    A kit device is a subcircuit, so its parts (the MOSFET, or a resistor's body and heads)
    are added in quadrature under the instance that holds them."""
    path = Path(path)
    if not path.exists():
        raise MeasurementError(f"{path} was not written")
    power = {}
    total = None
    for line in path.read_text().splitlines():
        name, equals, value = line.partition("=")
        name = name.strip()
        if not equals or not name.startswith("onoise_total"):
            continue
        try:
            rms = float(value.split()[0])
        except (ValueError, IndexError):
            raise MeasurementError(f"{path}: cannot read {line!r}") from None
        if name == "onoise_total":
            total = rms
            continue
        if name.endswith(GENERATOR_PARTS):
            continue
        device = name.removeprefix("onoise_total")[1:]
        path_parts = device.split(".")[1:] or [device]
        instance = "_".join(path_parts[:-1] if len(path_parts) > 1 else path_parts)
        power[instance] = power.get(instance, 0.0) + rms**2
    if not power:
        raise MeasurementError(f"{path} holds no noise generator")
    if total is None:
        raise MeasurementError(f"{path} has no onoise_total")
    return power, total


def generator_shares(path, count=12):
    """The largest noise generators by instance, as (name, V rms)."""
    power, _ = instance_powers(path)
    shares = sorted(((name, float(np.sqrt(value))) for name, value in power.items()), key=lambda share: -share[1])
    return shares[:count]


def group_shares(path, inputs):
    """Noise at the output of each group of NOISE_GROUPS, in V rms, checked against the total.

    inputs names the input device's instances within csa_amp."""
    power, total = instance_powers(path)
    groups = {name: 0.0 for name, _, _ in NOISE_GROUPS}
    for instance, value in power.items():
        for name, prefix, exact in NOISE_GROUPS:
            inside = instance.startswith(prefix)
            if (inside and instance[len(prefix):] in inputs) if exact else inside:
                groups[name] += value
                break
    summed = np.sqrt(sum(groups.values()))
    if not np.isclose(summed, total, rtol=0.02):
        raise MeasurementError(f"the generators add up to {summed:.4g} V, not the total of {total:.4g} V")
    return {name: float(np.sqrt(value)) for name, value in groups.items()}


def noise(folder):
    temperature = float(os.environ.get("SIGNOFF_TEMP", "27"))
    _, (csa_out, out) = load(folder / "noise_op.txt", 2)
    check_level("CSA_OUT", float(csa_out[0]), CSA_OUT_RANGE)
    check_level("OUT", float(out[0]), OUT_RANGE)
    frequency, (onoise, inoise) = load(folder / "noise_spectrum.txt", 2)
    if np.any(inoise <= 0):
        raise MeasurementError("the input-referred noise has a zero, so the transfer is unknown")
    transfer = onoise / inoise
    simulated = measure.integrate_noise(frequency, onoise)
    values = pole_zero_values((folder / "run.sp", folder / "cells.spice"), folder / "run.log")
    added_density = transfer * np.sqrt(added_input_noise(frequency, temperature, values))
    added = measure.integrate_noise(frequency, added_density)
    total = float(np.hypot(simulated, added))

    time, (shaper, out) = load(folder / "noise_impulse.txt", 2)
    at_shaper = impulse_figures(time, shaper, PULSE_CHARGE)
    at_out = impulse_figures(time, out, PULSE_CHARGE)
    gain_shaper = at_shaper["height_v"] / PULSE_CHARGE
    emit("shaper_noise_uv", total * 1e6)
    emit("added_noise_uv", added * 1e6)
    counts = values["counts"]
    for name in ("rf", "cf", "rpz", "cd"):
        emit(f"{name}_units", counts[name])
    inputs = netlist.input_devices(netlist.read_netlists(folder / "cells.spice"))
    for name, rms in group_shares(folder / "noise_shares.txt", inputs).items():
        emit(f"enc_group_{name}", measure.enc_electrons(rms, gain_shaper))
    emit("enc_group_added", measure.enc_electrons(added, gain_shaper))
    for name, rms in generator_shares(folder / "noise_shares.txt"):
        emit(f"enc_share_{name}", measure.enc_electrons(rms, gain_shaper))
    emit("enc_electrons", measure.enc_electrons(total, gain_shaper))

    frequency, (onoise_out,) = load(folder / "noise_out.txt", 1)
    gain_out = at_out["height_v"] / PULSE_CHARGE
    emit("gain_sk_out_mv_per_fc", at_shaper["gain_mv_per_fc"])
    emit("gain_out_mv_per_fc", at_out["gain_mv_per_fc"])
    out_rms = np.hypot(measure.integrate_noise(frequency, onoise_out), added * gain_out / gain_shaper)

    # noise at OUT by group, and the buffer's own generators
    for name, rms in group_shares(folder / "noise_out_shares.txt", inputs).items():
        emit(f"out_group_{name}_uv", rms * 1e6)
    power, _ = instance_powers(folder / "noise_out_shares.txt")
    buffer_prefix = next(prefix for name, prefix, _ in NOISE_GROUPS if name == "buffer")
    for instance, value in sorted(power.items(), key=lambda item: -item[1]):
        if instance.startswith(buffer_prefix):
            emit(f"out_buffer_{instance.removeprefix(buffer_prefix)}_uv", np.sqrt(value) * 1e6)
    for name, rms in generator_shares(folder / "noise_out_shares.txt"):
        emit(f"out_share_{name}_uv", rms * 1e6)

    # ENC at OUT, and what the buffer and its load add to the shaper output's
    enc_at_out = measure.enc_electrons(out_rms, gain_out)
    emit("out_noise_uv", out_rms * 1e6)
    emit("enc_at_out_electrons", enc_at_out)
    enc = measure.enc_electrons(total, gain_shaper)
    if enc_at_out < enc:
        raise MeasurementError(f"the ENC at OUT ({enc_at_out:.4g} e-) is below the shaper output's ({enc:.4g} e-)")
    emit("buffer_added_electrons", np.sqrt(enc_at_out**2 - enc**2))


def settled_values(folder):
    """Final OUT, IN, CSA_OUT and VREF from the 200 ms continuation, which must have stopped moving."""
    time, (out, signal_in, csa_out, vref, power_down) = load(folder / "wakeup_settle.txt", 5)
    if np.max(np.abs(power_down)) > 0.1:
        raise MeasurementError("PD is not held low while the channel settles")
    for name, node in (("OUT", out), ("VREF", vref)):
        drift = float(node[-1]) - measure.value_at(time, node, 0.75 * time[-1])
        if abs(drift) > SETTLED_DRIFT:
            raise MeasurementError(f"{name} still moves by {drift * 1e3:.3g} mV over the last quarter "
                                   f"of the settling run, so its final value is unknown")
    return {name: float(node[-1]) for name, node in
            (("out", out), ("in", signal_in), ("csa_out", csa_out), ("vref", vref))}


def wakeup(folder):
    settled = settled_values(folder)
    check_level("OUT", settled["out"], OUT_RANGE)
    check_level("CSA_OUT", settled["csa_out"], CSA_OUT_RANGE)
    for name, value in settled.items():
        emit(f"{name}_settled_v", value)
    time, (out, supply, signal_in, csa_out) = load(folder / "wakeup.txt", 4)

    # OUT's settling against the powered channel's settled state, not the record's last sample
    emit("out_error_50us_mv", 1e3 * (measure.value_at(time, out, PD_RELEASE + 50e-6) - settled["out"]))
    emit("out_error_end_mv", 1e3 * (float(out[-1]) - settled["out"]))
    try:
        wakeup_us = measure.settling_time(time, out, PD_RELEASE, 2e-3, final=settled["out"]) * 1e6
    except MeasurementError:
        wakeup_us = (time[-1] - PD_RELEASE) * 1e6
        print("OUT is still outside 2 mV of its settled value at the end of the record, "
              "so wakeup_us is a lower bound", flush=True)
    emit("wakeup_us", wakeup_us)

    for name, node in (("in", signal_in), ("csa_out", csa_out)):
        emit(f"{name}_at_release_v", measure.value_at(time, node, PD_RELEASE))
        emit(f"{name}_error_end_mv", 1e3 * (float(node[-1]) - settled[name]))
    at_reset = read_figures(folder / "run.log", ("in_at_rst_v",))["in_at_rst_v"]
    emit("in_error_at_rst_mv", 1e3 * (at_reset - settled["in"]))
    # supply settling, refused if the current alternates from one time step to the next
    final = float(supply[-1])
    late = time >= time[-1] - SUPPLY_QUIET
    step = float(np.max(np.abs(np.diff(supply[late]))))
    emit("supply_step_ua", step * 1e6)
    if step > SUPPLY_STEP * abs(final):
        raise MeasurementError(f"i(VDD) moves by up to {step * 1e6:.3g} uA from one time step to the next "
                               f"over the last {SUPPLY_QUIET * 1e6:g} us, so its settling is not measured")
    emit("supply_settle_us", measure.settling_time(time, supply, PD_RELEASE, abs(final) * 0.02) * 1e6)
    time, currents = load(folder / "wakeup_bias.txt", 4)
    settle = [measure.settling_time(time, current, PD_RELEASE, abs(float(current[-1])) * 0.02) for current in currents]
    emit("startup_us", max(settle) * 1e6)


def psrr(folder):
    """Rejection of the ripple on VDD at OUT, in dB, positive when OUT moves less than VDD."""
    _, (rst, bypass, csa_out, out) = load(folder / "psrr_op.txt", 4)
    check_level("CSA_OUT", float(csa_out[0]), CSA_OUT_RANGE)
    check_level("OUT", float(out[0]), OUT_RANGE)
    for name, level in (("RST", rst), ("the filter bypass", bypass)):
        if float(level[0]) > 0.1:
            raise MeasurementError(f"{name} idles at {float(level[0]):.3g} V, so the channel was not released")
    frequency, (out_ripple, supply_ripple) = load(folder / "psrr_ac.txt", 2)
    if np.any(out_ripple <= 0) or np.any(supply_ripple <= 0):
        raise MeasurementError("a ripple magnitude is zero, so the rejection is unknown")
    rejection_db = 20 * np.log10(supply_ripple / out_ripple)
    values = {}
    for at, label in PSRR_FREQUENCIES:
        if not frequency[0] <= at <= frequency[-1]:
            raise MeasurementError(f"the AC sweep does not reach {at:g} Hz")
        values[label] = float(np.interp(np.log10(at), np.log10(frequency), rejection_db))
        emit(f"psrr_{label}_db", values[label])
    for name, labels in PSRR_BANDS:
        emit(name, min(values[label] for label in labels))


def xhigh_noise(folder):
    """Simulated noise density of each resistor against its 4kTR."""
    values = read_figures(folder / "run.log", ("xhigh_ohms", "high_ohms", "xhigh_density_v", "high_density_v"))
    four_kt = 4 * BOLTZMANN * (float(os.environ.get("SIGNOFF_TEMP", "27")) + 273.15)
    emit("xhigh_noise_ratio", values["xhigh_density_v"] / np.sqrt(four_kt * values["xhigh_ohms"]))
    emit("high_noise_ratio", values["high_density_v"] / np.sqrt(four_kt * values["high_ohms"]))


BENCHES = {"pulse": pulse, "linearity": linearity, "noise": noise, "wakeup": wakeup, "psrr": psrr,
           "xhigh_noise": xhigh_noise}


def main(argv):
    if len(argv) != 2 or argv[1] not in BENCHES:
        print(f"usage: python3 -m andivo.post {{{'|'.join(BENCHES)}}}", file=sys.stderr)
        return 2
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    print(f"measuring {argv[1]} in {folder}", flush=True)
    try:
        BENCHES[argv[1]](folder)
    except MeasurementError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
