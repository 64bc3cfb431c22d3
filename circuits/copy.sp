* ----------------------------------------------------------------------------
* copy.sp  class-A output copies of a split signal current
* ----------------------------------------------------------------------------

.include servo.sp

.subckt shaqo_copy vdd vss pos_p neg_n out_p out_n det vbnc vbpc mute mute_n

* out_p = +4 S, out_n = -4 S and det = +2 S for a signal S split into pos_p
* (Iq + S/2 drawn out) and neg_n (Iq - S/2 pushed in). Every mirror unit sits
* over 7 kohm of rppd, which cuts its gain error from Vt mismatch to about a
* third. That leaves vbnc and vbpc too little room, so the cascodes take
* their gates from two local stacks, nb and pb, that drop the same and are
* fed by quarter copies of both halves, whose sum does not move with S.

* ----------------------------------------------------------------------------
* Inputs
* ----------------------------------------------------------------------------

* pos_p diode, PMOS unit under a low-voltage cascode
XRp_pos      vdd        pos_ps     vss        rppd w=2u l=54.2u
Xp_pos       pos_px     pos_p      pos_ps     vdd        sg13_hv_pmos w=4u l=0.4u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
Xp_pos_c     pos_p      pb         pos_px     pos_px     sg13_hv_pmos w=8u l=0.4u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u

* neg_n diode, NMOS unit under a low-voltage cascode
XRn_neg      neg_ns     vss        vss        rppd w=2u l=54.2u
Xn_neg       neg_nx     neg_n      neg_ns     vss        sg13_hv_nmos w=2u l=0.45u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
Xn_neg_c     neg_n      nb         neg_nx     vss        sg13_hv_nmos w=4u l=0.45u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u

* ----------------------------------------------------------------------------
* Direct outputs
* ----------------------------------------------------------------------------

* out_p, four units each side
XRp_outpa    vdd        outp_ps    vss        rppd w=2u l=54.2u
XRp_outpb    vdd        outp_ps    vss        rppd w=2u l=54.2u
XRp_outpc    vdd        outp_ps    vss        rppd w=2u l=54.2u
XRp_outpd    vdd        outp_ps    vss        rppd w=2u l=54.2u
Xp_outp      outp_px    pos_p      outp_ps    vdd        sg13_hv_pmos w=16u l=0.4u ng=4 ad=3.04p as=4.24p pd=17.52u ps=26.12u
Xp_outp_c    outp_i     pb         outp_px    outp_px    sg13_hv_pmos w=32u l=0.4u ng=8 ad=6.08p as=7.28p pd=35.04u ps=43.64u
XRn_outpa    outp_ns    vss        vss        rppd w=2u l=54.2u
XRn_outpb    outp_ns    vss        vss        rppd w=2u l=54.2u
XRn_outpc    outp_ns    vss        vss        rppd w=2u l=54.2u
XRn_outpd    outp_ns    vss        vss        rppd w=2u l=54.2u
Xn_outp      outp_nx    neg_n      outp_ns    vss        sg13_hv_nmos w=7.4u l=0.45u ng=4 ad=1.406p as=1.961p pd=8.92u ps=13.22u
Xn_outp_c    outp_i     nb         outp_nx    vss        sg13_hv_nmos w=16u l=0.45u ng=4 ad=3.04p as=4.24p pd=17.52u ps=26.12u

* det, two units each side
XRp_deta     vdd        det_ps     vss        rppd w=2u l=54.2u
XRp_detb     vdd        det_ps     vss        rppd w=2u l=54.2u
Xp_det       det_px     pos_p      det_ps     vdd        sg13_hv_pmos w=8u l=0.4u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u
Xp_det_c     det        pb         det_px     det_px     sg13_hv_pmos w=16u l=0.4u ng=4 ad=3.04p as=4.24p pd=17.52u ps=26.12u
XRn_deta     det_ns     vss        vss        rppd w=2u l=54.2u
XRn_detb     det_ns     vss        vss        rppd w=2u l=54.2u
Xn_det       det_nx     neg_n      det_ns     vss        sg13_hv_nmos w=3.7u l=0.45u ng=2 ad=0.703p as=1.258p pd=4.46u ps=8.76u
Xn_det_c     det        nb         det_nx     vss        sg13_hv_nmos w=8u l=0.45u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u

