# Benches at the crossings

Written by scripts/record_crossings.py on 2026-12-25 from the logs of the runs
it made. The tree that ran was at commit 4ef5dfd.
The block benches (bias, copies, pairs, detector) drive schematic blocks
alone. The osc bench runs the extracted core with the schematic bias,
loop and hold. Each table gives every figure that the bench printed, at
each crossing of the specification's ranges:

- ff_hot_3v0: ff MOS, bcs passives, 3.0 V, 125 C
- ss_bcs: ss MOS, bcs passives, 3.0 V, -40 C
- ff_wcs: ff MOS, wcs passives, 3.6 V, 125 C
- ff_hot at -40 C: ff MOS, bcs passives, 3.6 V, -40 C
- ss_cold at 125 C: ss MOS, wcs passives, 3.0 V, 125 C

## bias

Made by `signoff sim signoff/crossings.toml bias`.

| Figure | ff_hot_3v0 | ff_wcs | ss_bcs |
|---|---|---|---|
| fin | 1.656 | 2.253 | 1.596 |
| tlast | 1.264e-06 | 1.349e-06 | 1.49e-06 |
| settle_us | 1.802 | 1.78 | 1.576 |
| iref_pin_v | 0.295 | 0.3657 | 0.2911 |
| iref_pin_max_v | 0.2981 | 0.3703 | 0.2943 |
| ib1_ua | 8.915 | 8.989 | 8.833 |
| ib2_ua | 13.64 | 13.75 | 13.51 |
| ib3_fixed_ua | 9.932 | 10.01 | 9.871 |
| itarget_ua | 10.42 | 10.51 | 10.39 |
| iota_ua | 10.49 | 10.57 | 10.39 |
| vcm_v | 1.242 | 1.531 | 1.2 |
| vbnc_v | 1.279 | 1.282 | 1.32 |
| vdd_minus_vbpc_v | 1.344 | 1.347 | 1.404 |
| idd_bias_ua | 76.32 | 76.91 | 76.39 |
| idd_total_ua | 140 | 141.1 | 139.7 |
| ib1_n1_ua | 1.483 | 1.502 | 1.477 |
| ib2_n1_ua | 2.268 | 2.297 | 2.259 |
| ib3_fixed_n1_ua | 2.661 | 2.69 | 2.758 |
| itarget_n1_ua | 3.752 | 3.794 | 3.953 |
| iota_n1_ua | 1.744 | 1.766 | 1.738 |
| ib1_n15_ua | 22.51 | 22.71 | 22.05 |
| ib2_n15_ua | 34.42 | 34.74 | 33.73 |
| ib3_fixed_n15_ua | 17.13 | 17.29 | 16.87 |
| itarget_n15_ua | 10.43 | 10.53 | 10.39 |
| iota_n15_ua | 26.48 | 26.72 | 25.94 |
| ib2_ripple_pct | 0.1188 | 0.1131 | 0.1215 |

## copies

Made by `signoff sim signoff/crossings.toml copies`.

