Design notes
============

Each note records a failure met while the channel was designed, with its cause
and the fix that is now in the circuit or bench.

res_xhigh_po is silent in .noise
--------------------------------

The bench ``xhigh_noise`` feeds one R_u unit (res_xhigh_po, 0.35 um by
56.5 um, 416.5 kOhm at tt) and one res_high_po resistor from current sources
and runs ``.noise`` at each. The res_high_po resistor gives exactly its 4kTR
(ratio 1.00 at tt and ss_cold). The res_xhigh_po unit gives 1.93 nV/rtHz where
4kTR is 83 nV/rtHz (ratio 0.023 at tt), which is the noise of its two contact
heads alone, because its body is a behavioural resistor in the kit's model.

The noise bench therefore adds the thermal noise of every res_xhigh_po body by
hand. The post script ``andivo.post noise`` takes the transfer from the input
current to the shaper output as onoise over inoise, and integrates it against
the input-referred density 4kT/Rf for Rf, 4kT/R_pz times the share of R_pz's
current that reaches the CR stage, and 2qI for the 1 nA leakage, whose bench
source is noiseless. Rf, R_pz, Cf and C_d are counted from the simulated
netlist (the Rf and R_pz strings and the Cf and C_d banks) and multiplied by one
resistor unit and one capacitor unit that the noise deck measures at its
corner. The script fails when a string is branched, when the units differ in
size from each other or from the deck's test units, or when an element has no
units, so a change of unit count moves the added figure with it.

VREF bypass did not conduct near VSS
------------------------------------

The first bias block bypassed the VREF filter with a PMOS alone. VREF starts
from VSS on release of power-down, and a PMOS whose source is near VSS has no
gate drive, so the 90 kOhm and 30 pF filter set the settling (VREF at 38 % of
its final value 1 us after release, bias start-up bench at tt). The bypass is now a
transmission gate. The 0.02 mV that this note once gave for VREF's distance
from its final value when RST falls belongs to the first bias block: with the
later 27 MOhm filter and its own bypass edge, the last bias start-up run (before
that bench was removed) printed 0.99, 0.96 and 1.18 mV at tt, ss_cold and
ff_hot against VREF at 35 us, and the wakeup bench judges what reaches OUT.

Power-down leakage of the divider switch
----------------------------------------

With a 0.15 um PMOS at the top of the VREF divider the bias block alone drew
0.5 uA in power-down at ff_hot. The switch is now 0.5 um long, which brings the
bias block to 0.2 uA at ff_hot with no measurable change to VREF.

A save list hides the supply vector
-----------------------------------

Decks use ``{vdd}`` inside ``.control`` for thresholds, and there it reads the
vector of node ``vdd``. A ``save`` line that leaves out ``v(vdd)`` therefore
breaks every such measure. Every deck that uses ``{vdd}`` in its control
section saves ``v(vdd)``.

Sallen-Key capacitor current at the input edge
----------------------------------------------

When the PZ output steps down, the first resistor pulls about the step over R
(about 70 uA for 1 V) through C out of the opamp output, so the opamp must
source it, and at ten times the C current that the sink was first sized for.
With a 60 uA class-A source the margin was 0.97 and the SK output dipped by
0.33 V. The opamp output is now an NMOS common-source stage with a 110 uA PMOS
source, which left a source margin of 1.34 to 1.45 over the CI corners for a
1 V edge with a 20 ns fall (development bench of the shaper alone). That source
has since become the class-AB source of the SK opamp noise note, whose gate
follows x1 through 2 pF, and ``linearity`` prints its margin (1.80 or more).

Nulling resistor too large in the SK opamp
------------------------------------------

A 2 kOhm nulling resistor, about three times 1/gm2, put a left-half-plane zero
near 7.5 MHz, and the loop gain then lay flat near 0 dB from 5 to 60 MHz. At
ss_cold it read +2 dB and the unity-gain frequency jumped to 112 MHz. The
resistor went to 1.4 kOhm, which kept the plateau at -3 dB or lower. With the
class-AB output and its 30 pF load the resistor is 4 kOhm (see the note on
compensation into the fold node), and ``loop_sk`` gives 89.5 deg or more.

PMOS headroom
-------------

The pfet_01v8 source-gate voltage is 1.1 to 1.3 V in moderate inversion (its
threshold is about 1.0 V at L of 0.5 um and above, from the gm/ID tables). A
five-transistor first stage with a PMOS mirror load therefore has no headroom
at the SK common mode of 1.45 V, and the SK opamp's first stage is folded.

False operating point of res_xhigh_po
-------------------------------------

The kit's res_xhigh_po body is a behavioural resistor whose value falls with
the voltage across it, so a string of them admits operating points far from
the real one. At ff_hot the pulse bench's first operating point put CSA_OUT at
2.84 V, above the supply, with OUT flat, and a ``.nodeset`` on the channel's
main nodes did not prevent it. Every simulation now runs with
``rshunt=1e12`` (set in ``signoff/andivo.toml``), which ties each node to VSS
through 1 TOhm and lets the operating point converge to the real solution at
every CI corner. The shunts load IN with under 1 pA against the 1 nA leakage.

reset drops saved device currents
---------------------------------

The linearity bench runs every pulse after ``reset``, and ``reset`` silently
drops saved device parameters such as ``@m...[id]``, which then read as their
operating-point value for the whole run. The bench now repeats its ``save``
after every ``reset``.

SK opamp fold sources trimmed too far
-------------------------------------

To bring the active power under 2.2 mW the SK opamp's fold sources were first
cut from 75 uA to 65 uA. The 160 fC impulse then compressed by 3.5 % at the
shaper at ff_hot, and the INL rose to 1.40 % (``linearity`` at ff_hot). The
fold sources are back at 75 uA, and the power is saved instead in the opamp's
output source (110 uA to 100 uA), the buffer (50 uA to 40 uA), the CSA's output
sink (80 uA to 70 uA, which keeps the output resistance at 90 Ohm at 1 MHz)
and the VREF divider (10 uA to 5 uA). The INL was 0.10 % at tt and 0.16 % at
ff_hot, and the active power 2.158 mW at tt. The class-AB output stage later
replaced the 100 uA source altogether.

CSA bias noise inside the shaping band
--------------------------------------

The fold source (540 uA) and the first-stage load are mirrored 54:1 and 4:1
from the 10 uA bias input, so every bit of bias noise current is multiplied by
54 at the fold node, where it competes with the input device's own noise
current. The first filters (500 kOhm and 2 pF, corner 160 kHz) sat inside the
shaping band, and the output sink's gate was not filtered at all. The noise
bench at tt gave 727 e-, with the CSA and bias generators other than the input
device adding 606 e- in quadrature. The filters on the fold source, the input
cascode and the fold cascode gates are now 8 MOhm (res_high_po) with about
6 pF (corner near 3 kHz), the output sink has its own 8 MOhm and 4 pF filter,
every filter is bypassed while RST is high, and the folded-branch mirror is
larger (24 um by 1.5 um) for its flicker noise. The ENC at tt fell to 578 e-
(``noise`` at tt, schematic), and the CSA bias generators other than the input
device now add under 100 e- in quadrature. Filtering the output sink's gate
together with the fold-cascode replica first cut the open-loop gain from 110 to
94 dB, because the sink's gate-drain capacitance coupled CSA_OUT into the
cascode gate, so the replica keeps the unfiltered gate.

SK opamp output noise up to 300 MHz
-----------------------------------

Above the SK opamp's loop bandwidth (about 7 MHz) its output node sees about
1/gm of the output device, so the noise of the output device, its source and
the nulling resistor reached the shaper output flat at 7.7 nV/rtHz up to about
300 MHz. That band held 23 % of the output noise power, about 336 e- at tt. A
10 pF capacitor on the opamp output rolls it off from about 20 MHz and brings
the band to 117 e-, for 20 deg of the opamp's phase margin (99 deg left at tt).
The slower loop raised the SK peak by about 1.6 %, so the SK resistors went
from 13.6 to 13.9 kOhm. ENC at tt went from 578 to 487 e- (``noise`` at tt,
schematic).

ENC held up by the input device's flicker noise
-----------------------------------------------

With the bias and shaper fixes above, the noise bench gives 487 e- at tt,
446 e- at ss_cold and 540 e- at ff_hot against the 300 e- limit. The input
device alone gives 399 e- at tt and 453 e- at ff_hot. A single nfet_01v8 of
the same size and current (1040 um by 0.5 um at 500 uA), simulated on its own,
has 5.7 nV/rtHz at 100 kHz and 2.6 nV/rtHz at 1 MHz at its gate, where its
thermal noise alone is under 1 nV/rtHz, so flicker noise dominates the whole
shaping band. Four times the gate area lowers the density by a factor of 0.56
but adds its gate capacitance to the detector's. With the white and flicker
shares of the input device fitted against its gate capacitance at 500 uA, the
best total for the input device alone is about 386 e- at tt, near 4 pF of gate.
An nfet_01v8_lvt of 2080 um by 0.5 um simulated the same way has 1.4 nV/rtHz
at both frequencies. The specification names nfet_01v8 for the input device,
so the ENC row stays open with its best figure.

Channel budget for the low-noise core
-------------------------------------

