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
| ENC at 10 pF, shaper output | at most 300 e- | 423 e-, out of reach (recorded) | ff_hot | schematic |
| Conversion gain at OUT | 2.125 to 2.875 mV/fC | 2.153 to 2.817 mV/fC | ss_cold, ff_hot | schematic |
| Integral nonlinearity, 0 to 160 fC | at most 1 % | 0.33 % | ff_hot | schematic |
| Residual tail 2 us after the peak | at most 0.5 % | 0.083 % | ss_cold | schematic |
| Residual tail under mismatch, 20 samples at each corner | at most 0.5 % | 0.160 % | ss_cold | schematic |
| Wake-up to OUT within 2 mV | at most 50 us | 25.4 us | ss_cold | schematic |
| Active power | at most 2.2 mW | 2.079 mW | tt | schematic |
| Power-down current | at most 2 uA | 0.21 uA | ff_hot | schematic |
| Shaping time constant 1/a, fitted at OUT | 142.5 to 157.5 ns | 154.1 ns | tt | schematic |
| Pulse shape error | at most 3 % | 2.73 % | ff_hot | schematic |
| CSA loop phase margin, RST open and closed | at least 45 deg | 53.7 deg | ff_hot | schematic |
| PZ stage loop phase margin | at least 45 deg | 54.2 deg | ff_hot | schematic |
| SK opamp loop phase margin | at least 45 deg | 89.5 deg | ff_hot | schematic |
| Bias start-up | at most 10 us | 7.6 us | ss_cold | schematic |
| Model peak against transistors | at most 2 % | not built | | |
| ENC, stretch | at most 200 e- | 423 e- | ff_hot | schematic |
| Peaking time, stretch | 212 to 259.2 ns | 236 to 340 ns | ff_hot, ss_cold | schematic |

Every value is the worst over the CI corners (tt at 1.8 V and 27 C, ss_cold at 1.71 V and -40 C, ff_hot at 1.89 V and 85 C) from `signoff run signoff/andivo.toml` on 2026-12-22. The gain keeps 1.3 % of margin to its lower limit at ss_cold and 2.0 % to its upper limit at ff_hot. The pulse peaks 284 ns after the charge at tt, 340 ns at ss_cold and 236 ns at ff_hot, against the ideal 235.6 ns, because the stages add about 50 ns of delay.

### Noise

The ENC is an estimate from `.noise` integrated from 10 Hz to 1 GHz at the shaper output, with the thermal noise of the res_xhigh_po bodies and the leakage's shot noise added by the noise bench's post script, because ngspice leaves both out. It rests on the kit's flicker-noise model of nfet_01v8 at minimum length. The noise bench prints the ENC of each group of generators, and these are its figures (`make enc-record`, doc/records/enc_attempt_3.txt):

| Group | tt | ss_cold | ff_hot |
|---|---|---|---|
| CSA input device (nfet_01v8, 3328 um x 0.15 um, 620 uA) | 324 e- | 296 e- | 360 e- |
| CSA, other devices | 91 e- | 72 e- | 121 e- |
| PZ network (R_d, R2) | 70 e- | 65 e- | 72 e- |
| pzamp | 54 e- | 47 e- | 60 e- |
| Sallen-Key network | 92 e- | 88 e- | 93 e- |
| SK opamp | 100 e- | 93 e- | 98 e- |
| Bias and VREF | 37 e- | 34 e- | 38 e- |
| Rf, R_pz and leakage, added | 73 e- | 71 e- | 74 e- |
| Total | 383 e- | 350 e- | 423 e- |

At OUT the same runs give 563 e- at tt, which includes the kT/C of the 2 pF ADC load. The row is out of reach with an nfet_01v8 input device at 2.2 mW: the device alone is 360 e- at ff_hot with its 4.8 pF of AC input capacitance (`loop_csa`), and the passives add about 135 e-. The three recorded attempts (541, 449 and 423 e- at ff_hot) are in doc/records. An nfet_01v8_lvt input device, with about a quarter of the flicker density, is the route to 300 e- and below, outside this specification.

### Supply current

| Block | Current at tt |
|---|---|
| csa | 770 uA |
| pzgain (pzamp) | 121 uA |
| shaper (SK opamp) | 191 uA |
| buffer | 56 uA |
| bias and VREF | 7 uA |
| reference (bench, 120 kOhm) | 9 uA |

The supply bench measures each block on its own supply in a copy of the channel and checks the sum against the channel's own current.

### Crossings outside CI

`make crossings` runs the loop, bias, pulse, linearity, wake-up and supply benches at four crossings of the specification's ranges (ss at -40 C and 1.71 V with low passives, ff at 85 C and 1.71 V with low passives, ff at 85 C with high passives, ss at -40 C and 1.89 V with low passives) and writes every figure to doc/records/crossings.txt. The shape error misses its 3 % at both 1.71 V crossings with low passives (3.84 % and 3.98 %), and that case is on the pending list.

### Operating points

The channel benches take their operating point from a 200 us transient from an unpowered start (`optran` in each deck), because ngspice's own solvers found a false solution on one mismatch sample and a drifting state on others. `signoff run` notes this as a transient operating point. The pulse and linearity post scripts fail a run whose baseline drifts by more than 0.2 mV/us before the pulse.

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
| `crossings/` | the configuration of the crossings outside CI |
| `doc/records/` | the ENC attempt records and the crossings record, each with the command that made it |
| `tools/record.py` | runs benches with `signoff sim` and writes their figures to a record |
| `tests/faults/` | planted circuit faults, applied by `signoff run` to a copy |
| `doc/` | the design review table and the design notes |

The gm/ID tables are rebuilt with `make tables`.
