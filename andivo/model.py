"""Model bench"""

import os
import subprocess
import sys
from pathlib import Path

import numpy as np
from scipy import signal
from scipy.optimize import least_squares

from andivo import measure
from andivo.measure import MeasurementError
from andivo.post import (BASELINE_FROM, IMPULSE_AT, IMPULSE_WIDTH, OUT_RANGE, CSA_OUT_RANGE,
                         added_input_noise, check_level, check_settled, emit, load, pole_zero_values,
                         read_figures)

ROOT = Path(__file__).resolve().parents[1]
OSDI = Path("build/models/andivo.osdi")
CHARGE = 80e-15
CHARGE_AT = IMPULSE_AT + IMPULSE_WIDTH / 2
TRIANGLE_AT = 5.0e-6
LOG_ERRORS = ("error", "aborted", "timestep too small", "singular matrix")

SUPPLY = """\
* supply, reference resistor, power-down driver
VDD vdd 0 {vdd}
RBIAS vdd ibias 120k
VPD pd_drive 0 PULSE(0 0 0 1n 1n 1 2)
RPD pd_drive pd 1k
"""

DETECTOR = """\
* detector: a 2 ns impulse at 1 us and a 430 ns triangle at 5 us out of IN
.param qimp_fc=80 qtri_fc=80
Cdet in 0 10p
Ileak in 0 1n
Iimp in 0 dc 0 ac 1 PWL(0 0 1u 0 1.0001u {qimp_fc*1f/2n} 1.002u {qimp_fc*1f/2n} 1.0021u 0)
Itri in 0 PWL(0 0 5u 0 5.001u {2*qtri_fc*1f/430n} 5.431u 0)
"""

TRANSISTOR_DECK = """\
Andivo model bench, transistor channel
.include {header}
.include {cells}
.include {root}/cells/csa.spice
.include {root}/cells/pzgain.spice
.include {root}/cells/shaper.spice
.include {root}/cells/andivo.spice

{supply}
{detector}
XDUT in out pd ibias vdd 0 andivo
CADC out 0 2p

* one resistor unit and one capacitor unit of the pole-zero network, measured at the corner
Iunit_r 0 unit_r dc 1u
Xunit_r unit_r 0 0 sky130_fd_pr__res_xhigh_po w=0.35 l=56.5
Vunit_c unit_c 0 dc 0 ac 1
Xunit_c unit_c 0 sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1

.control
set num_threads=1

* reach the operating point by a transient from an unpowered start, as the channel benches do
optran 0 0 0 100n 200u 0
op
let in_v = v(in)
let unit_r_ohms = v(unit_r) / 1u
echo "in_v = $&in_v"
echo "unit_r_ohms = $&unit_r_ohms"
ac lin 1 1meg 1meg
let unit_c_ff = -imag(i(vunit_c)) / (2 * pi * 1meg) * 1e15
echo "unit_c_ff = $&unit_c_ff"

* output noise at OUT, with the transfer from the detector current
noise v(out) Iimp dec 20 10 1g
setplot noise1
wrdata block_noise.txt onoise_spectrum inoise_spectrum
setplot noise2
print onoise_total

* 80 fC impulse and triangle, every stage's output saved
option reltol=1e-5
save v(out) v(xdut.csa_out) v(xdut.pz_out) v(xdut.sk_out)
tran 0.5n 8u 0 2n
wrdata block_pulse.txt v(out) v(xdut.csa_out) v(xdut.pz_out) v(xdut.sk_out)

* 160 fC impulse from its own settled state, for the compression
alterparam qimp_fc=160
alterparam qtri_fc=0
reset
optran 0 0 0 100n 200u 0
option reltol=1e-5
save v(out)
tran 0.5n 3.2u 0 2n
wrdata block_large.txt v(out)
.endc
.end
"""

MODEL_DECK = """\
Andivo model, {title}
{detector}
NCHANNEL in out 0 channel
CADC out 0 2p
.include {params}

.control
set num_threads=1
pre_osdi {osdi}
{analyses}
.endc
.end
"""

