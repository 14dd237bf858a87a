Andivo charge readout channel
=============================

Andivo is one low-noise charge readout channel for a 10 pF radiation or X-ray
sensor, delivered as a SKY130 hard macro. A folded-cascode charge amplifier
integrates the detector's charge on a 300 fF feedback capacitor. A
pole-zero-cancelled CR stage with gain removes the amplifier's 7 us decay, a
unity-gain Sallen-Key low-pass shapes the pulse to e^(-at)(1 - cos at) with
1/a = 150 ns, and a source follower drives the 2 pF sampling capacitor of an
ADC. A power-down pin turns every block off, and the channel wakes up on its own
reset timer. All figures are untrimmed.

The pole zero of the CR stage is built from the same resistor and capacitor
units as the amplifier's feedback (res_xhigh_po strips of 417 kOhm and
cap_mim_m3_1 squares of 300 fF), so the zero tracks the amplifier's pole over
process and temperature.

Block diagram
-------------

::

            Cf, Rf, reset
          +---||--/\/\--+
          |             |     C_d || R_pz         R2              R   R
   IN ----+---[ csa ]---+-------||----X--R_d--[pzamp]--+----/\/\-/\/\--[opamp]--+--[buffer]-- OUT
          |                                 VREF       |        Sallen-Key, C, C/2         2 pF
   10 pF detector                                      PZ stage output
                          bias: IBIAS, PD, RST timer, VREF

The detector collects electrons, so it draws current out of IN. The charge
amplifier output steps up, the PZ stage inverts, and the pulse at OUT goes
negative from its baseline.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Level
     - Use
   * - IN
     - input
     - about 0.55 V (0.48 V at ff_hot, 0.65 V at ss_cold)
     - detector, electron collection
   * - OUT
     - output
     - baseline 0.82 to 1.05 V, negative pulses
     - ADC sampling load, 2 pF
   * - PD
     - input
     - 1.8 V CMOS, high for power-down
     - power-down
   * - IBIAS
     - input
     - about 0.67 V, sinks 9.4 uA at tt from 120 kOhm to VDD
     - reference current, open while PD is high
   * - VDD, VSS
     - supply
     - 1.71 to 1.89 V
     -

You supply the reference current into IBIAS from the chip's bias generator. The
testbenches model it as 120 kOhm from VDD (9.4 uA at tt and 10.5 uA at
ff_hot, the two corners at which the ``supply`` bench runs), so the reference
current counts in the supply current.

Operation
---------

Hold PD high while VDD ramps up, and release it once VDD has settled. The
wake-up time is counted from that release, and the channel's baseline at OUT
settles within it with no trim or calibration. PD then stays low for normal
operation. If PD is held low through a slow supply ramp, the timers can run
out before VDD has settled, and VREF then settles on its own filter over
milliseconds.

The conversion gain is about 2.45 mV/fC at tt. A charge Q delivered within a
few nanoseconds gives a pulse of height 2.45 mV/fC x Q at OUT, whose peak comes
230 to 340 ns after the charge depending on the corner. A charge spread over
the 430 ns triangle gives a lower peak, 2.005 mV/fC at tt in either variant
(``model`` bench, 80 fC, CSA extracted). The pulse stays linear up to 160 fC.

When PD rises, every mirror and output gate is pulled to its off rail, the IBIAS
path and the VREF divider open, IN is clamped to VSS and the reset switch
closes. When PD falls, the bias starts within 9 us, and the reset timer holds
the charge amplifier as a follower for 11 to 15 us while IN settles at its
operating point. VREF's 60 Hz filter and the block mirror gate's filter are
bypassed until a second timer's edge, 28 to 38 us after PD falls, so that
both have charged from their sources before they are opened.

Variants
--------

The channel comes in two variants with the same ports, cells and rows. They
differ only in the charge amplifier's core, which sets the noise.