The ln core replaces the nfet_01v8 input device with an nfet_01v8_lvt and
shares every other cell with the base. The power row leaves little room: the
channel draws 1200 uA at tt (supply bench, CSA extracted) against the
1222 uA that 2.2 mW allows at 1.8 V, so the input device stays near 620 uA
and every cut in the shared groups has to come from a lever that costs no
standing current. The table gives each group's current at tt beside its ENC
at ff_hot, from ``signoff sim signoff/andivo.toml noise --corner
tt,ss_cold,ff_hot`` on the base with the CSA extracted (commit 26c64d9), and
the line that the ln variant needs.

=========================================  ========  ==========  =========  =============================================
Group                                      uA (tt)   base e-     ln line    Lever
=========================================  ========  ==========  =========  =============================================
Input device                               620       362         245        nfet_01v8_lvt, smaller gate, same current
CSA, other devices                         150       126         90         the ln core's lower input capacitance;
                                                                            more volts across the fold source's
                                                                            degeneration
Rf, R_pz and leakage (added)               0         74          60         a longer Rf, the zero kept by unit counts
R_d and R2                                 0         72          60         lower R_d and R2 with a larger C_d
Sallen-Key network                         0         97          70         C and C/2 about doubled, R halved
SK opamp                                   223       105         80         its noise bandwidth
pzamp                                      121       61          50
Bias and VREF                              22        16          16
Buffer (at OUT only)                       55
Bench reference                            9
Total                                      1200      428         299
=========================================  ========  ==========  =========  =============================================

The lines add to 299 e- in quadrature, so the row has no margin, and three
of them cannot be met by the levers above as they stand:

- The CSA's other devices scale with the total capacitance at IN, about
  15.3 pF in the base and about 12.5 pF with a 150 um2 lvt gate, so they fall
  to about 103 e- (estimate) without a circuit change. The largest is the fold
  source's degeneration resistor (80 e- of the 126 e- at ff_hot), whose noise
  current is 4kT I/V and falls only with more volts across it, which the fold
  node's headroom at ss_cold limits.
- The Sallen-Key network's larger capacitors double the currents that the
  pzamp sinks and the SK opamp sources on a 160 fC pulse. The SK opamp's
  source margin is 1.31 at the slowest low-supply crossing today against the
  1.3 that the output stages must keep, so halving R needs more from its
  output stage than the power row leaves, and only a smaller step can be
  tried.
- Without the SK network and SK opamp lines, and with the other lines met,
  the estimate is about 315 e- at ff_hot.

The input device's own line rests on single-device runs at 700 uA (224 e- at
ff_hot), which at 620 uA gives about 238 e- (estimate), and the base's drawn
device came out 2 to 11 % over its single-device figure. The ln core's
device is sized from tools/input_noise.py's table, and its measured groups
replace these estimates in the datasheet.

The ln core was then built and the levers tried, each measured by the noise
bench with the charge amplifier extracted (doc/records/enc_attempt_ln_1.txt to
enc_attempt_ln_3.txt). The groups of the core as kept, at ff_hot, against
their lines:

=========================================  ==========  =========  ==========================================
Group                                      ln e-       ln line    What the lever gave
=========================================  ==========  =========  ==========================================
Input device (125 um2, 0.15 um, 620 uA)    232.6       245        met; 218 to 225 e- alone in the table
CSA, other devices                         106.1       90         the fold source's resistor is 72 e-; more
                                                                  volts across it leave no VSD at ss_cold
Rf, R_pz and leakage (added)               73.6        60         57.9 e- with 120 Rf units, but 1/a fell and
                                                                  the ENC only by 1.4 e-; not kept
R_d and R2                                 72.1        60         not tried: a lower R_d needs a larger C_d
Sallen-Key network                         96.7        70         80.1 e- at 1.5 times C, but the slew margin
                                                                  fell to 1.26 at the cold crossing; not kept
SK opamp                                   104.9       80         99.4 e- with degenerated fold sources, but
                                                                  worse supply rejection and a source margin
                                                                  of 1.19 at the cold crossing; not kept
pzamp                                      60.9        50         not tried
Bias and VREF                              15.8        16         met
Total                                      317.8       299        315.3 e- at best (attempt 3)
=========================================  ==========  =========  ==========================================

Only the input device's and the bias lines are met. Every other line costs
either standing current, which the power row does not leave, or margin at the
coldest low-supply crossing, where the Sallen-Key opamp's first stage and its
source are both at 1.31 against their 1.3 (crossings record). The ln variant's ENC row
therefore stays unmet at ff_hot with its three attempts, and it is met at tt
(268.5 e-) and ss_cold (227.6 e-).

Noisy fold-cascode gate in the CSA
----------------------------------

With the fold cascode's gate fed straight from its bias branch (about 57 kOhm),
the CSA's input-referred noise at 1 MHz was 9.7 nV/rtHz, because the fold
node's capacitance turns cascode-gate noise into signal current and the small
bias devices are dominated by flicker noise even at 1 MHz. A filter on that
gate, and another on the input cascode's gate, took it to 3.1 nV/rtHz and
raised the loop's phase margin by 7 deg. Both filters were later moved below
the band (see the CSA bias noise note).

CSA output resistance
---------------------

With a 3.3 pF Miller capacitor the CSA's loop crossed over at 6 MHz and its
closed-loop output resistance at 1 MHz was 146 Ohm, over the 100 Ohm that the
PZ network allows. The output resistance is about 1/gm2 over the loop gain at
1 MHz, so the Miller capacitor is 1.6 pF, which puts the crossover near 12 MHz
and the output resistance at 68 to 90 Ohm over the CI corners.

pzamp slewing at ss_cold
------------------------

With 35 uA fold sources the pzamp's first stage could not lift its output
stage's gate fast enough at ss_cold with 8 uA of bias, so the summing node
departed 148 mV from VREF and the 160 fC peak compressed by 1.5 %. The fold
sources then carried as much as the tail (45 uA), and the Miller capacitor went
from 1.2 to 0.6 pF. The rebuilt pzamp (see the pzamp notes below) keeps its
slew with fold clamps instead.

pzamp recovery after power-down
-------------------------------

The pzamp's class-AB sink gate follows the first stage's output through a
coupling capacitor, which holds 1.8 V while powered down. On release the sink
gate was kicked to -0.6 V, and with 3.7 MOhm and 1.2 pF it took about 25 us to
recover, which would have failed the start-up row. The coupling is now 0.6 pF
with 1.67 MOhm, about 1 us.

pzamp mirror flicker noise
--------------------------

The pzamp's folded-branch mirror (4.5 um2 per device) was its largest noise
source. At 9 um by 2 um the PZ stage's output noise at 1 MHz fell from 54.6 to
46.2 nV/rtHz, for about 4 deg of phase margin. The rebuilt pzamp degenerates
its mirror instead (see below).

False operating points of the channel benches
---------------------------------------------

With 20 fixed-seed mismatch samples of the pulse bench at ff_hot, sample 10
converged by source stepping to a state with IN at -0.54 V and CSA_OUT at
-1.0 V, which gave no pulse. With a nodeset on IN and CSA_OUT that sample
converged, but samples 11 and 19 then failed source stepping at reltol 1e-5 and
fell back to ngspice's 10 us transient operating point, whose state still
drifted by 1.1 to 1.2 mV/us, so sample 19 read a tail of 0.96 %. The pulse,
linearity, noise and supply decks now set ``optran 0 0 0 100n 200u 0``, so
every operating point is the end of a 200 us transient from an unpowered
start, which follows the circuit's own start-up (bias, reset timer, CSA reset)
and cannot settle on a solution the circuit never reaches. All 21 runs at
ff_hot then gave a flat baseline (6e-6 mV/us) and tails of 0.004 to 0.072 %
(``signoff sim signoff/andivo.toml pulse --corner ff_hot --samples 20``). The
pulse and linearity post scripts fail any run whose baseline drifts by more
than 0.2 mV/us before the pulse, and the level checks stay as they were.

The transient operating point is set in the four channel decks and not for
every bench. Set once in the configuration's start-up lines, it also reached
the loop benches, and at ss_cold the open-loop copy of the CSA in
``loop_csa`` ended its 200 us transient away from its DC point, so the loop
gain never crossed 0 dB and the bench gave no margin.

Block currents from a transient operating point
-----------------------------------------------

The supply bench measures each block's current in a copy of the channel whose
blocks are joined at the top of the deck on their own supply, with ``.probe``
on each block's VDD pin. Read from the transient operating point, the copy
drew 10 % more than the channel at ss_cold with identical node voltages, so
the branch currents of that point are not trustworthy. The currents are now
averaged over the same idle window (8 to 10 us) as the active power, where
the copy and the channel agree to 0.0001 %.

VREF filter resistance
----------------------

VREF's noise reaches the shaper output with a gain of one at low frequency,
because C_d blocks the R_d path and the pzamp is then a follower. Raising the
VREF filter resistor from 90 kOhm to 1 MOhm (corner 5 kHz) moved the noise
below the band but not out of the integral, which runs from 10 Hz: the bias
group stayed at 68 e- at ss_cold and 79 e- at ff_hot, the filter resistor's own
share rose from 24 to 29 e-, and the wake-up grew from 16 to 21 us. The filter
stays at 90 kOhm and 30 pF. The VREF noise is about the kT/C of the filter
capacitor and only a larger capacitor lowers it.

Noisy cascode behind a minimum-length input device
--------------------------------------------------

