# Forced codes 5 and 8 at tt

Written by scripts/record_codes.py on 2026-12-25 from the logs of
`signoff sim signoff/shaqo.toml codes --corner tt`.
The tree that ran was at commit 5ce8b58.
The core is the extracted layout, and the bias, loop and hold are
schematics. Each figure is what benches/measure.py printed for the last
4 us of a 16 us run, and its name ends in the code.

| Figure | tt |
|---|---|
| fo_mhz_5 | 7.983 |
| i1_amp_ua_5 | 41.58 |
| i2_i1_ratio_5 | 1.018 |
| thd_pct_5 | 1.089 |
| phase_error_deg_5 | 0.6974 |
| phase_departure_deg_5 | -0.6974 |
| inversion_error_pct_5 | 2.53 |
| power_mw_5 | 3.021 |
| startup_peak_ratio_5 | 3.152 |
| startup_us_5 | 7.39 |
| fo_mhz_8 | 10.39 |
| i1_amp_ua_8 | 41.05 |
| i2_i1_ratio_8 | 1.011 |
| thd_pct_8 | 0.6646 |
| phase_error_deg_8 | 0.8803 |
| phase_departure_deg_8 | -0.8803 |
| inversion_error_pct_8 | 2.762 |
| power_mw_8 | 4.533 |
| startup_peak_ratio_8 | 3.789 |
| startup_us_8 | 5.968 |
