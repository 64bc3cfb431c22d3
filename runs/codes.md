# Forced codes 5 and 8 at tt

Run with `make codes` (`signoff sim signoff/shaqo.toml codes --corner tt`) on
the schematic, 3.3 V, 27 C, on 2026-12-24. The figures are those that
benches/measure.py printed for the last 4 us of each 16 us run. The copy below
was typed from the run's output.

| Figure | Code 5 | Code 8 |
|---|---|---|
| fo (MHz) | 9.34 | 12.04 |
| I1 amplitude (uA peak) | 42.6 | 42.0 |
| I2/I1 | 1.029 | 0.989 |
| THD of I1 (%) | 1.19 | 0.40 |
| Phase error (deg) | 0.73 | 0.63 |
| Start-up (us) | 7.8 | 6.0 |
| Supply power (mW) | 2.71 | 3.99 |

The amplitude target is not scaled with the code, so I1 stays within 2 % of
42 uA at both codes, inside the 32 uA to 48 uA of the i1_amplitude row.
