# Andivo

Andivo is a low-noise charge readout channel for radiation and X-ray sensors, built at transistor level on SKY130 as a hard macro. A charge amplifier integrates the detector's charge on a 300 fF feedback capacitor, a pole-zero-cancelled CR stage with gain removes the amplifier's 7.5 us decay, and a unity-gain Sallen-Key low-pass shapes the pulse to e^(-at)(1 - cos at) with 1/a = 150 ns. A source follower drives the 2 pF sampling capacitor of an ADC. A power-down pin turns every block off, and the channel wakes up on its own reset timer.

```
          Cf, Rf, reset
        +---||--/\/\--+
        |             |        C_d || R_pz      R2              R   R
IN -----+---[ csa ]---+--------||----X--R_d--[pzamp]--+----/\/\-/\/\--[opamp]--+--[buffer]-- OUT
        |                                  VREF       |        Sallen-Key, C, C/2          2 pF
 10 pF detector                                       PZ stage output
                       bias: IBIAS, PD, RST timer, VREF
```

The pulse at OUT goes negative from a baseline of about 0.94 V at tt for the electrons that the detector collects. The pole-zero network is built from one resistor unit (res_xhigh_po, 0.35 um wide, 417 kOhm) and one capacitor unit (cap_mim_m3_1, 300 fF): Rf is 60 units in series and Cf one unit, while R_pz is one unit and C_d a count of units set from the fitted decay of the charge amplifier. The zero therefore tracks the amplifier's pole over process and temperature.

## Results

The table gives every row of the specification as the channel meets it now. doc/datasheet.rst is the channel's datasheet, with the same figures, the model and the plots. The charge amplifier (csa_amp and csa_feedback) is simulated from its drawn layout, extracted by Magic (capacitance only, parallel fingers merged, see below), and the other blocks from their schematics with estimated wire loads. The source column says which: *CSA extracted* means the charge amplifier extracted and every other block schematic.

| Row | Limit | Value | Corner | Source |
|---|---|---|---|---|
| ENC at 10 pF, shaper output | at most 300 e- | 428 e-, out of reach (recorded) | ff_hot | CSA extracted |
| Conversion gain at OUT | 2.125 to 2.875 mV/fC | 2.193 to 2.771 mV/fC | ss_cold, ff_hot | CSA extracted |
| Integral nonlinearity, 0 to 160 fC | at most 1 % | 0.32 % | ff_hot | CSA extracted |
| Residual tail 2 us after the peak | at most 0.5 % | 0.140 % | ss_cold | CSA extracted |
| Residual tail under mismatch, 20 samples at each corner | at most 0.5 % | 0.235 % | ss_cold | CSA extracted |
| Wake-up to OUT within 2 mV of its settled value | at most 50 us | 19.6 us | ss_cold | CSA extracted |
| Active power | at most 2.2 mW | 2.159 mW | tt | CSA extracted |
| Power-down current | at most 2 uA | 0.33 uA | ff_hot | CSA extracted |
| Shaping time constant 1/a, fitted at OUT | 142.5 to 157.5 ns | 154.6 ns | tt | CSA extracted |
| Pulse shape error | at most 3 % | 1.81 % | ff_hot | CSA extracted |
| CSA loop phase margin, RST open and closed | at least 45 deg | 52.0 deg | ff_hot | CSA extracted |
| CSA loop phase margin, drawn block alone (`signoff/csa.toml`) | at least 45 deg | 52.0 deg | ff_hot | extracted layout |
| PZ stage loop phase margin | at least 45 deg | 51.9 deg | ff_hot | schematic |
| SK opamp loop phase margin | at least 45 deg | 79.7 deg | ff_hot | schematic |
| Bias start-up | at most 10 us | 8.7 us | ss_cold | CSA extracted |
| Model peak against transistors, 80 fC triangle | at most 2 % | 1.12 % | ff_hot | model and CSA extracted |
| ENC, stretch | at most 200 e- | 428 e- | ff_hot | CSA extracted |
| Peaking time, stretch | 212 to 259.2 ns | 231 to 337 ns | ff_hot, ss_cold | CSA extracted |

The channel also holds rows of its own, in signoff/andivo.toml beside the specification's:

| Row | Limit | Value | Corner | Source |
|---|---|---|---|---|
| Noise that the buffer and its load add at OUT, in quadrature | at most 150 e- | 122 e- | ff_hot | CSA extracted |
| Conversion gain under mismatch, 20 samples at each corner | 2.125 to 2.875 mV/fC | 2.185 to 2.801 mV/fC | ss_cold, ff_hot | CSA extracted |
| Supply rejection at OUT, 10 and 100 kHz | at least 40 dB | 37.5 dB, unmet | ff_hot | CSA extracted |
| Supply rejection at OUT, 1 and 5 MHz | at least 30 dB | 18.7 dB, unmet | ff_hot | CSA extracted |