.. list-table::
   :header-rows: 1

   * - Variant
     - Input device
     - Rows
   * - base
     - nfet_01v8, 3328 um x 0.15 um (499 um2), 620 uA, as the specification
       names it
     - Every row is met at every corner except the ENC (428 e- at ff_hot,
       out of reach with this device) and the two supply-rejection rows of
       the project's own (37.5 and 18.7 dB at ff_hot).
   * - ln (low noise)
     - nfet_01v8_lvt, 832 um x 0.15 um (125 um2), 620 uA
     - Every row is met at every corner except the ENC at ff_hot (318 e-;
       269 e- at tt and 228 e- at ss_cold meet it) and the upper
       supply-rejection row at ff_hot (27.2 dB).

Choose the ln variant for the lowest noise. Both draw 2.159 mW at tt, and
their pulse, gain, timing and power-down figures agree within 0.5 %.

Results
-------

Each value is the worst over the sign-off corners: tt (1.8 V, 27 C), ss_cold
(1.71 V, -40 C, high resistance and capacitance) and ff_hot (1.89 V, 85 C, low
resistance and capacitance). The source column says where the figure comes
from. *CSA extracted* means the charge amplifier simulated from its drawn
layout (Magic extraction, capacitance only) and every other block from its
schematic with estimated wire loads. Every figure except the sweeps comes from
``signoff run signoff/andivo.toml -D variant=base|ln`` and ``signoff run
signoff/csa.toml -D variant=base|ln`` (``make check``) on 2026-12-23, and the
bench is named in the last column. The corner of each worst value is given in
parentheses.

.. list-table::
   :header-rows: 1
   :widths: 24 14 18 18 12 14

   * - Figure
     - Limit
     - base
     - ln
     - Source
     - Bench
   * - ENC at 10 pF, shaper output
     - at most 300 e-
     - 428 e- (ff_hot), out of reach (see Noise)
     - 318 e- (ff_hot), unmet; 269 e- at tt, 228 e- at ss_cold (see Noise)
     - CSA extracted
     - ``noise``
   * - Conversion gain at OUT, short impulse
     - 2.125 to 2.875 mV/fC
     - 2.193 to 2.771 mV/fC
     - 2.191 to 2.769 mV/fC
     - CSA extracted
     - ``pulse``
   * - Integral nonlinearity, 0 to 160 fC
     - at most 1 %
     - 0.32 % (ff_hot)
     - 0.33 % (ff_hot)
     - CSA extracted
     - ``linearity``
   * - Residual tail 2 us after the peak
     - at most 0.5 %
     - 0.140 % (ss_cold)
     - 0.140 % (ss_cold)
     - CSA extracted
     - ``pulse``
   * - Residual tail, 20 mismatch samples at each corner
     - at most 0.5 %
     - 0.235 % (ss_cold)
     - 0.198 % (ss_cold)
     - CSA extracted
     - ``pulse``
   * - Wake-up to OUT within 2 mV of its settled value
     - at most 50 us
     - 19.6 us (ss_cold)
     - 19.6 us (ss_cold)
     - CSA extracted
     - ``wakeup``
   * - Active power
     - at most 2.2 mW
     - 2.159 mW (tt)
     - 2.159 mW (tt)
     - CSA extracted
     - ``supply``
   * - Power-down current, reference included
     - at most 2 uA
     - 0.33 uA (ff_hot)
     - 0.33 uA (ff_hot)
     - CSA extracted
     - ``supply``
   * - Shaping time constant 1/a, fitted at OUT
     - 142.5 to 157.5 ns
     - 154.6 ns (tt)
     - 154.7 ns (tt)
     - CSA extracted
     - ``pulse``
   * - Pulse shape error
     - at most 3 %
     - 1.81 % (ff_hot)
     - 1.82 % (ff_hot)
     - CSA extracted
     - ``pulse``
   * - CSA loop phase margin, RST open and closed
     - at least 45 deg
     - 52.0 deg (ff_hot)
     - 52.0 deg (ff_hot)
     - CSA extracted
     - ``loop_csa``
   * - CSA loop phase margin, drawn block alone
     - at least 45 deg
     - 52.0 deg (ff_hot)
     - 52.0 deg (ff_hot)
     - extracted layout
     - ``loop_csa`` (csa.toml)
   * - PZ stage loop phase margin
     - at least 45 deg
     - 51.9 deg (ff_hot)
     - 51.9 deg (ff_hot)
     - schematic
     - ``loop_pz``
   * - SK opamp loop phase margin
     - at least 45 deg
     - 79.7 deg (ff_hot)
     - 79.7 deg (ff_hot)
     - schematic
     - ``loop_sk``
   * - Bias start-up, the four bias outputs within 2 %
     - at most 10 us
     - 8.7 us (ss_cold)
     - 8.6 us (ss_cold)
     - CSA extracted
     - ``wakeup``
   * - Model peak against transistors, 80 fC triangle
     - at most 2 %
     - 1.12 % (ff_hot)
     - 1.18 % (ff_hot)
     - model and CSA extracted
     - ``model``
   * - ENC, stretch
     - at most 200 e-
     - 428 e- (ff_hot), unmet
     - 318 e- (ff_hot), unmet
     - CSA extracted
     - ``noise``
   * - Peaking time, stretch
     - 212 to 259.2 ns
     - 231 to 337 ns, unmet at tt and ss_cold
     - 230 to 335 ns, unmet at tt and ss_cold
     - CSA extracted
     - ``pulse``