MODEL_BENCH_ANALYSES = """\
noise v(out) Iimp dec 20 10 1g
setplot noise1
wrdata model_noise.txt onoise_spectrum
setplot noise2
print onoise_total
option reltol=1e-5
tran 0.5n 8u 0 2n
wrdata model_pulse.txt v(out)"""


def model_deck(title, params, analyses):
    """A deck of the Verilog-A model behind the bench's detector, with the given control lines."""
    return MODEL_DECK.format(title=title, detector=DETECTOR, params=Path(params).resolve(),
                             osdi=(ROOT / OSDI).resolve(), analyses=analyses)


def run_ngspice(deck, folder):
    """Run one deck in batch mode; any error line or missing output fails the bench."""
    print(f"running ngspice on {deck.name}", flush=True)
    log = folder / (deck.stem + ".log")
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", str(deck.resolve())], cwd=folder, stdout=handle, stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    bad = [line for line in text.splitlines()
           if line.lower().startswith(LOG_ERRORS) or "simulation(s) aborted" in line.lower()]
    if result.returncode != 0 or bad:
        raise MeasurementError(f"{deck.name} failed (exit {result.returncode}): {'; '.join(bad[:3])}")
    return log


# Chain of the model, in microseconds

def chain(cf, tau_f, tau_z, gain, a, q_sk, tau_stage):
    """Numerator and denominator of the model from a charge impulse to the shaper, times Q/cf (time in us)."""
    omega = a * np.sqrt(2)
    numerator = np.polymul([tau_f], [tau_z, 1.0])
    numerator = np.polymul(numerator, [gain / (a * tau_z) * omega**2])
    denominator = np.polymul([tau_f, 1.0], [1.0 / a, 1.0])
    denominator = np.polymul(denominator, [tau_stage, 1.0])
    denominator = np.polymul(denominator, [1.0, omega / q_sk, omega**2])
    return numerator, denominator


def chain_response(time_us, charge, cf, tau_f, tau_z, gain, a, q_sk, tau_stage):
    """Shaper output of the model for a charge impulse at time zero, positive for the pulse."""
    numerator, denominator = chain(cf, tau_f, tau_z, gain, a, q_sk, tau_stage)
    grid = np.arange(0.0, max(float(np.max(time_us)), 0.0) + 1e-3, 5e-4)
    _, values = signal.impulse((numerator, denominator), T=grid)
    return np.where(time_us > 0, np.interp(time_us, grid, values), 0.0) * charge / cf


def fit_decay(time, value, base, start, stop):
    """Time constant of an exponential decay, by least squares."""
    window = (time >= start) & (time <= stop)
    if np.count_nonzero(window) < 8:
        raise MeasurementError("too few samples for the decay fit")
    t = (time[window] - start) * 1e6
    y = value[window] - base
    if np.min(y) <= 0:
        raise MeasurementError("the CSA output does not decay towards its baseline")
    result = least_squares(lambda p: p[0] * np.exp(-t / p[1]) - y, [float(y[0]), 7.0], bounds=([0, 0.1], [10, 1e3]))
    if not result.success:
        raise MeasurementError(f"decay fit failed: {result.message}")
    return float(result.x[1]) * 1e-6


def fit_shaper(time, value, base, cf, tau_f, tau_z):
    """PZ gain, a, the SK poles' Q and the lumped stage pole that fit the shaper output's impulse response."""
    t = (time - CHARGE_AT) * 1e6
    y = -(value - base)
    t_peak = float(t[np.argmax(y)])
    window = (t >= -0.05) & (t <= t_peak + 1.0)

    def residual(p):
        return chain_response(t[window], CHARGE, cf, tau_f, tau_z, *p) - y[window]

    result = least_squares(residual, [1.87, 6.67, np.sqrt(0.5), 0.03],
                           bounds=([0.1, 1.0, 0.3, 1e-4], [10.0, 50.0, 2.0, 0.5]), x_scale=[1.0, 1.0, 0.1, 0.01])
    if not result.success:
        raise MeasurementError(f"shaper fit failed: {result.message}")
    gain, a, q_sk, tau_stage = result.x
    rms = float(np.sqrt(np.mean(result.fun**2)))
    return float(gain), float(a) * 1e6, float(q_sk), float(tau_stage) * 1e-6, rms / float(np.max(y))