Every value is the worst over the CI corners (tt at 1.8 V and 27 C, ss_cold at 1.71 V and -40 C, ff_hot at 1.89 V and 85 C) from `signoff run signoff/andivo.toml` and `signoff run signoff/csa.toml` (`make check`) on 2026-12-23. The gain keeps 3.2 % of margin to its lower limit at ss_cold and 3.6 % to its upper limit at ff_hot, and its sigma under mismatch is 0.23 to 0.37 %. The pulse peaks 280 ns after the charge at tt, 337 ns at ss_cold and 231 ns at ff_hot, against the ideal 235.6 ns, because the stages add about 45 ns of delay.

OUT's rejection of a ripple on VDD, from the `psrr` bench:

| Corner | 10 kHz | 100 kHz | 1 MHz | 5 MHz |
|---|---|---|---|---|
| tt | 70.6 dB | 42.6 dB | 23.2 dB | 29.7 dB |
| ss_cold | 49.2 dB | 52.2 dB | 29.0 dB | 31.2 dB |
| ff_hot | 65.6 dB | 37.5 dB | 18.7 dB | 26.6 dB |

Before the repairs of this release the same bench gave 2.7, 11.9, 32.3 and 21.4 dB at tt. VREF is now filtered at 55 to 65 Hz, and above 100 kHz the charge amplifier's own path from VDD is what remains; both supply-rejection rows are listed in `signoff/pending` with the attempts made.

`signoff run signoff/andivo.toml` also applies three planted circuit faults to a copy of the project. One R_pz unit drawn long (tests/faults/rpz_one_unit_long.patch) fails the tail row, and the Sallen-Key ground capacitor drawn at the size of C (sk_ground_cap_full_size.patch) moves the model's a and fails the function_typical row. Releasing VREF's filter bypass with RST instead of its own edge (vref_bypass_with_rst.patch) moves OUT by under 0.3 mV 50 us after release, inside the wake-up row's 2 mV band, so it is not caught, and it stands on the pending list.

### Charge amplifier layout

layout/csa.py draws the charge amplifier in gdstk as two cells that abut: csa_amp (the amplifier, its bias replicas and gate filters) and csa_feedback (Cf, Rf, the reset switch with its 140 kOhm series resistor, and the input clamp). It is two cells so that the loop bench can open the loop between them on the extracted netlists. Every device comes from the script's own functions: MOS finger arrays with dummy poly lines at both ends of each island and a substrate or N-well ring (the folded-branch mirror in the order A B B A, the first-stage load's fingers in the middle of the fold sources, the output sink around its bias diodes), poly resistor strings of identical strips linked at alternate ends with shorted dummy strips at both ends, and MIM capacitors fed at one corner of capm. The parts face one bus of met3 trunks, the row under it reached on met2 and the row over it on met4, and the five large filter and compensation capacitors lie over the four 8 MOhm filter strings. Rf is 60 res_xhigh_po strips of 0.35 um by 56.5 um with short li links. IN has the bottom trunk, beside VSS, and OUT the top one, beside VDD.

![Charge amplifier layout](doc/csa_layout_base.png)

`make layout` writes build/gds/csa_amp.gds, csa_feedback.gds and the picture cell csa.gds; `make extract` runs Magic's extraction through `signoff extract` and merges the parallel fingers of each device into one line with m (layout/merge.py), which keeps every capacitor and runs the channel benches four times faster; `make layout-png` redraws doc/csa_layout_base.png. `signoff run signoff/csa.toml` finds no DRC error in the kit's KLayout deck or in Magic's full rules, matches both cells in netgen, and holds the loop row on the drawn block alone, with the planted fault tests/faults/resistor_link_missing.patch (every resistor string one link short) caught by LVS.

| Figure | csa_amp | csa_feedback | Schematic estimate |
|---|---|---|---|
| Area (CELL.area_um2) | 78 216 um2, 396.6 x 197.2 um | 9 618 um2, 56.5 x 170.1 um | |
| Wiring capacitance (CELL.wiring_fF) | 2 889 fF | 79 fF | 900 fF and 15 fF of estimated wire loads |
| Input capacitance at 1 MHz, `loop_csa` | 4.95 pF tt, 4.94 pF ss_cold, 5.00 pF ff_hot | | 4.61 pF at tt without wire loads, 4.76 to 4.81 pF with them |
| Open-loop gain at 1 kHz, `loop_csa` | 111.5 dB tt, 111.1 dB ss_cold, 110.3 dB ff_hot | | 112.8 to 114.8 dB |
| Loop phase margin, `loop_csa` | 58.4 deg tt, 65.4 deg ss_cold, 52.0 deg ff_hot | | 53.7 deg at ff_hot |

