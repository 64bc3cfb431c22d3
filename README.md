# Shaqo

Shaqo is a 10 MHz quadrature sine source with current outputs, for on-die
power-delivery impedance monitoring in a processor. It feeds I and Q
excitation currents to the chip's scaling injector (i_p, q_p) and inverted
copies to the lock-in as references (i_n, q_n). It is built on IHP SG13G2 with
the kit's sg13_hv MOS at 3.3 V (3.0 V to 3.6 V, -40 C to 125 C).

The oscillator is the third-order loop of one MCCFTA with three grounded
cap_cmim capacitors ("Mixed-Mode Third-Order Quadrature Oscillator Based on
Single MCCFTA", Sections 2 and 3). The oscillation condition is
gm2 = gm1 C3/C1 and the frequency is w0 = sqrt(gm1/(C1 C2 Rf)), with Rf the
follower's input resistance. A 4-bit scale code moves every bias together, so
fo goes as the square root of the code while the condition and I2/I1 hold. An
amplitude loop holds I1 at 40 uA peak.

## 1 Block diagram

```
            iref (10 uA)        scale3..scale0
                 |                  |
          +------v------------------v------+
          | shaqo_bias: low-voltage input, |
          | filtered reference, DAC x N,   |--- vcm, vbnc, vbpc
          | fixed-ratio mirrors            |
          +--+--------+--------+-------+---+
             |ib1     |ib2     |ib3    |itarget, iota
   +---------v--------v--------v--+  +-v-------------------+
   | shaqo_core                   |  | shaqo_agc           |
   |  follower   gm1      gm2     |<-|  I and Q rectifier  |
   |  (Rf)       (x1+-)   (x2)    |  |  two-pole filter    |-- ib3 add
   |  C1 ------- C2 ------ C3     |->|  integrating OTA    |
   |  shaqo_copy stages           |  |  proportional copy  |
   +--+------+------+------+------+  +---------------------+
      |i_p   |i_n   |q_p   |q_n    (each into 1 kohm and 2 pF to vdd/2)
```

The blocks are hand-written SPICE subcircuits under circuits/, one a file.
Their ports, signs and levels are given in doc/interfaces.rst.

| File | Subcircuit | Function |
|---|---|---|
| circuits/shaqo.sp | shaqo | Top level |
| circuits/core.sp | shaqo_core | MCCFTA with C1, C2 and C3 (3.01 pF each) |
| circuits/follower.sp | shaqo_follower | Class-AB f-terminal follower M1 to M4 with z1, z2, zc and Q copies |
| circuits/copy.sp | shaqo_copy | Output copy stage, shared by the I and Q pins so their lags match |
| circuits/gm1.sp | shaqo_gm1 | PMOS pair with x1+, x1-, the I pins and the detector copy |
| circuits/gm2.sp | shaqo_gm2 | PMOS pair of the oscillation condition |
| circuits/bias.sp | shaqo_bias | Reference input, filter, DAC, mirrors, vcm and cascode biases |
| circuits/agc.sp | shaqo_agc | Rectifier, filter, integrating OTA and proportional copy |

The top-level pins are listed below.

| Pin | Direction | Description |
|---|---|---|
| vdd, vss | supply | 3.0 V to 3.6 V |
| iref | input | 10 uA into the pin, which is held near 0.33 V (bias bench, tt, schematic) |
| scale3..scale0 | input | Scale code N, CMOS at vdd. N = 0 turns the biases off, N = 1 to 15 scale them by N/6 |
| i_p, i_n | output | +I1 and -I1, 40 uA peak, positive out of the pin |
| q_p, q_n | output | +I2 and -I2, 40 uA peak. q_p lags i_p by 90 deg |

## 2 Results

The table gives each row of the specification as measured so far, from the
whole sign-off run of 24 December 2026 (`make test`, which runs `signoff run
signoff/shaqo.toml` on a clean clone). Every figure comes from the schematic
(transistors with estimated wire loads, no layout yet) at the three corners of
the specification: tt (3.3 V, 27 C), ss_cold and ff_hot. The benches that
judge rows at the setting nearest 10 MHz found code 6 at each corner.

| Row | Limit | tt | ss_cold | ff_hot | Bench |
|---|---|---|---|---|---|
| oscillation_typ, oscillation (fo) | 9 to 11 MHz | 10.34 MHz | 10.09 MHz | 10.05 MHz | osc |
| startup | at most 10 us | 7.16 us | 7.53 us | 6.77 us | osc |
| i1_amplitude | 32 to 48 uA | 42.4 uA | 44.0 uA | 40.9 uA | osc |
| i2_to_i1 | 0.95 to 1.05 | 1.012 | 0.997 | 1.023 | osc |
| thd | at most 3 % | 0.77 % | 0.72 % | 0.91 % | osc |
| phase_error | at most 2 deg | 0.69 deg | 0.60 deg | 0.64 deg | osc |
| phase_error_mismatch | at most 2 deg | 4.78 deg, missed | | | osc, 20 samples |
| power | at most 5 mW | 3.14 mW | | | osc |
| tuning_low | at most 9 MHz | 2.91 MHz | 2.63 MHz | 3.09 MHz | tuning |
| tuning_high | at least 11 MHz | 16.19 MHz | 15.40 MHz | 15.61 MHz | tuning |
| supply_spur | at least 40 dB | 45.0 dB | 42.7 dB | 45.0 dB | supply |
| amplitude_loop | at most 20 % | 0.29 % | 0.23 % | 0.50 % | agc |
| bias_startup | at most 2 us | 1.62 us | 1.89 us | 1.31 us | bias |
| model_fo | at most 3 % | not built | | | model |
| reference_inversion (own) | at most 5 % | 1.64 % | 1.47 % | 2.24 % | osc |
| tuning_ratio (own) | at most 5 % | 80 %, missed | 100 %, missed | 53 %, missed | tuning |

In the same run, phase_error_mismatch is the worst of 20 fixed-seed mismatch
samples at tt; 7 of them are above 2 deg. tuning_ratio is the larger shift of I2/I1 at codes 1
and 15 from its value at code 6; I2/I1 at code 1 is 1.83 at tt and 1.99 at
ss_cold, while codes 6 and 15 stay within 0.90 to 1.02.

Own rows crossing_ff_cold_* and crossing_ss_hot_* run the osc bench at the
crossings of the code range: ff_hot's fast MOS and small capacitors at -40 C,
and ss_cold's slow MOS and large capacitors at 125 C. Their runs of 25
December 2026 (osc bench, schematic, runs/crossings.md) pick codes 4 and 11,
with fo 10.79 MHz and 9.87 MHz, I1 42.4 uA and 42.1 uA, THD 2.33 % and
0.48 %. I2/I1 is 1.090 and 0.887 there, outside 0.95 to 1.05, the same
drift with code as tuning_ratio's.

Rows still open, at the other corners and under mismatch, are listed in
signoff/pending with their reasons, and doc/failures.rst keeps the attempts
at each missed limit.

## 3 Use

The project needs these tools, which the machine provides: ngspice 45, the
IHP SG13G2 kit under `$PDK_ROOT`, Python 3 with NumPy and pytest, and
`signoff`, the project's sign-off command. signoff runs every bench at each
corner and under mismatch, holds each figure to its limit and prints a verdict
as its last line. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that
every failing item is on the pending list.

    make typ       # the whole oscillator at tt: fo, I1 and I2 amplitude, phase error, THD
    make test      # the measurement tests, then the whole sign-off

`make corners` runs every bench at the corners of its rows, the crossing runs
included and mismatch left out, `make mc` runs the osc bench at tt with 20
fixed-seed mismatch samples, `make codes` runs the oscillator forced to codes
5 and 8, and `make blocks` runs the block benches.
CI runs `.ci/run`, which installs what the tests use and calls `make test`.

## 4 Benches

Every bench is a plain ngspice deck under benches/. The shared stimulus in
benches/harness.sp ramps vdd from 0 V in 1 us, drives iref from a 10 uA source
with 10 Mohm and 1 pF beside it (all three returning to vdd, so a supply tone
reaches iref as it would on the chip), drives the scale pins through 1 kohm,
and loads each output with 1 kohm and 2 pF to vdd/2 through a 10 ohm source.
No bench sets an initial condition, so oscillation starts from the ramp alone.
The benches that judge rows at the setting nearest 10 MHz (osc, supply and
agc) share one search, benches/nearest.sp: it runs code 6 first, predicts the
nearest code from fo going as the square root of the code, runs 7 us at that
code and at its neighbour towards 10 MHz, and keeps the code whose fo is
nearest 10 MHz, where the bench makes its own run.

| Bench | Figures |
|---|---|
| osc | fo_mhz, startup_us, i1_amp_ua, i2_i1_ratio, thd_pct, phase_error_deg, power_mw, and for the record the code, seed_mv, loop_share_pct, phase_departure_deg and inversion_error_pct |
| tuning | fo and I2/I1 at codes 1, 6 and 15 |
| supply | spur_rejection_db with 20 mVpp at 1 MHz on vdd |
| agc | overshoot_pct, the worse of a +10 % and a -10 % step of the loop's target alone |
| bias | settle_us and the iref pin voltage |
| copies, pairs, detector | block figures: Rf, gm1, gm2, each copy's gain and lag at 10 MHz, detector ripple and loop range |

benches/measure.py reads the waveforms that a deck writes and prints the
oscillator's figures. Amplitude and phase are those of the fundamental over a
whole number of periods, THD counts harmonics 2 to 10, and the spur comes from
a Blackman-Harris spectrum over 8 us. Its tests are in tests/.