| Figure | ff_hot_3v0 | ff_wcs | ss_bcs |
|---|---|---|---|
| m3_room_v | 0.5261 | 1.113 | 0.3562 |
| m4_room_v | 0.5861 | 0.5854 | 0.4721 |
| top_ref_room_v | 0.409 | 0.4075 | 0.2933 |
| bot_ref_room_v | 0.2429 | 0.2424 | 0.1749 |
| if_offset_ua | 0.4988 | -0.1389 | 0.7999 |
| zc_offset_ua | 0.4502 | -0.1707 | 0.8025 |
| z1_offset_ua | -0.4631 | 0.1754 | -0.8176 |
| z2_offset_ua | 0.4502 | -0.1707 | 0.8025 |
| q_p_offset_ua | 4.426 | -0.06391 | 11.66 |
| q_n_offset_ua | -4.438 | 0.06978 | -11.73 |
| idet_q_offset_ua | 2.2 | -0.0191 | 5.813 |
| cs_out_p_offset_ua | -0.1122 | -0.1351 | -0.1119 |
| cs_out_n_offset_ua | 0.09717 | 0.1276 | 0.06408 |
| cs_det_offset_ua | -0.07418 | -0.05227 | -0.07825 |
| cs_pos_v | 2.091 | 2.658 | 1.838 |
| cs_neg_v | 0.8776 | 0.9059 | 1.022 |
| gmf_fit_ms | 0.1713 | 0.1756 | 0.2161 |
| if_nonlin_ua | 0.7983 | 0.9261 | 1.98 |
| if_nonlin_pct | 3.107 | 3.515 | 6.108 |
| first_p_gain | 0.9975 | 0.9976 | 1.001 |
| first_n_gain | 1.003 | 1.004 | 1.003 |
| cross_n_gain | 1.003 | 1.003 | 1.003 |
| cross_p_gain | 1.001 | 1.001 | 1.001 |
| w3 | 0.5336 | 0.5437 | 0.5461 |
| rf_kohm | 5.877 | 5.736 | 4.679 |
| f_cap_ff | -5.082 | -5.847 | -4.173 |
| zc_gain | 1.002 | 1.003 | 1.004 |
| z1_gain | -0.9994 | -0.9995 | -1.001 |
| z2_gain | 1.002 | 1.003 | 1.004 |
| q_p_gain | 7.138 | 7.138 | 7.345 |
| q_n_gain | -7.15 | -7.152 | -7.367 |
| idet_q_gain | 3.571 | 3.569 | 3.674 |
| zc_lag_deg | 5.325 | 5.301 | 3.766 |
| z1_lag_deg | 3.867 | 3.783 | 2.614 |
| z2_lag_deg | 5.325 | 5.301 | 3.766 |
| q_p_lag_deg | 7.702 | 7.795 | 5.551 |
| q_n_lag_deg | 9.127 | 9.282 | 6.658 |
| idet_q_lag_deg | 7.665 | 7.759 | 5.513 |
| zc_gain_10mhz | 1.001 | 1.002 | 1.003 |
| cs_out_p_gain | 3.997 | 3.996 | 4.002 |
| cs_out_n_gain | -3.997 | -3.997 | -4.008 |
| cs_det_gain | 1.999 | 1.998 | 2.002 |
| cs_out_p_lag_deg | 3.569 | 3.982 | 2.811 |
| cs_out_n_lag_deg | 4.799 | 5.322 | 3.723 |
| cs_det_lag_deg | 3.529 | 3.944 | 2.771 |
| csq_out_p_gain | 3.997 | 3.996 | 4.002 |
| csq_out_p_lag_deg | 3.569 | 3.982 | 2.811 |
| cs_trim_lag_deg | -1.887e-13 | -2.93e-12 | 3.941e-12 |
| q_first_lag_deg | 4.134 | 3.813 | 2.74 |
| q_p_lag_over_cs_deg | 4.134 | 3.813 | 2.74 |

## pairs

Made by `signoff sim signoff/crossings.toml pairs`.

| Figure | ff_hot_3v0 | ff_wcs | ss_bcs |
|---|---|---|---|
| gm1_idd_ua | 484.1 | 485.5 | 479.9 |
| gm2_idd_ua | 116.9 | 117.2 | 116.4 |
| gm1_xp_offset_ua | -0.2359 | -0.444 | -0.2801 |
| gm1_xn_offset_ua | -0.2359 | -0.444 | -0.2801 |
| gm1_ip_offset_ua | 0.6697 | 1.664 | 0.5975 |
| gm1_in_offset_ua | -0.6848 | -1.671 | -0.646 |
| gm1_det_offset_ua | 0.3169 | 0.8471 | 0.2767 |
| gm2_xp_offset_ua | -0.2359 | -0.444 | -0.2801 |
| gm1_xp_copy_gain | 1.004 | 1.004 | 1.004 |
| gm1_xn_copy_gain | 1.004 | 1.004 | 1.004 |
| gm1_fpos_copy_gain | 1.006 | 1.009 | 1.004 |
| gm1_fneg_copy_gain | 0.9975 | 0.9976 | 0.998 |
| gm1_srcp_ratio | 0.9984 | 0.9945 | 0.9973 |
| gm1_srcn_ratio | 0.9984 | 0.9945 | 0.9973 |
| gm1_spos_ratio | 1.001 | 0.997 | 1.005 |
| gm1_sneg_ratio | 0.9985 | 0.9945 | 0.9974 |
| gm1_ms | 0.1811 | 0.1815 | 0.2265 |
| gm2_ms | 0.1807 | 0.1812 | 0.2258 |
| gm1_xp_lag_deg | 2.25 | 2.257 | 1.667 |
| gm1_xn_lag_deg | 3.949 | 3.93 | 2.974 |
| gm1_ip_lag_deg | 7.426 | 7.635 | 5.697 |
| gm1_in_lag_deg | 8.659 | 8.984 | 6.61 |
| gm1_det_lag_deg | 7.387 | 7.597 | 5.658 |
| gm2_xp_lag_deg | 2.554 | 2.538 | 1.937 |
| gm1_ip_lag_xp_deg | 5.177 | 5.378 | 4.029 |
| gm1_in_lag_xp_deg | 6.409 | 6.727 | 4.943 |
| gm1_det_lag_xp_deg | 5.137 | 5.34 | 3.99 |
| gm1_xn_gain | -0.9961 | -0.9972 | -0.9961 |
| gm1_ip_gain | 3.963 | 3.971 | 3.97 |
| gm1_in_gain | -3.962 | -3.97 | -3.975 |
| gm1_det_gain | 1.983 | 1.986 | 1.986 |
| gm2_ms_ib3_3ua | 0.06861 | 0.06882 | 0.09188 |
| gm2_ms_ib3_8ua | 0.1334 | 0.1337 | 0.1695 |
| gm2_ms_ib3_13ua | 0.1807 | 0.1812 | 0.2258 |
| gm2_ms_ib3_20ua | 0.2342 | 0.235 | 0.2893 |
| gm2_ms_ib3_30ua | 0.2963 | 0.298 | 0.3622 |
| gm1_xp_amp_ua | 17.83 | 17.86 | 22.13 |
| gm1_xp_hd3_pct | 0.5293 | 0.5276 | 0.7736 |
| gm2_xp_amp_ua | 17.77 | 17.83 | 22.06 |
| gm2_xp_hd3_pct | 0.5281 | 0.526 | 0.7726 |