The shape error is the rms departure of OUT from the fitted
K e^(-a(t - t0)) (1 - cos a(t - t0)), from 50 ns before the charge to 0.6 us
after the peak, as a share of the peak. The power row is met with the
testbench's reference, 120 kOhm from VDD (9.4 uA at tt). Every block's current
scales with it, so a 10 uA reference takes the channel over 2.2 mW at tt.

The channel also holds rows of its own, set in signoff/andivo.toml beside the
specification's:

.. list-table::
   :header-rows: 1
   :widths: 24 14 18 18 12 14

   * - Figure
     - Limit
     - base
     - ln
     - Source
     - Bench
   * - Noise that the buffer and its load add at OUT, in quadrature
     - at most 150 e-
     - 122 e- (ff_hot)
     - 122 e- (ff_hot)
     - CSA extracted
     - ``noise``
   * - Conversion gain, short impulse, 20 mismatch samples at each corner
     - 2.125 to 2.875 mV/fC
     - 2.185 to 2.801 mV/fC
     - 2.177 to 2.792 mV/fC
     - CSA extracted
     - ``pulse``
   * - res_xhigh_po body silent in .noise, density over sqrt(4kTR)
     - at most 0.1
     - 0.023 (tt)
     - 0.023 (tt)
     - one-resistor deck
     - ``xhigh_noise``
   * - Supply rejection at OUT, 10 and 100 kHz
     - at least 40 dB
     - 37.5 dB (ff_hot), unmet
     - 46.0 dB (ff_hot)
     - CSA extracted
     - ``psrr``
   * - Supply rejection at OUT, 1 and 5 MHz
     - at least 30 dB
     - 18.7 dB (ff_hot), unmet
     - 27.2 dB (ff_hot), unmet
     - CSA extracted
     - ``psrr``

The gain keeps 3.1 to 3.2 % of margin to its lower limit at ss_cold and 3.6
to 3.7 % to its upper limit at ff_hot. The start-up row's figure reads the
currents of the four bias outputs; the supply current settles 28 to 38 us
after release, on the VREF filter's own bypass edge (``supply_settle_us``). The peaking-time stretch row is unmet by design: the
stages' bandwidths, chosen for noise, add about 45 ns to the ideal 235.6 ns, and
at ss_cold the passives alone put the ideal peak near 282 ns.

Gain under mismatch
~~~~~~~~~~~~~~~~~~~

