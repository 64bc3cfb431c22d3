# Benches at the crossings

Written by scripts/record_crossings.py on 2026-12-25 from the logs of the runs
it made, on the schematic. Each table gives every figure that the bench
printed, at each crossing of the specification's ranges:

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
| iq_m3_ua | 10.97 | 11.65 | 10.22 |
| iq_m4_ua | 11.47 | 11.51 | 11.02 |
| iq_qpos_ua | 11.82 | 11.62 | 11.9 |
| iq_qneg_ua | 10.75 | 11.69 | 9.322 |
| idd_ua | 309.4 | 317.6 | 294.5 |
| cs_idd_ua | 278.9 | 279.4 | 277.8 |
| m3_room_v | 0.5261 | 1.113 | 0.3562 |
| m4_room_v | 0.5861 | 0.5854 | 0.4721 |
| top_ref_room_v | 0.409 | 0.4075 | 0.2933 |
| bot_ref_room_v | 0.2429 | 0.2424 | 0.1749 |
| if_offset_ua | 0.4988 | -0.1389 | 0.7999 |
| zc_offset_ua | 0.4492 | -0.1718 | 0.8024 |
| z1_offset_ua | -0.4631 | 0.1754 | -0.8176 |
| z2_offset_ua | 0.4492 | -0.1718 | 0.8024 |
| q_p_offset_ua | 4.205 | -0.4139 | 10.21 |
| q_n_offset_ua | -4.217 | 0.4205 | -10.28 |
| idet_q_offset_ua | 2.089 | -0.1941 | 5.091 |
| cs_out_p_offset_ua | -0.1121 | -0.1349 | -0.1118 |
| cs_out_n_offset_ua | 0.09711 | 0.1275 | 0.06404 |
| cs_det_offset_ua | -0.07411 | -0.05218 | -0.07816 |
| cs_pos_v | 2.091 | 2.658 | 1.839 |
| cs_neg_v | 0.8775 | 0.9059 | 1.022 |
| gmf_fit_ms | 0.1713 | 0.1756 | 0.2161 |
| if_nonlin_ua | 0.7983 | 0.9261 | 1.98 |
| if_nonlin_pct | 3.107 | 3.515 | 6.108 |
| first_p_gain | 0.9975 | 0.9976 | 1.001 |
| first_n_gain | 1.003 | 1.004 | 1.003 |
| cross_n_gain | 1.003 | 1.003 | 1.003 |
| cross_p_gain | 1.001 | 1.002 | 1.001 |
| w3 | 0.5336 | 0.5437 | 0.5461 |
| zc_first_gain | 1 | 1.001 | 1.002 |
| zc_cross_gain | 1.002 | 1.003 | 1.002 |
| zc_stage_gain | 1.002 | 1.003 | 1.004 |
| q_first_gain | 0.9159 | 0.9161 | 0.9352 |
| rf_kohm | 5.877 | 5.736 | 4.679 |
| f_cap_ff | -4.952 | -5.721 | -4.04 |
| zc_gain | 1.002 | 1.003 | 1.004 |
| z1_gain | -0.9994 | -0.9995 | -1.001 |
| z2_gain | 1.002 | 1.003 | 1.004 |
| q_p_gain | 7.331 | 7.332 | 7.492 |
| q_n_gain | -7.343 | -7.345 | -7.514 |
| idet_q_gain | 3.667 | 3.666 | 3.747 |
| zc_lag_deg | 5.782 | 5.868 | 4.124 |
| z1_lag_deg | 4.089 | 4.041 | 2.769 |
| z2_lag_deg | 5.782 | 5.868 | 4.124 |
| q_p_lag_deg | 8.574 | 8.906 | 6.248 |
| q_n_lag_deg | 10.14 | 10.58 | 7.472 |
| idet_q_lag_deg | 8.537 | 8.87 | 6.21 |
| zc_gain_10mhz | 1.001 | 1.001 | 1.003 |
| cs_out_p_gain | 3.996 | 3.996 | 4.002 |
| cs_out_n_gain | -3.997 | -3.997 | -4.008 |
| cs_det_gain | 1.999 | 1.998 | 2.002 |
| cs_out_p_lag_deg | 5.642 | 6.741 | 4.591 |
| cs_out_n_lag_deg | 6.998 | 8.249 | 5.61 |
| cs_det_lag_deg | 5.602 | 6.702 | 4.551 |
| csq_out_p_gain | 3.996 | 3.996 | 4.002 |
| csq_out_p_lag_deg | 3.821 | 4.32 | 3.026 |
| cs_trim_lag_deg | 1.821 | 2.421 | 1.565 |
| q_first_lag_deg | 4.754 | 4.586 | 3.222 |
| q_p_lag_over_cs_deg | 2.933 | 2.165 | 1.657 |

