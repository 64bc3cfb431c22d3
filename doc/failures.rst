==========================
Shaqo design failures
==========================

1 Failures met and mended
=========================

Each failure below was met in simulation while the blocks were first drawn
up, on the schematic or, in the rows marked layout, on the extracted core.
The cause and the fix are given for each. The rows from the output mute on
were met in December 2026 in runs of uncommitted trees, outside CI, and
name their bench and corner.

.. list-table::
   :header-rows: 1
   :widths: 18 40 42

   * - Block
     - Failure and cause
     - Fix
   * - follower
     - The quiescent current was 14.5 uA with a 2.2 uA offset in If. M3 loses
       current at its 0.9 V drain voltage, and M1 and M3 sit at different
       source-to-bulk voltages.
     - M1 and M2 sized so that Vgs1 equals Vsg4 and Vsg2 equals Vgs3 at
       17 uA. The offset is now 0.13 uA.
   * - copy stage
     - The out_n gain was 1.05 % high. With minimum-length NMOS cascodes the
       mirror drains differed by 15 mV.
     - NMOS cascodes of 8 um by 0.9 um, which gives 0.76 %.
   * - bias
     - Every current stayed at zero at power-up. The cascode bias was made
       from the filtered copies, which themselves need it.
     - The reference and cascode biases come from an unfiltered copy of the
       input gate.
   * - bias
     - Settling took 2.1 us to 2.5 us. The start-up timer opened the filter
       switch at 2.1 us, and its slow edge left 2.7 mV on the filter.
     - Twice the timer current, a smaller timer capacitor, three inverters
       and a half-size dummy switch. The bias bench gives 1.66 us.
   * - bias
     - A code change moved the biases by 0.5 % for about 1 us, through Cgd of
       the DAC switches into the filter capacitor.
     - A current-steering DAC, whose unit drains never move.
   * - bias
     - vcm settled slowly, behind a 0.5 pF capacitor on the 300 kohm
       replica node.
     - Capacitor removed.
   * - amplitude loop
     - The detector pins sat at 2.0 V to 2.23 V, above the 2.0 V that the
       copy outputs need. PMOS body effect in the rectifier.
     - Rectifier PMOS and their replica in their own wells. The pins now sit
       at 1.53 V to 1.84 V.
   * - amplitude loop
     - The integrator slewed too slowly. Its OTA pair in strong inversion gave
       3.4 uS.
     - A wider pair in weak inversion.
   * - amplitude loop
     - The low clamp left 2 uA in the loop output, because the converter range
       did not match the OTA swing.
     - Converter Vov of 0.42 V and a 0.7 V reference.
   * - amplitude loop
     - The detector rippled 0.5 % at fo. The negative half-wave path has one
       more mirror than the positive one, so their lags differ.
     - Second filter pole moved to 1 pF, plus an 8 MHz pole on the detector
       node.
   * - bias and loop
     - At code 1 the oscillator ran at 1.16 MHz with hard limiting. The part
       of ib3 that cancels the proportional term was a fixed copy of iref,
       while the proportional term follows the clamped target, so gm2 stayed
       far above the condition.
     - The cancelling part is now a copy of the clamped target. Code 1 runs
       at 2.44 MHz (tuning bench, tt, schematic). Its I2/I1 is still off, see
       section 2.
   * - follower
     - I2/I1 was 0.909 at ss_cold and 1.057 at ff_hot (osc bench, whole
       sign-off run, schematic). M1 and M2 were source followers from vcm
       whose Vgs had to match M4 and M3 of the other type, so the quiescent
       current of M3 and M4 moved apart at the corners (18.6 uA and 10.9 uA
       at ss_cold, copies bench).
     - M1 and M2 are now diodes from vcm, copies of M3 and M4 at the same
       source voltage, fed by Ib1 from above and below. I2/I1 is 0.997 at
       ss_cold, 1.012 at tt and 1.023 at ff_hot (osc bench, schematic, one
       attempt).
   * - bias
     - The supply spur was 30.1 dB at ss_cold (whole sign-off run), then
       37.5 dB after the follower change (supply bench). vcm was 1.61 V there,
       so the follower's plain feed from vdd had 0.13 V across it at 3.0 V
       and Ib1 followed the supply tone: fo moved 18 kHz peak for 10 mV.
     - vcm lowered to 1.35 V at tt (1.44 V at ss_cold) by a shorter rppd in
       its generator. The spur is 42.7 dB at ss_cold, 45.0 dB at tt and
       45.0 dB at ff_hot (supply bench, schematic, second attempt).
   * - benches
     - A parameter named ln shadowed the PSP model's ln() function, and the
       symbols < and > in a control block were read as redirection.
     - Parameter renamed; lt and gt in control blocks.
   * - benches
     - The osc bench ran fast MOS with small capacitors at -40 C at code 3,
       where code 4 is nearer 10 MHz: 9.03 MHz, I2/I1 1.164, THD 8.90 %
       (osc bench, ff_hot at -40 C, schematic). It predicted the code from fo
       going as the square root of the code, which fails at low codes, where
       fo falls faster.
     - The bench now runs 7 us at the predicted code and at its neighbour
       towards 10 MHz, and keeps the code whose fo is nearest 10 MHz before
       its 20 us run. The same run gives code 4 and 10.79 MHz; tt stays at
       code 6. The supply and agc benches carried their own copies of the
       old search; the three now include one, benches/nearest.sp (supply and
       agc at tt keep code 6, 45.0 dB and 0.29 %).
   * - benches
     - The CI run of 9bb5b72 failed after 2 h 47 min: the model bench at
       ss_cold ran past its 30 minutes, and the osc bench took about 46
       minutes there (the sequence bench about an hour in the CI run of
       5e90e96). A 5.4 us trial of the osc bench took 377 s at ss_cold, 292 s
       of it factoring the matrix, against 65 s and 11 s at tt, with about the
       same timepoints and iterations; at tt and -40 C it took 265 s. With
       10 Tohm from every node to ground the ss_cold trial took 41 s, with
       100 Tohm it was still slow, so at -40 C the off devices leave some
       nodes with almost no conductance (one run each outside CI, ngspice's
       rusage).
     - rshunt of 1 Tohm in the simulator options that the benches of the
       whole IP share; the trial then took 48 s at ss_cold. The osc,
       sequence, tuning, supply, agc and model benches at ss_cold then took
       304 s to 557 s each (signoff sim, up to six at once, of 577e2a6 with
       rshunt added, outside CI), and every figure stayed within 0.3 % of the
       CI run of 5e90e96 but two: the power-down current, 0.293 uA against
       0.289 uA, which carries the shunts of the nodes held at vdd, and the
       envelope overshoot, 0.454 % against 0.450 %. The benches' allowance
       of 90 minutes is withdrawn.

   * - bias and loop
     - At power-up the pins burst to 5.7 times their final amplitude near
       4 MHz for about 0.6 us (q_p 240 uA, osc bench, tt, schematic). The
       signal nodes sat at 0 V while vcm rose only after the supply, so the
       loop woke with about 1 V on each capacitor. The discharged integrator
       also asked for its full loop current, so Ib3 started at 2.1 times the
       condition.
     - Three NMOS switches (shaqo_hold) hold n1, n2 and n3 at vcm, and a
       fourth holds the integrator at 0 V, until the bias timer ends. The
       integrator's sense is reversed, so at 0 V it asks for no loop current,
       and the target cancellation of Ib3 is three target units instead of
       four, so Ib3 starts at about 1.12 times the condition. Four runs of the
       start-up at tt and ff_hot (oscdbg deck, schematic) led there: the
       reversed integrator alone still gave q_p 215 uA (5.0 times), with the
       node hold 81 uA (1.87 times), with three cancellation units 48 uA at
       tt and 1.56 times at ff_hot, and with the integrator held 1.38 times at
       ff_hot. The startup_peak_ratio row holds it at 1.5.
   * - bias
     - Settling took 2.07 us with ff MOS, bcs passives, 3.0 V and 125 C
       (bias bench, crossings configuration, schematic). The 0.6 um bypass
       switch left the filter capacitor 3.7 mV behind the reference when the
       timer opened, and the 1 us filter pole took the rest.
     - A 2 um bypass switch with a 1 um dummy. Settling is 1.56 us at tt,
       1.82 us at ss_cold, 1.25 us at ff_hot and at most 1.65 us at the three
       crossings (bias bench, schematic). The case stays a row of the
       crossings configuration.
   * - amplitude loop
     - The detector's gain spread 3.05 % (sigma of the OTA input for fixed
       I and Q currents, detector bench, 20 samples at tt, schematic). The
       half-wave mirrors and the sum copies ran near weak inversion in 5 um
       by 1 um fingers.
     - Fingers of those nine devices lengthened to 2 um, which gives 1.6 %.
       The ripple at the OTA input rose from 0.13 % to 0.24 %, and the step
       overshoot is 0.19 % to 0.38 % at the three corners (agc bench).
       Lengthening the target chain's devices (XPta2, XNtd, XNto, XN3u) gave
       2.25 % instead of 2.9 % on itarget but slowed bias settling to 1.85 us
       at tt, so it was undone.

   * - follower and copy stages
     - zc's gain spread 3.2 % under 20 samples, which turned I2 by up to
       4.78 deg (osc bench, tt). Both mirror stages of each zc half were sized
       for speed. Area alone could not reach the 0.5 % that C2 = C1 needs,
       because the first stage cannot be degenerated (its diodes are M3's and
       M4's drains) and its lag grows with its area.
     - C2 is four times C1 (2, 8 and 2 units of the array, C1 C2 unchanged),
       which halves the phase sensitivity to the zc error. The first stage is
       larger, the cross stage and the copy stages are degenerated by rppd,
       the pin copies are four units and the Q copies carry about 7.6 If. Tried
       on the way (copies bench, tt, 20 samples): the first stage at twice its
       width and length cut z1's spread from 2.15 % to 0.88 % but moved zc
       little and lagged 3.1 deg; degeneration alone (68 um and 113 um
       resistors) reached 0.4 % on the cross stage but left the zc NMOS
       0.075 V of room; taking z2 as -If straight from the first stage with
       gm2's inputs swapped lagged less but gave 1.2 deg of phase error
       through vcm's ripple on C2; a Q copy stage of 1.6 times the area cost
       1.3 deg more lag for 0.1 % less spread.
   * - gm1 and follower
     - sqrt(gmf/gm1) moved +16 % at code 1 and -12 % at code 15 against code
       6 (large-signal bench, ff_hot and ss_cold). The pair ran at a Vov of
       0.25 V and M3 and M4 at 0.33 V, and the follower's feeds departed from
       Ib1 by up to 8 % over the codes.
     - M4 is one 7u/0.5u finger at the pair's current density and M3 matches
       its gm/Id, the feeds are 4:3 from 2 um fingers with a cascode on the
       sink feed, so Iq is 11.3 uA at code 6. The shift is now +7.3 % to
       -3.8 % (same bench). M1 and M3 at 2 um to 3 um length tracked better
       (+2.5 % at code 1) but lagged zc by 5.5 deg and gave 4.86 deg of phase
       error at tt (osc bench), so they are 1 um long. A pair at a higher
       density (tail of 20 fingers) tracked worse at code 15 (-9.1 %).
   * - gm1
     - Each NMOS copy of the pair currents spread about 3 % (pairs bench, 20
       samples). The I pins' gain spread 4.6 %.
     - Loads and copies of 4u/1u units at four times the area: x1+ 1.28 %,
       x1- 1.32 %, the I feeds 1.56 % and 1.64 %, the I pins 2.6 %. The
       mirror pole fell, so x1+ lags 1.9 deg instead of 0.6 deg.
   * - follower (merge)
     - With the follower's new quiescent current, the cross stage's gain came
       out 1.018 (copies bench, tt). Its cascode bias finger was sized for
       the old ib1 diode and carried a third of its current.
     - The finger is one unit of the new ib1 diode, 16u/2u, which gives Ib1/3
       and zc 1.005. The I-side trim capacitors are 4.35 um instead of 3.9 um,
       because the slower follower made the Q path lag 0.37 deg more.
   * - bias and loop (merge)
     - With the pin copies at four units, C1 at 1.5 pF and the follower at
       11.3 uA, the pins reached 2.6 to 4.6 times their final amplitude right
       after the hold opened (osc bench, tt). vcm was still settling under the
       load of the three held capacitors and jumped by about 30 mV when they
       were released, which seeded every node at once, and Ib3 started at
       1.45 times the new condition.
     - The nodes are released by a second inverter on the timer node, about
       0.4 us after the bypass, through a 50 ns gate. n2's switch is 8 um
       wide. The fixed part of Ib3 is nine fingers, so Ib3 starts near the
       condition. After the release the pins stay below their final amplitude
       at tt, ss_cold and ff_hot (oscdbg deck). A 200 kohm filter on the bias
       output gates halved the glitch of the next row but slowed bias settling
       to 2.48 us at ss_cold, so it was undone.

   * - core layout
     - The first floorplan put every row in one column and every spine in a
       field beside the rows, so the nets between rows ran the whole width.
       The zc residue came out 0.027 to 0.037 over the corners (core_ac
       bench, extracted) against 0.0005 to 0.0024 on the schematic, and n2
       gained 0.9 pF. The follower's top, bot, cross_n and cross_p nodes held
       100 fF to 240 fF of wiring each. Deleting only the first stage's
       wiring capacitors from that netlist brought the residue at tt from
       0.029 to 0.0075.
     - Two columns of rows, each holding whole blocks, so the follower's
       NMOS and PMOS rows lie side by side, and every spine placed near the
       median of its net's terminals. The residue is now 0.0018 to 0.0045
       (Magic's whole extraction).
   * - core layout
     - Tracks of the second column reached spines over the first column and
       crossed its channels: 7 Metal3 space errors, and the stacks' short
       Metal3 stubs tied vss to n2 (DRC and LVS of signoff/core.toml).
     - The nets of both columns take their spines in the gap between them,
       and the capacitor stacks drop to their spines without Metal3.
   * - copy stages (layout)
     - With the I-side trim capacitors of 4.35 um, the drawn core gave a
       phase error of 3.36 deg at tt (osc bench, extracted, code 8). Its
       wiring on gm1's pair nodes and on pos_p and neg_n lags the I path by
       itself. Trims of 3.6 um moved to the Q side overshot, to a lag
       difference of -0.95 deg (core_ac bench), because their straps added
       wiring of their own.
     - No trims. The phase error is 0.89 deg at tt and 0.19 deg at ff_hot
       (osc bench, Magic's whole extraction).
   * - follower (layout)
     - I2/I1 rose to 1.036 at tt and 1.048 at ff_hot on the drawn core (osc
       bench). n1 holds 0.28 pF of wiring against its 1.51 pF, and n2 only
       0.34 pF against 6.02 pF.
     - Q taps of 1.383 and 0.383 units instead of 1.41 and 0.41, which lower
       the Q gain by 3 % and keep the inputs at Iq.
   * - model
     - The first fit of the model, with every transconductor instantaneous,
       ran at 11.57 MHz against the transistors' 9.65 MHz at tt, code 7
       (model bench, fitted on the extracted core). gm2, z1 and z2 lag by 3
       to 5 deg at 10 MHz, and their lags add to the loop through n3 and n1
       a share that lowers fo by almost a fifth. With one pole on x1+, z1,
       z2 and x2, and gm2's lag taken at the oscillation condition, the
       model ran at 9.84 MHz, 2.0 % high. The loop holds gm2 at 180 uS, not
       at the 264 uS of the condition, because the lags add loop gain, and
       gm2's pole moves with its tail.
     - gm2's lag is fitted through both clamps as a pole whose time
       constant goes as 1 / gm2, so it follows the loop. The model runs at
       9.683 MHz at tt, 0.32 % from the transistors, and within 0.09 % at
       ss_cold and 0.28 % at ff_hot (model bench, CI run of 76c5ee4).
   * - model fit
     - A DC sweep of a held node lost the bias loop's operating point
       ("timestep too small" at the reference pin), so the pairs' limits
       could not be read from DC transfers.
     - Each limit comes from a 150 mV sine at 10 MHz on the node, whose
       fundamental is matched to a tanh's describing function.
   * - model fit
     - The fit deck's operating point failed at some codes: with the
       reference's 1 pF to vdd always in place at codes 6 and 11, and with
       ngspice's short fallback ramp at codes 8 and 9 (sweeps, fit decks).
     - The 1 pF is switched in for the supply run alone, and the fallback
       gets a 10 us supply ramp (optran). At ss_cold, code 15 still fails,
       and at code 1 the integrator's two clamps give one Ib3, so the loop
       has no range to fit. Both stay in runs/sweeps.md as failed fits.
   * - fault builds
     - In the CI run of adf9e4e the fault follower_pair_model failed to
       build. The kit's PCell library writes its preprocessed code to
       /tmp/via_stack_code_pre.py, and the two faults' make netlist ran
       KLayout at the same time, so one build deleted the other's file.
     - make layout gives KLayout a temporary folder of its own under
       build/tmp, so each copy of the project keeps its own.
   * - output mute
     - The first mute took the gates of each copy stage's output cascodes
       to the rails. When it ended, one half of every output turned on
       about 20 ns before the other, and the pins carried 85 uA to 127 uA
       spikes (startup_peak_ratio 3.35, osc bench, tt, schematic). Slower
       mute lines and weak pull-offs still left 2.59.
     - Each output reaches its pin through a transmission gate and the
       detector line through a second one, so both halves run through the
       hold and the pin gets only their difference back. The release leaves
       no spike (osc bench, tt, schematic).
   * - amplitude loop
     - With the integrator reset to vc, the loop current fell from 5.4 uA to
       0.9 uA within 0.1 us of the release (osc bench, tt, schematic). vc's
       diode carried 0.5 uA and could not charge the integrator capacitor
       in the hold, and the OTA drove vc through the reset switch.
     - The OTA's inputs are shorted during the hold, and vc is a 4 uA
       diode fed from the unscaled iint.
   * - amplitude loop
     - With the integrator released at mid-span, the envelope rose to 1.74
       times its final value at tt (osc bench, schematic). The proportional
       term was 71 % of Ib3 at the target and is zero when the hold ends, so
       Ib3 started 63 % above the condition, and the envelope grew past the
       detector's lag of about 0.2 us.
     - The proportional term is a quarter of its old gain and is taken
       after the first filter pole, the target cancellation of Ib3 is
       removed and the fixed part is eight fingers. Ib3 starts a few percent
       above the condition, and startup_peak_ratio is 1.02 at tt and 1.06 at
       ff_hot (osc bench, schematic). Under mismatch this loop left 6 of 20
       samples unsettled after 13 us, so the loop of this release is the
       last one of the table in section 2.
   * - power-down
     - At code 0 the pins carried spikes of 120 uA (sequence bench, tt,
       schematic). The bias collapsed as soon as the code was read, before
       the mute had taken the outputs off their pins.
     - The power-down reaches the bias about 250 ns after the hold request.
   * - power-down
     - With every bias off, the vdd pin still drew 2.6 uA 3 us to 4 us after
       code 0 at ff_hot (power-down deck, one block a supply), 3.0 uA of it
       in the core. The PMOS diodes of the core's bias inputs, the loop and
       the bias's own lines floated, and each discharged its gate load
       through its own subthreshold current.
     - Every PMOS diode that takes a bias current is pulled to vdd at code
       0. The same deck gives 0.43 uA.
   * - code steps
     - A step from code 1 to code 7 gave 137 uA spikes on every pin (sequence
       bench, tt, schematic). The DAC steps every bias in a few ns, and one
       half of each output copy follows tens of ns before the other.
     - The output fingers of the bias take their gates through 300 kohm,
       shorted during the start and every hold, so a code step ramps over
       about 0.6 us.
   * - pin DC servo
     - A servo that averaged both pins' divider middles at the gates of a
       weak-inversion pair left the pins' common DC at -1.9 uA (osc bench,
       tt, schematic). Each middle carried the pin's signal at about 35 mV
       through the diodes' own capacitance, and the pair rectified it.
     - Four diodes join all four degeneration nodes at one middle node,
       where the signals of out_p and out_n cancel.
   * - pin DC servo
     - The pins left the hold with up to 30 uA of common DC (osc bench, tt,
       schematic). The servo wound up while the biases came up, its
       integrator slewed past the trim's range, and a 4u by 40u mirror load
       took about 1 us to settle after the bias step.
     - The trim gates are held at a replica trim's level while the outputs
       are muted, the mirror loads are 2u by 20u, and the middle of vdd is
       split by four diodes like the sense node, so the bias step reaches
       both middles alike. The pins then leave the hold within 2 uA and
       startup_peak_ratio is 1.01 (osc bench, tt, schematic).
   * - pin DC servo
     - The differential servo without a filter moved the phase error by
       0.9 deg (osc bench, tt, schematic). Its integrator took the pins'
       signal from the two divider middles and fed it back to the feed at
       about 1.6 % of the signal, in quadrature.
     - Each middle is filtered by a long PMOS in triode into 0.3 pF before
       the pair. A narrow 0.5u PMOS made the loop ring with a period of
       several microseconds, so it is 2u wide. The trim's ripple is then 0.4 mV (osc bench, tt,
       schematic, saved nodes).
   * - balance loop
     - Steering taps into both Q inputs stopped the oscillator (osc bench,
       tt, schematic). The PMOS pair that steers into qpos sits at about
       1.8 V, below qpos at 2.2 V, and conducted backwards.
     - The steering goes into qneg alone, and the fixed taps of qpos are
       larger by the steered tap's middle, so both inputs carry the same
       signal at the middle of the span.
   * - balance loop
     - I2/I1 was still 1.012 at the end of the osc bench's run (tt,
       extracted core), falling from 1.05 when the hold ended. The drawn
       core ran Q 5 % stronger than I at the middle of the span, and the
       loop's time constant is near 6 us.
     - The fixed Q taps give 6.75 If at the pins instead of 7.06 If, so
       the middle of the span sits near I2/I1 of 1 on the drawn core.
   * - code search
     - At ss_cold and 125 C the search settled on code 6 and 6.6 MHz (osc
       bench, extracted core). After the hold the pins carried a few uA of
       the servos' DC while the oscillation was still small, so i_p did not
       cross zero in the trial run at the predicted code.
     - benches/nearest.sp reads fo on n1 against its own mean, on the
       nodes that the bench names (xdut.n1 in osc and supply, n1 in agc,
       whose blocks are joined at the top; the CI run of 366bdaf named
       xdut.n1 for every bench, and its agc runs gave no figure). The same run then
       showed that the predicted code 13 gave no oscillation within the
       trial at all (code 15 stays silent for 12 us there in the tuning
       bench), so a trial without oscillation now gives way to its
       neighbour towards code 6.
   * - copy stage phase
     - With the servos drawn, the I and Q paths lagged their nodes within
       0.25 deg of each other and the phase departure came out +2.3 deg at
       tt (core_ac and osc benches, extracted core), against -0.69 deg
       before. The servos' rows moved the copy stages' wiring, and the
       active differential servo added about 0.7 deg on the schematic.
     - gm1 loads the I copy's inputs with three units of gate each, so the
       I path lags the Q path by 2.6 deg at tt (core_ac bench, extracted
       core). Four units gave 3.2 deg.
   * - pin DC servo
     - At ss_cold the differential servo ran its feed trim to the end of
       its range and the pins kept about 8 uA of DC (osc bench, CI run of
       cddb2e7), and the model's fit deck saw 27 uA and -35 uA on the I
       pins (model bench, ss_cold, outside CI). The filter PMOS of each
       divider middle had its well on vdd, and the pair's gates floated
       near -0.2 V at 3.0 V, ss and -40 C (servo bench, ss_cold, schematic,
       saved nodes). The device alone, 1 mV across it at its operating
       point, gives 2.2 Mohm there with its well on vdd against 0.34 Mohm in
       its own well, so the body effect is the lead; why the gates sat
       below vss rather than at a slow pole was not traced.
     - Each filter PMOS, and each power-down switch of the dividers, sits
       in the well of its divider's middle. The servo bench then gives
       -0.31 uA and -0.99 uA on the pins at ss_cold, as at tt.
   * - pin DC servo
     - The differential servo settled a 4 uA step of the feed with a time
       constant near 1.7 us (servo bench, tt, schematic), so the pins
       still carried part of each part's offset when the osc bench read
       them.
     - Four times the tail current (4u/14u): the step settles within about
       1.5 us at tt, ss_cold and ff_hot with an undershoot near 5 %; 2u/14u
       gave no undershoot but about twice the time (servo bench, three
       corners, schematic).
   * - power-down
     - The servos' six diode dividers a stage stayed across vdd and across
       the groups' degeneration nodes at code 0: 25.8 uA at tt and 33.2 uA
       at ff_hot into vdd (sequence bench, CI run of 366bdaf).
     - A PMOS switch in the middle of each divider, gated by pd, which is
       now a port of the core, gm1, the follower and the copy stages. The
       pair reads the upper side of each divider, so both dividers' drops
       cancel. That gave 1.49 uA at tt (sequence bench, outside CI): vbpc
       sat near 2.7 V and vbnc near 0.34 V at code 0, and the PMOS sources
       on vbpc that the servos added leaked. The bias now pulls vbpc up and
       vbnc down at code 0: 0.44 uA at tt (sequence bench, outside CI).
   * - pin DC servo
     - At ss_cold and 125 C, at code 13, the I pins kept -10.7 uA and
       +8.6 uA of DC and the Q pins -3.7 uA and +2.0 uA (osc bench,
       extracted core of 4315b5a, outside CI). The fixed source of each
       feed trim grows with the code, and at code 13 the replica put the
       sink's gate at 2.18 V, within 0.2 V of the top of the servo's
       output, so the servo had no range left upward.
     - The sink is degenerated by 24 kohm instead of 48 kohm, and the
       servo's tail is back at 2u/14u to keep the loop's speed. The fit
       deck's operating point at code 13, ss and 125 C then gives -0.5 uA
       and -1.5 uA on the I pins and the sink's gate at 1.71 V (extracted
       core with the resistors shortened in its netlist, outside CI). The
       crossing rows crossing_ss_hot_pin_dc and crossing_ff_cold_pin_dc
       now judge the pins' DC there.
   * - model fit
     - The fit crashed at ss_cold on a negative reference step of Ib3, and
       at tt the fitted Q copy gain was 7.87 against 3.77 for I, so the
       model gave I2/I1 of 1.17 (model bench, outside CI). In the fit deck
       the signal nodes are held, so the balance loop's integrator ran to
       an end of its span, and at ss_cold the broken differential servo
       above put 30 uA on the pins, which the loop's rectifier read as
       amplitude.
     - The fit holds the core's balance input at vbref, the middle of the
       span, where the hold leaves it; the model has no balance loop. The
       servo's wells mend the rest. model_i2_i1 is then 1.041 at tt and
       1.052 at ss_cold (model bench, sign-off run of 4315b5a outside
       CI), still open.

