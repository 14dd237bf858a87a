#!/usr/bin/env python3
"""Input device noise and ENC, simulated in ngspice."""

import argparse
import os
import subprocess
import sys
import tempfile
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from andivo.measure import enc_electrons, integrate_noise  # noqa: E402
from andivo.shapes import delta  # noqa: E402

PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
LIB = f"{PDK_ROOT}/sky130A/libs.tech/combined/sky130.lib.spice"

CORNERS = {"tt": ("tt", 27.0), "ff_hot": ("ff", 85.0)}
LVT_LENGTHS = (0.15, 0.18, 0.25, 0.35, 0.5)
LVT_AREAS = (80, 125, 180, 250, 400)
CURRENTS_UA = (500, 620, 700)
REFERENCE = ("nfet_01v8", 0.15, 500)

FINGER_UM = 6.5
VDS = 0.25
C_FIXED = 10.4e-12
TAU = 150e-9
AC_FREQUENCY = 1e6


def junctions(width):
    return f"ad={width * 0.29:.4g} as={width * 0.29:.4g} pd={2 * width + 0.58:.4g} ps={2 * width + 0.58:.4g}"


def geometry(length, area):
    fingers = max(1, round(area / length / FINGER_UM))
    return fingers, fingers * FINGER_UM * length


def device_line(device, length, fingers):
    return (f"xm1 d g 0 0 sky130_fd_pr__{device} w={FINGER_UM} l={length} "
            f"{junctions(FINGER_UM)} m={fingers}")


def run(deck, path):
    path.write_text(deck)
    result = subprocess.run(["ngspice", "-b", str(path)], capture_output=True, text=True,
                            cwd=path.parent)
    if result.returncode != 0:
        sys.exit(f"ngspice failed on {path.name}:\n{result.stdout[-2000:]}{result.stderr[-2000:]}")
    return result.stdout


def read_columns(path, columns):
    if not path.exists():
        sys.exit(f"{path} was not written")
    rows = [[float(x) for x in line.split()] for line in path.read_text().splitlines() if line.strip()]
    data = np.array(rows)
    if data.ndim != 2 or data.shape[1] != 2 * columns:
        sys.exit(f"{path}: unexpected shape {data.shape}")
    return data[:, 0], [data[:, 2 * i + 1] for i in range(columns)]


def gate_voltages(device, length, fingers, corner, workdir):
    """Gate voltage for each current, from a DC sweep with the drain held."""
    model, temp = CORNERS[corner]
    name = f"{device}_{length}_{fingers}_{corner}"
    out = workdir / f"{name}_dc.txt"
    deck = f"""input device DC {name}
.lib {LIB} {model}
.temp {temp}
vd d 0 {VDS}
vg g 0 0
{device_line(device, length, fingers)}
.control
set num_threads=1
dc vg 0 1.2 0.002
let idrain = -i(vd)
wrdata {out.name} idrain
.endc
.end
"""
    run(deck, workdir / f"{name}_dc.sp")
    vg, (idrain,) = read_columns(out, 1)
    voltages = {}
    for current in CURRENTS_UA:
        target = current * 1e-6
        if not idrain.max() > target:
            sys.exit(f"{name}: {current} uA is out of the sweep")
        index = int(np.argmax(idrain > target))
        voltages[current] = float(np.interp(target, idrain[index - 1:index + 1], vg[index - 1:index + 1]))
    return voltages


def enc(frequency, density, capacitance):
    """Device-alone ENC against the CR-Sallen-Key weighting, series voltage noise at IN."""
    a = 1.0 / TAU
    s = 2j * np.pi * frequency
    charge_to_out = s * (1.0 / (s + a) - (s + a) / ((s + a) ** 2 + a ** 2))
    peak = float(delta(np.pi / 2 / a, a))
    rms = integrate_noise(frequency, np.abs(charge_to_out) * (C_FIXED + capacitance) * density)
    return enc_electrons(rms, peak)


def point(device, length, area, corner, current, vgs, workdir):
    model, temp = CORNERS[corner]
    fingers, area_drawn = geometry(length, area)
    name = f"{device}_{length}_{fingers}_{corner}_{current}"
    inst = f"@m.xm1.msky130_fd_pr__{device}"
    deck = f"""input device noise {name}
.lib {LIB} {model}
.temp {temp}
vd d 0 {VDS}
vg g 0 {vgs} ac 1
hout nout 0 vd 1
{device_line(device, length, fingers)}
.control
set num_threads=1
save all {inst}[gm] {inst}[gds] {inst}[cgg] {inst}[id]
op
print -i(vd) {inst}[gm] {inst}[gds] {inst}[cgg] > {name}_op.txt
ac lin 1 {AC_FREQUENCY} {AC_FREQUENCY}
let cin = -imag(i(vg)) / (2 * pi * {AC_FREQUENCY})
let cgd = imag(i(vd)) / (2 * pi * {AC_FREQUENCY})
print cin cgd > {name}_ac.txt
noise v(nout) vg dec 40 1 1g
setplot noise1
wrdata {name}_noise.txt inoise_spectrum
.endc
.end
"""
    run(deck, workdir / f"{name}.sp")
    op = parse_print(workdir / f"{name}_op.txt")
    ac = parse_print(workdir / f"{name}_ac.txt")
    frequency, (density,) = read_columns(workdir / f"{name}_noise.txt", 1)
    drain, gm, gds, cgg = op
    cin, cgd = ac
    if abs(drain - current * 1e-6) > 0.01 * current * 1e-6:
        sys.exit(f"{name}: operating point at {drain * 1e6:.1f} uA")
    spot = {f: float(np.interp(np.log10(f), np.log10(frequency), density)) for f in (1e3, 1e5, 1e6)}
    return {
        "device": device, "corner": corner, "l": length, "area": area_drawn, "w": fingers * FINGER_UM,
        "fingers": fingers, "current": current, "vgs": vgs, "gm": gm, "gm_id": gm / drain,
        "gds": gds, "cgg": cgg, "cin": cin, "cgd": cgd,
        "en_1k": spot[1e3], "en_100k": spot[1e5], "en_1meg": spot[1e6],
        "enc_still": enc(frequency, density, cin), "enc_twice": enc(frequency, density, cin + cgd),
    }


