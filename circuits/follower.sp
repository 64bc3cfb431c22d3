* ----------------------------------------------------------------------------
* follower.sp  f-terminal follower with z, zc and Q copies
* ----------------------------------------------------------------------------

.subckt shaqo_follower vdd vss f z1 z2 zc q_p q_n idet_q ib1 vcm vbnc vbpc

* ----------------------------------------------------------------------------
* Bias
* ----------------------------------------------------------------------------

* ib1 input, 4:3 feeds to the string and to the sink's diode (11.3 uA at
* code 6). The fingers are 2 um long, so that the feeds hold their ratio to
* Ib1 within 1 % over the codes although their drains sit up to 0.6 V apart.
Xp_ib_ref    ib1        ib1    vdd        vdd        sg13_hv_pmos w=48u l=2u ng=3 ad=11.52p as=11.52p pd=65.44u ps=65.44u
Xp_ib_feed   gate_n     ib1    vdd        vdd        sg13_hv_pmos w=64u l=2u ng=4 ad=12.16p as=16.96p pd=65.52u ps=98.12u
Xp_ib_sink   sink_s     ib1    vdd        vdd        sg13_hv_pmos w=64u l=2u ng=4 ad=12.16p as=16.96p pd=65.52u ps=98.12u
* cascode from vcm holds the sink feed's drain near gate_n
Xp_ib_sink_c sink_d     vcm    sink_s     sink_s     sg13_hv_pmos w=16u l=2u ng=2 ad=3.04p as=5.44p pd=16.76u ps=33.36u

* plain sink of the string, 4 um long for the same reason
Xn_sink_ref  sink_d     sink_d vss        vss        sg13_hv_nmos w=32u l=4u ng=4 ad=6.08p as=8.48p pd=33.52u ps=50.12u
Xn_sink      gate_p     sink_d vss        vss        sg13_hv_nmos w=32u l=4u ng=4 ad=6.08p as=8.48p pd=33.52u ps=50.12u

* ----------------------------------------------------------------------------
* Translinear loop M1 to M4
* ----------------------------------------------------------------------------

* M1 and M2 are diodes from vcm, copies of M3 and M4 at the same source and
* bulk voltages, so the quiescent current of M3 and M4 tracks Ib1 at every
* corner. vcm takes only the difference of the two feeds.
Xn_m1        gate_n     gate_n vcm        vss        sg13_hv_nmos w=4u l=1u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u
Xp_m2        gate_p     gate_p vcm        vcm        sg13_hv_pmos w=7u l=0.5u ng=1 ad=2.38p as=2.38p pd=14.68u ps=14.68u

* Output pair. M4 is one 7u/0.5u finger at the current density of the gm1
* pair, and M3 is sized for the same gm/Id, so gmf follows gm1 over codes and
* temperature. M3 is only 1 um long, because a 3 um M3 lags zc by 5.5 deg at
* 10 MHz. Its drain then sits up to 0.5 V from M1's and costs up to 5 % of
* quiescent current at the ends of the code range.
Xn_m3        top        gate_n f          vss        sg13_hv_nmos w=4u l=1u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u
Xp_m4        bot        gate_p f          f          sg13_hv_pmos w=7u l=0.5u ng=1 ad=2.38p as=2.38p pd=14.68u ps=14.68u

* ----------------------------------------------------------------------------
* First mirror stage (I3 at top, I4 at bot)
* ----------------------------------------------------------------------------

* top diode, PMOS unit 4u/0.4u with low-voltage cascode
Xp_top_ref   top_x      top    vdd        vdd        sg13_hv_pmos w=4u l=0.4u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
Xp_top_rcas  top        vbpc   top_x      top_x      sg13_hv_pmos w=8u l=0.4u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u

* bot diode, NMOS unit 2u/0.45u with long cascode
Xn_bot_ref   bot_x      bot    vss        vss        sg13_hv_nmos w=2u l=0.45u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
Xn_bot_rcas  bot        vbnc   bot_x      vss        sg13_hv_nmos w=8u l=0.9u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u

* top copies: cross, z1, copy stage
Xp_top_cr    top_cr_x   top    vdd        vdd        sg13_hv_pmos w=4u l=0.4u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
Xp_top_cr_c  cross_n    vbpc   top_cr_x   top_cr_x   sg13_hv_pmos w=8u l=0.4u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u
Xp_top_z1    top_z1_x   top    vdd        vdd        sg13_hv_pmos w=4u l=0.4u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
Xp_top_z1_c  z1         vbpc   top_z1_x   top_z1_x   sg13_hv_pmos w=8u l=0.4u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u
Xp_top_cp    top_cp_x   top    vdd        vdd        sg13_hv_pmos w=4u l=0.4u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
Xp_top_cp_c  copy_neg   vbpc   top_cp_x   top_cp_x   sg13_hv_pmos w=8u l=0.4u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u