## pairs

Made by `signoff sim signoff/crossings.toml pairs`.

| Figure | ff_hot_3v0 | ff_wcs | ss_bcs |
|---|---|---|---|
| gm1_idd_ua | 484.1 | 485.5 | 479.9 |
| gm2_idd_ua | 116.9 | 117.2 | 116.4 |
| gm1_xp_offset_ua | -0.2359 | -0.444 | -0.2801 |
| gm1_xn_offset_ua | -0.2359 | -0.444 | -0.2801 |
| gm1_ip_offset_ua | 0.6698 | 1.664 | 0.5976 |
| gm1_in_offset_ua | -0.6848 | -1.671 | -0.6461 |
| gm1_det_offset_ua | 0.3169 | 0.8472 | 0.2768 |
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
| gm1_xp_lag_deg | 2.3 | 2.318 | 1.704 |
| gm1_xn_lag_deg | 4.073 | 4.082 | 3.07 |
| gm1_ip_lag_deg | 9.874 | 10.88 | 7.791 |
| gm1_in_lag_deg | 11.23 | 12.4 | 8.812 |
| gm1_det_lag_deg | 9.834 | 10.84 | 7.751 |
| gm2_xp_lag_deg | 2.657 | 2.665 | 2.017 |
| gm1_ip_lag_xp_deg | 7.574 | 8.56 | 6.086 |
| gm1_in_lag_xp_deg | 8.932 | 10.08 | 7.108 |
| gm1_det_lag_xp_deg | 7.535 | 8.522 | 6.047 |
| gm1_xn_gain | -0.996 | -0.9971 | -0.9961 |
| gm1_ip_gain | 3.951 | 3.952 | 3.961 |
| gm1_in_gain | -3.949 | -3.95 | -3.966 |
| gm1_det_gain | 1.976 | 1.976 | 1.982 |
| gm2_ms_ib3_3ua | 0.06861 | 0.06882 | 0.09188 |
| gm2_ms_ib3_8ua | 0.1334 | 0.1337 | 0.1695 |
| gm2_ms_ib3_13ua | 0.1807 | 0.1812 | 0.2258 |
| gm2_ms_ib3_20ua | 0.2342 | 0.235 | 0.2893 |
| gm2_ms_ib3_30ua | 0.2963 | 0.298 | 0.3622 |
| gm1_xp_amp_ua | 17.83 | 17.86 | 22.13 |
| gm1_xp_hd3_pct | 0.5296 | 0.5279 | 0.7738 |
| gm2_xp_amp_ua | 17.77 | 17.83 | 22.06 |
| gm2_xp_hd3_pct | 0.5287 | 0.5268 | 0.7732 |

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
| ta | 5.01e-06 | 5.078e-06 | 5.009e-06 | 5.015e-06 | 5.04e-06 |
| tb | 5.961e-06 | 6.129e-06 | 6.116e-06 | 5.926e-06 | 6.052e-06 |
| fo6_mhz | 8.964 | 7.616 | 11.32 | 12.15 | 7.179 |
| code | 7 | 10 | 5 | 4 | 11 |
| fo_mhz | 9.757 | 10.11 | 10.18 | 9.634 | 9.84 |
| i1_amp_ua | 40.73 | 39.58 | 42.08 | 41.5 | 41.15 |
| i2_i1_ratio | 1.001 | 0.9901 | 1.023 | 1.052 | 0.9606 |
| thd_pct | 0.7146 | 0.4797 | 1.215 | 1.718 | 0.2419 |
| phase_error_deg | 0.9553 | 0.147 | 0.5927 | 0.7676 | 0.2861 |
| phase_departure_deg | 0.9553 | 0.147 | 0.5927 | 0.7676 | -0.2861 |
| inversion_error_pct | 2.564 | 2.627 | 2.372 | 2.375 | 2.238 |
| power_mw | 3.7 | 6.26 | 2.695 | 2.794 | 5.473 |
| startup_peak_ratio | 2.832 | 2.878 | 3.986 | 2.334 | 3.999 |
| startup_us | 5.74 | 6.628 | 6.776 | 7.058 | 6.91 |
| loop_share_pct | 59.14 | 56.41 | 65.49 | 69.36 | 56.25 |
| prop_share_pct | 66.22 | 45 | 89.39 | 111.7 | 40.28 |
| seed_mv | 20.24 | 19.78 | 17.75 | 32.36 | 8.718 |