An nfet_01v8 cascode of 0.15 um behind the 0.15 um input device gave 113 e- at
ff_hot on its own, because the input device's low output resistance turns the
cascode's gate-referred flicker noise into signal current. An nfet_01v8_lvt
cascode of 10 um by 0.5 um (60 fingers) gives 48 e-. Shorter lvt cascodes
(0.15 and 0.25 um) were quieter (40 e-) but failed the operating point on 2
to 4 of 20 mismatch samples, one of them on the false solution with IN below
VSS, so the cascode stays at 0.5 um.

Fold-source degeneration at ss_cold
-----------------------------------

The CSA's largest noise source after the input device is the fold source's
degeneration resistor (77 e- at ff_hot with 0.3 V across it). At 0.45 V the
IBN node of the CSA fell to -0.10 V at ss_cold, because the PMOS threshold is
about 1.2 V at -40 C, and the bias block's sink then collapsed from 8 to
6.8 uA. A lower fold node (0.65 V below VDD) made the operating point fail on
two tt mismatch samples. Both were reverted, and the rest of the CSA stays at
121 e- at ff_hot against its 70 e- line.

CSA margin with RST closed after the input change
-------------------------------------------------

With the minimum-length input device and the 1.45 kOhm nulling resistor the
CSA kept 42.9 deg with RST closed at ff_hot. A 3 kOhm nulling resistor, about
twice 1/gm of the output device, gives 53.7 deg, and the 1.6 pF Miller
capacitor stays for the output resistance (80 Ohm at 1 MHz at ff_hot).

pzamp pair starved its output stage
-----------------------------------

The rebuilt pzamp first had 40 uA fold sources under a 70 uA tail, so when the
pair switched, the starved side drove the active device into triode and only
about 10 uA reached the output stage's gate. The output slewed at 8 V/us, the
summing node departed 194 mV from VREF and the INL was 1.15 %. Two lvt
followers from a tap of the cascode-gate resistor, off at rest, now clamp each
fold node, so the whole source current reaches OUT1. The sink then reaches
111 uA and the INL is 0.18 % at tt.

Short res_high_po degeneration
------------------------------

Short res_high_po resistors carry a contact resistance that does not scale with
length, so fold-source resistors drawn a quarter as long as the diode's ran
the folded branches at 0.27 uA instead of 4 uA. Every pzamp degeneration is now
built from the diode's own resistor unit, four in parallel for the sources.

Gate filters and source stepping
--------------------------------

Series resistors of 440 kOhm on the pzamp's bias gates, and a denser IBN diode
in the SK opamp, made source stepping fail on 1 to 5 of 20 mismatch samples
while the channel benches still used ngspice's own operating point. The pzamp
now has bypass capacitors on its bias gates and the SK opamp keeps a gm/ID of 8
in its IBN diode. A tail-gate filter retried after the transient operating
point came in lowered the pzamp to 59.8 e- at ff_hot but made one linearity run
fail the drift check at ff_hot (-0.84 mV/us), so it was left out.

SK opamp compensation into the fold node
----------------------------------------

Returning the SK opamp's Miller capacitor to the fold node, to drop the nulling
resistor, gave a loop gain flat at +7 dB from 3 to 30 MHz and -63 deg of
margin, because the fold cascode's gm (0.3 mS) is far below the pair's
(1.1 mS) and the pair then drives the output through the capacitor. The
Miller capacitor is back on x1 with a nulling resistor. With the 30 pF output
load that rolls off the output stage's noise, a 2 kOhm nulling resistor slowed
the loop to 3.8 MHz and moved the peak (2.954 mV/fC and 3.59 % shape error at
ff_hot), so the resistor is 4 kOhm (5.2 MHz, 89 deg).

SK opamp noise floor
--------------------

The class-AB output stage and the filtered fold-source gate took the SK opamp
from 139 to 99 e- at tt and its bias sink from 54 to 16 e-, but the opamp stays
at 98 e- at ff_hot against its 60 e- line. Its input pair alone gives about
68 e-, the Sallen-Key network raises the opamp's input noise about 1.8 times
near 1 MHz, and above 5 MHz the bandwidth that the shaper's peak needs sets
the pair's share. A lower figure needs more pair current than the power row
leaves.

Input device length
-------------------

Around 500 um2 and 620 uA the input device's share at ff_hot was 351 e- at
0.15 um, but 404 to 416 e- at 0.18 to 0.25 um, because the kit's flicker
parameters change between model bins there. Area from 350 to 700 um2 and
current from 600 to 650 uA moved it by under 12 e-. The device stays at
0.15 um, 500 um2 and 620 uA.

Excursion after the peak
------------------------

The ideal CR-Sallen-Key response never crosses its baseline, but the channel's
pulse at OUT departed by +0.7 and -1.6 mV from its baseline 0.6 to 1 us after
the peak of a 195 mV pulse at tt on the first cut. Two causes were separated by
rerunning the tt pulse with the 60-unit Rf string replaced by one ideal
23.3 MOhm resistor (an experiment deck outside the project, not a product
netlist). With the string, the CSA output first decays slower than its long
time constant, because the feedback current must first charge the string's
body capacitance (about 0.1 pF spread along 25 MOhm, a few hundred ns). The
single PZ zero cannot cancel that start, so the PZ output keeps a slow residue
of a few mV with time constants of 0.3 to 0.8 us (-1.3 mV at 1.1 us after the
pulse, against -0.3 mV with the ideal resistor), and the shaper passes it as a
negative excursion. Without it the chain's own stage delays leave a positive
swing of +3.9 mV near 0.9 us, which the slow residue partly hides in the real
channel. After the changes recorded in ENC attempt 3 the pulse departs by +0.03
to -1.97 mV at tt, -0.31 to -2.36 mV at ff_hot and -0.69 to -3.52 mV at ss_cold
in the same window (``signoff run signoff/andivo.toml``, schematic). The tail
2 us after the peak stays at 0.083 % or less.

With the charge amplifier drawn, the pulse bench measured a second hump of
1.3 % of the peak 0.85 us after it at tt and 1.5 % at 1.01 us at ss_cold, and
an undershoot of 0.97 % at 0.44 us at ff_hot. It now prints the first extremum
after the peak (``hump_pct``, ``hump_time_ns``) and the error of a second
pulse 1, 2 and 3 us after the first by superposition. Once the Sallen-Key
opamp's output source was driven from a node held to VDD, the return became
monotonic at tt and ss_cold (no extremum within 3 us) and ff_hot keeps a
0.93 % hump at 0.68 us. A second pulse 1 us after the first still reads 0.86 %
high at tt, 1.37 % at ss_cold and 0.27 % at ff_hot, and 0.02 to 0.14 % at
2 us (``signoff run signoff/andivo.toml``, CSA extracted).

Shape error at the low-supply crossings
---------------------------------------

At 1.71 V with low passives the channel's pulse departs from the fitted
CR-Sallen-Key response by 3.68 % (ss, -40 C) and 3.79 % (ff, 85 C) with the
charge amplifier extracted (3.84 % and 3.98 % on the schematic), over the 3 %
of the function row (``make crossings``, ``doc/records/crossings.txt``). At
1.89 V with the same passives it is 2.36 % (ss) and 2.57 % (ff, the ff_hot
corner). The low passives cut 1/a to 112 to 122 ns while the stage delays stay
near 50 ns, and at 1.71 V the CSA output rises more slowly (235 against 270 mV
20 ns after the charge at ff, 85 C, on the schematic), which adds about 10 ns
more. The case is not mended yet and stands in the pending list.

The charge amplifier could not be opened inside one extracted cell
-------------------------------------------------------------------

The loop bench ``loop_csa`` measures the CSA's loop gain on a second copy of
the amplifier, opened between csa_amp and csa_feedback. Signed off as one
drawn cell ``csa``, the extracted netlist is flat, so the bench could only open
the schematic copy and the loop row would not have judged the drawn layout.
The CSA is therefore drawn as two cells, csa_amp and csa_feedback, each with
its own DRC, LVS and extraction, and cells/csa.spice only joins them. The two
cells put their common trunks (IN, OUT, RST, PD, VSS) at the same heights, so
that they join by abutment in the cell ``csa`` with no wire between them.
``csa`` labels its ports on csa_amp's trunk ends and has its own DRC and LVS,
which judge the joint.

OUT beside the cascode gate trunk cost 20 dB of loop gain
---------------------------------------------------------

In the first bus order the trunk of OUT ran two tracks from the trunk of vcn,
the filtered gate of the input cascode. The extracted csa_amp held 5.3 fF from
OUT to vcn, and ``loop_csa`` gave an open-loop gain of 95.6 dB at 1 kHz
against 114.8 dB on the schematic (tt). Removing that one capacitor from a copy
of the extracted netlist gave 116.0 dB back. Above the filter's 1.7 kHz corner
vcn follows OUT by 5.3 fF over 12 pF, the cascode's source (the input drain)
follows vcn, and the input device's output conductance turns that into
current, a feedback path at about 1e-5 of OUT. OUT's trunk now lies at the
top of the bus beside VDD, and vcn's next to d1 and fold, the cascode's own
nodes. The extracted open-loop gain is 111.5 dB at tt, 111.1 dB at ss_cold and
110.3 dB at ff_hot (``signoff run signoff/csa.toml``).

A full met4 top plate reads as 4 % more MIM capacitance
-------------------------------------------------------