The ENC with the charge amplifier extracted against its schematic without the estimated wire loads, each from the noise bench at the same corner:

| Corner | Schematic | Extracted | Extracted over schematic |
|---|---|---|---|
| tt | 380.0 e- | 385.5 e- | 1.4 % |
| ss_cold | 346.8 e- | 351.6 e- | 1.4 % |
| ff_hot | 419.2 e- | 425.8 e- | 1.6 % |

The schematic column is `signoff sim signoff/andivo.toml noise --corner tt,ss_cold,ff_hot --schematic` with the CSA's estimated wire loads removed, the extracted one `signoff run signoff/andivo.toml`. The wiring adds less than 2 % at every corner, about 0.34 pF at IN of the 15.3 pF there, so the input device's gate wiring was left as drawn, strapped on one side. In the first layout the bias resistors were drawn in more strips than the schematic gives, the CSA drew 2 % more current and the extracted ENC came out 0.7 to 1.0 % over the schematic's; that case is in the design notes.

### Noise

The ENC is an estimate from `.noise` integrated from 10 Hz to 1 GHz at the shaper output, with the thermal noise of the res_xhigh_po bodies and the leakage's shot noise added by the noise bench's post script, because ngspice leaves both out. It rests on the kit's flicker-noise model of nfet_01v8 at minimum length. The noise bench prints the ENC of each group of generators; these are its figures with the charge amplifier extracted (`signoff run signoff/andivo.toml`), where the input device is every csa_amp device whose gate is IN:

| Group | tt | ss_cold | ff_hot |
|---|---|---|---|
| CSA input device (nfet_01v8, 3328 um x 0.15 um, 620 uA) | 324 e- | 295 e- | 362 e- |
| CSA, other devices | 94 e- | 74 e- | 126 e- |
| PZ network (R_d, R2) | 70 e- | 66 e- | 72 e- |
| pzamp | 54 e- | 47 e- | 61 e- |
| Sallen-Key network | 94 e- | 88 e- | 97 e- |
| SK opamp | 105 e- | 99 e- | 105 e- |
| Bias and VREF | 16 e- | 16 e- | 16 e- |
| Rf, R_pz and leakage, added | 73 e- | 71 e- | 74 e- |
| Total | 385 e- | 350 e- | 428 e- |

At OUT, which the ADC samples, the same runs give 403 e- at tt, 367 e- at ss_cold and 444 e- at ff_hot, so the buffer and its 2 pF load add 120, 112 and 122 e- in quadrature (the `buffer_noise` row, at most 150 e-). Before the buffer was mended its sink copied an unfiltered bias diode, and OUT read 566 e- at tt. The sink's gate is now filtered and the sink degenerated, and what the buffer adds is mostly the follower's own channel noise (43 uV of the 49 uV that the buffer gives at OUT at tt). The row is out of reach with an nfet_01v8 input device at 2.2 mW: the device alone is 362 e- at ff_hot with its 5.00 pF of AC input capacitance, drawn (`loop_csa`), and the passives add about 135 e-. The three recorded attempts on the schematic (541, 449 and 423 e- at ff_hot) are in doc/records; the drawn charge amplifier gives 428 e-. An nfet_01v8_lvt input device, with about a quarter of the flicker density, is the route to 300 e- and below, outside this specification.

### Model

models/andivo.va is a Verilog-A model of the channel in ddt() state equations, which OpenVAF compiles into build/models/andivo.osdi (`make model`). It has the charge amplifier as an integrator with its Rf decay (cf, tau_f), the CR stage with its zero at tau_f (1 + pz_error), its gain and its pole at a, one pole for the stages' bandwidths (tau_stage), the Sallen-Key poles at a sqrt(2) with their Q (q_sk, 0.707 for the ideal a(1 +- i)), the buffer (gain_buffer, compression) and a white noise source ahead of the Sallen-Key poles (noise).

The `model` bench (andivo/model.py, a command bench of signoff/andivo.toml) takes every parameter from transistor runs of the blocks at the corner being judged: the CSA output's step and decay, the pole-zero units, a fit of the shaper output's impulse response, OUT's heights at 80 and 160 fC, and `.noise` at OUT with the res_xhigh_po bodies and the leakage added. It then simulates the model and the transistor channel with the same 80 fC triangle from the 10 pF, 1 nA detector and prints `peak_error_pct`. With the CSA extracted the model lies 1.11 % (tt), 1.03 % (ss_cold) and 1.12 % (ff_hot) under the transistors, and its output noise matches theirs to 0.1 %.