def parse_print(path):
    """Values of a one-line ngspice print, in the order printed."""
    if not path.exists():
        sys.exit(f"{path} was not written")
    values = []
    for line in path.read_text().splitlines():
        fields = line.replace("=", " ").split()
        if len(fields) >= 2:
            try:
                values.append(float(fields[-1]))
            except ValueError:
                continue
    if not values:
        sys.exit(f"{path}: nothing parsed")
    return values


def geometry_points(args):
    points = [(REFERENCE[0], REFERENCE[1], REFERENCE[2])]
    for length in args.lengths:
        for area in args.areas:
            points.append(("nfet_01v8_lvt", length, area))
    return points


def sweep_one(job, workdir):
    device, length, area, corner = job
    fingers, _ = geometry(length, area)
    print(f"sweeping {device} L={length} um {area} um2 ({fingers} fingers) at {corner}", flush=True)
    voltages = gate_voltages(device, length, fingers, corner, workdir)
    return [point(device, length, area, corner, current, voltages[current], workdir)
            for current in CURRENTS_UA]


HEADER = ("device", "corner", "L_um", "area_um2", "W_um", "fingers", "I_uA", "vgs_V", "gm_mS",
          "gm_id", "cgg_pF", "cin_pF", "cgd_pF", "en1k_nV", "en100k_nV", "en1M_nV",
          "enc_still_e", "enc_twice_e")


def format_row(row):
    return (f"{row['device']:<14} {row['corner']:<7} {row['l']:5.2f} {row['area']:7.1f} {row['w']:7.1f} "
            f"{row['fingers']:5d} {row['current']:5d} {row['vgs']:6.3f} {row['gm'] * 1e3:6.2f} "
            f"{row['gm_id']:5.1f} {row['cgg'] * 1e12:6.3f} {row['cin'] * 1e12:6.3f} {row['cgd'] * 1e12:6.3f} "
            f"{row['en_1k'] * 1e9:7.2f} {row['en_100k'] * 1e9:7.2f} {row['en_1meg'] * 1e9:7.2f} "
            f"{row['enc_still']:7.1f} {row['enc_twice']:7.1f}")


def main():
    global VDS
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="tables/input_noise.txt")
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--vds", type=float, default=VDS)
    parser.add_argument("--lengths", type=float, nargs="+", default=LVT_LENGTHS)
    parser.add_argument("--areas", type=float, nargs="+", default=LVT_AREAS)
    args = parser.parse_args()
    VDS = args.vds

    # sweep every geometry at both corners
    jobs = [(device, length, area, corner) for corner in CORNERS
            for device, length, area in geometry_points(args)]
    with tempfile.TemporaryDirectory() as folder:
        workdir = Path(folder)
        with ThreadPoolExecutor(max_workers=args.jobs) as pool:
            results = list(pool.map(lambda job: sweep_one(job, workdir), jobs))
    rows = [row for group in results for row in group]

    # write the table with its command
    command = "python3 tools/input_noise.py " + " ".join(sys.argv[1:])
    out = Path(args.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    with open(out, "w") as handle:
        handle.write(f"# generated by tools/input_noise.py ({command.strip()}, or make input-noise)\n")
        handle.write(f"# drain held at {VDS} V, source and body at 0 V, fingers of {FINGER_UM} um; "
                     f"input capacitance from a {AC_FREQUENCY / 1e6:g} MHz .ac\n")
        handle.write(f"# ENC of the device alone against e^(-at)(1-cos at), 1/a = {TAU * 1e9:g} ns, "
                     f"with {C_FIXED * 1e12:g} pF plus cin (still) or cin + cgd (twice) at IN\n")
        handle.write(" ".join(HEADER) + "\n")
        for row in rows:
            handle.write(format_row(row) + "\n")

    # report the lowest lvt point at the channel's current
    for corner in CORNERS:
        candidates = [r for r in rows if r["device"] == "nfet_01v8_lvt" and r["corner"] == corner
                      and r["current"] == 620]
        best = min(candidates, key=lambda r: r["enc_twice"])
        print(f"best lvt at 620 uA, {corner}: L = {best['l']} um, {best['area']:.0f} um2, "
              f"{best['enc_still']:.0f} to {best['enc_twice']:.0f} e-", flush=True)
    print(f"wrote {out}", flush=True)


if __name__ == "__main__":
    main()
