Design review
=============

The plan of the channel was read by reviewers who had no part in it and who
worked concrete cases through it by hand and by linear models, without circuit
simulation. Each finding below was fixed in the plan before the circuits were
drawn. The last column names the bench or test that shows the fault gone, and
the state of that bench in the current schematic.

Severity is *serious* where the fault would fail a binding row or stop the
channel, and *minor* where it hides a fault or costs margin.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - DR1
     - A single-stage CSA loaded by C_d and R_d has about 41 dB of gain above
       1 MHz, so its output resistance adds to R_d and the fitted 1/a comes out
       near 168 ns at tt, with the gain under its limit at ss_cold.
     - serious
     - A Miller class-A output stage inside the Rf, Cf loop, with at least
       80 dB of open-loop gain and at most 100 Ohm closed-loop output resistance
       at 1 MHz, both with the PZ network attached.
     - ``loop_csa`` prints ``rout_1mhz_ohm`` and ``open_loop_gain_db``;
       ``pulse`` prints ``tau_ns`` and the gain.
   * - DR2
     - A shared 40 MHz opamp as the Sallen-Key follower passes its input noise
       with a noise gain of one up to its bandwidth, 118 to 209 e- at ff_hot.
     - serious
     - The shaper has its own low-noise opamp near 10 MHz and the PZ stage its
       own faster pzamp.
     - ``noise`` prints each generator's share and ``enc_electrons``.
   * - DR3
     - The ENC budget used the CR-RC noise index for sources after the CR, and
       left out the folded-branch sink, so it came to 290 to 315 e- at ff_hot.
     - serious
     - The budget is restated source by source with its own transfer function.
     - ``noise`` at ff_hot, per-generator list.
   * - DR4
     - The cap corners move Cf by +13 % and -12 %, and the CSA's charge deficit
       took the ss_cold gain to 2.10 mV/fC.
     - serious
     - The typical gain, deficit included, is centred at 2.46 mV/fC.
     - ``pulse`` prints ``gain_margin_low_pct`` and ``gain_margin_high_pct``.
   * - DR5
     - Rf's body capacitance makes the CSA decay about 5 % faster than Rf Cf,
       and 0.69 um units would give a +1.8 % tail.
     - serious
     - 0.35 um Rf units, and the C_d unit count set from the fitted CSA decay.
     - CSA decay fit noted in ``cells/pzgain.spice``; ``pulse`` prints
       ``tail_pct``.
   * - DR6
     - In power-down the pzamp output device's gate floated, and it fed 2 to
       3.4 uA through R2, R_d and R_pz into the clamped CSA output at ff_hot.
     - serious
     - Every output device's gate goes to its off rail in power-down, and no
       powered node keeps a resistive path to VSS.
     - ``supply`` prints ``pd_ua``, the pzamp output and the R_pz current.
   * - DR7
     - With VREF at 0.75 VDD the SK output fell below the opamp's input range
       at ss_cold for 160 fC, and OUT and the PZ output ran out at 1.71 V.
     - serious
     - lvt input pairs, VREF at 0.79 VDD and a body-tied lvt follower, with A
       lowered to 1.87.
     - ``linearity`` prints each node's extreme for every pulse.
   * - DR8
     - A signed tail passes every undershoot, and the default reltol cannot
       resolve the 1 mV tail limit.
     - serious
     - ``tail_pct`` is a magnitude, and the pulse decks use reltol 1e-5 and a
       2 ns step bound.
     - ``tests/test_measure.py`` undershoot and overshoot cases.
   * - DR9
     - Linearity pulses 5 to 10 us apart left 0.16 to 0.48 V on CSA_OUT before
       the largest pulse.
     - serious
     - Every linearity pulse runs on its own.
     - ``linearity`` prints CSA_OUT before each pulse.
   * - DR10
     - The ENC node was named as OUT in one place and as the shaper output in
       another, which differ by the kT/C of the ADC load.
     - minor
     - The ENC is taken at the shaper output and the OUT figure is printed
       beside it.
     - ``noise`` prints ``enc_electrons`` and ``enc_at_out_electrons``.
   * - DR11
     - The CSA loop was not checked with RST closed.
     - minor
     - ``loop_csa`` measures both states and prints the worse.
     - ``loop_csa``.
   * - DR12
     - The folded cascode inverts and the class-A stage inverts again, so the
       CSA feedback is positive and the channel latches at VSS on wake-up.
     - serious
     - An NMOS mirror after the folded cascode makes the first stage
       non-inverting, and the PMOS common-source stage inverts once.
     - ``loop_csa`` prints the loop phase at 1 kHz; ``wakeup`` shows IN and
       CSA_OUT leaving VSS.
   * - DR13
     - The pzamp sink was sized for the SK resistor current alone, while the R2
       current is of the same size, so large pulses lose the virtual ground.
     - serious
     - The pzamp output sinks 1.3 times the R2, SK resistor and Miller currents
       together, by a class-AB stage (see DR17).
     - ``linearity`` prints the pzamp input's departure from VREF.
   * - DR14
     - The fold node held by a 40 uA cascode swings 11 to 17 times the input,
       so the input device's overlap adds 2.3 to 3.6 pF at IN and the ENC
       reaches 307 to 325 e- at ff_hot.
     - serious
     - An NMOS cascode carrying the full input current holds the input
       device's drain.
     - ``loop_csa`` prints ``input_capacitance_pf``; ``noise`` prints the
       shares.
   * - DR15
     - A 30 uA class-A second stage in the SK opamp slews from about 88 fC
       against its 16 pF Miller capacitor.
     - serious
     - A second stage of about 90 uA with a nulling resistor.
     - ``loop_sk``; ``linearity`` prints the opamp sink margin.
   * - DR16
     - A small reset switch puts the RST-closed loop crossover at 19 to 25 MHz
       with almost no phase margin.
     - serious
     - A res_high_po resistor of 100 to 200 kOhm in series with the switch, and
       RST held for at least 5 R C_tot.
     - ``loop_csa`` with RST closed; ``wakeup`` prints IN's error when RST
       falls; ``bias_start`` prints the hold time.
   * - DR17
     - A class-A pzamp sink sized at tt falls short at the cold crossing with
       8 uA of bias, and its own Miller current was never counted.
     - serious
     - A class-AB pzamp output stage.
     - ``linearity`` prints the pzamp sink margin and the input's departure.
   * - DR18
     - 25 us between linearity pulses still leaves 13 to 21 mV on CSA_OUT.
     - minor
     - Every linearity pulse runs on its own from the operating point.
     - ``linearity`` prints CSA_OUT before each pulse.
   * - DR19
     - At 70 dB the charge deficit is 1.3 %, four times the planned figure,
       and its spread uses up the gain window.
     - minor
     - At least 80 dB of CSA open-loop gain with the PZ network attached.
     - ``loop_csa`` prints ``open_loop_gain_db``; ``pulse`` prints the gain
       margins.