With met4 over the whole capm rectangle and a via3 grid, Magic's extraction
added about 0.085 fF/um2 from the top plate to the met3 bottom plate beside
the device, 12.9 fF on Cf and 508 fF on a 77.5 um capacitor. Magic orders the
capm plane after met5, so it never screens met4 from met3 under the device,
and the capacitance is not in the silicon. Each capacitor is therefore fed at
one corner of capm through a 3 by 3 via3 patch under a small met4 pad. The
false part is then 0.40 fF on every size. The capm plate spreads the charge
from that corner; the RC of that spread is well under 1 ns on an assumed
sheet resistance that the kit does not give.

Extracted resistors carry fixed-width names
-------------------------------------------

Magic writes each poly resistor strip as ``sky130_fd_pr__res_xhigh_po_0p35``
(or ``res_high_po_0p35``) with l alone, and keeps the shorted dummy strips at
the ends of each array as devices with all three nodes on VSS. The kit's
combined library maps the fixed-width names onto the generic model with w set,
so the simulation is the same, but the noise bench's unit count found no
units. ``andivo/netlist.py`` now takes w from the fixed-width name and skips
units whose two ends are one node.

Extracted fingers made the channel benches four times slower
------------------------------------------------------------

Magic writes each finger as its own device, so the extracted csa_amp held 1114
instances, 512 of them the input device, against 50 lines in the schematic. One
pulse run at tt took 94 s against 25 s, and the 63 pulse runs of ``signoff run
signoff/andivo.toml`` (the tail row's 20 mismatch samples at each corner among
them) took 20 minutes, which would have taken CI past its 30-minute aim. The
configurations now simulate Magic's netlist with the fingers that share model,
size, junctions and nodes merged into one instance with m (``make extract``,
layout/merge.py), and keep every capacitor Magic found. The merged run gives
the same figures (loop phase margin 52.364 against 52.365 deg at ff_hot) in a
quarter of the time. A merged device draws one mismatch sample for all its
fingers, as the schematic's m= lines always did, so the tail row's mismatch
runs treat the input device as the schematic does.

Split bias resistors moved the CSA's currents
---------------------------------------------

The first layout drew the bias degeneration resistors as series strips (rbd
and r5 in two, rb5 in four), while the schematic gives each as one device. The
kit's res_high_po adds about 0.9 kOhm of head and end resistance for each
strip, so r5 (6.6 kOhm) grew by 14 % and rbd by 3 %, against r3 in one wide
strip. The mirror ratios moved, and the extracted CSA drew 785 uA against
770 uA on the schematic (``supply`` at tt). Every bias resistor is now one
strip as in the schematic, except rb5, which is two strips of 54.21 um in both
the schematic and the layout, the resistance of one 109.42 um strip. The
extracted CSA draws 770.2 uA (schematic 770.3 uA).

IBN beside vbpr let the RST edge into the start-up row
------------------------------------------------------

With IBN's trunk next to vbpr's (18.5 fF in the extracted csa_amp), the charge
that the vbpr bypass switch throws when RST falls reached IBN, and in one run
of ``signoff run signoff/andivo.toml`` the bias start-up row read 14.6 us at
ss_cold against its 10 us: the CSA's bias current stepped out of its 2 % band
by 2.3 % for one time step at the RST edge, 14.6 us after PD was released.
IBN's trunk now lies above VDD's, away from every replica node, and the row
reads 7.8 us. A larger IBN decoupling capacitor (2 pF for 1 pF) was tried
and did not help (1.9 % at the edge), so it was not kept. The edge still moves
all four bias currents by 1.0 to 1.6 % at ss_cold, against 0.54 % on the
schematic, and that case is on the pending list.

reset dropped the linearity deck's transient operating point
------------------------------------------------------------

The linearity deck runs every pulse from its own operating point, with
``alterparam`` and ``reset`` before each ``tran``. ``reset`` also drops the
``optran`` and ``reltol`` settings given once at the top, so each of its ten
operating points came from source stepping, the method that DR21 set aside;
the pulse and noise decks, with no reset, did use the transient. On the
schematic the baselines drifted by less than the post script's 0.2 mV/us, but
with the CSA extracted OUT drifted by -0.21 mV/us at ff_hot on a clean-clone CI
run and the post script refused the run (CSA_OUT rose by 0.17 to 0.29 mV/us at
every corner). The deck now gives ``optran`` and ``reltol`` again after every
``reset``; its run log shows ten transient operating points, and OUT drifts by
2e-6 mV/us at ff_hot. Each linearity run takes about 3.5 minutes longer.

The CSA output is not one exponential
-------------------------------------

The model bench first fitted one exponential to the CSA output from 0.3 to
4 us after an 80 fC impulse, and gave a decay of 7.35 us at tt with the zero
R_pz C_d at 7.00 us, a pole-zero error of -4.7 %. The channel's own tail at
2 us was 0.03 %, so the error lay in the fit. The CSA output stays nearly flat
for the first few hundred ns while the feedback current charges the Rf
string's body capacitance (the same start that the note on the excursion after
the peak describes), and its local time constant falls from 8.4 us between 1.5
and 2.5 us to 7.0 us after 2.5 us. The bench now takes the step from the
plateau right after the charge and fits the decay from 1.5 us after it, which
gives 6.99 us and +0.12 % at tt.

Sallen-Key poles fixed at a(1 +- i) in the model
------------------------------------------------

With the Sallen-Key poles held at a(1 +- i) and one pole for the stage
bandwidths, the model's fit to the shaper output left 0.9 to 1.8 % rms of the
peak, and its peak for the 80 fC triangle came out 1.26 to 1.49 % under the
transistors' at the three corners (``signoff sim signoff/andivo.toml model``),
within the 2 % row but with little margin. The fitted pulse was taller and
narrower at its top than the channel's. The SK opamp's finite bandwidth moves
the poles' Q from 0.707 to 0.75 to 0.82, so the model now takes q_sk from the
same fit. The fit then leaves 0.8 to 0.9 % rms, and the model lies 0.74 to
0.88 % under the transistors.

A voltage and a current on one Verilog-A branch
-----------------------------------------------

A first test module drove its output with ``V(out) <+ V(s)`` and added its
noise with ``I(out) <+ white_noise(...)`` on the same branch. OpenVAF compiled
it without a message, but the output behaved as a current source: the voltage
contribution was dropped and a transient read 0 V. The model keeps every state
on an internal node, adds the noise as a current into its own 1 Ohm node, and
gives the output one voltage contribution.

ngspice's snapshot crashed on the channel
-----------------------------------------

The linearity bench first ran each of its ten charges after its own 200 us
start-up, which took about four minutes a corner. A first repair stopped one
transient at 0.3 us, saved it with ``snsave`` and reloaded it with ``snload``
for each charge. A one-resistor deck resumed correctly from the snapshot, but
the channel's deck ended with a segmentation fault in ngspice 45 on the first
reload, with or without the save list and options cleared. The bench now takes
the start-up once, writes every node of the settled state with ``wrnodev`` as
``.ic`` lines, reads its own deck again with them, and runs each charge from a
Newton step with every node held. The ten pulse heights at tt agree with the
old bench's within 3 uV, and the INL is the same to four figures (0.2800 %
for the impulse, 0.1097 % for the triangle).

Several BLAS threads in every test process
------------------------------------------

With ngspice runs on every core, ``make test`` took seven minutes against six
seconds on an idle machine, because numpy's OpenBLAS started one spinning
thread a core in each Python process. The Makefile now exports
OPENBLAS_NUM_THREADS=1 and OMP_NUM_THREADS=1 for every step, the benches'
post scripts included.

Bias noise at the buffer output
-------------------------------

The ADC samples OUT, and at tt the ENC read there was 566 e- against 386 e-
at the shaper output (noise bench, CSA extracted). The sink was an unfiltered
eight-fold copy of its diode, so the diode, its PMOS copy and the bias block's
branch all reached OUT as current through the follower's 1/gm, over the
follower's whole bandwidth. Of the 221 uV at OUT the diode gave 102 uV, the
bias block's branch 65 uV, the sink 60 uV and the follower 56 uV.

The sink's gate is now filtered (300 kOhm and 12 pF, a corner near 45 kHz),
and the filter is bypassed while RST holds so that the sink starts with the
bias. A filter alone leaves the flicker noise below its corner, which the bench
integrates from 10 Hz. The sink therefore stands on 0.15 V of degeneration, and
its current is set by the diode's excess gate voltage over the resistor rather
than by a mirror ratio. Everything on the gate side then reaches the sink
divided by 1 + gm R (about 2.5). The sink is in strong inversion, because over
the resistor it then gives less current noise than a weak-inversion device, and
its current moves from 32 uA at ss_cold to 47 uA at ff_hot.

The follower's noise turned out to be thermal (55 of 56 uV at tt), with a
power 1.5 times kT/C in the kit's model at 0.5 um. It falls as the device widens and its
channel lengthens, so the follower is now 140 um by 4 um. The longer channel
also lowers the path from VDD to OUT.

.. list-table:: Noise at OUT, noise bench, CSA extracted
   :header-rows: 1

   * - Corner
     - ENC at the shaper output (e-)
     - ENC at OUT, before (e-)
     - ENC at OUT, after (e-)
     - Buffer's added noise, after (e-)
   * - tt
     - 386
     - 566
     - 403
     - 119
   * - ss_cold
     - 352
     - 539
     - 370
     - 114
   * - ff_hot
     - 426
     - 582
     - 442
     - 118

The follower's gain rose from 0.984 to 0.994 at tt, which moves the gain at
OUT up by 0.95 % at every corner (2.4388 to 2.4619 mV/fC at tt, pulse bench).

An nfet as a filter capacitor
-----------------------------