* ----------------------------------------------------------------------------
* Cross stage for out_n
* ----------------------------------------------------------------------------

* pos half to an NMOS diode, neg half to a PMOS diode. Two units each, so the
* diodes are twice as fast as one unit under four and out_n lags out_p by
* about 1.3 deg rather than 2 deg.
XRp_crsa     vdd        crs_ps     vss        rppd w=2u l=54.2u
XRp_crsb     vdd        crs_ps     vss        rppd w=2u l=54.2u
Xp_crs       crs_px     pos_p      crs_ps     vdd        sg13_hv_pmos w=8u l=0.4u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u
Xp_crs_c     pos_n      pb         crs_px     crs_px     sg13_hv_pmos w=16u l=0.4u ng=4 ad=3.04p as=4.24p pd=17.52u ps=26.12u
XRn_crsa     crs_ns     vss        vss        rppd w=2u l=54.2u
XRn_crsb     crs_ns     vss        vss        rppd w=2u l=54.2u
Xn_crs       crs_nx     neg_n      crs_ns     vss        sg13_hv_nmos w=4u l=0.45u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u
Xn_crs_c     neg_p      nb         crs_nx     vss        sg13_hv_nmos w=8u l=0.45u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u

XRn_posna    posn_ns    vss        vss        rppd w=2u l=54.2u
XRn_posnb    posn_ns    vss        vss        rppd w=2u l=54.2u
Xn_posn      posn_nx    pos_n      posn_ns    vss        sg13_hv_nmos w=4u l=0.45u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u
Xn_posn_c    pos_n      nb         posn_nx    vss        sg13_hv_nmos w=8u l=0.45u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u
XRp_negpa    vdd        negp_ps    vss        rppd w=2u l=54.2u
XRp_negpb    vdd        negp_ps    vss        rppd w=2u l=54.2u
Xp_negp      negp_px    neg_p      negp_ps    vdd        sg13_hv_pmos w=8u l=0.4u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u
Xp_negp_c    neg_p      pb         negp_px    negp_px    sg13_hv_pmos w=16u l=0.4u ng=4 ad=3.04p as=4.24p pd=17.52u ps=26.12u

* out_n, four units each side from the two-unit diodes
XRp_outna    vdd        outn_ps    vss        rppd w=2u l=54.2u
XRp_outnb    vdd        outn_ps    vss        rppd w=2u l=54.2u
XRp_outnc    vdd        outn_ps    vss        rppd w=2u l=54.2u
XRp_outnd    vdd        outn_ps    vss        rppd w=2u l=54.2u
Xp_outn      outn_px    neg_p      outn_ps    vdd        sg13_hv_pmos w=16u l=0.4u ng=4 ad=3.04p as=4.24p pd=17.52u ps=26.12u
Xp_outn_c    outn_i     pb         outn_px    outn_px    sg13_hv_pmos w=32u l=0.4u ng=8 ad=6.08p as=7.28p pd=35.04u ps=43.64u
XRn_outna    outn_ns    vss        vss        rppd w=2u l=54.2u
XRn_outnb    outn_ns    vss        vss        rppd w=2u l=54.2u
XRn_outnc    outn_ns    vss        vss        rppd w=2u l=54.2u
XRn_outnd    outn_ns    vss        vss        rppd w=2u l=54.2u
Xn_outn      outn_nx    pos_n      outn_ns    vss        sg13_hv_nmos w=7.4u l=0.45u ng=4 ad=1.406p as=1.961p pd=8.92u ps=13.22u
Xn_outn_c    outn_i     nb         outn_nx    vss        sg13_hv_nmos w=16u l=0.45u ng=4 ad=3.04p as=4.24p pd=17.52u ps=26.12u

