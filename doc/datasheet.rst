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
     - baseline 0.74 to 1.0 V, negative pulses
     - ADC sampling load, 2 pF
   * - PD
     - input
     - 1.8 V CMOS, high for power-down
     - power-down
   * - IBIAS
     - input
     - about 0.67 V, sinks 10 uA
     - reference current, open while PD is high
   * - VDD, VSS
     - supply
     - 1.71 to 1.89 V
     -

You supply the reference current into IBIAS from the chip's bias generator. The
testbenches model it as 120 kOhm from VDD (8, 10 and 11.6 uA at ss_cold, tt and
ff_hot), so the reference current counts in the supply current.

Operation
---------

Hold PD low for normal operation. The channel's baseline at OUT settles within
the wake-up time after PD falls, and needs no trim or calibration. The
conversion gain is about 2.44 mV/fC at tt. A charge Q gives a pulse of
height 2.44 mV/fC x Q at OUT, whose peak comes 240 to 340 ns after the charge
depending on the corner. The pulse stays linear up to 160 fC.

When PD rises, every mirror and output gate is pulled to its off rail, the IBIAS
path and the VREF divider open, IN is clamped to VSS and the reset switch
closes. When PD falls, the bias starts within 8 us, and the reset timer holds
the charge amplifier as a follower for about 10 us while IN settles at its
operating point.

Results
-------

Each value is the worst over the sign-off corners: tt (1.8 V, 27 C), ss_cold
(1.71 V, -40 C, high resistance and capacitance) and ff_hot (1.89 V, 85 C, low
resistance and capacitance). The source column says where the figure comes
from. *CSA extracted* means the charge amplifier simulated from its drawn
layout (Magic extraction, capacitance only) and every other block from its
schematic with estimated wire loads. Every figure except the sweeps comes from
``signoff run signoff/andivo.toml`` and ``signoff run signoff/csa.toml`` in the
clean-clone CI run of 2026-12-23 (``.ci/run``), and the bench is named in the
last column.

.. list-table::
   :header-rows: 1
   :widths: 26 14 18 10 14 18

   * - Figure
     - Limit
     - Value
     - Corner
     - Source
     - Bench
   * - ENC at 10 pF, shaper output
     - at most 300 e-
     - 426 e-, out of reach (see Noise)
     - ff_hot
     - CSA extracted
     - ``noise``
   * - Conversion gain at OUT
     - 2.125 to 2.875 mV/fC
     - 2.144 to 2.804 mV/fC
     - ss_cold, ff_hot
     - CSA extracted
     - ``pulse``
   * - Integral nonlinearity, 0 to 160 fC
     - at most 1 %
     - 0.33 %
     - ff_hot
     - CSA extracted
     - ``linearity``
   * - Residual tail 2 us after the peak
     - at most 0.5 %
     - 0.137 %
     - ss_cold
     - CSA extracted
     - ``pulse``
   * - Residual tail, 20 mismatch samples at each corner
     - at most 0.5 %
     - 0.210 %
     - ss_cold
     - CSA extracted
     - ``pulse``
   * - Wake-up to OUT within 2 mV
     - at most 50 us
     - 25.4 us
     - ss_cold
     - CSA extracted
     - ``wakeup``
   * - Active power
     - at most 2.2 mW
     - 2.079 mW
     - tt
     - CSA extracted
     - ``supply``
   * - Power-down current, reference included
     - at most 2 uA
     - 0.21 uA
     - ff_hot
     - CSA extracted
     - ``supply``
   * - Shaping time constant 1/a, fitted at OUT
     - 142.5 to 157.5 ns
     - 154.6 ns
     - tt
     - CSA extracted
     - ``pulse``
   * - Pulse shape error
     - at most 3 %
     - 2.57 %
     - ff_hot
     - CSA extracted
     - ``pulse``
   * - CSA loop phase margin, RST open and closed
     - at least 45 deg
     - 52.0 deg
     - ff_hot
     - CSA extracted
     - ``loop_csa``
   * - CSA loop phase margin, drawn block alone
     - at least 45 deg
     - 52.0 deg
     - ff_hot
     - extracted layout
     - ``loop_csa`` (csa.toml)
   * - PZ stage loop phase margin
     - at least 45 deg
     - 54.2 deg
     - ff_hot
     - schematic
     - ``loop_pz``
   * - SK opamp loop phase margin
     - at least 45 deg
     - 89.5 deg
     - ff_hot
     - schematic
     - ``loop_sk``
   * - Bias start-up, supply current within 2 %
     - at most 10 us
     - 7.8 us
     - ss_cold
     - CSA extracted
     - ``wakeup``
   * - Model peak against transistors, 80 fC triangle
     - at most 2 %
     - 0.88 %
     - tt
     - model and CSA extracted
     - ``model``
   * - ENC, stretch
     - at most 200 e-
     - 426 e-, unmet
     - ff_hot
     - CSA extracted
     - ``noise``
   * - Peaking time, stretch
     - 212 to 259.2 ns
     - 237 to 340 ns, unmet at tt and ss_cold
     - ff_hot, ss_cold
     - CSA extracted
     - ``pulse``

