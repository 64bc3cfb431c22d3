# The oscillator at the crossings of the code range

Two runs of the osc bench on the schematic, made on 2026-12-25 with
`signoff sim signoff/shaqo.toml osc --corner ff_hot --at temp=-40 --samples 0`
and `signoff sim signoff/shaqo.toml osc --corner ss_cold --at temp=125
--samples 0`. The first keeps ff_hot's fast MOS, small capacitors and 3.6 V
but runs at -40 C; the second keeps ss_cold's slow MOS, large capacitors and
3.0 V but runs at 125 C. These are the own rows crossing_ff_cold_* and
crossing_ss_hot_* of the sign-off file. The figures are those that
benches/measure.py printed; the copy below was typed from the runs' output.

| Figure | ff MOS, -40 C | ss MOS, 125 C |
|---|---|---|
| fo at code 6 (MHz) | 13.51 | 7.42 |
| Code nearest 10 MHz | 4 | 11 |
| fo (MHz) | 10.79 | 9.87 |
| I1 amplitude (uA peak) | 42.4 | 42.1 |
| I2/I1 | 1.090, missed | 0.887, missed |
| THD of I1 (%) | 2.33 | 0.48 |
| Phase error (deg) | 1.10 | 0.53 |
| Inversion error (%) | 2.10 | 1.86 |
| Start-up (us) | 7.42 | 6.18 |
| Supply power (mW) | 2.55 | 4.56 |
| Loop share of Ib3 (%) | 26.7 | 34.1 |

The target clamp is idle at both codes, so I1 holds near 42 uA. I2/I1 misses
0.95 to 1.05 at both ends, in the same direction as the tuning bench's
I2/I1 across codes: above 1 at low codes, below 1 at high codes.
