Design review
=============

The plan of the channel was read by reviewers who had no part in it and who
worked concrete cases through it by hand and by linear models, without circuit
simulation. Findings DR1 to DR19 were fixed in the plan before the circuits
were drawn. DR20 to DR25 came from a review of the first cut and of the revised
noise plan, each checked by a one-device ngspice run or by the first cut's own
figures, and were fixed in the circuits and benches. DR26 to DR32 came from
drawing the charge amplifier, each found in the runs of its extracted netlist,
and were fixed in the layout, the schematic or the configurations. DR33 to
DR39 came from a review of the channel with the charge amplifier drawn, and
were fixed in the benches, the build and the PZ, buffer, bias and Sallen-Key
cells. DR40 to DR49 came from a review of the built specification and of
the plan for the low-noise variant and the hard macro; DR41 to DR45 and DR48
are built with the low-noise variant, and DR40, DR46, DR47 and DR49 belong to
the supply-path and hard-macro work that follows it. The last column names the bench or test that
covers it and what that bench gave in
``signoff run signoff/andivo.toml`` at the CI corners (tt, ss_cold, ff_hot),
with the charge amplifier extracted from its layout and the other blocks on
their schematics.

Severity is *serious* where the fault would fail a binding row or stop the
channel, and *minor* where it hides a fault or costs margin.