The records too long for CI run the model (`make sweeps`, each written to doc/records with its command): the linearity from 0 to 160 fC in 1 fC steps (model_linearity.txt), the output noise spectrum (model_noise.txt), and the gain and peaking time against temperature and supply (model_temperature_supply.txt, with the model's parameters from block runs at each of 15 points). Each prints CI's transistor point beside the model's value.

### Supply current

| Block | Current at tt |
|---|---|
| csa | 770 uA |
| pzgain (pzamp) | 121 uA |
| shaper (SK opamp) | 223 uA |
| buffer | 55 uA |
| bias and VREF | 22 uA |
| reference (bench, 120 kOhm) | 9 uA |

The supply bench measures each block on its own supply in a copy of the channel and checks the sum against the channel's own current.

### Crossings outside CI

`make crossings` runs the loop, bias, pulse, linearity, wake-up, supply and supply-rejection benches at four crossings of the specification's ranges (ss at -40 C and 1.71 V with low passives, ff at 85 C and 1.71 V with low passives, ff at 85 C with high passives, ss at -40 C and 1.89 V with low passives) and writes every figure to doc/records/crossings.txt. With the charge amplifier extracted, every row of the specification holds there, with thin margins at the 1.71 V crossings (shape error 2.97 % at ff, 85 C; the SK opamp's source and slew margins 1.31 at ss, -40 C). The supply-rejection rows miss there as at the CI corners (35.5 and 20.5 dB at ff, 85 C with high passives), and that case is on the pending list.

### Operating points

The channel benches take their operating point from a 200 us transient from an unpowered start (`optran` in each deck), because ngspice's own solvers found a false solution on one mismatch sample and a drifting state on others. `signoff run` notes this as a transient operating point. The pulse and linearity post scripts fail a run whose baseline drifts by more than 0.2 mV/us before the pulse. The linearity bench takes that start-up once a corner and starts each of its ten charges from the settled state, which it writes with `wrnodev` and reads back as `.ic` lines. The wakeup bench continues the powered channel for 200 ms after its 100 us record in the same way, and takes OUT's final value from the end of that run, which must have stopped moving.

Rows that are not met, and parts of the specification not built yet, are listed in `signoff/pending` with their reasons.

## Ports

| Port | Direction | Level | Use |
|---|---|---|---|
| IN | input | about 0.55 V | detector, electron collection |
| OUT | output | baseline 0.82 to 1.05 V, negative pulses | ADC sampling load, 2 pF |
| PD | input | 1.8 V CMOS, high for power-down | power-down |
| IBIAS | input | about 0.67 V, sinks 10 uA | reference current, open while PD is high |
| VDD, VSS | supply | 1.71 to 1.89 V | |

## Using the project

You need ngspice, OpenVAF, Magic, netgen, KLayout, the SKY130 PDK under `$PDK_ROOT`, Python 3 with its venv module (Debian's python3-venv) and the sign-off command `signoff`, which this project uses and does not contain. Set up the Python packages and run the channel's pulse at the typical corner with

```
make setup
make bench BENCH=pulse CORNER=tt
```

`make setup` creates a virtual environment in `.venv` (not committed) and installs requirements.txt into it. Every Python step of the Makefile runs in it, and the Makefile puts `.venv/bin` first on PATH, so signoff's post scripts use it too. A system python3 that is externally managed is never installed into.

`make bench` first compiles the model (`make model`), draws the charge amplifier (`make layout`) and extracts it (`make extract`, which needs Magic and netgen), since the configurations simulate it extracted.

Run the measurement tests and the whole sign-off with

```
make check
```

which runs pytest, compiles the model, draws and extracts the charge amplifier, and then runs `signoff run` on every configuration in `signoff/`: signoff/andivo.toml for the channel and signoff/csa.toml for the drawn charge amplifier alone. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`.

| Path | Contents |
|---|---|
| `cells/` | one block a file: csa_amp and csa_feedback (joined by csa), pzgain, pzamp, shaper, opamp, buffer, bias and the top level andivo |
| `layout/` | csa.py, the gdstk script that draws the charge amplifier; merge.py, which merges the extracted fingers; plot.py, which draws the layout picture |
| `benches/` | ngspice testbenches, one a figure group |
| `andivo/` | measurement code that the benches' post scripts call |
| `tools/gmid.py`, `tables/` | gm/ID tables made in ngspice, from which every device is sized |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `crossings/` | the configuration of the crossings outside CI |
| `doc/records/` | the ENC attempt records and the crossings record, each with the command that made it |
| `tools/record.py` | runs benches with `signoff sim` and writes their figures to a record |
| `tests/faults/` | planted circuit and layout faults, applied by `signoff run` to a copy |
| `models/` | andivo.va, the Verilog-A model |
| `sweeps/`, `tools/sweep.py` | the model sweeps' points and script |
| `tools/plots.py` | the datasheet's plots (`make plots`) |
| `doc/` | the datasheet, the design review table, the design notes and the plots |

The gm/ID tables are rebuilt with `make tables`.