The gain keeps 0.9 % of margin to its lower limit at ss_cold and 2.5 % to its
upper limit at ff_hot. The peaking-time stretch row is unmet by design: the
stages' bandwidths, chosen for noise, add about 50 ns to the ideal 235.6 ns, and
at ss_cold the passives alone put the ideal peak near 282 ns.

.. figure:: pulse_corners.png

   OUT less its baseline after an 80 fC impulse at the three corners, CSA
   extracted (``signoff sim signoff/andivo.toml pulse``, ``make plots``).

Supply current
--------------

.. list-table::
   :header-rows: 1

   * - Block
     - Current at tt
   * - charge amplifier
     - 770 uA
   * - PZ stage amplifier
     - 121 uA
   * - Sallen-Key opamp
     - 191 uA
   * - buffer
     - 56 uA
   * - bias and VREF
     - 7 uA
   * - reference (120 kOhm, testbench)
     - 9 uA

The ``supply`` bench gives each block its own supply in a copy of the channel
and checks their sum against the channel's own current.

.. figure:: wakeup.png

   OUT and the supply current after PD falls at 5 us, tt, CSA extracted
   (``signoff sim signoff/andivo.toml wakeup``, ``make plots``). The supply
   current alternates by about 2 % from one time step to the next; the plot
   draws the mean of two steps over the raw trace.

Noise
-----