2 Limits not met
================

The limits below are missed in the whole sign-off run of 4315b5a (make
test, outside CI; extracted core with the schematic bias, loop, hold, mode
logic and headroom detector), whose servos differ from the final tree's only
in the feed sink and tail of section 1, and model_i2_i1 also in the model
bench of ecf6e59 (outside CI). The CI run that judged the final tree is named
in the closing note of the work. Each stays in signoff/pending with its reason until it is met. An
attempt is a design change aimed at the limit, with the run that judged it.
The amplitude loop was tried in five forms on the way, each judged by the osc
bench at tt (nominal and samples 1 to 4) and the tuning bench at tt:

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - Loop
     - Figures (extracted core)
   * - proportional term 0.18 of Ib3, integrator a fifth of the first
       release's rate, eight fixed fingers
     - tt 1.02 start-up peak, 4.7 us; samples: 6 of 20 never settled in
       13 us, I1 27 uA to 54 uA (CI run of a4b0882); code 1 12.8 us, code 15
       peak 1.05
   * - the same with the integrator at half and at 0.7 of the first rate
     - tt peaks 1.46 and 1.79, start-up 8.6 us and 12.4 us (samples 1 to 4)
   * - proportional term 0.35, integrator at the first rate, span 1.6 iota,
       three fixed fingers
     - tt 1.20, 4.5 us; samples I1 37.1 uA to 43.0 uA, peaks up to 2.22;
       code 1 rings and never settles, peak 1.94, I2/I1 shift 6.4 %
   * - the same with the integrator at half rate
     - tt 1.01, 5.8 us; samples I1 34.4 uA to 39.7 uA, peaks up to 1.90;
       code 1 never settles, peak 1.48
   * - proportional term 0.55, integrator at the first rate, span 1.6 iota,
       one fixed finger (this design)
     - tt 1.01, 4.7 us; samples I1 37.5 uA to 42.6 uA, peaks up to 1.75;
       code 1 never settles in 16 us, peak 1.58