R_d and R2 set the gain's ratio. A mismatch run with one group of devices
mismatched at a time (ss_cold, 12 fixed seeds, scratch decks) gave the gain's
sigma as 0.97 % from R_d and R2 when they were single 0.35 um strips, 0.52 %
from the pzamp and the Sallen-Key opamp together, 0.16 % from the Sallen-Key
network and 0.04 % or less from every other group, against 0.98 % with all of
them. R_d and R2 are now 10 and 17 1/2 units of one res_high_po unit, 2.85 by
6.75 um, so their ratio is a count of units. The pulse bench's 20 fixed-seed
samples at each corner give:

.. list-table::
   :header-rows: 1

   * - Corner
     - Before: least to greatest, sigma
     - Now: least to greatest, sigma
   * - tt
     - 2.381 to 2.477 mV/fC, 1.02 %
     - 2.448 to 2.469 mV/fC, 0.24 %
   * - ss_cold
     - 2.090 to 2.179 mV/fC, 1.06 %
     - 2.185 to 2.204 mV/fC, 0.23 %
   * - ff_hot
     - 2.750 to 2.847 mV/fC, 0.98 %
     - 2.762 to 2.801 mV/fC, 0.37 %

Pulse pairs
~~~~~~~~~~~

A second charge that comes soon after the first reads the first pulse's
residue. The pulse bench gives the first extremum after the peak and the error
of a second 80 fC pulse at 1, 2 and 3 us by superposition:

.. list-table::
   :header-rows: 1

   * - Corner
     - Extremum after the peak
     - Second pulse at 1 us
     - at 2 us
     - at 3 us
   * - tt
     - none within 3 us
     - +0.86 %
     - +0.02 %
     - -0.01 %
   * - ss_cold
     - none within 3 us
     - +1.37 %
     - +0.14 %
     - -0.01 %
   * - ff_hot
     - 0.93 % hump, 0.68 us after the peak
     - +0.27 %
     - +0.001 %
     - -0.001 %

Before the Sallen-Key opamp's output stage was changed for supply rejection,
OUT dipped again by 1.3 % of the peak 0.85 us after it at tt, and a second
pulse 1 us later read 1.04 % high.

.. figure:: pulse_corners.png

   OUT less its baseline after an 80 fC impulse at the three corners, CSA
   extracted (``signoff sim signoff/andivo.toml pulse``, ``make plots``).

Supply current
--------------

.. list-table::
   :header-rows: 1

   * - Block
     - Current at tt, either variant
   * - charge amplifier
     - 770 uA
   * - PZ stage amplifier
     - 121 uA
   * - Sallen-Key opamp
     - 223 uA
   * - buffer
     - 55 uA
   * - bias and VREF
     - 22 uA
   * - reference (120 kOhm, testbench)
     - 9.4 uA

The ``supply`` bench gives each block its own supply in a copy of the channel
and checks their sum against the channel's own current. The ln core keeps the
base's currents.

.. figure:: wakeup.png

   OUT and the supply current after PD falls at 5 us, tt, CSA extracted
   (``signoff sim signoff/andivo.toml wakeup``, ``make plots``), base. The
   plot was drawn before the bench moved to gear integration, when the supply
   current alternated by about 1 % from one time step to the next, and it
   draws the mean of two steps over the raw trace.

Supply rejection
----------------

The ``psrr`` bench puts an AC source in series with VDD, the reference
resistor included, and gives OUT's rejection of it:

.. list-table::
   :header-rows: 1

   * - Corner
     - 10 kHz
     - 100 kHz
     - 1 MHz
     - 5 MHz
   * - tt, before the repairs
     - 2.7 dB
     - 11.9 dB
     - 32.3 dB
     - 21.4 dB
   * - tt
     - 70.6 dB
     - 42.6 dB
     - 23.2 dB
     - 29.7 dB
   * - ss_cold
     - 49.2 dB
     - 52.2 dB
     - 29.0 dB
     - 31.2 dB
   * - ff_hot
     - 65.6 dB
     - 37.5 dB
     - 18.7 dB
     - 26.6 dB
   * - tt, ln
     - 60.8 dB
     - 51.3 dB
     - 36.8 dB
     - 30.4 dB
   * - ss_cold, ln
     - 48.4 dB
     - 52.1 dB
     - 47.5 dB
     - 32.2 dB
   * - ff_hot, ln
     - 66.9 dB
     - 46.0 dB
     - 27.2 dB
     - 27.6 dB