* bot copies: cross, z1, copy stage
Xn_bot_cr    bot_cr_x   bot    vss        vss        sg13_hv_nmos w=2u l=0.45u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
Xn_bot_cr_c  cross_p    vbnc   bot_cr_x   vss        sg13_hv_nmos w=8u l=0.9u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u
Xn_bot_z1    bot_z1_x   bot    vss        vss        sg13_hv_nmos w=2u l=0.45u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
Xn_bot_z1_c  z1         vbnc   bot_z1_x   vss        sg13_hv_nmos w=8u l=0.9u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u
Xn_bot_cp    bot_cp_x   bot    vss        vss        sg13_hv_nmos w=2u l=0.45u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
Xn_bot_cp_c  copy_pos   vbnc   bot_cp_x   vss        sg13_hv_nmos w=8u l=0.9u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u

* ----------------------------------------------------------------------------
* Cross stage for zc and z2 (I3 at cross_n, I4 at cross_p)
* ----------------------------------------------------------------------------

* These two nodes carry only their reference, zc and z2, to keep zc fast.
Xn_crn_ref   crn_x      cross_n vss       vss        sg13_hv_nmos w=2u l=0.45u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
Xn_crn_rcas  cross_n    vbnc   crn_x      vss        sg13_hv_nmos w=8u l=0.9u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u
Xp_crp_ref   crp_x      cross_p vdd       vdd        sg13_hv_pmos w=4u l=0.4u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
Xp_crp_rcas  cross_p    vbpc   crp_x      crp_x      sg13_hv_pmos w=8u l=0.4u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u

* zc
Xp_zc        zc_px      cross_p vdd       vdd        sg13_hv_pmos w=4u l=0.4u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
Xp_zc_c      zc         vbpc   zc_px      zc_px      sg13_hv_pmos w=8u l=0.4u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u
Xn_zc        zc_nx      cross_n vss       vss        sg13_hv_nmos w=2u l=0.45u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
Xn_zc_c      zc         vbnc   zc_nx      vss        sg13_hv_nmos w=8u l=0.9u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u

* z2
Xp_z2        z2_px      cross_p vdd       vdd        sg13_hv_pmos w=4u l=0.4u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
Xp_z2_c      z2         vbpc   z2_px      z2_px      sg13_hv_pmos w=8u l=0.4u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u
Xn_z2        z2_nx      cross_n vss       vss        sg13_hv_nmos w=2u l=0.45u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
Xn_z2_c      z2         vbnc   z2_nx      vss        sg13_hv_nmos w=8u l=0.9u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u

* ----------------------------------------------------------------------------
* Q and detector outputs
* ----------------------------------------------------------------------------

Xcopy        vdd vss copy_pos copy_neg q_p q_n idet_q vbnc vbpc shaqo_copy

* ----------------------------------------------------------------------------
* Wire loads
* ----------------------------------------------------------------------------

Xcw_gate_n   gate_n     vss    cparasitic c=3f
Xcw_gate_p   gate_p     vss    cparasitic c=3f
Xcw_sink_s   sink_s     vss    cparasitic c=2f
Xcw_sink_d   sink_d     vss    cparasitic c=2f
Xcw_top      top        vss    cparasitic c=4f
Xcw_top_x    top_x      vss    cparasitic c=1f
Xcw_bot      bot        vss    cparasitic c=4f
Xcw_bot_x    bot_x      vss    cparasitic c=1f
Xcw_top_cr_x top_cr_x   vss    cparasitic c=1f
Xcw_top_z1_x top_z1_x   vss    cparasitic c=1f
Xcw_top_cp_x top_cp_x   vss    cparasitic c=1f
Xcw_bot_cr_x bot_cr_x   vss    cparasitic c=1f
Xcw_bot_z1_x bot_z1_x   vss    cparasitic c=1f
Xcw_bot_cp_x bot_cp_x   vss    cparasitic c=1f
Xcw_cross_n  cross_n    vss    cparasitic c=3f
Xcw_crn_x    crn_x      vss    cparasitic c=1f
Xcw_cross_p  cross_p    vss    cparasitic c=3f
Xcw_crp_x    crp_x      vss    cparasitic c=1f
Xcw_zc_px    zc_px      vss    cparasitic c=1f
Xcw_zc_nx    zc_nx      vss    cparasitic c=1f
Xcw_z2_px    z2_px      vss    cparasitic c=1f
Xcw_z2_nx    z2_nx      vss    cparasitic c=1f
Xcw_copy_pos copy_pos   vss    cparasitic c=5f
Xcw_copy_neg copy_neg   vss    cparasitic c=5f

.ends shaqo_follower