## detector

Made by `signoff sim signoff/crossings.toml detector`.

| Figure | ff_hot_3v0 | ff_wcs | ss_bcs |
|---|---|---|---|
| rect_avg_ua | 25.87 | 26.04 | 24.73 |
| p_term_ua | 6.446 | 6.488 | 6.166 |
| p_term_ib3c | 0.4959 | 0.499 | 0.4743 |
| ota_in_ripple_pct | 0.3958 | 0.1615 | 0.3727 |
| ota_in_v | 0.2342 | 0.288 | 0.2165 |
| target_in_v_3ua | 0.06939 | 0.08481 | 0.06708 |
| idet_pin_max_v | 1.626 | 1.62 | 2.021 |
| idet_pin_min_v | 1.228 | 1.247 | 1.723 |
| ib3add_high_ua | 4.075 | 4.064 | 4.32 |
| ib3add_low_ua | -5.947 | -5.986 | -6.166 |
| loop_low_ua | 0.4987 | 0.5013 | 3.4e-05 |
| loop_high_ua | 10.52 | 10.55 | 10.49 |
| t_a | 9.281e-06 | 9.513e-06 | 1.121e-05 |
| t_b | 1.158e-05 | 1.221e-05 | 1.279e-05 |
| ki_per_s | 3.114e+05 | 2.716e+05 | 4.049e+05 |
| idd_agc_ua | 64.16 | 64.41 | 63.01 |

## osc

Made by `signoff sim signoff/crossings.toml osc` and `signoff sim signoff/shaqo.toml osc --corner ff_hot --at temp=-40 --samples 0` and `signoff sim signoff/shaqo.toml osc --corner ss_cold --at temp=125 --samples 0`.

| Figure | ff_hot_3v0 | ff_wcs | ss_bcs | ff_hot at -40 C | ss_cold at 125 C |
|---|---|---|---|---|---|
| ta | 5.005e-06 | 5.087e-06 | 5.054e-06 | 5.068e-06 | 5.026e-06 |
| tb | 6.046e-06 | 6.106e-06 | 6.012e-06 | 6.185e-06 | 6.002e-06 |
| fo6_mhz | 8.216 | 7.103 | 10.44 | 11.23 | 6.694 |
| code | 9 | 11 | 6 | 5 | 13 |
| fo_mhz | 10.21 | 9.858 | 10.41 | 10.12 | 9.911 |
| i1_amp_ua | 40.22 | 39.32 | 41.7 | 41.11 | 41.68 |
| i2_i1_ratio | 1.013 | 0.9968 | 1.036 | 1.064 | 0.9595 |
| thd_pct | 0.6849 | 0.522 | 1.034 | 1.41 | 0.2966 |
| phase_error_deg | 0.2649 | 0.03886 | 0.9225 | 0.7935 | 0.6108 |
| phase_departure_deg | 0.2649 | -0.03886 | -0.9225 | -0.7935 | -0.6108 |
| inversion_error_pct | 3.2 | 3.257 | 2.829 | 2.764 | 2.733 |
| power_mw | 4.604 | 6.792 | 3.132 | 3.341 | 6.319 |
| startup_peak_ratio | 3.235 | 3.075 | 2.929 | 3.161 | 3.778 |
| startup_us | 4.996 | 5.478 | 5.861 | 6.125 | 6.861 |
| loop_share_pct | 51.65 | 52.02 | 60.56 | 63.51 | 51.46 |
| prop_share_pct | 57.95 | 44.85 | 79.56 | 95.69 | 37.28 |
| seed_mv | 16.83 | 19.55 | 15.24 | 27.62 | 9.641 |