The channel has no logic beyond its transistor-level reset timer, so no logic
bench, reset test or OpenROAD flow applies, and no logic fault is planted. The
Verilog-A model is covered by the ``model`` bench, whose row
(``model_agreement``) holds at every corner, and the Sallen-Key capacitor fault
(tests/faults/sk_ground_cap_full_size.patch) moves the model's a and fails the
``function_typical`` row. The slip of releasing VREF's bypass with RST
(tests/faults/vref_bypass_with_rst.patch) is planted too, but the wake-up row
does not catch it, as DR39 says.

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
     - ``loop_csa`` prints ``rout_1mhz_ohm`` (63 to 88 Ohm) and
       ``open_loop_gain_db`` (110.3 to 111.5 dB); ``pulse`` gives ``tau_ns``
       154.6 ns at tt and the gain inside its window at every corner. The
       gain's sensitivity to a 20 % bias change was not run.
   * - DR2
     - A shared 40 MHz opamp as the Sallen-Key follower passes its input noise
       with a noise gain of one up to its bandwidth, 118 to 209 e- at ff_hot.
     - serious
     - The shaper has its own low-noise opamp near 10 MHz and the PZ stage its
       own faster pzamp.
     - ``noise`` prints each generator group. The SK opamp gives 98 e- at
       ff_hot, over its 60 e- line (see the design notes), and
       ``enc_electrons`` is 426 e- at ff_hot, recorded out of reach (DR20).
   * - DR3
     - The ENC budget used the CR-RC noise index for sources after the CR, and
       left out the folded-branch sink, so it came to 290 to 315 e- at ff_hot.
     - serious
     - The budget is restated source by source with its own transfer function.
     - ``noise`` at ff_hot, per-group list (input device 361 e-, CSA rest
       125 e-, SK opamp 98 e-, Sallen-Key network 94 e-, added 74 e-,
       PZ network 72 e-, pzamp 60 e-, bias 38 e-).
   * - DR4
     - The cap corners move Cf by +13 % and -12 %, and the CSA's charge deficit
       took the ss_cold gain to 2.10 mV/fC.
     - serious
     - The typical gain, deficit included, is centred at 2.46 mV/fC.
     - ``pulse`` prints ``gain_margin_low_pct`` and ``gain_margin_high_pct``:
       0.91 % at ss_cold, under the 1.5 % this finding asked for (1.3 % on
       the schematic), and 2.5 % at ff_hot.
   * - DR5
     - Rf's body capacitance makes the CSA decay about 5 % faster than Rf Cf,
       and 0.69 um units would give a +1.8 % tail.
     - serious
     - 0.35 um Rf units, and the C_d unit count set from the fitted CSA decay.
     - The CSA decay fit (7.10 us at tt, 56 units at every corner) is noted
       in ``cells/csa_feedback.spice``; ``pulse`` gives ``tail_pct`` of
       0.137 % or less at every corner and 0.210 % or less over 20 mismatch
       samples at each corner.
   * - DR6
     - In power-down the pzamp output device's gate floated, and it fed 2 to
       3.4 uA through R2, R_d and R_pz into the clamped CSA output at ff_hot.
     - serious
     - Every output device's gate goes to its off rail in power-down, and no
       powered node keeps a resistive path to VSS.
     - ``supply`` holds PD for 110 us: ``pd_ua`` 0.21 uA at ff_hot, the pzamp
       output at 0.07 mV and 0.13 nA in R_pz.
   * - DR7
     - With VREF at 0.75 VDD the SK output fell below the opamp's input range
       at ss_cold for 160 fC, and OUT and the PZ output ran out at 1.71 V.
     - serious
     - lvt input pairs, VREF at 0.79 VDD and a body-tied lvt follower, with A
       lowered to 1.87.
     - ``linearity`` prints each node's extreme for every pulse (at ss_cold,
       160 fC: PZ output 0.66 V, SK output 1.03 V, OUT 0.40 V). At the 1.71 V
       crossings with low passives (``doc/records/crossings.txt``) the PZ
       output falls to 0.51 V, the SK output to 0.93 V and OUT to 0.32 V,
       with INL 0.51 % or less.
   * - DR8
     - A signed tail passes every undershoot, and the default reltol cannot
       resolve the 1 mV tail limit.
     - serious
     - ``tail_pct`` is a magnitude, and the pulse decks use reltol 1e-5 and a
       2 ns step bound.
     - ``tests/test_measure.py`` undershoot and overshoot cases. The planted
       fault ``tests/faults/rpz_one_unit_long.patch`` (R_pz two units long)
       turns the tail row from pass to fail in ``signoff run`` (2.07 % at
       tt).
   * - DR9
     - Linearity pulses 5 to 10 us apart left 0.16 to 0.48 V on CSA_OUT before
       the largest pulse.
     - serious
     - Every linearity pulse runs on its own.
     - ``linearity`` prints CSA_OUT before each pulse, equal to its operating
       point because every pulse runs on its own.
   * - DR10
     - The ENC node was named as OUT in one place and as the shaper output in
       another, which differ by the kT/C of the ADC load.
     - minor
     - The ENC is taken at the shaper output and the OUT figure is printed
       beside it.
     - ``noise`` prints ``enc_electrons`` (386 e- at tt) and
       ``enc_at_out_electrons`` (566 e- at tt).
   * - DR11
     - The CSA loop was not checked with RST closed.
     - minor
     - ``loop_csa`` measures both states and prints the worse.
     - ``loop_csa``: 70 deg with RST open and 58 deg with RST closed at tt,
       52.0 deg at ff_hot (RST closed, the worse).
   * - DR12
     - The folded cascode inverts and the class-A stage inverts again, so the
       CSA feedback is positive and the channel latches at VSS on wake-up.
     - serious
     - An NMOS mirror after the folded cascode makes the first stage
       non-inverting, and the PMOS common-source stage inverts once.
     - ``loop_csa`` prints the amplifier's phase at 10 Hz (180 deg, so the
       loop is negative); ``wakeup`` shows IN leaving VSS and settling within
       2 mV in 5.3 to 7.6 us, and CSA_OUT in 16 to 37 us.
   * - DR13
     - The pzamp sink was sized for the SK resistor current alone, while the R2
       current is of the same size, so large pulses lose the virtual ground.
     - serious
     - The pzamp output sinks 1.3 times the R2, SK resistor and Miller currents
       together, by a class-AB stage (see DR17).
     - ``linearity`` prints the pzamp input's departure from VREF (156 mV at
       ff_hot, 160 fC); INL 0.33 % or less.
   * - DR14
     - The fold node held by a 40 uA cascode swings 11 to 17 times the input,
       so the input device's overlap adds 2.3 to 3.6 pF at IN and the ENC
       reaches 307 to 325 e- at ff_hot.
     - serious
     - An NMOS cascode carrying the full input current holds the input
       device's drain.
     - ``loop_csa`` prints ``input_capacitance_pf`` (4.94 to 5.00 pF drawn,
       15.3 pF in total with the detector and Cf) for the 0.15 um input device behind
       its lvt cascode; ``noise`` prints the groups.
   * - DR15
     - A 30 uA class-A second stage in the SK opamp slews from about 88 fC
       against its 16 pF Miller capacitor.
     - serious
     - A second stage of about 90 uA with a nulling resistor.
     - ``loop_sk``: 89.5 deg or more. The SK opamp's output is now class AB
       (an NMOS common-source driver and a PMOS source whose gate follows x1,
       23 uA standing at tt, see DR22), and ``linearity`` prints
       ``sk_source_margin`` (1.82 or more) and the first stage's
       ``sk_slew_margin`` (1.52 or more) for 160 fC.
   * - DR16
     - A small reset switch puts the RST-closed loop crossover at 19 to 25 MHz
       with almost no phase margin.
     - serious
     - A res_high_po resistor of 100 to 200 kOhm in series with the switch, and
       RST held for at least 5 R C_tot.
     - ``loop_csa`` with RST closed (52.0 deg or more); ``wakeup`` prints IN's
       error when RST falls (0.19 mV or less) and the hold (10.0 to 14.6 us,
       against 5 R C_tot of 10.7 us at tt with 140 kOhm and 15.3 pF).
   * - DR17
     - A class-A pzamp sink sized at tt falls short at the cold crossing with
       8 uA of bias, and its own Miller current was never counted.
     - serious
     - A class-AB pzamp output stage.
     - ``linearity`` prints the pzamp driver's least current as a share of
       its standing current (6.9 % or more for 160 fC at the CI corners and
       2.8 % at the cold 1.71 V crossing, so the class-AB sink never runs
       out), the sink's peak current and the input's departure. The sink's
       available current is not printed by a bench (pending).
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
     - ``loop_csa`` prints ``open_loop_gain_db`` (110.3 to 111.5 dB);
       ``pulse`` prints the gain margins.
   * - DR20
     - The revised plan took the input capacitance from the operating point's
       cgg, which leaves out the overlap, so no nfet_01v8 within the power
       budget is under about 315 e- at ff_hot on its own, and the passives add
       about 135 e-.
     - serious
     - The input device is 0.15 um long with about 500 um2 (3328 um in 512
       fingers) at 620 uA, every other generator group is reduced, and the ENC
       row is recorded out of reach with its best figure.
     - ``noise`` prints the ENC of each generator group at every corner;
       ``loop_csa`` prints ``input_capacitance_pf`` (4.94 to 5.00 pF drawn).
       Three attempts are recorded in ``doc/records``: 541, 449 and 423 e-
       at ff_hot on the schematic, 426 e- with the CSA drawn. The input device
       alone gives 361 e- at ff_hot, and the CSA's other devices (125 e-), the
       SK opamp (98 e-) and the bias (38 e-) miss their budget lines (70, 60
       and 20 e-).
   * - DR21
     - A mismatch sample of the pulse bench at ff_hot found a false operating
       point (IN at -0.54 V, CSA_OUT at -1.0 V), and tail_mismatch ran at tt
       only.
     - serious
     - The channel decks take their operating point from a 200 us transient
       from an unpowered start (``optran``), and the post scripts fail a
       baseline that drifts by more than 0.2 mV/us. The level checks are
       unchanged.
     - ``tail_mismatch`` at every corner in ``signoff run``: 20 samples a
       corner, worst 0.210 % at ss_cold.
   * - DR22
     - The SK opamp cannot have 5 nV/rtHz and its slew in 90 uA.
     - serious
     - The opamp keeps its first stage (90 uA tail, 75 uA fold sources) and
       only its output stage becomes class AB, 23 uA standing at tt.
     - ``loop_sk`` 89.5 deg or more; ``linearity`` margins (source 1.80,
       slew 1.51 or more); ``supply`` prints each block's current (shaper
       191 uA, CSA 770 uA, pzgain 121 uA at tt, 2.079 mW in all).
   * - DR23
     - A Sallen-Key R near 7.5 kOhm raises the pzamp's and the opamp's peak
       currents past their output stages.
     - serious
     - R stays near 14 kOhm (13.6 kOhm) with 10 pF and 5 pF.
     - ``linearity`` prints the pzamp sink peak (139 uA at ff_hot) and the
       SK margins at every CI corner, and at both 1.71 V crossings in
       ``doc/records/crossings.txt``.
   * - DR24
     - A 20 ns delay target fights the noise budget and cannot make the
       peaking-time stretch row pass.
     - minor
     - No delay target. The stretch row stays printed as unmet.
     - ``pulse`` prints ``peak_time_ns`` at every corner (285 ns at tt,
       340 ns at ss_cold, 237 ns at ff_hot).
   * - DR25
     - The revision named a second MIM capacitor that the kit does not have.
     - minor
     - Where stacked capacitors are needed, the second is
       sky130_fd_pr__cap_mim_m3_2. No cell stacks capacitors yet.
     - None needed beyond the netlists' simulation.
   * - DR26
     - Signed off as one drawn cell, the CSA's extracted netlist is flat, so
       ``loop_csa`` could open only a schematic copy of the loop and the loop
       row would not have judged the layout.
     - serious
     - The CSA is drawn as two abutting cells, csa_amp and csa_feedback,
       each with its own DRC, LVS and extraction; cells/csa.spice joins them.
     - ``signoff run signoff/csa.toml``: loop margin on the drawn block alone
       52.0 deg at ff_hot (58.4 at tt, 65.4 at ss_cold).
   * - DR27
     - OUT's trunk ran two tracks from vcn, the input cascode's filtered gate.
       5.3 fF from OUT to vcn moved the input drain and cut the open-loop gain
       at 1 kHz from 114.8 to 95.6 dB (tt).
     - minor
     - OUT's trunk lies at the top of the bus beside VDD, vcn's beside d1 and
       fold.
     - ``loop_csa`` prints ``open_loop_gain_db``: 110.3 to 111.5 dB extracted.
   * - DR28
     - A met4 top plate over the whole capm reads in Magic's extraction as
       about 4 % more MIM capacitance (12.9 fF on Cf), which is not in the
       silicon and would take the gain at ss_cold under its limit.
     - serious
     - Each MIM is fed at one corner of capm through a 3 by 3 via3 patch; the
       false part is 0.40 fF on every size.
     - The extracted csa_feedback holds Cf (12.1 um by 12.1 um) and 0.99 fF
       from IN to OUT; ``pulse`` gives 2.144 mV/fC at ss_cold.
   * - DR29
     - Bias resistors drawn as several strips each gained about 0.9 kOhm of
       head resistance a strip (r5 14 %), and the extracted CSA drew 785 uA
       against 770 uA.
     - minor
     - Every bias resistor is one strip as in the schematic; rb5 is two strips
       of 54.21 um in both.
     - ``supply`` at tt: CSA 770.2 uA extracted, 770.3 uA schematic.
   * - DR30
     - IBN's trunk lay beside vbpr's (18.5 fF). When RST fell, the bypass
       switch's charge on vbpr reached IBN, and the bias start-up row read
       14.6 us at ss_cold in one run.
     - serious
     - IBN's trunk lies above VDD, away from the replica nodes.
     - ``wakeup`` prints ``startup_us``: 7.8 us at ss_cold. The RST edge
       still moves every bias current by 1.0 to 1.6 % at ss_cold (0.54 % on
       the schematic), within 0.4 % of the 2 % band; it is on the pending
       list.
   * - DR31
     - Magic writes every finger as a device (1114 in csa_amp), and the pulse
       bench's 63 runs took 20 minutes, which would have taken CI past its
       30-minute aim.
     - minor
     - The configurations simulate Magic's netlist with parallel fingers
       merged into one line with m and every capacitor kept (``make
       extract``).
     - The merged and unmerged netlists give the same loop margin (52.364 and
       52.365 deg at ff_hot); ``tests/test_merge.py``.
   * - DR32
     - ``reset`` before each linearity pulse dropped the deck's ``optran``
       setting, so every linearity operating point came from source stepping,
       and with the CSA extracted OUT drifted by -0.21 mV/us at ff_hot.
     - serious
     - The deck gives ``optran`` and ``reltol`` again after every ``reset``.
     - The linearity run log shows ten transient operating points; the post
       script's drift check (0.2 mV/us) holds, 2e-6 mV/us at ff_hot.
   * - DR33
     - The buffer's sink copies an unfiltered bias diode eight times, and its
       current noise reaches OUT through 1/gm of the follower, so the ENC at
       OUT is 566 e- against 386 e- at the shaper output at tt.
     - serious
     - The sink's gate is filtered (300 kOhm and a 12 pF accumulation pfet,
       about 45 kHz, bypassed while RST holds) and the sink stands on
       0.15 V of degeneration, so the gate side reaches it divided by about
       2.5. The follower is nfet_01v8_lvt, two devices of 70 by 4 um, because
       its noise proved thermal in the kit's model, not flicker.
     - ``noise`` prints ``enc_at_out_electrons`` (403, 367 and 444 e- at
       tt, ss_cold and ff_hot) and ``buffer_added_electrons`` (120, 112 and
       122 e-), held by the row ``buffer_noise`` (at most 150 e-).
   * - DR34
     - The gain's 20 mismatch samples at ss_cold give 2.090 to 2.179 mV/fC,
       four under 2.125, with R_d and R2 drawn as 0.35 um strips.
     - serious
     - A run with one group mismatched at a time put 0.97 % of the 0.98 %
       sigma on R_d and R2 and 0.52 % on the two opamps. R_d and R2 are now
       10 and 17 1/2 units of one res_high_po unit, 2.85 by 6.75 um, with the
       ratio trimmed for equal margins (3.2 % at ss_cold, 3.6 % at ff_hot).
       loop_pz was rerun with 7 fF more at SUM (51.9 deg at ff_hot, 47.8 deg
       at the worst crossing).
     - The row ``gain_mismatch`` (20 samples at every corner) holds from
       2.185 to 2.801 mV/fC, with a sigma of 0.24, 0.23 and 0.37 % at tt,
       ss_cold and ff_hot.
   * - DR35
     - With the system's externally managed python3 first on PATH, the
       README's and .ci/run's pip line stops.
     - serious
     - ``make setup`` makes a virtual environment in .venv and installs
       requirements.txt into it. Every Python step of the Makefile runs in
       it, and its bin is first on PATH for signoff's post scripts. .ci/run
       installs python3-venv with apt and calls ``make setup`` and
       ``make check``.
     - .ci/run on a clean clone with PATH=/usr/local/bin:/usr/bin:/bin and
       HOME unset (the closing run of this change).
   * - DR36
     - The linearity bench repeats its 200 us start-up for each of its ten
       charges, 620 to 720 s a corner, and CI took 20 minutes.
     - minor
     - The bench takes the start-up once, writes every node with ``wrnodev``,
       reads its own deck again with them as ``.ic``, and starts each charge
       from that state. ngspice's ``snsave`` and ``snload`` crashed on the
       channel and are not used.
     - ``linearity`` at tt took 67 s alone, with the ten heights within
       3 uV of the old bench's and the INL the same to four figures. The
       drawn block's sign-off runs beside the channel's, the longest benches
       start first, and the pulse bench ends 3 us after its latest peak, so
       the clean-clone .ci/run takes under 10 minutes on 8 cores.
   * - DR37
     - After the peak OUT dips again by 2.5 mV (1.3 % of the peak) about
       0.9 us later at tt, so a second pulse 1 us later reads 1.06 % high.
     - minor
     - No circuit change was made for it. The Sallen-Key opamp's new output
       stage (DR38) removed the hump at tt and ss_cold.
     - ``pulse`` prints ``hump_pct`` and ``hump_time_ns`` when there is a
       second extremum (0.93 % at 680 ns at ff_hot, none within 3 us at tt
       and ss_cold) and ``pair_error_1us_pct`` to ``pair_error_3us_pct``
       (0.86, 1.37 and 0.27 % at 1 us at tt, ss_cold and ff_hot).
   * - DR38
     - A 10 mV sine on VDD moves OUT by 7.4 mV at 10 kHz and 0.85 mV at
       5 MHz at tt, mostly through VREF's 60 kHz filter.
     - serious
     - VREF is filtered at 55 to 65 Hz (27 MOhm of res_high_po and 99 pF of
       gate) behind a stiffer divider, bypassed until its own BYP edge 28 to
       38 us after release. The block mirror gate is filtered at 0.8 kHz,
       and the Sallen-Key opamp's output source is driven from a node held
       to VDD. A Miller-current feed in the drawn CSA was tried and not kept.
     - ``psrr`` and the rows ``psrr_low`` and ``psrr_high``: 70.6, 42.6,
       23.2 and 29.7 dB at 10 kHz, 100 kHz, 1 MHz and 5 MHz at tt.
       ``psrr_low`` misses at ff_hot (37.5 dB) and ``psrr_high`` at every
       corner (18.7 dB at ff_hot), on the CSA's own path. Listed in
       signoff/pending with the three attempts.
   * - DR39
     - The wake-up bench takes OUT's last sample as its final value, so a
       drift slower than its 100 us run passes.
     - serious
     - The bench reads its own deck again from the wake-up's last state and
       continues the powered channel for 200 ms, and the final value is the
       end of that run, which must have stopped moving. It prints OUT's
       distance from it at 50 us.
     - ``wakeup`` gives 13.6 to 19.6 us and ``out_error_50us_mv`` of 0.86 to
       0.89 mV (the simulator's node shunts on the VREF string). The planted
       slip tests/faults/vref_bypass_with_rst.patch is not caught, since it
       moves OUT by under 0.3 mV. Listed in signoff/pending.
   * - DR40
     - A 10 mV sine on VDD moves OUT by 1.16 mV at 1 MHz at ff_hot
       (18.7 dB), through the CSA's Miller current and its input drain.
     - serious
     - Not built in this release. The supply-path work in both variants
       follows the low-noise variant.
     - ``psrr`` at every corner in both variants: the base gives 18.7 dB at 1 MHz and 37.5 dB at
       100 kHz at ff_hot, the ln variant 27.2 and 46.0 dB. Listed in
       signoff/pending.
   * - DR41
     - signoff noted ``bias_start`` and ``xhigh_noise`` as never run, so the
       premise that the res_xhigh_po bodies are silent in .noise, on which the
       noise bench adds their 4kT/R, was not judged.
     - minor
     - The row ``xhigh_silent`` holds ``xhigh_noise_ratio`` (one R_u unit's
       simulated density over its sqrt(4kTR)) at most 0.1; a body with its
       own thermal noise reads about 1, the contact heads alone 0.023.
       ``bias_start`` is removed: the wakeup bench's ``startup_us`` reads all
       four bias outputs in the whole channel, and its other figures had no
       limit.
     - The row ``xhigh_silent`` at every corner (0.0232, 0.0226 and 0.0227 at
       tt, ss_cold and ff_hot) in both variants.
   * - DR42
     - cells/buffer.spice and a design note said that an nfet with source,
       drain and body on VSS shows only its overlap capacitance in .ac,
       which a one-device deck does not reproduce.
     - minor
     - The comment and the note give the one-device deck's figures (4.41 pF
       at 1 MHz for 30 by 20 um at 0.82 V, equal to its cgg) and say that the
       old deck's wiring can no longer be checked.
     - A one-device ngspice deck at tt on the kit's combined models, not
       committed. The kit notes carry the same result.
   * - DR43
     - Two leftover merge separators in doc/design_notes.rst turned a
       paragraph into a section title.
     - minor
     - Removed, with a third that broke the gain-sigma table.
     - doc/design_notes.rst parsed by docutils without a warning.
   * - DR44
     - In the wakeup bench i(VDD) alternated by about 12 uA from one step to
       the next at tt, so ``supply_settle_us`` was not trusted.
     - minor
     - The cause was trapezoidal integration of the capacitors on the ideal
       supply. The wake-up transient runs with ``method=gear``, and the post
       script refuses the settling figure if i(VDD) still changes by more
       than 0.1 % from one step to the next (``supply_step_ua``).
     - ``wakeup`` prints ``supply_settle_us`` of 32.4, 37.8 and 28.4 us at
       tt, ss_cold and ff_hot (the VREF bypass edge), with the step change
       at 3.3e-5 uA at tt. It has no row.
   * - DR45
     - The low-noise variant's budget assumed current that the power row
       does not leave, and summed to the row with no margin.
     - serious
     - The budget was rebuilt at channel level with each group's current
       beside its ENC (design notes, "Channel budget for the low-noise
       core") before the core was drawn, with the lines that the levers
       cannot meet named there. The levers were tried and measured: the ln input device at 125 um2
       from tools/input_noise.py's table (kept), Rf as 120 units (the added
       group from 74 to 58 e-, the ENC by 1.4 e- only, not kept), the
       Sallen-Key capacitors one and a half times (80 e-, but 1.26 of slew
       margin at the coldest crossing, not kept) and degenerated fold
       sources in the Sallen-Key opamp (99 e-, but a worse supply rejection
       and a 1.19 source margin there, not kept).
     - ``noise`` prints every group at every corner in both variants; the
       ln attempts are doc/records/enc_attempt_ln_1.txt to
       enc_attempt_ln_3.txt. The
       ln variant gives 268.5, 227.6 and 317.8 e- at tt, ss_cold and ff_hot,
       so its row stays open at ff_hot, listed in signoff/pending.
   * - DR46
     - The supply-rejection budget gave the CSA the whole row, while the
       follower's drain and the SK opamp add at OUT too.
     - serious
     - Not built in this release; the per-path budget is in the plan for
       the supply-path work.
     - To come: ``psrr`` printing each block's share in both variants.
       Listed in signoff/pending under the supply-rejection rows.
   * - DR47
     - Holding the input cascode's gate leaves at least 0.08 mV of supply
       ripple on the input drain through the cascode's output conductance.
     - serious
     - Not built in this release (supply-path work).
     - To come: ``psrr``'s CSA share in both variants.
   * - DR48
     - The CSA loop's crossover scales as 1 / C_IN, so at small detector
       capacitance the ENC comes from a loop with less margin.
     - minor
     - The record doc/records/enc_detector_capacitance.txt (``make
       detector-record``) runs loop_csa, pulse and noise at 0, 5, 10, 20 and
       33 pF at tt in both variants, and fits the ENC only where the margin
       is at least 45 deg.
     - ``make detector-record`` at tt: base 170 e- + 22.0 e-/pF
       and ln 133 e- + 14.2 e-/pF, each fitted over 5 to 33 pF where the
       margin is at least 45 deg. At 0 pF the base has 33.6 deg (not fitted)
       and the ln loop oscillates (-31 deg), so its transients are not run;
       listed in signoff/pending (ln_small_detector).
   * - DR49
     - Only leaf cells take a layout key, and the rails stay ideal in an
       extraction of capacitance only, so a drawn macro could still be
       simulated with schematic networks and ideal rails.
     - serious
     - Not built in this release; it belongs to the hard-macro work, where
       pznet and sknet become leaf cells with layout keys and a bench adds the
       rails' resistance.
     - To come with the drawn macro.
   * - DR50
     - The joined cell csa labelled no port, so nothing checked the joint of
       csa_amp and csa_feedback.
     - minor
     - csa labels its ports on csa_amp's trunk ends.
     - DRC and LVS of csa in ``signoff/csa.toml``, both variants.
   * - DR51
     - The documents gave a 10 uA reference, a gain without its short-impulse
       condition, no shape-error definition and no power-up sequence.
     - serious
     - Each is stated where a reader looks.
     - Figures from the supply and model benches.