The rows without a variant are the base's.

VREF is a 15-of-19 divider from VDD, and the PZ stage passes it to the shaper
at unity, so it is now filtered at 55 to 65 Hz by 27 MOhm of res_high_po and
99 pF of gate. The mirror gate that feeds the blocks' bias sinks is filtered at
0.8 kHz, because the reference current follows VDD through its resistor. The
Sallen-Key opamp's output source takes its gate drive from a node held to VDD,
so the opamp's own path at 5 MHz fell from 1.08 to 0.15 mV at OUT for 10 mV on
VDD at tt.

What remains above 100 kHz is the charge amplifier's own path. Its Miller
capacitor must carry a current from VDD that only the input device can supply,
and its fold node follows VDD into IN through the input device's gate-drain
capacitance. A Miller-current feed in the drawn amplifier cut the amplifier's
path at 5 MHz but turned its phase against the other paths at 1 MHz, so it was
not kept. The ln core's input device has under a third of the base's
gate-drain capacitance, so the ln variant meets the lower row at every corner
and misses the upper one at ff_hot only. The rows that are missed are listed
in signoff/pending, each narrowed to the variant it concerns, with their best
figures.

Noise
-----

The ENC is an estimate from ``.noise`` integrated from 10 Hz to 1 GHz at the
shaper output, with the charge amplifier extracted. ngspice leaves two
generators out, the thermal noise of the res_xhigh_po bodies (Rf and R_pz,
behavioural resistors in the kit's model) and the shot noise of the 1 nA
leakage, so the ``noise`` bench adds 4kT/R for each body and 2qI for the
leakage at IN, integrated through the simulated transfer to the shaper output.
The estimate rests on the kit's flicker-noise models of nfet_01v8 and
nfet_01v8_lvt at minimum length. Groups of generators, base, from ``signoff
run signoff/andivo.toml``:

.. list-table::
   :header-rows: 1

   * - Group
     - tt
     - ss_cold
     - ff_hot
   * - CSA input device (nfet_01v8, 3328 um x 0.15 um, 620 uA)
     - 324 e-
     - 295 e-
     - 362 e-
   * - CSA, other devices
     - 94 e-
     - 74 e-
     - 126 e-
   * - PZ network (R_d, R2)
     - 70 e-
     - 66 e-
     - 72 e-
   * - PZ stage amplifier
     - 54 e-
     - 47 e-
     - 61 e-
   * - Sallen-Key network
     - 94 e-
     - 88 e-
     - 97 e-
   * - Sallen-Key opamp
     - 105 e-
     - 99 e-
     - 105 e-
   * - bias and VREF
     - 16 e-
     - 16 e-
     - 16 e-
   * - Rf, R_pz and leakage, added
     - 73 e-
     - 71 e-
     - 74 e-
   * - total
     - 385 e-
     - 350 e-
     - 428 e-

The bias group fell from about 37 e- to 16 e- when the block mirror gate was
filtered for supply rejection.

At OUT, which the ADC samples, the buffer and its 2 pF load add to the shaper
output's noise. The ``noise`` bench gives the ENC at OUT with OUT's own gain,
and the ``buffer_noise`` row holds the part that the buffer adds in
quadrature:

.. list-table::
   :header-rows: 1

   * - Corner
     - ENC at the shaper output
     - ENC at OUT, before the buffer was mended
     - ENC at OUT, now
     - Added by the buffer, now
   * - tt
     - 385 e-
     - 566 e-
     - 403 e-
     - 120 e-
   * - ss_cold
     - 350 e-
     - 539 e-
     - 367 e-
     - 112 e-
   * - ff_hot
     - 428 e-
     - 582 e-
     - 444 e-
     - 122 e-

The buffer's sink used to copy an unfiltered bias diode, and its current noise
reached OUT through the follower's 1/gm over the follower's whole bandwidth.
The sink's gate is now filtered near 45 kHz and the sink stands on 0.15 V of
degeneration, which divides everything on its gate side by about 2.5. Of the
49 uV that the buffer gives at OUT at tt, the follower's own channel noise is
43 uV, the sink and its resistor 21 uV, and the buffer's bias diodes and
filter under 10 uV together.

The ENC row is out of reach with the specified input device. The input device
alone gives 362 e- at ff_hot with its 5.00 pF of AC input capacitance, drawn
(``loop_csa``). Its length, gate area and current were each searched with the
device's capacitance from an AC run: L from 0.15 to 1 um, 250 to 1000 um2 and
500 to 1100 uA gave no nfet_01v8 under about 315 e- at ff_hot within the power
budget, and the flicker parameters of the bins above 0.15 um made longer devices
worse (404 to 416 e- at 0.18 to 0.25 um). The passives add about 135 e- in
quadrature that no amplifier removes (R_d and R2, the Sallen-Key network's
kT/(C/2), Rf, R_pz and the leakage). Three attempts are recorded in
doc/records: 541 e- (first cut), 449 e- (0.15 um input device) and 423 e- (the
other generators reduced) at ff_hot on the schematic, and the drawn charge
amplifier gives 428 e-. An nfet_01v8_lvt input device, with about a quarter of
the flicker density, is the route to 300 e- and below, outside this
specification.

The low-noise variant takes that route. Its nfet_01v8_lvt has about a seventh
of nfet_01v8's flicker noise voltage, so the input device is set by white
noise and its capacitance, and a small gate is best. ``make input-noise``
(tools/input_noise.py) simulates the device alone over length (0.15 to
0.5 um), gate area (80 to 400 um2) and current (500 to 700 uA), with the input
capacitance from a 1 MHz AC run, and writes tables/input_noise.txt. Its
minimum is flat at 0.15 um between 80 and 125 um2 (218 to 225 e- alone at
ff_hot, 620 uA), and the ln core takes 125 um2, whose AC input capacitance in
the channel is 1.29 pF. Groups of generators, ln, from ``signoff run
signoff/andivo.toml -D variant=ln``:

.. list-table::
   :header-rows: 1

   * - Group
     - tt
     - ss_cold
     - ff_hot
   * - CSA input device (nfet_01v8_lvt, 832 um x 0.15 um, 620 uA)
     - 181 e-
     - 138 e-
     - 233 e-
   * - CSA, other devices
     - 75 e-
     - 55 e-
     - 106 e-
   * - PZ network (R_d, R2)
     - 70 e-
     - 66 e-
     - 72 e-
   * - PZ stage amplifier
     - 54 e-
     - 47 e-
     - 61 e-
   * - Sallen-Key network
     - 94 e-
     - 88 e-
     - 97 e-
   * - Sallen-Key opamp
     - 105 e-
     - 99 e-
     - 105 e-
   * - bias and VREF
     - 16 e-
     - 16 e-
     - 16 e-
   * - Rf, R_pz and leakage, added
     - 73 e-
     - 71 e-
     - 74 e-
   * - total at the shaper output
     - 268 e-
     - 228 e-
     - 318 e-
   * - at OUT
     - 294 e-
     - 254 e-
     - 341 e-
   * - added by the buffer and its load
     - 121 e-
     - 113 e-
     - 122 e-

The ln variant meets the ENC row at tt and ss_cold and misses it at ff_hot by
18 e-. There the input device gives 233 e-, which leaves 189 e- for every
other group, and they add 216 e-. The shared groups were cut where it cost no
standing current, since the power row leaves 22 uA at tt: a 120-unit Rf took
the added group to 58 e- but shortened 1/a and moved the ENC by 1.4 e- only,
larger Sallen-Key capacitors took the network to 80 e- but left the Sallen-Key
opamp 1.26 of slew margin at the coldest low-supply crossing against its 1.3,
and degenerated fold sources took the Sallen-Key opamp to 99 e- but worsened
the supply rejection and its source margin there. None of the three was
kept. The three attempts are recorded in doc/records/enc_attempt_ln_1.txt to
enc_attempt_ln_3.txt (317.8, 316.4 and 315.3 e- at ff_hot), and the design
notes give the budget with each group's current.

Detector capacitance
~~~~~~~~~~~~~~~~~~~~

The charge amplifier is compensated for about 15 pF at IN, and its loop's
crossover scales as 1 / C_IN, so a smaller detector leaves less phase margin.
``make detector-record`` runs loop_csa, pulse and noise at 0, 5, 10, 20 and
33 pF at tt in both variants (doc/records/enc_detector_capacitance.txt) and
fits the ENC only where the loop keeps at least 45 deg with RST open and
closed:

.. list-table::
   :header-rows: 1

   * - Variant
     - ENC at tt, fitted over 5 to 33 pF
     - Detector capacitance with at least 45 deg
     - 0 pF
   * - base
     - 170 e- + 22.0 e-/pF
     - 5 to 33 pF
     - 33.6 deg, 210 e-, not fitted
   * - ln
     - 133 e- + 14.2 e-/pF
     - 5 to 33 pF
     - -31 deg, the loop oscillates

The ln core adds only 1.29 pF of its own at IN, so with 1 and 2 pF of
detector its loop has 1 and 20 deg of margin. Use it with at least 5 pF of
detector capacitance. The record covers tt only.

.. figure:: noise_spectrum.png

   Output noise density at the shaper output and at OUT, tt, CSA extracted
   (``signoff sim signoff/andivo.toml noise``), with the model's white source
   behind its Sallen-Key poles (``make sweep-noise``). The bodies of Rf and R_pz
   and the leakage are not in the transistor curves.

Behavioural model
-----------------

models/andivo.va is a Verilog-A model of the channel, written as ddt() state
equations and compiled by OpenVAF (``make model``). It holds the charge
amplifier as an integrator with its Rf decay, the CR stage with its zero and
its pole at a, one pole that stands for the bandwidths of the stages, the
Sallen-Key poles, the buffer with a square-law compression, and a white noise
source ahead of the Sallen-Key poles. Every parameter comes from transistor runs
of the blocks at the corner being judged (the ``model`` bench):

.. list-table::
   :header-rows: 1
   :widths: 18 50 10 10 10

   * - Parameter
     - Taken from
     - tt
     - ss_cold
     - ff_hot
   * - cf
     - the CSA output's step per charge
     - 300.4 fF
     - 340.4 fF
     - 262.9 fF
   * - tau_f
     - the CSA output's decay, fitted after Rf's body capacitance has charged
     - 6.99 us
     - 9.19 us
     - 5.21 us
   * - pz_error
     - R_pz C_d from the units at the corner, against tau_f
     - +0.12 %
     - -0.82 %
     - +0.07 %
   * - gain, a, q_sk, tau_stage
     - a fit of the shaper output's impulse response
     - 1.93, 1/143.3 ns, 0.686, 46 ns
     - 1.95, 1/177.0 ns, 0.666, 47 ns
     - 1.89, 1/112.7 ns, 0.749, 50 ns
   * - gain_buffer, compression
     - OUT's heights at 80 and 160 fC
     - 1.001, 0.072 /V
     - 1.000, 0.069 /V
     - 1.000, 0.077 /V
   * - noise
     - ``.noise`` at OUT, with the bodies and leakage added
     - 122 nV/rtHz
     - 112 nV/rtHz
     - 129 nV/rtHz

The model's peak for an 80 fC triangle from the 10 pF, 1 nA detector lies 1.03
to 1.12 % under the transistors' at the three corners (``model`` bench). The
model's pulse is slightly narrower at its top than the channel's, so the
slower triangle comes out lower in the model.

Records too long for CI are made on the model by make targets and kept in
doc/records with the command that made each one:

.. list-table::
   :header-rows: 1

   * - Record
     - Target
     - Result
   * - model_linearity.txt
     - ``make sweep-linearity``
     - model INL 0.48 % (impulse) and 0.38 % (triangle) over 1 to 160 fC at
       tt; at CI's five charges the model gives 0.29 % and 0.24 % against the
       transistors' 0.27 % and 0.07 % from the ``linearity`` bench at tt. The
       model's square-law compression, taken from two impulses, overstates the
       triangle's.
   * - model_noise.txt
     - ``make sweep-noise``
     - 158.5 uV rms at OUT from the model against 158.6 uV from the
       transistors (``model`` bench at tt, CI's point). The model's spectrum is
       flat up to its Sallen-Key poles, while the transistors' holds the
       flicker noise of the input device and the buffer below 10 kHz.
   * - model_temperature_supply.txt
     - ``make sweep-temperature``
     - gain 2.449 to 2.458 mV/fC and peak time 257 to 295 ns over -40 to 85 C
       and 1.71 to 1.89 V at tt; the model lies 1.01 to 1.21 % under the
       transistors' triangle peak at every point. CI's tt point on transistors
       gives 2.454 mV/fC and 280.3 ns against the model's 2.454 mV/fC and
       273.6 ns.

.. figure:: linearity.png

   Deviation of the model's peak from its best straight line, 0 to 160 fC in
   1 fC steps, tt (``make sweep-linearity``).

Layout
------

The charge amplifier with its feedback network is drawn by layout/csa.py (gdstk)
as two abutting cells, csa_amp and csa_feedback, joined in the cell csa, in
both variants. Only the input device's array differs: the base's csa_amp is
396.6 x 197.2 um and the ln core's 396.6 x 172.2 um, each with csa_feedback
56.5 um wide beside it, so csa is 453.1 um wide. ``signoff run
signoff/csa.toml -D variant=base|ln`` finds no DRC error in the kit's KLayout
deck or in Magic's full rules and matches csa_amp, csa_feedback and csa in
netgen in each variant. Extracted, the base's csa_amp has 2.89 pF of wiring
capacitance and 4.95 pF of AC input capacitance at tt, and the wiring adds 1.4
to 1.6 % to the ENC. The ln core's has 2.53 pF of wiring and 1.29 pF of input
capacitance, and its wiring adds 0.7 % to the ENC. The other blocks are not
drawn.

.. figure:: csa_layout_base.png

   The base charge amplifier's layout (``make layout-png``).

.. figure:: csa_layout_ln.png

   The ln charge amplifier's layout (``make layout-png``).

What was not run
----------------

- The PZ stage, the shaper, the buffer and the bias are simulated from their
  schematics with estimated wire loads; only the charge amplifier is drawn and
  extracted.
- Extraction is capacitance only. Magic extracts no resistance or inductance.
- The channel has no logic beyond its transistor-level reset timer, so no
  digital flow (OpenROAD), logic bench or Liberty view applies.
- Mismatch is run on the tail and gain rows, 20 fixed-seed samples at each
  corner. The shape error under mismatch is printed but not judged (2.19 % at
  most, ff_hot).
- The corners outside CI (slow and cold at low supply, fast and hot at low
  supply, passives against transistors) were run once with ``make crossings``
  (doc/records/crossings.txt). Every row of the specification holds there,
  with the shape error at 2.97 % at ff, 85 C, 1.71 V, and the supply-rejection
  rows miss (35.5 and 20.5 dB at ff, 85 C with high passives). That record is
  the base's. The ln variant's run (doc/records/crossings_ln.txt) holds
  the same rows, with its lower supply-rejection row met (41.3 dB at worst),
  except the CSA loop at ss, -40 C, 1.71 V with low passives, whose margin
  with RST closed could not be measured because the bench's second operating
  point landed on a false solution. It is listed in signoff/pending.
- The model sweeps (linearity, noise spectrum, temperature and supply) and the
  plots of the pulse, the noise spectrum and the wake-up were run on the base.
- ngspice has no periodic noise analysis, and its devices are silent in
  transient, so every noise figure is a ``.noise`` estimate.
- The open items are listed in signoff/pending with their reasons.