def pulse_height(time, out, at, width=2e-6):
    base = measure.baseline(time, out, at - 0.6e-6, at - 0.05e-6)
    t_peak, height = measure.peak(time, out, base, at, at + width)
    return height, t_peak - at, base


def solve_compression(small, large):
    """Square-law coefficient k and the linear height y of the small pulse, from h = y - k y^2 at Q and 2Q."""
    linear = small
    for _ in range(50):
        k = (2 * small - large) / (2 * linear**2)
        linear = small + k * linear**2
    return k, linear


def characterise(folder, temperature):
    """Every model parameter from the transistor runs of the blocks."""
    params = {}
    netlists = (folder / "channel.sp", os.environ["SIGNOFF_NETLIST"], ROOT / "cells" / "pzgain.spice")
    values = pole_zero_values(netlists, folder / "channel.log")
    params["vin"] = read_figures(folder / "channel.log", ("in_v",))["in_v"]

    time, (out, csa_out, pz_out, sk_out) = load(folder / "block_pulse.txt", 4)
    check_level("OUT", measure.baseline(time, out, BASELINE_FROM, IMPULSE_AT - 0.05e-6), OUT_RANGE)
    check_level("CSA_OUT", measure.baseline(time, csa_out, BASELINE_FROM, IMPULSE_AT - 0.05e-6), CSA_OUT_RANGE)
    check_settled("OUT", time, out, BASELINE_FROM, IMPULSE_AT - 0.05e-6)

    # Take the CSA's step and its decay
    # The fit starts 1.5 us after the charge, because the output stays flat while Rf's body capacitance charges.
    csa_base = measure.baseline(time, csa_out, BASELINE_FROM, IMPULSE_AT - 0.05e-6)
    step = float(np.max(csa_out[(time > IMPULSE_AT) & (time < IMPULSE_AT + 0.5e-6)])) - csa_base
    tau_f = fit_decay(time, csa_out, csa_base, IMPULSE_AT + 1.5e-6, TRIANGLE_AT - 0.05e-6)
    params["cf"] = CHARGE / step
    params["tau_f"] = tau_f

    # Place the zero from the PZ units
    tau_z = values["rpz"] * values["cd"]
    params["pz_error"] = tau_z / tau_f - 1

    # Fit the PZ stage and shaper
    sk_base = measure.baseline(time, sk_out, BASELINE_FROM, IMPULSE_AT - 0.05e-6)
    gain, a, q_sk, tau_stage, fit_rms = fit_shaper(time, sk_out, sk_base, params["cf"], tau_f * 1e6, tau_z * 1e6)
    params.update(gain=gain, a=a, q_sk=q_sk, tau_stage=tau_stage)
    t_fine = np.linspace(0, 2.0, 20001)
    shaper_peak = float(np.max(chain_response(t_fine, CHARGE, params["cf"], tau_f * 1e6, tau_z * 1e6,
                                              gain, a * 1e-6, q_sk, tau_stage * 1e6)))

    # Compare OUT's heights at 80 and 160 fC
    small, _, out_base = pulse_height(time, out, IMPULSE_AT)
    time_large, (out_large,) = load(folder / "block_large.txt", 1)
    large, _, _ = pulse_height(time_large, out_large, IMPULSE_AT)
    compression, linear = solve_compression(small, large)
    params["gain_buffer"] = linear / shaper_peak
    params["compression"] = compression

    # Remove the leakage's offset from the rest level
    leak_offset = 1e-9 * tau_f / params["cf"] * gain / (a * tau_z) * params["gain_buffer"]
    params["baseline"] = out_base + leak_offset

    # Size the white noise source from OUT's noise, bodies and leakage added
    frequency, (onoise, inoise) = load(folder / "block_noise.txt", 2)
    if np.any(inoise <= 0):
        raise MeasurementError("the input-referred noise has a zero, so the transfer is unknown")
    added_density = onoise / inoise * np.sqrt(added_input_noise(frequency, temperature, values))
    out_rms = float(np.hypot(measure.integrate_noise(frequency, onoise),
                             measure.integrate_noise(frequency, added_density)))
    # A second-order low-pass passes white noise over omega Q / 4 of bandwidth.
    bandwidth = a * np.sqrt(2) * q_sk / 4
    params["noise"] = out_rms / (params["gain_buffer"] * np.sqrt(bandwidth))

    figures = {"shaper_fit_error_pct": 100 * fit_rms, "out_noise_uv": out_rms * 1e6,
               "transistor_gain_mv_per_fc": small / CHARGE * 1e-12, "transistor_large_mv": large * 1e3}
    return params, figures