.. list-table::
   :header-rows: 1
   :widths: 20 30 50

   * - Row
     - Best figure
     - Attempts
   * - startup_peak_ratio_mismatch (own row)
     - 2.07, 6 of 20 above 1.5, over the 20 samples at tt; 1.07 on the nominal part (run of 4315b5a); 2.53, 8 of 20, in the CI run of 366bdaf
     - The five loops of the table above, of which this design gives the
       lowest peaks over samples 1 to 4 (1.75, against 2.9, 2.2 and 1.9).
       The peaks follow the seed: the signal nodes' DC offsets under
       mismatch move each node by up to 50 mV when the hold ends (seed_mv
       of the osc bench), against about 18 mV on the nominal part, and the
       envelope starts near or above its target. A slower release of the
       hold switches (1 Mohm instead of 100 kohm on their gates, tuning
       bench at tt) did not lower the seed and raised the code-1 peak to 9.
       With the pin DC servos of this design (third attempt at the row,
       1.62 before) the trims leave the hold at their replicas' level, so
       each sample's own pin DC of a few uA adds to the excursion until the
       servos settle.
   * - start_low (own row)
     - 11.5 us at ff_hot and 16.7 us at tt, no settling within the run at ss_cold (tuning bench, code 1, run of 4315b5a)
     - The five loops of the table above. The amplitude target is clamped
       at code 1 to about a third, so the error at the OTA's input, and with
       it the loop's gain, is a third of that at code 6. The slow loops creep
       to the target, the fast ones ring at about 170 kHz.
   * - start_peak_low (own row)
     - 1.85 at tt, 1.59 at ff_hot and 2.07 at ss_cold (tuning bench, code 1, run of 4315b5a); 1.36 at ff_hot in the CI run of 366bdaf
     - As for start_low. A binary copy of the proportional term switched by
       the code brought the code-1 peak at tt from 7.9 to 1.38, and the
       faster integrator of this design, needed for the samples, raised it
       again.
   * - restart_dip and sequence_peak_ratio (own rows)
     - restart_dip: I1 not settled within 8 us at tt and ff_hot, 7.3 us at ss_cold; sequence_peak_ratio: 9.3 at ss_cold, no figure at tt and ff_hot
     - The headroom detector judges the follower's feed and gm1's tail
       against vcm, which sags with the supply below about 2.4 V, so at code
       1 the dip to 2.0 V is missed at tt and ff_hot and seen for part of it
       at ss_cold. The pins then carry the bias's step when the supply comes
       back, and at code 1 the loop takes longer than the segment to settle.
       One attempt: the detector's floating lines are pulled to the rails at
       power-down, which mended its idle current but not the dip.
   * - i2_to_i1_mismatch
     - 0.955 to 1.088 over the 20 samples, 3 outside (osc bench, tt, run of 4315b5a); 0.944 to 1.060, 2 outside, in the CI run of 366bdaf
     - First attempt (earlier work): none, with the detector summing I and Q.
       Second: a balance loop on a split rectifier, steering half a unit of
       I3 and I4 into qneg, with a time constant near 6 us (osc bench,
       schematic): I2/I1 0.971 to 0.992 at tt, and the loop settled within
       the run at no corner. A 7.5 pF capacitor (I2/I1 0.989 at tt, osc
       bench, schematic) was undone with the steering into both inputs, and
       the design keeps 11 pF. Third (this design): the fixed taps of qpos larger by the
       steered tap's middle, and all of them scaled so that the middle of
       the span sits near I2/I1 of 1 on the drawn core. The nominal parts
       then end the run within 0.3 % at tt and ff_hot and 1 % at ff_hot and
       -40 C. Under mismatch each sample starts from the middle of the span,
       the loop's 6 us leaves part of its offset at the end of the osc
       bench's run, and the rectifier's own mismatch stays. Steering into
       both Q inputs stopped the oscillator (section 1).
   * - pin_dc_mismatch (own row)
     - 3.41 uA, 7 of 20 above 2 uA, over the 20 samples at tt; 0.76 uA on the nominal part (CI run of 366bdaf); 3.87 uA, 9 of 20, and 0.80 uA in the run of 4315b5a
     - First attempt: a differential servo that compared the top groups'
       drops on an NMOS pair and the bottom groups' on a PMOS pair, into a
       steered trim at pos_p (block bench, 20 samples: differential part
       sigma 0.49 uA, common part sigma 1.18 uA, worst pin 3.7 uA). It left
       the common part and gave 3.1 uA on q_p at ff_hot. Second: a
       common-mode servo through a four-diode divider (osc bench, 20
       samples, schematic: common part sigma about 0.8 uA). Third (this
       design): both servos sensed through MOS dividers, the differential
       one filtered. The kit models each rppd instance with 1.5 % of sheet
       resistance whatever its size, so the groups' resistors, through
       which every servo senses, leave about 0.5 uA sigma a pin. Splitting
       each group's resistors into series pieces would cut that by the root
       of their number and was not tried. Fourth: the differential
       servo's filter and switches in their dividers' wells, a faster loop
       (section 1): the nominal parts hold 0.8 uA to 1.0 uA
       at the three corners, but the samples reach 3.87 uA (run of
       4315b5a).
   * - model_i2_i1
     - 1.052 at ss_cold, 1.041 at tt (model bench, run of 4315b5a); 1.054
       at ss_cold with the final servo (model bench of ecf6e59, outside CI)
     - First: the fit deck given the balance ports, balance left to its
       integrator: 1.172 at tt. Second: the balance input held at the
       middle of its span in the fit (section 1). The model's own
       oscillation still dies out (I1 of 0.003 uA at ss_cold and 0.03 uA at
       tt at the end of its 12 us): with the fitted loop, gm2 tops out at
       194 us at ss_cold, where the model's core needs about 200 us (the
       ss_cold parameters of the first attempt's fit, run alone with a
       ceiling of 300 us, settle at 199.7 us and I1 of 37.8 uA, I2/I1
       1.186). So the figure is read on a decaying signal.
       The fit of the loop's span and of the Q copy's gain against the
       transistor core's is the model's next work.

Rows met in the same run that stood here before: i1_amplitude_mismatch
(33.2 uA to 43.2 uA, from 35.7 uA to 48.3 uA) and crossing_ss_hot_i2_i1
(1.046 at code 12, from 0.944), both with the balance loop. In the run of
4315b5a, power_down_current is met at 0.44 uA at tt and 0.56 uA at ff_hot
(sequence bench; 25.8 uA and 33.2 uA in the CI run of 366bdaf), with the
dividers' switches and the pulled cascode rails of section 1, and
crossing_ss_hot_i1 at 36.8 uA at code 13 (24.6 uA at code 12 before; 38.5
uA with the final tree's servo, osc bench of ecf6e59 at ss_cold and 125 C,
outside CI). Neither run shows the slow start at codes 12 and 13 there; its
cause was not traced. Their earlier
attempts are in the history of this file.