* ----------------------------------------------------------------------------
* Cascode biases
* ----------------------------------------------------------------------------

* nb: quarter PMOS copies of the pos half and the neg half, Iq/2 in all, into
* a long NMOS diode over 14 kohm, which drops Iq times 7 kohm like a unit.
* The diode sits about 0.3 V above a unit cascode's Vgs, so the mirrors keep
* that much Vds above their resistors. The 28 kohm resistors of the quarter
* copies are two halves in series, so that they fit the core's resistor row.
XRp_bn1a     vdd        bn1_pm     vss        rppd w=1u l=54.2u
XRp_bn1b     bn1_pm     bn1_ps     vss        rppd w=1u l=54.2u
Xp_bn1       nb         pos_p      bn1_ps     vdd        sg13_hv_pmos w=1u l=0.4u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XRp_bn2a     vdd        bn2_pm     vss        rppd w=1u l=54.2u
XRp_bn2b     bn2_pm     bn2_ps     vss        rppd w=1u l=54.2u
Xp_bn2       nb         neg_p      bn2_ps     vdd        sg13_hv_pmos w=1u l=0.4u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
Xn_nb        nb         nb         nb_s       vss        sg13_hv_nmos w=0.5u l=1.5u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XRn_nb       nb_s       vss        vss        rppd w=1u l=54.2u

* pb: quarter NMOS copies of the neg half and the pos half into a long PMOS
* diode under 14 kohm
XRn_bp1a     bp1_ns     bp1_nm     vss        rppd w=1u l=54.2u
XRn_bp1b     bp1_nm     vss        vss        rppd w=1u l=54.2u
Xn_bp1       pb         neg_n      bp1_ns     vss        sg13_hv_nmos w=0.5u l=0.45u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XRn_bp2a     bp2_ns     bp2_nm     vss        rppd w=1u l=54.2u
XRn_bp2b     bp2_nm     vss        vss        rppd w=1u l=54.2u
Xn_bp2       pb         pos_n      bp2_ns     vss        sg13_hv_nmos w=0.5u l=0.45u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
Xp_pb        pb         pb         pb_s       vdd        sg13_hv_pmos w=1.5u l=1u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u
XRp_pb       vdd        pb_s       vss        rppd w=1u l=54.2u

* ----------------------------------------------------------------------------
* DC servo
* ----------------------------------------------------------------------------

* The pins' DC is mostly the feed imbalance, which goes out on out_p and out_n
* with opposite signs. Each side is read as the difference of its groups'
* resistor drops, the top groups on an NMOS pair and the bottom groups on a
* PMOS pair, summed in one folded cascode into sv_out and
* integrated there. A pair steers between pos_p and vdd against a fixed
* source into pos_p, so at balance the trim adds nothing to the feed.

* sense filters, 2 x 200 kohm x 0.8 pF, about 0.5 MHz differential
XRs_tp       outp_ps    sv_tp      vss        rppd w=0.5u l=380u
XRs_tn       outn_ps    sv_tn      vss        rppd w=0.5u l=380u
XCs_t        sv_tp      sv_tn      cap_cmim w=23u l=23u
XRs_bp       outp_ns    sv_bp      vss        rppd w=0.5u l=380u
XRs_bn       outn_ns    sv_bn      vss        rppd w=0.5u l=380u
XCs_b        sv_bp      sv_bn      cap_cmim w=23u l=23u

* sense pairs, 0.5 uA a side in weak inversion, 100 um2 each for their offset
Xn_sv_ta     sv_fa      sv_tp      sv_ts      vss        sg13_hv_nmos w=20u l=5u ng=4 ad=3.8p as=5.3p pd=21.52u ps=32.12u
Xn_sv_tb     sv_fb      sv_tn      sv_ts      vss        sg13_hv_nmos w=20u l=5u ng=4 ad=3.8p as=5.3p pd=21.52u ps=32.12u
Xn_sv_tt     sv_ts      sv_n       vss        vss        sg13_hv_nmos w=1u l=4u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
Xp_sv_ba     sv_ga      sv_bp      sv_bs      sv_bs      sg13_hv_pmos w=20u l=5u ng=4 ad=3.8p as=5.3p pd=21.52u ps=32.12u
Xp_sv_bb     sv_gb      sv_bn      sv_bs      sv_bs      sg13_hv_pmos w=20u l=5u ng=4 ad=3.8p as=5.3p pd=21.52u ps=32.12u
Xp_sv_bt     sv_bs      sv_p       vdd        vdd        sg13_hv_pmos w=6u l=12u ng=1 ad=2.04p as=2.04p pd=12.68u ps=12.68u

