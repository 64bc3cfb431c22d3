* ----------------------------------------------------------------------------
* copy.sp  class-A output copies of a split signal current
* ----------------------------------------------------------------------------

.include servo.sp

.subckt shaqo_copy vdd vss pos_p neg_n out_p out_n det vbnc vbpc mute mute_n
+ pd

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
Xn_det       det_nx     neg_n      det_ns     vss        sg13_hv_nmos w=4u l=0.45u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u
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
* Differential-mode servo
* ----------------------------------------------------------------------------

* The feed's imbalance leaves out_p and out_n with DC of opposite signs, four
* times that of the feed. A sink on pos_p, degenerated by 24 kohm, takes
* about what a fixed source gives it, so the servo moves the feed either way
* by about as much as the source gives, which grows with the code. Its gate is
* held at a replica's level while the outputs are muted. With 48 kohm the
* replica's level came within 0.2 V of the servo's top at code 13, ss and
* 125 C, and the I pins kept 10 uA of DC there (osc bench, ss_cold at 125 C).
Xp_feed      pos_p      vbpc       vdd        vdd        sg13_hv_pmos w=2u l=2u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
Xn_feed_t    pos_p      trim_d     feed_s     vss        sg13_hv_nmos w=2u l=1u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XRn_feeda    feed_s     feed_m     vss        rppd w=0.5u l=23u
XRn_feedb    feed_m     vss        vss        rppd w=0.5u l=23u
Xn_feed_rst  trim_d     mute       feed_r     vss        sg13_hv_nmos w=1u l=0.5u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* the same source and sink on neg_n at the replica's level, so that both
* inputs carry the same load and the halves of each output stay alike
Xp_feed_n    neg_n      vbpc       vdd        vdd        sg13_hv_pmos w=2u l=2u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
Xn_feed_n    neg_n      feed_r     feed_ns    vss        sg13_hv_nmos w=2u l=1u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XRn_feedna   feed_ns    feed_nm    vss        rppd w=0.5u l=23u
XRn_feednb   feed_nm    vss        vss        rppd w=0.5u l=23u

* replica of the fixed source into the sink
Xp_feed_r    feed_r     vbpc       vdd        vdd        sg13_hv_pmos w=2u l=2u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
Xn_feed_r    feed_r     feed_r     feed_rs    vss        sg13_hv_nmos w=2u l=1u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XRn_feedra   feed_rs    feed_rm    vss        rppd w=0.5u l=23u
XRn_feedrb   feed_rm    vss        vss        rppd w=0.5u l=23u
Xservo_dm    vdd vss outp_ps outp_ns outn_ps outn_ns trim_d vbpc pd shaqo_servo_dm

* ----------------------------------------------------------------------------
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
XRp_trima    vdd        trim_pm    vss        rppd w=1u l=40.65u
XRp_trimb    trim_pm    trim_ps    vss        rppd w=1u l=40.65u
Xp_trim_r    trim_r     pb         trim_ps    vdd        sg13_hv_pmos w=1u l=1u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
Xn_trim_r    trim_r     trim_r     trim_ns    vss        sg13_hv_nmos w=2u l=2u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XRn_trima    trim_ns    trim_nm    vss        rppd w=1u l=40.65u
XRn_trimb    trim_nm    vss        vss        rppd w=1u l=40.65u
Xservo_cm    vdd vss outp_ps outp_ns outn_ps outn_ns trim vbpc pd shaqo_servo_cm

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
+ pd
Xstage       vdd vss pos_p neg_n out_p out_n det vbnc vbpc mute mute_n pd
+ shaqo_copy
.ends shaqo_copy_q
