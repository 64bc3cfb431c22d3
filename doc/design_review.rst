=========================
Shaqo design review
=========================

1 First review of the plan
==========================

The plan was worked through by hand at the worst corners, with real loads and
parasitics, before any circuit was drawn. Each fault below came with a failing
case, and the plan carries its fix. The table names the row or run of this
project that covers each case.

.. list-table::
   :header-rows: 1
   :widths: 5 27 9 27 32

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The amplitude target scaled with the code, so the codes nearest 10 MHz
       at ss and ff gave I1 of 33 uA and 53 uA (the review's estimate).
     - serious
     - The target is an unscaled copy of iref, clamped at low codes to a
       fraction of the scaled tail current.
     - Row i1_amplitude. The codes bench forces codes 5 and 8 (make codes);
       its run at tt on the schematic, under runs/, gives I1 of 42.6 uA and
       42.0 uA.
   * - R2
     - The Q pins carried a copy lag that the I pins did not, and the
       follower's mirror could not be both fast and matched.
     - serious
     - The I pins and idet_i pass through shaqo_copy, the stage that makes
       the Q pins. The fast follower nodes carry only their reference, zc and
       z2.
     - Rows phase_error and phase_error_mismatch. The copies and pairs
       benches print each copy's gain and lag at 10 MHz.
   * - R3
     - Copy lags lower fo and move the oscillation condition.
     - serious
     - The Ib3 range is centred on the condition as measured with the lags.
     - Rows oscillation_typ and oscillation. The osc bench prints the loop's
       share of Ib3 (loop_share_pct).
   * - R4
     - Loop overshoot and detector ripple contradict each other.
     - serious
     - The proportional term acts on the detector alone. I and Q are
       full-wave rectified and summed, then filtered by two poles near 3 MHz.
     - Row amplitude_loop, with target steps of both signs. Rows thd and
       thd_stretch. The detector bench prints the ripple.
   * - R5
     - Integrator wind-up and an unbounded seed at start-up.
     - serious
     - The loop output is bounded by its converter's tail, and the OTA output
       stops just past that range. The nodes start from 0 V and settle to vcm
       as the biases come up, which seeds C1 by far more than 1 mV.
     - Row startup. The osc bench prints the seed on C1 (seed_mv, V1 over the
       first period after the supply ramp).
   * - R6
     - A low-ohmic reference source loses part of iref at a pin held near
       0.85 V.
     - serious with R1
     - The bench source is 10 Mohm and 1 pF, and the iref input holds its pin
       at or below 0.5 V.
     - The bias bench prints iref_pin_v and iref_pin_max_v. Row i1_amplitude.
   * - R7
     - The I2/I1 budget had no margin.
     - minor
     - Tightened to 4 %, 1 % and 0.5 %.
     - Row i2_to_i1.
   * - R8
     - No locked corner is hot at 3.0 V.
     - minor
     - A crossing run at ff, 125 C and 3.0 V before the corners close.
     - Not run yet (listed in signoff/pending).
   * - R9
     - A step of iref hides the loop's response.
     - minor
     - The agc bench steps the target alone, up and down.
     - Row amplitude_loop.

2 Second review of the plan
===========================

A second reading of the plan and the specification gave the cases below.
Each was checked against the circuit as built, with the shortest run that
shows it.

.. list-table::
   :header-rows: 1
   :widths: 5 30 30 35

   * - Case
     - Failing case
     - Fix
     - Covered by, and state
   * - S1
     - The supply tone enters iref through the source's 1 pF and alone gives
       sidebands near -36 dBc (the review's estimate).
     - The benches return the reference source, its 10 Mohm and its 1 pF to
       vdd. shaqo_bias filters the reference with 200 kohm and 5 pF, shorted
       by a start-up timer until about 1.6 us, so settling stays within 2 us.
     - Row supply_spur and the ib2 ripple of the bias bench. Fixed: 42.7 dB
       to 45.0 dB and settling of 1.31 us to 1.89 us at the three corners
       (supply and bias benches, whole sign-off run of 24 December 2026,
       schematic).
   * - S2
     - The proportional term uses up the Ib3 range, so the loop sits at its
       clamp and a target step moves nothing.
     - A copy of the target cancels the proportional term at the target
       amplitude, so the 0.6 to 1.4 range of Ib3 holds after the term is
       subtracted.
     - Row amplitude_loop. The agc bench prints no figure unless the envelope
       settles at each new target. Fixed.
   * - S3
     - The follower runs out of headroom at high codes, and no bench checks
       I2/I1 there.
     - The tuning bench measures I2/I1 at codes 1, 6 and 15.
     - Own row tuning_ratio, at most 5 % shift. Still open, listed.
   * - S4
     - The codes nearest 10 MHz reach 3 to 11 at the crossings of the ranges,
       where a clamp set for codes 5 to 8 limits I1.
     - The target clamp is idle from code 3 up.
     - Own rows crossing_ff_cold_* and crossing_ss_hot_*: the osc bench at
       ff_hot run at -40 C and at ss_cold run at 125 C picks codes 4 and 11,
       with fo 10.79 MHz and 9.87 MHz and I1 42.4 uA and 42.1 uA, so the
       clamp stays idle. I2/I1 misses there (1.090 and 0.887, schematic,
       runs/crossings.md). Still open, listed.
   * - S5
     - The lock-in reference pins and the sign of quadrature were never
       checked.
     - Positive current flows out of a pin, and q_p lags i_p by 90 deg. The
       osc bench takes the worst departure over i_p/q_p and i_n/q_n, so a
       swapped sign reads 180 deg, and checks each _n pin against its _p pin.
     - Rows phase_error and own row reference_inversion. Fixed.

3 Review of the first landing
=============================

A third reading took the circuit as it first landed, with its osc waveforms,
and worked the cases below through it. The first five (D1 to D5) are faults
of the circuit, the last five (V1 to V5) faults of the plan for the drawn
core and the model. Each row names the run that covers it. The figures are
from the CI run of 25 December 2026 on a clean clone of commit 384e1f9
(schematic) unless the row names another bench.

.. list-table::
   :header-rows: 1
   :widths: 5 27 9 27 32

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by, and state
   * - D1
     - A zc gain spread of 3.2 % turned I2 by up to 4.78 deg over 20 samples.
     - serious
     - C2 = 4 C1, a larger first mirror stage, rppd degeneration in the cross
       stage and the copy stages, pin copies of four units, and an I-side
       trim that kept the I and Q lags equal on the schematic. The drawn
       core needs no trim, because its wiring lags the I path by itself.
     - Row phase_error_mismatch: worst of 20 samples 1.21 deg on the
       schematic, 1.98 deg on the extracted core (CI run of 2a8f716). The
       copies bench prints each stage's gain (zc 1.34 % sigma on its own
       run). Fixed, with little margin on the drawn core.
   * - D1b
     - I2/I1 spread 0.899 to 1.099 and I1 34.5 uA to 46.3 uA over the same
       samples.
     - serious
     - The copy stages of D1, gm1's loads and copies at four times the area,
       the detector's half-wave mirrors at twice the length, the Q taps and
       the target resistor centred.
     - Rows i1_amplitude_mismatch (36.8 uA to 45.7 uA, met) and
       i2_to_i1_mismatch (0.927 to 1.068, 3 of 20 outside, still open and
       listed). The detector bench prints the detector's spread (1.6 %).
   * - D2
     - I2/I1 moved with code and temperature: 1.090 at code 4 cold, 0.887
       at code 11 hot, 1.83 at code 1.
     - serious
     - Pin copies of four units halve the internal swing, M4 sits at the
       pair's current density and M3 at its gm/Id, and the follower's feeds
       track Ib1 within 1 %.
     - The large bench prints sqrt(gmf/gm1) at codes 1, 3, 6 and 15 and
       three temperatures. Rows tuning_ratio (at most 3.19 %, met),
       crossing_ss_hot_i2_i1 (0.961, met) and crossing_ff_cold_i2_i1 (1.052,
       still open and listed).
   * - D3
     - The pins burst to 5.7 times their final amplitude for about 0.6 us at
       power-up.
     - moderate
     - shaqo_hold keeps n1, n2 and n3 at vcm and the integrator at no loop
       current until a second timer stage fires, once vcm has settled. Ib3
       then starts near the condition.
     - Own row startup_peak_ratio, still open and listed: 2.38 to 4.71, now
       from spikes of 10 ns to 30 ns while the biases switch on. Row startup:
       5.65 us to 6.62 us.
   * - D4
     - The crossings ff at 125 C and 3.0 V and the passives against the MOS
       were never run.
     - moderate
     - Block benches and the oscillator run there by make crossings. Bias
       settling reached 2.07 us fast and hot at 3.0 V and was mended with a
       wider filter bypass switch.
     - runs/crossings.md, written by scripts/record_crossings.py. Row
       crossing_bias_startup of signoff/crossings.toml. Fixed.
   * - D5
     - Four pending rows were no unmet figures. prop_share_pct moved between
       two runs of one point. A harness comment was untrue.
     - minor
     - The four rows are gone from signoff/pending. The loop's shares are
       time means, since the simulator's steps are uneven. The comment is
       mended.
     - A test in tests/test_measure.py with uneven steps, where a plain
       sample mean reads 37 % against a time mean of 30 %. The two earlier
       runs were not repeated. Fixed.
   * - V1
     - The osc bench read Ib3 inside gm2, which the extracted core renumbers.
     - serious
     - Ib3 is read from the devices of the bias and the loop on the ib3 net.
     - One run at ff_hot gave 11.642 uA against 11.648 uA from the gm2 probe
       (oscdbg deck). With the layout key in place the osc bench runs at
       every corner and sample on the extracted core (CI run of 2a8f716).
       Fixed.
   * - V2
     - A model fitted to bare block benches misses the extraction, and a
       fault that moves both sides of model_fo passes.
     - serious
     - Fit from an AC bench on the extracted core, and an own row on the
       model's I2/I1.
     - The command bench model fits every parameter on the extracted core
       with the schematic bias and loop, at the corner being judged, and
       prints model_i2_i1 beside fo_error_pct. With the follower's output
       pair at half width, the fault runs gave I2/I1 of 0.77 to 0.79 on the
       transistors and 0.79 to 0.82 on the model, against 1.01 to 1.03
       without it (faults of signoff/shaqo.toml run alone on d43c6f1).
       Fixed.
   * - V3
     - A fault's copy keeps the old layout, and faults aimed at the osc bench
       cost minutes.
     - serious
     - build = "make layout", and the zc fault aimed at the core's AC row.
     - signoff/core.toml: the C3 unit left open fails LVS (build "make
       layout"), and the zc copy one finger short gives a residue of 0.053
       to 0.063 against the row's 0.01 (build "make netlist", which draws and
       extracts the fault's own layout). Both caught in 14 s. Fixed.
   * - V4
     - Extraction, faults, the model and crossings would bring CI to 37 to
       51 minutes.
     - moderate
     - Repairs land before the layout, crossings live in their own
       configuration with one row.
     - .ci/run took 24.8 minutes on a clean clone of 2a8f716 with 8 cores,
       with the extracted core in every bench, and its longest run, the
       supply bench at ss_cold, 757 s of one core. A 2 us transient of the
       oscillator took 33 s on Magic's whole netlist and 8.3 s on the
       lightened one that layout/reduce.py writes (one run each, outside the
       benches). Met, near the aim: the identical runs of 2718b80 and
       e4f7f6e took 27.5 and 29.7 minutes. With the model bench and the
       follower fault added and the osc bench's final run cut from 20 us
       to 14 us, .ci/run on a clean clone of 971b22d took 29.4 minutes:
       1302 s for the spec check, then 388 s for the faults.
   * - V5
     - values.csv calls a figure schematic whenever its bench reaches an
       undrawn block.
     - minor
     - Sources are named from the configuration.
     - scripts/datasheet.py names each figure's source from the cells that
       its bench reaches and from which of them signoff/blocks.toml gives a
       layout, for the datasheet and the README's results alike. Fixed.

Two findings of the drawn core are recorded for the next issue. The core
runs at 8.35 MHz to 8.92 MHz at code 6, about 15 % below its schematic,
because n1 and n3 gain 0.19 pF to 0.28 pF of wiring against their 1.51 pF,
so the setting nearest 10 MHz is code 7 or 8 and ss MOS at 125 C needs
code 13 (6.32 mW). In an unfinished CI run of e971f5d, whose netlist kept the
fingers apart, the search of benches/nearest.sp chose code 6 for two of the
20 samples (8.95 MHz and 8.66 MHz), and those two took 14.3 us and 13.5 us
to start. The cause was not traced. The joined netlist draws other
samples, whose slowest start took 8.3 us.

The fitted model accounts for most of the low fo. At code 7 and tt the
extracted core gives gm1, Rf, C1 and C2 for which sqrt(gm1/(C1 C2 Rf))/2 pi
is 11.6 MHz, while the transistors run at 9.65 MHz. The lags of gm2, z1 and
z2 (3 to 5 deg at 10 MHz) add to the loop through n3 and n1 and pull fo down
by that much, and the model with those lags runs within 0.4 % of the
transistors (model bench).

The sweeps on the model (runs/sweeps.md, make sweeps of 0af1499) show where
it departs from the transistors. Its fo lies within 0.7 % of the tuning
bench's at codes 1, 6 and 15, where both ran. Its loop overshoots by 6.7 %
to 11.1 % after the agc bench's target steps, where the transistors'
overshoot is 0.08 % to 0.14 %, and its spectrum is cleaner, with THD of
0.22 % to 0.26 % and a spur rejection of 52 dB to 55 dB against 0.71 % to
0.82 % and 44.7 dB to 46.3 dB. At codes 1 and 2 its I1 stays at 9 uA to 12 uA
and 28 uA to 31 uA, below the target. None of these was traced to a cause.
Two fits failed at ss_cold, at codes 1 and 15, and are listed there.

4 Review of the first release's starts and modes
================================================

The release of 6e5a845 was read as a chip would use it, through every start,
code and supply event, and its waveforms were read from a clean clone's
sign-off run. The faults below (E1, E2 and E4 of the circuit, W1, W3 and W5
of the plan for the hold) are mended here. "Before" figures are those of the
review of 6e5a845. "After" figures come from the CI run of 7e6feea on a clean
clone, extracted core with the schematic bias, loop, hold, mode logic and
headroom detector, unless the row names another run.

.. list-table::
   :header-rows: 1
   :widths: 5 27 9 27 32

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by, and figures before and after
   * - E1
     - The loop wound up after the hold opened. At tt, code 7, over 20
       samples the envelope fell to 1 % to 38 % of final and 3 samples
       overshot past 1.5 times; at code 15, ss_cold, it burst to 144 uA.
     - serious
     - The integrator is held at the middle of its span by a 4 uA reference
       with the OTA's inputs shorted, its tails come from the unscaled iint,
       the proportional term is a binary copy switched by the code, so that
       it keeps the same share of Ib3 at every code, and the fixed part of
       Ib3 is one finger, so Ib3 starts a few percent above the condition.
     - startup_peak_ratio 1.01, 1.12 and 1.00 at tt, ss_cold and ff_hot
       (osc bench, code 7, 7 and 8), start-up 4.7, 5.7 and 4.3 us. Over the
       20 samples at most 1.62, 4 samples above 1.5, own row
       startup_peak_ratio_mismatch (open). Code 15 at ss_cold: the pins peak
       at 1.36 times their final amplitude (tuning bench, 144 uA or 3.6
       times before) and I1 is within 5 % after 7.4 us. Code 1 stays open:
       the loop rings there (start_low, start_peak_low).
   * - E2
     - Spikes of up to 148 uA (3.5 times) on the pins while the biases
       switched on, before the hold opened.
     - moderate
     - Each output reaches its pin through a transmission gate and the
       detector line through a second one while the hold lasts, so the pins
       carry nothing and both halves of every output keep running.
     - The pins carry at most 1.0 uA during the first hold at tt, 0.2 uA at
       ss_cold and 0.4 uA at ff_hot (sequence bench, from 0 us to 1.5 us,
       CI run of 8cc0c1b, stopped during its faults), and no spike at the end of the hold.
       startup_peak_ratio is met at every corner (3.53, 2.87 and 2.37
       before).
   * - E4
     - Code 0 was no power-down (about 65 uA besides iref) and nothing
       re-armed the hold.
     - serious
     - One hold state: nodes at vcm, integrator at mid-span, outputs muted,
       its timer emptied by every request. Code 0 pulls the reference, both
       reference gates and vcm to vss and every PMOS diode to vdd, 250 ns
       after the hold request; iref is sunk by a switch at about 5 mV.
       ready is the inverse of the hold.
     - pd_idd_ua 0.31, 0.24 and 0.50 uA at tt, ss_cold and ff_hot, limit 1 uA
       (about 65 uA before); ready is low over the last microsecond at code
       0 at every corner; restart_code0_us 9.3, 9.5 and 8.8 us to I1
       within 5 % at code 1 (sequence bench).
   * - W1
     - A code change through 0000 for a few ns would power the IP down.
     - serious
     - The NOR of the scale pins passes 200 kohm and 0.5 pF into a Schmitt
       trigger before it requests the hold, and the power-down follows
       250 ns later.
     - ready_fell_on_step is 0 at every corner, at ff_hot with the pins at
       0000 for 3 ns on the step from code 1 to 8; restart_step_us 2.1, 3.0
       and 1.8 us (sequence bench).
   * - W3
     - A fixed 2.6 V supply threshold sits about 0.3 V below where the
       circuit stops at ss_cold.
     - serious
     - shaqo_headroom compares replicas of the follower's feed and of gm1's
       tail, biased from the code-scaled ihr, with about 30 mV of
       hysteresis.
     - On a falling supply the detector trips at 2.80 V at ss_cold and code 7
       (2.60 V at tt, 2.41 V at ff_hot) and at 2.94 V at ss_cold and code
       15, with 30 mV to 45 mV of hysteresis, and holds through the 20 mVpp
       tone at 3.0 V at every code (headroom bench, commit 3fd3e44). The
       plan's 2.93 V at code 7 would put the trip at code 15 above 3.0 V, so
       the replicas are set for code 15. At code 1 the sequence bench's
       droop rides through without a hold (restart_droop_us 6.7, 6.9 and
       7.1 us), and its dip to 2.0 V is missed at tt and ff_hot because vcm
       sags with the supply (restart_dip and sequence_peak_ratio open).
   * - W5
     - Sign-off time of about 20,000 core-seconds on one machine.
     - moderate
     - Trial runs of 5.4 us at steps of up to 2 ns, final runs of 13 us
       (osc), 14 us (supply, steps of 1 ns instead of 0.5 ns) and 19 us
       (agc, steps of 2 ns), tuning runs of 20, 10 and 12 us, and the
       sequence bench at steps of 2 ns.
     - The CI run of 7e6feea on a clean clone took 2316 s on 8 cores and 11,424
       core-seconds (user and system time of the whole run, with nothing
       else on the machine), against the aim of 30 minutes and 6,000
       core-seconds, so W5 stays open. The CI of 6e5a845 with the lock
       copied again took 1847 s and 9330 core-seconds on the same machine,
       but with design simulations beside it, so its figure is high by an
       unknown share. The sequence bench, the 20 us code-1 tuning run and the
       13 us osc runs took back more than the shorter searches saved.

5 Review of every part
======================

The release of the last section was read part by part, over its 20 samples
and its crossings, on the redrawn core. The faults below (E3 and E5 of the
circuit, W6 and W7 of the plan) are mended here. "Before" figures come from
the CI run of 7e6feea, read again from its waveforms where the bench printed
no figure (pin DC). "After" figures come from the CI run of 366bdaf on a clean clone,
extracted core with the schematic bias, loop, hold, mode logic and headroom
detector, unless the row names another run.

.. list-table::
   :header-rows: 1
   :widths: 5 27 9 27 32

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by, and figures before and after
   * - E3
     - The pins carried DC: up to 24.2 uA over the 20 samples at tt, every
       sample above 2 uA, and 6.9 uA on q_p at ss_cold on the nominal part.
       The feed of each copy stage is a difference of large currents, and
       each output multiplies its imbalance by four, with opposite signs on
       out_p and out_n.
     - serious
     - Two servos in each copy stage. A differential one compares the
       middles of two matched PMOS divider pairs, one across each pin's
       degeneration nodes, and trims the stage's feed at pos_p against a
       fixed source. A common-mode one compares the middle of all four
       nodes, where the pins' signals cancel, with the middle of vdd, and
       trims both pins' N groups. Both are held at a replica's level while
       the outputs are muted. The kit gives each rppd instance 1.5 %
       mismatch whatever its size, so the groups' resistors leave about
       0.5 uA of each pin's DC that no sensing through them can remove.
       pd opens a switch in the middle of each divider at code 0, and the
       divider's filter and switches sit in the wells of its middle, so
       that the body effect cannot turn them off at 3.0 V and -40 C. The
       feed trim's sink is degenerated by 24 kohm, so that its range,
       which grows with the code, keeps clear of the servo's top at code
       13 and 125 C.
     - Own rows pin_dc and pin_dc_mismatch (2 uA), and the crossing rows
       crossing_ss_hot_pin_dc and crossing_ff_cold_pin_dc. pin_dc 0.76 uA
       at tt and 0.63 uA at ff_hot (3.68 uA and 4.64 uA before); over the
       20 samples 0.87 uA to 3.41 uA, mean 1.95 uA, 7 outside (up to 24.2
       uA and all 20 outside before), so pin_dc_mismatch stays open. The
       CI run of cddb2e7 then gave 8.1 uA at ss_cold, where the filter of
       the differential servo had turned off. With its wells mended, the
       whole sign-off run of 4315b5a (outside CI) gives 0.80 uA at tt,
       1.01 uA at ff_hot and 0.80 uA at ss_cold, but 10.6 uA at ss_cold and
       125 C, code 13, where the trim ran out of range; with the 24 kohm
       sink 1.24 uA there (osc bench of ecf6e59, outside CI). Its samples
       reach 3.87 uA, 9 of 20 outside. At code 0 the dividers drew about
       12 uA a stage (25.8 uA at tt in the CI run of 366bdaf); with their
       switches and the cascode rails pulled to the rails, 0.44 uA at tt
       and 0.56 uA at ff_hot (run of 4315b5a).
   * - E5
     - Phase departure over the 20 samples had a mean of -0.77 deg, I2/I1 a
       mean of 1.018, and I2/I1 was 1.064 at ff MOS and -40 C and 0.945 at
       ss MOS and 125 C. The detector summed I and Q, so the spread of
       I2/I1 moved I1.
     - serious
     - The detector's rectifier is split into four half-wave mirrors, and a
       balance loop integrates |I| - |Q| into 11 pF (a time constant near
       6 us at tt) and steers half a unit of I3 and of I4 into the Q copy's
       qneg, with the fixed taps of qpos larger by the steered tap's middle,
       so that both inputs carry the same signal there. It is reset to the
       middle of its span with the hold. gm1 loads the I copy's inputs with
       three units of gate each, so that the two paths lag their nodes
       alike on the drawn core.
     - Phase departure over the 20 samples: mean +0.05 deg,
       sigma 0.74 deg, worst 1.26 deg (mean -0.77 deg and worst 1.50 deg
       before), so phase_error_mismatch keeps 0.74 deg of margin. The I path
       lags its node 2.6 deg more than the Q path at tt (core_ac bench,
       extracted, 1.9 deg before), and the departure is +0.30 deg at tt and
       +1.08 deg at ff_hot. I2/I1 is 1.003 at tt and 1.001 at ff_hot, 1.046
       at ss_cold and 125 C (0.945 before, crossing row met); over the 20
       samples 0.944 to 1.060, mean 0.999, sigma 0.031 (mean 1.018, sigma
       0.019 before), so i2_to_i1_mismatch stays open: each sample starts
       from the middle of the loop's span, the loop's 6 us leaves part of
       its offset at the end of the run, and the rectifier's halves keep
       their own mismatch. The second draw of 20 samples (runs/draw.md, seed 7,
       extracted core of 64c62ed, whose drawing differs from 366bdaf only
       in Via3 cuts where two tracks of a net overlap at its spine) gives a departure of mean 0.00
       deg and worst 1.20 deg, within the plan's 1.5 deg, and I2/I1 0.956 to
       1.030, 6 of 20 outside the plan's 0.97 to 1.03. Its pin DC reaches
       3.20 uA (11 of 20 above 2 uA) and its start-up peak 2.44.
       The two loops do not fight (extracted core of f2777f9 with the
       schematic blocks, tt, outside CI). The agc bench's target steps of
       plus and minus 10 % give I1 ratios of 1.108 and 0.901 with 0.53 %
       overshoot. In the balance bench, 150 fF switched onto n1 at 12 us
       lifts I2/I1 from 1.011 to 1.106; I1 is back at 38.9 uA by 15 us
       and stays within 38.8 uA to 39.2 uA while the balance loop brings
       I2/I1 to 1.062 at 15 us, 1.037 at 18 us and 1.021 at 24 us.
   * - W6
     - A plain copy leaves about 1.5 uA sigma of pin DC.
     - moderate
     - The servos of E3, sensing each stage's own groups.
     - As E3. The kit's 1.5 % per rppd instance leaves about
       0.5 uA sigma a pin in the groups' resistors that the servos sense
       through, and the dividers and pairs add about as much.
   * - W7
     - The balance loop needs I and Q rectified apart.
     - minor
     - Four half-wave mirrors, one quarter copy of each into the amplitude
       loop's sum, so that loop keeps its gain, and one into the balance
       integrator. The mirrors keep the size of the shared ones before, not
       the plan's 0.5 %.
     - i1_amplitude_mismatch is met, 33.2 uA to 43.2 uA over
       the 20 samples (35.7 uA to 48.3 uA before).

The drawn core holds 380 devices on about 310,400 um2 (372 on 295,533 um2 in the
CI run of 366bdaf), against 261 devices on 168,642 um2 before, with DRC and
LVS clean (signoff run of signoff/core.toml on ecf6e59, outside CI). The
servos take four rows of each column and their capacitors sit below the
array.

The cases that the CI run of 366bdaf left open are mended: the power-down
current (switches in the dividers, pulled cascode rails), the slow start at
ss_cold and 125 C (not seen again in the run of 4315b5a, cause not traced),
and the slow runs at ss_cold and -40 C, whose time went into factoring the
matrix until every node was shunted to ground through 1 Tohm (design
failures, section 1). The mismatch rows stay open as recorded in the design
failures' section 2.

.ci/run on a clean clone of f2777f9 took 6086 s wall on 8 cores and 24,679
core-seconds (user and system time of the whole run), with two benches at
nice 19 beside it for its first half hour; the sequence bench at ss_cold
alone ran about an hour, and the planted faults' stage 32
minutes. With the shunt, .ci/run on a clean clone of 0dc8775 took 3619 s
wall on 8 cores and 24,864 core-seconds, with nothing else on the machine:
2722 s for the spec check of the whole IP and 753 s for its planted faults.
The CI run of 5e90e96, without the shunt, had taken 9191 s and 39,347
core-seconds on the same machine. The aim of 30 minutes and 6,000
core-seconds is still missed by far, and a 2-core machine would not finish
within CI's 120 minutes.