* folded cascode, 1 uA fold sources and mirror, long for their match
Xp_sv_fa     sv_fa      sv_p       vdd        vdd        sg13_hv_pmos w=6u l=12u ng=1 ad=2.04p as=2.04p pd=12.68u ps=12.68u
Xp_sv_fb     sv_fb      sv_p       vdd        vdd        sg13_hv_pmos w=6u l=12u ng=1 ad=2.04p as=2.04p pd=12.68u ps=12.68u
Xp_sv_ca     sv_xa      vbpc       sv_fa      sv_fa      sg13_hv_pmos w=4u l=1u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
Xp_sv_cb     sv_out     vbpc       sv_fb      sv_fb      sg13_hv_pmos w=4u l=1u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
Xn_sv_ca     sv_xa      vbnc       sv_ga      vss        sg13_hv_nmos w=4u l=1u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
Xn_sv_cb     sv_out     vbnc       sv_gb      vss        sg13_hv_nmos w=4u l=1u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
Xn_sv_ma     sv_ga      sv_xa      vss        vss        sg13_hv_nmos w=4u l=16u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
Xn_sv_mb     sv_gb      sv_xa      vss        vss        sg13_hv_nmos w=4u l=16u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u

* The integrator is held at vbnc, the trim's balance, while mute is high,
* because the feeds are not valid yet and a servo wound up to its limit takes
* about 2 us to slew back.
XCs_int      sv_out     vss        cap_cmim w=36u l=36u
Xn_sv_hold   sv_out     mute       vbnc       vss        sg13_hv_nmos w=1u l=0.5u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* trim, up to 8 uA either way at pos_p (32 uA at the pins), 90 kohm between
* the sources for a trim gain near 10 uS. The tails and the fixed source are
* copies of one diode, so that they track.
* The fixed source is cascoded, because ngspice finds no operating point with
* its drain on pos_p.
Xn_sv_ra     pos_p      sv_out     sv_ra      vss        sg13_hv_nmos w=8u l=1u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u
Xn_sv_rb     vdd        vbnc       sv_rb      vss        sg13_hv_nmos w=8u l=1u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u
XRs_r        sv_ra      sv_rb      vss        rppd w=0.5u l=170u
Xn_sv_ka     sv_ra      sv_n       vss        vss        sg13_hv_nmos w=8u l=4u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u
Xn_sv_kb     sv_rb      sv_n       vss        vss        sg13_hv_nmos w=8u l=4u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u
Xn_sv_q      sv_q       sv_n       vss        vss        sg13_hv_nmos w=8u l=4u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u
Xp_sv_q      sv_q       sv_q       vdd        vdd        sg13_hv_pmos w=12u l=4u ng=2 ad=2.28p as=4.08p pd=12.76u ps=25.36u
Xp_sv_k      sv_k_d     sv_q       vdd        vdd        sg13_hv_pmos w=12u l=4u ng=2 ad=2.28p as=4.08p pd=12.76u ps=25.36u
Xp_sv_kc     pos_p      vbpc       sv_k_d     sv_k_d     sg13_hv_pmos w=2u l=0.5u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u

