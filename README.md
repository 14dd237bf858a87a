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

The pulse at OUT goes negative from a baseline of about 0.8 V for the electrons that the detector collects. The pole-zero network is built from one resistor unit (res_xhigh_po, 0.35 um wide, 417 kOhm) and one capacitor unit (cap_mim_m3_1, 300 fF): Rf is 60 units in series and Cf one unit, while R_pz is one unit and C_d a count of units set from the fitted decay of the charge amplifier. The zero therefore tracks the amplifier's pole over process and temperature.

## Results

The table gives every row of the specification as the current schematic meets it. Each figure comes from the schematic (estimated wire loads, no extraction).

| Row | Limit | Value | Corner | Source |
|---|---|---|---|---|
| ENC at 10 pF, shaper output | at most 300 e- | 540 e- (open) | ff_hot | schematic |
| Conversion gain at OUT | 2.125 to 2.875 mV/fC | 2.166 to 2.820 mV/fC | ss_cold, ff_hot | schematic |
| Integral nonlinearity, 0 to 160 fC | at most 1 % | 0.18 % | ff_hot | schematic |
| Residual tail 2 us after the peak | at most 0.5 % | 0.10 % | ss_cold | schematic |
| Residual tail under mismatch, 20 samples | at most 0.5 % | 0.08 % | tt | schematic |
| Wake-up to OUT within 2 mV | at most 50 us | 16.0 us | ss_cold | schematic |
| Active power | at most 2.2 mW | 2.159 mW | tt | schematic |
| Power-down current | at most 2 uA | 0.21 uA | ff_hot | schematic |
| Shaping time constant 1/a, fitted at OUT | 142.5 to 157.5 ns | 154.5 ns | tt | schematic |
| Pulse shape error | at most 3 % | 2.18 % | ff_hot | schematic |
| CSA loop phase margin, RST open and closed | at least 45 deg | 53.6 deg | ff_hot | schematic |
| PZ stage loop phase margin | at least 45 deg | 63.9 deg | ff_hot | schematic |
| SK opamp loop phase margin | at least 45 deg | 95.6 deg | ff_hot | schematic |
| Bias start-up | at most 10 us | 4.6 us | ss_cold | schematic |
| Model peak against transistors | at most 2 % | not built | | |
| ENC, stretch | at most 200 e- | 540 e- | ff_hot | schematic |
| Peaking time, stretch | 212 to 259.2 ns | 243 to 346 ns | ss_cold | schematic |

Every value is the worst over the CI corners (tt at 1.8 V and 27 C, ss_cold at 1.71 V and -40 C, ff_hot at 1.89 V and 85 C) from `signoff run signoff/andivo.toml` on 2026-12-22. The ENC is an estimate from `.noise` integrated from 10 Hz to 1 GHz at the shaper output, with the thermal noise of the res_xhigh_po bodies and the leakage's shot noise added by the noise bench's post script, because ngspice leaves both out. At OUT the same run gives 629 e- at tt, which includes the kT/C of the 2 pF ADC load. The ENC is held up by the flicker noise of the nfet_01v8 input device, which alone gives 453 e- at ff_hot.

Rows that are not met, and parts of the specification not built yet, are listed in `signoff/pending` with their reasons.

## Ports

| Port | Direction | Level | Use |
|---|---|---|---|
| IN | input | about 0.55 V | detector, electron collection |
| OUT | output | baseline about 0.8 V, negative pulses | ADC sampling load, 2 pF |
| PD | input | 1.8 V CMOS, high for power-down | power-down |
| IBIAS | input | about 0.67 V, sinks 10 uA | reference current, open while PD is high |
| VDD, VSS | supply | 1.71 to 1.89 V | |

## Using the project

You need ngspice, the SKY130 PDK under `$PDK_ROOT`, Python 3 and the sign-off command `signoff`, which this project uses and does not contain. Set up the Python packages and run the channel's pulse at the typical corner with

```
python3 -m pip install -r requirements.txt
make bench BENCH=pulse CORNER=tt
```

Run the measurement tests and the whole sign-off with

```
make check
```

which runs pytest and then `signoff run` on every configuration in `signoff/`. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`.

| Path | Contents |
|---|---|
| `cells/` | one block a file: csa, pzgain, pzamp, shaper, opamp, buffer, bias and the top level andivo |
| `benches/` | ngspice testbenches, one a figure group |
| `andivo/` | measurement code that the benches' post scripts call |
| `tools/gmid.py`, `tables/` | gm/ID tables made in ngspice, from which every device is sized |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `doc/` | the design review table and the design notes |

The gm/ID tables are rebuilt with `make tables`.