The first sink filter used two nfet_01v8 devices of 30 by 20 um as its
capacitor, meant to have source, drain and body on VSS and the gate on the
filtered node at 0.82 V. In that scratch deck the operating point reported
2.5 pF for each, one device read 21 fF in a 1 MHz .ac at tt, and the filter's
corner came out near 2 MHz instead of 200 kHz. A pfet in accumulation (gate on
the filtered node, n-well, source and drain on VSS) gave 7.9 fF/um2 in the
same run, and the filter capacitor is such a pfet. The scratch deck was not
kept, so its connections and the node's DC level in it cannot be checked now.

The kit's .ac model does not reduce such an nfet to its overlap. A one-device
deck at tt (the model files that signoff loads, ngspice) with one 30 by 20 um
nfet_01v8, source, drain and body at 0 V and the gate at 0.82 V from an ideal
source gives 4.41 pF at 1 MHz, equal to its operating point's cgg of 4.39 pF.
With 300 kOhm of res_high_po (0.35 by 300 um) in front of the gate the corner
is at 120 kHz, as expected. The capacitance follows the gate's DC level, and
cgg is 3.42 pF at 0.5 V, 2.07 pF at 0.3 V and 1.30 pF at 0 V, the level at
which the power-down clamp holds the node. The same deck reads 21.3 fF at
1 MHz only when the node is on the drain and the gate, source and body are at
0 V, so a pin order that put the filtered node on a drain would explain the
first reading.

In a copy of the present buffer with two such nfets in place of the pfet
(buffer alone, 10 uA into IBN, PD and RST low, IN at 1.4 V, tt), the filtered
node sits at 0.93 V and the filter's corner is at 58 kHz, against 44 kHz with
the pfet. An nfet on its gate would therefore serve here too. The pfet stays,
because it is the device that the buffer's noise and supply figures were
measured with.

VREF filter bypass released with RST
------------------------------------

The first cut of the 60 Hz VREF filter took its bypass timer from a pfet_01v8
copy of the timer diode 1 um wide and 4 um long, meant as a twentieth of the
diode's current. Because of the narrow device's width effect it gave about
0.3 uA, so the bypass ramp ran as fast as the reset ramp and BYP fell 0.35 us
after RST at tt. VREF had reached the divider within 0.07 mV when RST fell,
but the channel's settling after RST disturbs it, and with the bypass already
open the disturbance stayed on the 99 pF: VREF was still 0.87 mV short of the
divider 50 us after power-down release (wakeup scratch deck at tt), and the 2.7 ms filter would have held that
error for milliseconds. The copy is now 10 um long, so BYP falls 32 us after
the release at tt (28 us at ff_hot, 38 us at ss_cold). VREF then sits within
12 uV of the divider at 50 us, and OUT lies 0.05 mV from its settled operating
point at the three corners (wakeup scratch deck against the psrr bench's
operating point).

A 1 um wide pfet_01v8 10 um long falls in a bin whose ss parameters have a
negative pclm, from 6 um long. signoff runs ngspice with ``ng_nomodcheck``, so
the bench ran without a message, and only a scratch deck without that setting
stopped with a fatal model check at ss_cold. The copy is two 5 um devices in
series, and the whole channel now passes ngspice's model check at tt, ss_cold
and ff_hot.

VREF fell with the stiffer divider
----------------------------------

The divider was cut from 19 units of 19 kOhm to 19 units of 4.9 kOhm, so that
its 15 kOhm source charges the filter capacitor in about 1.6 us during the
bypass. Its current rose to 19 uA, and the drop across the power-down switch
(pfet_01v8, 10 um by 0.5 um) lowered VREF by 11.7 mV and OUT's baseline with
it (psrr bench at tt). The switch is now 40 um wide, and VREF is back at
1.417 V at tt.

Gain spread of the narrow gain resistors
----------------------------------------

R_d and R2 were first single res_high_po strips 0.35 um wide (8.2 and 15.1 um
long). Under mismatch the gain then spread with a sigma of 1.06 %, and at
ss_cold four of the pulse bench's 20 samples lay under the 2.125 mV/fC limit
(2.090 to 2.179 mV/fC, extracted CSA, the other blocks schematic). In such a
strip the contact head (0.72 kOhm, with 10.6 % mismatch) and the body (1.2 %
for R_d) both count, and a narrow strip also moves with the etch bias, which
widened the gain's spread across the corners.

To find the spread's sources, the mismatch of one group of devices at a time
was run on 12 of the same samples at ss_cold. The kit draws every device's
mismatch scaled by the parameter MC_MM_SWITCH, and ngspice resolves it through
the instance hierarchy, so the scratch decks set it to zero at the top level
and back to one inside the subcircuits of the group under test, or inside a
one-device wrapper for single elements. With every group frozen the gain is
the nominal one, and the groups' variances add up to about the full spread
(1.12 % against 0.98 % on these samples).

=======================  ======================
Group                    Gain sigma at ss_cold
=======================  ======================
R_d and R2               0.97 %
pzamp and SK opamp       0.52 %
Sallen-Key network       0.16 %
CSA amplifier            0.04 %
CSA feedback (Rf, Cf)    0.03 %
R_pz and C_d             0.01 %
buffer and bias          0.01 %
all devices              0.98 %
=======================  ======================

The opamps' share comes mostly from one sample, whose gain their mismatch
alone moves by +1.6 % (pzamp +1.0 % and SK opamp +0.6 %). Without that sample
they give 0.25 %.

R_d and R2 are now built from one res_high_po unit of 2.85 um by 6.75 um
(0.91 kOhm at tt). R_d is 10 units in series and R2 is 17 units in series with
two sections of three units in parallel, so their ratio is a count of units and
moves in steps of about 0.5 % when a section changes from three to two or four
units. With 20 samples at each corner (pulse bench) the gain's sigma is
0.22 % at tt, 0.25 % at ss_cold and 0.25 % at ff_hot, and the samples span
2.192 to 2.209 mV/fC at ss_cold and 2.763 to 2.788 mV/fC at ff_hot. The group
runs with a first unit 3 um wide gave R_d and R2 0.13 %, the opamps 0.18 % and
the Sallen-Key network 0.08 % at ss_cold. Both resistors now track across the corners, so the
ratio of the corners' gains moved from 0.765 to 0.793, and the same count
leaves 3.5 % of margin at both ss_cold and ff_hot. The units' body capacitance
cost the PZ loop 2 to 5 deg of phase margin (``loop_pz``), which leaves 52.1 deg
at ff_hot and 47.8 deg at the worst crossing (ss_cold with low R and C).

Note that the same samples take the shape error at ff_hot up to 3.10 % (3.19 %
with the narrow strips), over the 3 % of the function row, which is judged at
the corners without mismatch and passes there at 2.68 %.

VREF's settled value under the simulator's shunts
-------------------------------------------------

Once the wakeup bench took its final value from a 200 ms continuation of the
powered channel, OUT lay 0.86 to 0.88 mV above that value 50 us after
power-down release at all three corners, with VREF 0.84 mV above its own and
falling with the filter's 2.7 ms time constant. The divider itself does not
move. Every node carries the 1 TOhm shunt to VSS that the configuration sets
for convergence, and the 27 MOhm filter string has about sixty nodes, so their
shunt currents (about 80 pA in all) drop about 0.8 mV along the string. A real
leakage of that size into VREF would do the same, which is why the bench
reports OUT's distance from the settled value at 50 us (``out_error_50us_mv``)
beside the wake-up time. The offset stays inside the wake-up row's 2 mV band.

Charge amplifier supply path
----------------------------

The charge amplifier's own path from VDD to OUT was measured with the charge
amplifier on a rippled supply and every other block on a clean one (10 mV of
ripple, same operating point as the psrr bench). The path has two parts, and
the loop can reduce neither of them.

The first part comes from the Miller capacitor. The output PMOS (XM6) has its
source on VDD, so its gate v1 must follow VDD to hold the output current, and
it does, within 0.07 mV at 100 kHz and 0.4 mV at 5 MHz (schematic, tt). Cc
ties v1 to OUT, which the loop holds still, so a current of 2 pi f Cc v_VDD
flows through Cc, and only the input device can supply it. This takes an input
error of 2 pi f Cc v_VDD / gm1 (gm1 is 14 mS), and CSA_OUT carries that error
times the noise gain (C_det + C_in + Cf) / Cf, about 50. The estimate is
0.36 mV at 1 MHz and 1.8 mV at 5 MHz, against 0.48 and 2.3 mV simulated. An
input-referred error is not reduced by loop gain, so this part rises by
20 dB a decade above the feedback corner near 20 kHz. A capacitor from v1 to
VDD cannot help, because v1 already follows VDD. An ideal current of
2 pi f (1.6 pF) v_VDD into v1 takes CSA_OUT at 5 MHz from 2.28 to 0.16 mV and
OUT at 1 MHz from 0.56 to 0.15 mV, which confirms the mechanism.