* servo bias, a pb copy of Iq/2 into an NMOS diode, 1/8 of it to the sense.
* pb carries a little of the signal, which the trim would pass into pos_p,
* so the copy's gate is filtered.
XRs_pf       pb         sv_pf      vss        rppd w=0.5u l=380u
XCs_pf       vdd        sv_pf      cap_cmim w=36u l=36u
Xp_sv_ref    sv_n       sv_pf      sv_ref_s   vdd        sg13_hv_pmos w=1.5u l=1u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u
XRs_ref      vdd        sv_ref_s   vss        rppd w=1u l=54.2u
Xn_sv_n      sv_n       sv_n       vss        vss        sg13_hv_nmos w=8u l=4u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u
Xn_sv_p      sv_p       sv_n       vss        vss        sg13_hv_nmos w=1u l=4u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
Xp_sv_p      sv_p       sv_p       vdd        vdd        sg13_hv_pmos w=6u l=12u ng=1 ad=2.04p as=2.04p pd=12.68u ps=12.68u
* Common-mode servo
* ----------------------------------------------------------------------------

* The N groups are drawn 7.5 % short and a trim device in each makes up the
* rest, so the servo can move both pins either way by about 5 uA. The trim's
* gate is held at the level of a replica trim while the outputs are muted,
* because the servo would otherwise wind up while the biases come up.
Xn_outp_t    outp_nx    trim       outp_ns    vss        sg13_hv_nmos w=2u l=2u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
Xn_outn_t    outn_nx    trim       outn_ns    vss        sg13_hv_nmos w=2u l=2u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
Xn_trim_rst  trim       mute       trim_r     vss        sg13_hv_nmos w=1u l=0.5u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* replica, a pb copy of about 5 uA into a trim device over 21 kohm, whose
* source then sits where a group's does
XRp_trim_r   vdd        trim_ps    vss        rppd w=1u l=81.3u
Xp_trim_r    trim_r     pb         trim_ps    vdd        sg13_hv_pmos w=1u l=1u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
Xn_trim_r    trim_r     trim_r     trim_ns    vss        sg13_hv_nmos w=2u l=2u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XRn_trim_r   trim_ns    vss        vss        rppd w=1u l=81.3u
Xservo       vdd vss outp_ps outp_ns outn_ps outn_ns trim vbpc shaqo_servo_cm

* ----------------------------------------------------------------------------
* Output mute
* ----------------------------------------------------------------------------

* While mute is high each output leaves its pin and runs into det, which the
* loop's rectifier holds near the pins' level, so the pins carry nothing while
* the biases come up. The halves of each output never stop, so the pin gets
* back only their difference when the mute ends, whichever gate moves first.
Xn_outp_on   outp_i     mute_n     out_p      vss        sg13_hv_nmos w=4u l=0.5u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
Xp_outp_on   outp_i     mute       out_p      vdd        sg13_hv_pmos w=8u l=0.5u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u
Xn_outp_off  outp_i     mute       det        vss        sg13_hv_nmos w=2u l=0.5u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
Xp_outp_off  outp_i     mute_n     det        vdd        sg13_hv_pmos w=4u l=0.5u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
Xn_outn_on   outn_i     mute_n     out_n      vss        sg13_hv_nmos w=4u l=0.5u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
Xp_outn_on   outn_i     mute       out_n      vdd        sg13_hv_pmos w=8u l=0.5u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u
Xn_outn_off  outn_i     mute       det        vss        sg13_hv_nmos w=2u l=0.5u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
Xp_outn_off  outn_i     mute_n     det        vdd        sg13_hv_pmos w=4u l=0.5u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u

.ends shaqo_copy

* ----------------------------------------------------------------------------
* Q-side copy stage, for the follower
* ----------------------------------------------------------------------------

* The same stage. In the drawn core the I path lags its node by 1.2 deg to
* 1.9 deg more than the Q path (core_ac bench, extracted core of cc5d3be,
* three corners), and the loop leaves a phase error of 0.39 deg to 0.83 deg
* with no trim on either side (osc bench, CI run of 7e6feea), so neither
* takes one.
.subckt shaqo_copy_q vdd vss pos_p neg_n out_p out_n det vbnc vbpc mute mute_n
Xstage       vdd vss pos_p neg_n out_p out_n det vbnc vbpc mute mute_n shaqo_copy
.ends shaqo_copy_q
