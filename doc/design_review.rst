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