The second part comes through the input drain. The fold node follows VDD (8.6
of 10 mV), because the fold cascode's gate filter returns to VDD. The cascode
gate vcn moves by 0.11 to 0.16 mV, which fits XM2's gate-drain capacitance
against the 12 pF filter (plus about 1.4 fF of wiring from VDD in the
extracted netlist), and the input drain d1 follows by 0.16 to 0.25 mV for
10 mV at the three corners. The input
device's gate-drain capacitance (0.82 pF in .ac at the tt operating point)
carries this into IN, where it acts as signal charge. The loop holds IN and
moves OUT by Cgd1 / Cf times v_d1, flat from about 20 kHz to 5 MHz. At ff_hot
CSA_OUT moves 0.66 mV at 100 kHz (0.54 mV estimated) while IN moves
0.0013 mV, and this part sets
the charge amplifier's 0.09 mV at OUT at 100 kHz. In the extracted netlist it
also dominates at 1 MHz at tt and ff_hot. Returning the cascode gate filter
to VSS keeps the fold node still, but then the fold source (66 units, 660 uA)
sees the full ripple from drain to source, and the path grows about 30 times
(4.1 mV at CSA_OUT at 100 kHz, schematic, tt).

A copy of Cc from VDD into the source of the v1 mirror device (msrc2) supplies
the Miller current without an input error, because current into that source
passes through XMm2 into v1. The capacitor alone bypasses the mirror's
degeneration near crossover, which rose to 90 MHz with 17 deg of phase margin
at ss_cold (2 pF, schematic). With a copy of Rm2 (6.25 kOhm) in series the margin was 60.0 to
62.3 deg at the three corners (loop_csa, CSA extracted), and the drawn block
passed its sign-off. The feed cuts the first part but not the second, as the
table shows.

.. list-table:: Charge amplifier's path at OUT in mV for 10 mV on VDD, 10 kHz / 100 kHz / 1 MHz / 5 MHz
   :header-rows: 1

   * - Corner
     - Schematic
     - Schematic with feed
     - Extracted
     - Extracted with feed
   * - tt
     - 0.009 / 0.025 / 0.562 / 0.204
     - 0.009 / 0.025 / 0.195 / 0.063
     - 0.009 / 0.027 / 0.665 / 0.227
     - 0.009 / 0.032 / 0.630 / 0.104
   * - ss_cold
     - 0.034 / 0.028 / 0.600 / 0.122
     - 0.034 / 0.032 / 0.165 / 0.032
     - 0.034 / 0.038 / 0.474 / 0.132
     - 0.035 / 0.045 / 0.312 / 0.049
   * - ff_hot
     - 0.009 / 0.086 / 0.846 / 0.366
     - 0.009 / 0.086 / 0.694 / 0.162
     - 0.010 / 0.090 / 1.086 / 0.427
     - 0.010 / 0.093 / 1.094 / 0.248

At the channel the feed made the psrr bench worse at 1 MHz, because the
charge amplifier's path and the Sallen-Key opamp's path (0.70 mV at 1 MHz at
tt, supply split before the buffer change) partly cancel, and the feed turns
the phase of the first. With the charge amplifier on a clean supply and every
other block rippled, OUT carries 0.79 mV at 1 MHz and 1.12 mV at 5 MHz at tt
(CSA extracted), so the channel cannot pass 22.1 and 19.0 dB there until the
other paths are cut. The feed is therefore not in the circuit. It can only
be judged once the opamp's path is cut, and the input-drain part still leaves
the charge amplifier above 0.3 mV at 1 MHz at tt and ff_hot.

.. list-table:: psrr bench in dB, CSA extracted, 10 kHz / 100 kHz / 1 MHz / 5 MHz
   :header-rows: 1

   * - Corner
     - Circuit as drawn
     - With the feed
   * - tt
     - 69.7 / 40.7 / 23.4 / 18.7
     - 69.8 / 40.6 / 19.4 / 19.5
   * - ss_cold
     - 49.1 / 45.6 / 26.2 / 19.2
     - 49.1 / 44.9 / 20.0 / 19.8
   * - ff_hot
     - 65.0 / 36.4 / 18.4 / 17.5
     - 64.8 / 36.3 / 16.9 / 18.8

Two other cuts failed. Taking Cc to msrc2 in place of v1 (current-buffer
compensation in this topology) left the loop unstable, with crossover at
133 MHz and -76 deg of margin (loop_csa, schematic, tt). Feeding XM5's gate
from IBN through an RC to VSS, so that the first stage load pushes v1 with
VDD, carried IBN's own 0.58 mV of flat supply error into v1 and doubled the
path at 100 kHz, and the same RC on pgf loads the 12 pF filter and moves the
fold source.

Supply ripple through the shaper opamp's output source
------------------------------------------------------

The class-AB source of the shaper opamp (Xp10) had its gate on a diode through
1 MOhm and on x1 through 2 pF. Above the 80 kHz corner of that network the gate
followed x1 and not VDD, so ripple on VDD appeared in full as the source's VSG.
The loop answered by moving x1 (4.2 mV for 10 mV of ripple at 1 MHz), but its
gain from OUT to x1 is only about 6 at 1 MHz and 4 at 5 MHz, set first by the
16 pF compensation capacitor and then by its nulling resistor, and the
Sallen-Key network returns part of OUT to the noninverting input. In a scratch
deck with every block on its own supply, the opamp's ripple reached OUT at
0.70 mV at 1 MHz and 1.08 mV at 5 MHz for 10 mV at tt, and tying the gate to
VDD with 1 nF removed the path.

The gate now follows a node (y) that hangs from VDD through 37 kOhm and 4 pF
and carries a copy of the fold mirror's current. That current rises with the
same error that pulls x1 down, so the source still grows when the output must
rise fast, and its VSG no longer sees the ripple. The opamp's own path is now
0.14 mV at 1 MHz and 0.15 mV at 5 MHz at tt (same scratch deck). Five faults
were met on the way:

- A pfet diode as the load of y put the copy's drain at 0.6 V, in triode, and y
  followed VDD by only 90 %. The load is a resistor.
- With the resistor alone y stood 0.5 V below VDD and rose by all of that while
  the output sank, so the source was cut off at the turnaround of a 160 fC
  impulse and the output slewed. The source margin fell from 2.57 to 1.64 at tt
  (linearity bench). Two fold source fingers now carry 10 uA of the copy's
  14 uA, so y rises by 0.17 V at most.
- The copy also takes the tail's common-mode noise, which the fold mirror
  cancels at x1. The tail copies the nmos bias diode 18 times, and the diode's
  noise raised the opamp's noise group from 98.1 to 139.9 e- at ff_hot (noise
  bench). The tail gate is filtered by 1 MOhm and 5 pF.
- The filter also removed a cancellation. Before it, the tail and the fold
  sources both copied the bias current with its ripple, and the fold mirror's
  current took only their difference. With a quiet tail the copy carries the
  fold sources' ripple alone, and the opamp's own path rose from 0.12 and
  0.07 mV to 0.14 and 0.16 mV at 1 and 5 MHz (split supply scratch deck at tt).
- Without the source on x1, only the driver holds OUT above the loop's
  bandwidth. At 25 uA standing, every block's noise group rose, and the ENC at
  ff_hot went from 425.0 to 439.4 e- (noise bench, y filter at 4 pF), while the
  source margin at ff_hot fell to 1.18. The output stage now stands at 40 uA,
  and the ENC is back at 425.1 e-.

The opamp's noise group is 102.8 e- at ff_hot against 98.1 e- before, because
the copy's own devices and the tail's noise reach the source's gate. The
other groups fell by about as much, so the total is unchanged.

The supply rejection bench, with the CSA extracted and the other blocks on
their schematics, gives the following in dB at 10 kHz, 100 kHz, 1 MHz and
5 MHz. The 1 MHz figure is now set by the CSA's own path, and the rows
``psrr_high`` at every corner and ``psrr_low`` at ff_hot are still missed.

=========  ==========================  ==========================
Corner     Gate on x1                  Gate on y
=========  ==========================  ==========================
tt         69.7 / 40.7 / 23.4 / 18.7   70.6 / 42.5 / 23.2 / 29.7
ss_cold    49.1 / 45.6 / 26.2 / 19.2   49.3 / 51.9 / 29.1 / 31.3
ff_hot     65.0 / 36.4 / 18.4 / 17.5   65.4 / 37.4 / 18.5 / 26.5
=========  ==========================  ==========================

The shaper loop's phase margin is 83, 84 and 80 deg at tt, ss_cold and ff_hot
(loop_sk bench), against about 90 deg before. The lowest source and slew margins of the shaper opamp are 1.87 and 1.60 at
ff_hot (160 fC impulse, linearity bench), against 1.81 and 1.52 before. The
active power is 2.16 mW at tt (supply bench). At the crossing of ss, -40 C,
1.71 V and low passives, the first-stage slew margin rose from 1.27 to 1.32,
and the source margin fell from 1.74 to 1.31, close to its 1.3 (linearity
bench on the crossings configuration).

A longer Rf delays the CSA decay
--------------------------------