The ENC is an estimate from ``.noise`` integrated from 10 Hz to 1 GHz at the
shaper output, with the charge amplifier extracted. ngspice leaves two
generators out, the thermal noise of the res_xhigh_po bodies (Rf and R_pz,
behavioural resistors in the kit's model) and the shot noise of the 1 nA
leakage, so the ``noise`` bench adds 4kT/R for each body and 2qI for the
leakage at IN, integrated through the simulated transfer to the shaper output.
The estimate rests on the kit's flicker-noise model of nfet_01v8 at minimum
length. Groups of generators, from ``signoff run signoff/andivo.toml``:

.. list-table::
   :header-rows: 1

   * - Group
     - tt
     - ss_cold
     - ff_hot
   * - CSA input device (nfet_01v8, 3328 um x 0.15 um, 620 uA)
     - 325 e-
     - 297 e-
     - 361 e-
   * - CSA, other devices
     - 94 e-
     - 74 e-
     - 125 e-
   * - PZ network (R_d, R2)
     - 70 e-
     - 66 e-
     - 72 e-
   * - PZ stage amplifier
     - 54 e-
     - 47 e-
     - 60 e-
   * - Sallen-Key network
     - 93 e-
     - 88 e-
     - 94 e-
   * - Sallen-Key opamp
     - 100 e-
     - 93 e-
     - 98 e-
   * - bias and VREF
     - 37 e-
     - 34 e-
     - 38 e-
   * - Rf, R_pz and leakage, added
     - 74 e-
     - 72 e-
     - 74 e-
   * - total
     - 386 e-
     - 352 e-
     - 426 e-

At OUT, which the ADC samples, the same run gives 566 e- at tt. The buffer's
bias copy reaches OUT unfiltered, so the buffer and its load add more than the
2 pF load's kT/C (about 45 uV, 113 e-). That noise is outside the specified
ENC, which is taken at the shaper output.

The ENC row is out of reach with the specified input device. The input device
alone gives 361 e- at ff_hot with its 5.00 pF of AC input capacitance, drawn
(``loop_csa``). Its length, gate area and current were each searched with the
device's capacitance from an AC run: L from 0.15 to 1 um, 250 to 1000 um2 and
500 to 1100 uA gave no nfet_01v8 under about 315 e- at ff_hot within the power
budget, and the flicker parameters of the bins above 0.15 um made longer devices
worse (404 to 416 e- at 0.18 to 0.25 um). The passives add about 135 e- in
quadrature that no amplifier removes (R_d and R2, the Sallen-Key network's
kT/(C/2), Rf, R_pz and the leakage). Three attempts are recorded in
doc/records: 541 e- (first cut), 449 e- (0.15 um input device) and 423 e- (the
other generators reduced) at ff_hot on the schematic, and the drawn charge
amplifier gives 426 e-. An nfet_01v8_lvt input device, with about a quarter of
the flicker density, is the route to 300 e- and below, outside this
specification.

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
     - 263.0 fF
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
     - 1.78, 1/154.9 ns, 0.762, 36 ns
     - 1.78, 1/188.0 ns, 0.745, 38 ns
     - 1.76, 1/124.7 ns, 0.822, 37 ns
   * - gain_buffer, compression
     - OUT's heights at 80 and 160 fC
     - 0.992, 0.077 /V
     - 0.991, 0.080 /V
     - 0.991, 0.081 /V
   * - noise
     - ``.noise`` at OUT, with the bodies and leakage added
     - 169 nV/rtHz
     - 158 nV/rtHz
     - 173 nV/rtHz

The model's peak for an 80 fC triangle from the 10 pF, 1 nA detector lies 0.74
to 0.88 % under the transistors' at the three corners (``model`` bench). The
model's pulse is slightly narrower at its top than the channel's, which keeps a
second small dip after the peak (the design notes give its cause), so the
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
     - model INL 0.51 % (impulse) and 0.41 % (triangle) over 1 to 160 fC at
       tt; at CI's five charges the model gives 0.31 % and 0.25 % against the
       transistors' 0.28 % and 0.11 % from the ``linearity`` bench at tt. The
       model's square-law compression, taken from two impulses, overstates the
       triangle's.
   * - model_noise.txt
     - ``make sweep-noise``
     - 220.7 uV rms at OUT from the model against 221.0 uV from the
       transistors (``model`` bench at tt, CI's point). The model's spectrum is
       flat up to its Sallen-Key poles, while the transistors' holds the
       flicker noise of the input device and the buffer below 10 kHz.
   * - model_temperature_supply.txt
     - ``make sweep-temperature``
     - gain 2.433 to 2.443 mV/fC and peak time 263 to 304 ns over -40 to 85 C
       and 1.71 to 1.89 V at tt; the model lies 0.77 to 0.94 % under the
       transistors' triangle peak at every point. CI's tt point on transistors
       gives 2.439 mV/fC and 284.9 ns against the model's 2.439 mV/fC and
       280.7 ns.

.. figure:: linearity.png

   Deviation of the model's peak from its best straight line, 0 to 160 fC in
   1 fC steps, tt (``make sweep-linearity``).

Layout
------

The charge amplifier with its feedback network is drawn by layout/csa.py (gdstk)
as two abutting cells, csa_amp (396.6 x 197.2 um) and csa_feedback
(56.5 x 170.1 um). ``signoff run signoff/csa.toml`` finds no DRC error in the
kit's KLayout deck or in Magic's full rules and matches both cells in netgen.
Extracted, the charge amplifier has 2.97 pF of wiring capacitance and 4.95 pF of
AC input capacitance at tt, and the wiring adds 1.4 to 1.6 % to the ENC. The
other blocks are not drawn.

.. figure:: csa_layout.png

   The charge amplifier's layout (``make layout-png``).

What was not run
----------------

- The PZ stage, the shaper, the buffer and the bias are simulated from their
  schematics with estimated wire loads; only the charge amplifier is drawn and
  extracted.
- Extraction is capacitance only. Magic extracts no resistance or inductance.
- The channel has no logic beyond its transistor-level reset timer, so no
  digital flow (OpenROAD), logic bench or Liberty view applies.
- Mismatch is run on the tail row only, 20 fixed-seed samples at each corner.
- The corners outside CI (slow and cold at low supply, fast and hot at low
  supply, passives against transistors) were run once with ``make crossings``
  (doc/records/crossings.txt). There the shape error misses its 3 % at both
  1.71 V crossings with low passives (3.68 % and 3.79 %).
- ngspice has no periodic noise analysis, and its devices are silent in
  transient, so every noise figure is a ``.noise`` estimate.
- The open items are listed in signoff/pending with their reasons.