MODEL_PARAMETERS = ("cf", "tau_f", "vin", "pz_error", "gain", "a", "q_sk", "tau_stage", "gain_buffer", "compression",
                    "baseline", "noise")


def write_model_card(path, params):
    """One .model line for the Verilog-A module, every parameter named as in the module."""
    words = " ".join(f"{name}={params[name]:.8g}" for name in MODEL_PARAMETERS)
    path.write_text(f"* andivo model parameters from block runs at one corner\n.model channel andivo {words}\n")


def model_figures(folder):
    time, (out,) = load(folder / "model_pulse.txt", 1)
    impulse, impulse_time, _ = pulse_height(time, out, CHARGE_AT)
    triangle, triangle_time, _ = pulse_height(time, out, TRIANGLE_AT)
    rms = read_figures(folder / "model.log", ("onoise_total",))["onoise_total"]
    return impulse, impulse_time, triangle, triangle_time, rms


def bench(folder):
    temperature = float(os.environ.get("SIGNOFF_TEMP", "27"))
    header, cells = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    osdi = (ROOT / OSDI).resolve()
    if not osdi.exists():
        raise MeasurementError(f"{osdi} is missing; make model compiles it")

    # Run the blocks on transistors
    deck = folder / "channel.sp"
    deck.write_text(TRANSISTOR_DECK.format(header=header, cells=cells, root=ROOT, supply=SUPPLY,
                                            detector=DETECTOR))
    run_ngspice(deck, folder)

    # Write the model parameters
    params, figures = characterise(folder, temperature)
    card = folder / "model_params.spice"
    write_model_card(card, params)
    for name in MODEL_PARAMETERS:
        print(f"model_{name} = {params[name]:.6g}", flush=True)

    # Run the model with the same detector and charges
    deck = folder / "model.sp"
    deck.write_text(model_deck("80 fC impulse and triangle", card, MODEL_BENCH_ANALYSES))
    run_ngspice(deck, folder)
    impulse, impulse_time, triangle, triangle_time, rms = model_figures(folder)

    time, (out, *_) = load(folder / "block_pulse.txt", 4)
    transistor, transistor_time, _ = pulse_height(time, out, TRIANGLE_AT)
    for name, value in figures.items():
        emit(name, value)
    emit("model_gain_mv_per_fc", impulse / CHARGE * 1e-12)
    emit("model_peak_time_ns", (impulse_time - IMPULSE_WIDTH / 2) * 1e9)
    emit("model_noise_uv", rms * 1e6)
    emit("transistor_triangle_mv", transistor * 1e3)
    emit("model_triangle_mv", triangle * 1e3)
    emit("transistor_triangle_time_ns", transistor_time * 1e9)
    emit("model_triangle_time_ns", triangle_time * 1e9)
    emit("peak_error_signed_pct", 100 * (triangle / transistor - 1))
    emit("peak_error_pct", 100 * abs(triangle / transistor - 1))


def main(argv):
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    print(f"model bench in {folder}", flush=True)
    try:
        for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
            if name not in os.environ:
                raise MeasurementError(f"{name} is not set; the bench runs under signoff")
        bench(folder)
    except MeasurementError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