Rf went from 60 to 120 res_xhigh_po units (50 MOhm at tt) to halve its
4kT/R, with R_pz at two units so that the zero still tracks the pole by unit
counts. With C_d kept at 56 units the tail was 1.19 % at tt, with a 2.44 %
hump at 910 ns (pulse bench, CSA extracted). The model bench fitted a decay of
19.9 us where Rf Cf is 15 us, a pole-zero error of -29.7 %. The cause is the
string's body capacitance, which doubles with the count while the resistance
doubles too, so the string's own delay mode (about RC/pi^2) grows four times,
to about 1 us at tt. At 2 us after the peak that mode still holds back
about 18 % of the feedback current (estimate from the string's first mode),
and R_pz has no such mode to cancel it. A change of the C_d count does not
help, because the error is in the shape and not in the time constant. In the
ideal-block deck below, 53 units gave 0.81 % against 0.70 % with 56.

The fix gives R_pz a scaled copy of that delay: 42 capacitor units from the
midpoint of its two units to VSS, with C_d at 58 units. A T section of R and
C has the first-order delay RC/4 where the string has R C_body/6, so about
36 units match it to first order, and 42 units bring the tail at ss_cold
down. An ideal-block deck (linear Rf ladder of 120 sections at 2.2 fF a
unit, ideal amplifiers) reproduced the transistor tails of both trials to
within 0.03 % and was used to choose the counts. Before the change the tail
was at most 0.14 % over the corners (README). The row for 36 units was run
with the larger Sallen-Key network of the next note, the others with the
first cut's.

=====================================  ============  ============  ============
Pulse bench, CSA extracted             tt            ss_cold       ff_hot
=====================================  ============  ============  ============
Tail, 120 units, C_d 56, no copy       1.19 %
Tail, C_d 60, 25 units at midpoint     0.49 %
Tail, C_d 58, 36 units at midpoint     0.206 %       0.415 %       0.034 %
Tail, C_d 58, 42 units (last trial)    0.065 %       0.289 %       0.179 %
Gain at OUT, last trial                2.455 mV/fC   2.196 mV/fC   2.769 mV/fC
Shape error, last trial                1.46 %        1.19 %        2.15 %
=====================================  ============  ============  ============

With C_d at 60 units and R_d at 10 units the gain rose 2.4 % at tt, and with
R_d cut to 9 1/3 units to hold R_d C_d it fell 1.9 % and 1/a fell to
149.8 ns. C_d at 58 units with the first cut's R_d and R2 keeps the gain at
ss_cold and ff_hot within 0.2 % of the README's 2.193 and 2.771 mV/fC, and 1/a
at tt moves from 154.6 to 151.8 ns, nearer the centre of its row.

The group that the noise bench adds for Rf, R_pz and the leakage
(``enc_group_added``) fell from 73.0, 71.4 and 73.5 e- to 59.0, 59.6 and
57.9 e- at tt, ss_cold and ff_hot. The leakage's 2qI is now the larger part.
The ENC did not fall with it (384.6, 349.3 and 427.6 e- against 385.0, 349.9
and 427.5 e-), because the shorter 1/a raised the input device's group from
361.7 to 364.0 e- at ff_hot and every other series-noise group a little.
The post script still adds R_pz's noise as one lumped resistor, which ignores
the midpoint capacitor. R_pz's share is (Cf/C_d)^2 of its 4kT/R, under 2 % of
Rf's, so this is left as it is.

The leakage of 1 nA now drops 50 mV across Rf, and CSA_OUT rests 28.9 mV
higher at tt (0.615 V against 0.586 V), 34 mV at ss_cold and 24 mV at ff_hot.
Overload recovery doubles. In a scratch deck of the channel at tt (a 160 fC
impulse at 1 us and a 1.6 pC impulse at 151 us, CSA_OUT read until it stays
within 10 mV of its rest), CSA_OUT was back after 28.3 us and 57.8 us with
60 units, and after 52.9 us and 108.2 us with 120.

The longer Rf was not kept. On the low-noise core it moved the ENC at ff_hot
from 317.8 to 316.4 e- (doc/records/enc_attempt_ln_2.txt), against twice
the feedback cell's area, 42 more capacitor units, twice the overload
recovery, a model decay that is no longer physical, and a source margin of
1.298 at the coldest crossing. Rf is back at 60 units, R_pz at one unit and
C_d at 56 units, and the noise bench's unit reader back at its single-unit
R_pz.

Larger Sallen-Key capacitors
----------------------------

Doubling C and C/2 (20 and 10 pF) and halving R (two 13.6 kOhm strips in
parallel) kept RC and cut the Sallen-Key network's group from 94.0 to 68.0 e-
at tt, but the shape error at ff_hot rose to 3.17 %, over the 3 % row
(pulse bench, CSA extracted, 2.38 % at tt and 2.10 % at ss_cold, against
1.81 % at ff_hot in the README). At tt the class-AB stages carried the larger
currents (linearity bench, 160 fC impulse): the pzamp's sink peaked at 158 uA
against 117 uA, its driver fell to 3.8 % of its rest current against 8.6 %,
the SK opamp's source and slew margins were 2.32 and 1.67 against 3.15 and
2.01, and the INL was 0.34 % against 0.27 %. The shape row stopped the step
before the output stages did. Their margins at the other corners were not
run at this size.

A network one and a half times the first cut (R one 13.6 kOhm strip beside
two in series, 9.07 kOhm, C 15 pF and C/2 7.5 pF from the first cut's plates)
kept the shape error at 1.74 % at tt and 2.43 % at ff_hot. Its group was 77.6,
72.3 and 80.1 e- at tt, ss_cold and ff_hot against 94.0, 87.9 and 96.7 e-,
short of the 70 e- line at ff_hot. At the CI corners the output stages kept
their margins (linearity bench, 160 fC impulse, with the longer Rf in place).

================================  ==========  ==========  ==========
Linearity bench, CSA extracted    tt          ss_cold     ff_hot
================================  ==========  ==========  ==========
pzamp sink peak                   138 uA      115 uA      169 uA
pzamp driver, least               5.4 %       5.9 %       3.8 %
SK opamp source margin            3.11        4.43        1.87
SK opamp slew margin              1.87        2.02        1.50
INL                               0.30 %      0.25 %      0.34 %
================================  ==========  ==========  ==========

At the crossing of ss, -40 C, 1.71 V and low passives (``ss_cold_low_rc`` of
crossings/andivo_crossings.toml) the SK opamp's first-stage slew margin fell
to 1.26, under its 1.3, with the source margin at 1.32, the pzamp's sink at
168 uA with its driver at 1.5 % of its rest current, and the INL at 0.50 %.
With the first cut's network and the longer Rf the same crossing gives a
slew margin of 1.31 and a source margin of 1.298 (INL 0.46 %), so the larger
network took 0.05 of slew margin where only 0.01 was left. The limit there is
the first stage's fold current and not the class-AB output stages, and more
fold current is standing current. The network is back at the first cut's R,
C and C/2, and a smaller step was not run.

False operating point of the loop bench with the longer Rf
----------------------------------------------------------

With Rf at 120 units, ``loop_csa`` at ff_hot found an operating point with IN
at 2.83 V and CSA_OUT at 2.89 V, and its phase margin could not be measured.
The pulse and noise benches, which start from a transient, were not affected.
A transient start in ``loop_csa`` (``optran`` as in the channel benches) left
the open-loop copy at another wrong state (IN at 0.466 V, 557 uA of supply,
116.6 Ohm at 1 MHz) and broke the measurement at tt. The bench now gives
Newton a ``.nodeset`` near the real levels of IN and CSA_OUT in both copies
(the one that the low-noise core needed too, see below). With the longer Rf it gave 58.5, 65.4 and 52.2 deg at tt, ss_cold and ff_hot, an output
resistance of 74, 62 and 85 Ohm at 1 MHz, and CSA_OUT at 0.527 V at ff_hot,
as in the pulse bench.

The model bench's decay fit does not see the longer string's delay
------------------------------------------------------------------

The model bench fits one exponential to CSA_OUT from 1.5 to 4.95 us after the
charge. With Rf at 120 units the string's delay mode is still present in that
window, so the fitted decay is 19.9 us at tt and the model's pole-zero error
reads -27.2 %, while the channel's tail is 0.06 %. The model still meets its
row (0.87 % at tt, against 1.11 % before), because the fit of the shaper
output absorbs the difference. The model's tau_f and pz_error are therefore
not physical figures with this network. A fit that starts later needs the
triangle moved later in the model bench, which was not done, since the
longer Rf was not kept.

Supply current alternating in the wake-up bench
-----------------------------------------------

Under ngspice's default trapezoidal integration, the wakeup bench's i(VDD)
swung between 1193.2 and 1205.9 uA from one 20 ns step to the next at tt, long
after the channel had settled, so its ``supply_settle_us`` could not be
trusted. The alternation is the trapezoidal rule's own: the current of every
capacitor that sits on the ideal VDD source repeats its last step's error
with the opposite sign and is never damped. The nodes themselves do not move.

The wake-up transient now runs with ``method=gear``, as the 200 ms
continuation already did. The largest step-to-step change of i(VDD) over the
last 20 us of the record fell from 11.9 uA to 3.3e-5 uA at tt, and the post
script now refuses the supply's settling when that change exceeds 0.1 % of
the final current. With gear the bench gives the following (CSA extracted,
other blocks schematic). Its run time at tt stayed at 32 s.

=========  ==============  ==============  ====================
Corner     wakeup_us       startup_us      supply_settle_us
=========  ==============  ==============  ====================
tt         16.0            3.12            32.4
ss_cold    19.6            8.70            37.8
ff_hot     13.6            2.23            28.4
=========  ==============  ==============  ====================

At tt the trapezoidal run had given 16.0 us and 3.13 us for the two rows.
Note that the supply's settling is not the bias start-up. At tt i(VDD) climbs
steadily to 1265 uA and drops to 1192 uA at 32.4 us after release, and at
each corner the figure coincides with the fall of the VREF bypass's timer
(32, 38 and 28 us after release, from the note on that timer above).

Loop margin without a detector
------------------------------

The charge amplifier is compensated for about 15 pF at IN, and its crossover
moves up as the detector capacitance falls. With no detector (5.25 pF at IN)
the loop crosses over at 46 MHz with RST open and has 36.9 deg of margin with
RST open and 33.6 deg with RST closed, under the 45 deg of the stable_csa row.
At 5 pF it has 53.7 deg and crosses over at 24 MHz (loop_csa, tt, CSA
extracted, other blocks schematic, doc/records/enc_detector_capacitance.txt).

.noise is linear, so it still integrates the ringing loop into a finite ENC
(210 e- at 0 pF), and that point would pull the fitted line's intercept down.
``make detector-record`` therefore prints such a point and leaves it out of the
fit. Over 5, 10, 20 and 33 pF the base variant's ENC at tt follows
170 e- + 22.0 e-/pF, and the gain at OUT stays within 2.443 to 2.457 mV/fC
from 0 to 33 pF. At tt the margin holds from 5 to 33 pF of detector
capacitance. The record runs tt only, so the other corners are not covered by
it. The CI rows keep the 10 pF detector.

False operating point of the loop bench on the low-noise core
-------------------------------------------------------------

With the low-noise core extracted, ``loop_csa`` at ff_hot gave no phase margin
with RST open (``signoff run signoff/csa.toml -D variant=ln``). Source stepping
had settled on a solution with IN at -1.01 V and CSA_OUT at 1.99 V, above the
1.89 V supply, with the input device and its cascode off and the fold mirror's
diode taking the whole fold current. The loop gain at 1 kHz read -247 dB, so it
never crossed 0 dB. This is the res_xhigh_po string's false solution (see
"False operating point of res_xhigh_po"), since no real current flows through
Rf with 3 V across it. Each ``ac`` run repeats the operating point, and in a
rerun of the same deck outside signoff the first ``op`` was right while the
``ac`` that followed fell into the false state. The schematic and the base core
converged at every corner.

The transient operating point of the channel decks does not suit this bench,
because the open-loop copy of the CSA does not settle in 200 us. The deck now
sets a ``.nodeset`` on IN, CSA_OUT and the split loop's nodes near the idle
level (0.55 and 0.57 V). The phase margin is then 57.5, 62.8 and 52.0 deg at
tt, ss_cold and ff_hot with the low-noise core extracted, and 58.3, 65.3 and
52.0 deg with the base core extracted, where the bench was already right.

Noise of the low-noise core
---------------------------

``tools/input_noise.py`` sweeps the input device alone, with its drain held at
0.25 V, where the input cascode holds it in the channel. The nfet_01v8
reference at 0.15 um, 500 um2 and 700 uA gives 333 to 363 e- at ff_hot, about
6 % over the plan's 315 to 342 e-, which were taken at a drain of 0.6 V. With
``--vds 0.6`` the script gives 305 to 331 e-. At 620 uA and 0.25 V it gives
342 to 372 e-, and the channel's own input device share at ff_hot (362 e-) lies
in that range.

The nfet_01v8_lvt has a flat minimum at 0.15 um between 80 and 125 um2 (218 to
225 e- at ff_hot, 180 to 186 e- at tt, at 620 uA). The core uses 125 um2 (128
fingers of 6.5 um), whose flicker density at 1 kHz is lower (9.3 against
11.6 nV/rtHz at ff_hot). Lengths up to 0.25 um come within a few electrons of
it, and 0.35 and 0.5 um are worse at every area.

Because the smaller gate runs at four times the base's current density, IN
idles only 2 to 15 mV lower than in the base (0.558, 0.652 and 0.466 V at tt,
ss_cold and ff_hot), not 0.1 V lower. The input drain keeps its 0.26 V against
a saturation voltage of 44 to 70 mV, so the cascode's gate replica, the reset
path and the clamp keep the base's sizes. The input capacitance falls from 4.6
to 1.2 pF, and the loop's crossover rises from 17.3 to 21.0 MHz at tt on the
schematic with 1.6 pF of Miller capacitance, at 56 to 68 deg of margin, so Cc
also stays.

The ENC row is still missed at ff_hot. The noise bench with the core extracted
gives 268, 228 and 318 e- at tt, ss_cold and ff_hot. At ff_hot the input
device is 233 e- and the rest of the channel 216 e- in quadrature (SK opamp
105, the CSA's other devices 106, SK network 97, PZ network 72, pzamp 61),
against the 189 e- that 300 e- leaves beside the input device. The CSA's other
devices are led by the fold source's degeneration resistor (72 e- on the
schematic). Its noise current falls only with more volts across it, which
takes the bias diode and every copy of it to a larger drop too, and that was not
done here. The shared lines of the channel's rebudget must close the rest.

Shaper opamp fold-source degeneration
-------------------------------------

The shaper opamp's group at ff_hot is 104.9 e- in the low-noise variant
(noise bench, ``-D variant=ln``, CSA extracted). Its input pair gives about
72 e-, and the largest of the other generators are the fold sources (Xp3
35.5 e-, Xp4 28.3 e-), nearly all thermal. A degeneration of 0.2 V at tt was
tried on them, with one 40 kOhm res_high_po unit (w=1, l=122) for each 5 uA
finger on Xp3, Xp4, the bias diode Xpb, its copy Xpn and the y offset
sources, and Xrc lengthened from 150 to 234 um so that the cascode gate's drop
still sets the fold sources' VSD. It was not kept, because it made the supply
rejection and the output source margin at the slow crossing worse.

With pfet_01v8 cascodes the longer Xrc put vbc at 0.10 V at ss_cold and the
fold sources in triode (VSD 0.154 V against a saturation voltage of 0.185 V),
because the fold node cannot fall below the cascode's VSG of about 1.27 V
plus the 0.15 V that Xnc needs. The attempt therefore used pfet_01v8_lvt for
Xp5, Xp6 and Xpc, which lifted vbc to 0.44 V at ss_cold and left the fold
sources at 0.25 V of VSD, as before.

The noise fell as expected. The two fold sources went from 35.5 and 28.3 e-
to 24.0 and 19.2 e- (resistor and device together), the opamp's group from
104.9 to 99.4 e-, and the channel from 317.8 to 315.3 e- at ff_hot. The other
rows held (base variant, CSA extracted): loop_sk 83.5, 83.8 and 79.7 deg;
pulse at tt 2.456 mV/fC, 154.6 ns, shape error at most 1.88 % and tail at
most 0.22 % under mismatch; INL at most 0.32 %, with the lowest source and
slew margins 1.79 and 1.67 at ff_hot; active power 2.159 mW.

Two rows got worse. At the crossing of ss, -40 C, 1.71 V and low passives,
the source margin fell to 1.19 (slew margin 1.31, INL 0.44 %, loop_sk
81.8 deg), because the degenerated y offset sources sit in triode and y now
stands 0.21 to 0.24 V below VDD instead of 0.15 V. The supply rejection fell
at low frequency (psrr bench, dB at 10 kHz, 100 kHz, 1 MHz and 5 MHz):

=========  ==========================  ==========================
Corner     Before                      Degenerated, lvt cascodes
=========  ==========================  ==========================
tt         70.6 / 42.6 / 23.2 / 29.7   65.7 / 41.7 / 23.1 / 29.6
ss_cold    49.2 / 52.2 / 29.0 / 31.2   47.0 / 50.1 / 29.0 / 31.3
ff_hot     65.6 / 37.5 / 18.7 / 26.6   54.1 / 36.9 / 18.5 / 26.7
=========  ==========================  ==========================

A scratch deck with the ripple on the shaper's supply alone separates the
opamp's own path. At ff_hot it gave the following at OUT, in dB for 1 V of
ripple at 10 kHz, 100 kHz and 1 MHz:

======================================================  ==========================
Opamp                                                   Own path
======================================================  ==========================
before                                                  -57.5 / -71.9 / -38.2
degenerated, lvt cascodes                               -49.8 / -56.9 / -36.6
lvt cascodes alone, Xrc at 150 um                       -53.4 / -74.5 / -37.3
degenerated, pfet_01v8 cascodes, Xrc at 150 um          -58.9 / -70.6 / -36.9
degenerated, lvt cascodes 2 um long                     -53.6 / -63.3 / -36.8
degenerated, lvt cascodes, fold mirror twice as wide    -61.4 / -69.3 / -37.3
======================================================  ==========================

The fold mirror's diode node carries the common-mode ripple of the fold
currents (0.41 to 0.69 V per volt at 10 kHz), and the lvt cascode passes more
of it to its fold node than the pfet_01v8 cascode does. The two fold nodes
then ripple differently (0.089 V per volt against 0.012 before), and the input
pair's output conductance turns that into an input offset. The degeneration
with pfet_01v8 cascodes keeps the path but fails the headroom at ss_cold, and
the wider mirror raised the opamp's group to 103.4 e-, above where it started.

Two other levers were measured on the same noise bench at ff_hot, each on top
of the degenerated opamp (315.3 e- for the channel). A larger output load
capacitor (36, 40, 50 and 70 pF against 30 pF) lowered the opamp's group to
95.1, 93.0, 88.7 and 83.4 e-, but it slows the loop, so the input device's
share rose and the channel went to 315.4, 315.8, 317.7 and 322.9 e-. The
shape error at ff_hot rose from 1.88 to 2.30, 2.71 and 4.33 % for the first
three (pulse bench). A 6 kOhm nulling resistor (4 kOhm now) raised the group
to 109.6 e- and the channel to 316.6 e-. The opamp's noise beyond its input pair
is set by the fold node's headroom and by the loop's bandwidth.
