* ----------------------------------------------------------------------------
* copy.sp  class-A output copies of a split signal current
* ----------------------------------------------------------------------------

.subckt shaqo_copy vdd vss pos_p neg_n out_p out_n det vbnc vbpc

* ----------------------------------------------------------------------------
* Inputs
* ----------------------------------------------------------------------------

* pos_p input diode, low-voltage cascode
* Unit PMOS 4u/0.4u runs at 17 uA with Vov about 0.3 V, so five unit gates keep
* the pole near 500 MHz. The cascode is twice as wide to leave the mirror 0.5 V.
Xp_pos_ref   pos_px     pos_p  vdd        vdd        sg13_hv_pmos w=4u l=0.4u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
Xp_pos_rcas  pos_p      vbpc   pos_px     pos_px     sg13_hv_pmos w=8u l=0.4u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u

* neg_n input diode, low-voltage cascode
* Unit NMOS 2u/0.45u at 17 uA. The NMOS cascodes are long because their drains
* sit 0.7 V apart between input and output, which at minimum length shifts the
* mirror drains enough to add 0.5 % of gain.
Xn_neg_ref   neg_nx     neg_n  vss        vss        sg13_hv_nmos w=2u l=0.45u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
Xn_neg_rcas  neg_n      vbnc   neg_nx     vss        sg13_hv_nmos w=8u l=0.9u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u

* ----------------------------------------------------------------------------
* Direct outputs
* ----------------------------------------------------------------------------

* out_p, two units each side
Xp_outp      outp_px    pos_p  vdd        vdd        sg13_hv_pmos w=8u l=0.4u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u
Xp_outp_cas  out_p      vbpc   outp_px    outp_px    sg13_hv_pmos w=16u l=0.4u ng=4 ad=3.04p as=4.24p pd=17.52u ps=26.12u
Xn_outp      outp_nx    neg_n  vss        vss        sg13_hv_nmos w=4u l=0.45u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u
Xn_outp_cas  out_p      vbnc   outp_nx    vss        sg13_hv_nmos w=16u l=0.9u ng=4 ad=3.04p as=4.24p pd=17.52u ps=26.12u

* det, one unit each side
Xp_det       det_px     pos_p  vdd        vdd        sg13_hv_pmos w=4u l=0.4u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
Xp_det_cas   det        vbpc   det_px     det_px     sg13_hv_pmos w=8u l=0.4u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u
Xn_det       det_nx     neg_n  vss        vss        sg13_hv_nmos w=2u l=0.45u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
Xn_det_cas   det        vbnc   det_nx     vss        sg13_hv_nmos w=8u l=0.9u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u

* ----------------------------------------------------------------------------
* Cross stage for out_n
* ----------------------------------------------------------------------------

* pos half to an NMOS diode, neg half to a PMOS diode
Xp_cross     cross_px   pos_p  vdd        vdd        sg13_hv_pmos w=4u l=0.4u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
Xp_cross_cas pos_n      vbpc   cross_px   cross_px   sg13_hv_pmos w=8u l=0.4u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u
Xn_cross     cross_nx   neg_n  vss        vss        sg13_hv_nmos w=2u l=0.45u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
Xn_cross_cas neg_p      vbnc   cross_nx   vss        sg13_hv_nmos w=8u l=0.9u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u

Xn_pos_ref   pos_nx     pos_n  vss        vss        sg13_hv_nmos w=2u l=0.45u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
Xn_pos_rcas  pos_n      vbnc   pos_nx     vss        sg13_hv_nmos w=8u l=0.9u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u
Xp_neg_ref   neg_px     neg_p  vdd        vdd        sg13_hv_pmos w=4u l=0.4u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
Xp_neg_rcas  neg_p      vbpc   neg_px     neg_px     sg13_hv_pmos w=8u l=0.4u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u

* out_n, two units each side
Xp_outn      outn_px    neg_p  vdd        vdd        sg13_hv_pmos w=8u l=0.4u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u
Xp_outn_cas  out_n      vbpc   outn_px    outn_px    sg13_hv_pmos w=16u l=0.4u ng=4 ad=3.04p as=4.24p pd=17.52u ps=26.12u
Xn_outn      outn_nx    pos_n  vss        vss        sg13_hv_nmos w=4u l=0.45u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u
Xn_outn_cas  out_n      vbnc   outn_nx    vss        sg13_hv_nmos w=16u l=0.9u ng=4 ad=3.04p as=4.24p pd=17.52u ps=26.12u

* ----------------------------------------------------------------------------
* Wire loads
* ----------------------------------------------------------------------------

Xcw_pos_px   pos_px     vss    cparasitic c=2f
Xcw_neg_nx   neg_nx     vss    cparasitic c=2f
Xcw_outp_px  outp_px    vss    cparasitic c=2f
Xcw_outp_nx  outp_nx    vss    cparasitic c=2f
Xcw_det_px   det_px     vss    cparasitic c=2f
Xcw_det_nx   det_nx     vss    cparasitic c=2f
Xcw_cross_px cross_px   vss    cparasitic c=2f
Xcw_cross_nx cross_nx   vss    cparasitic c=2f
Xcw_pos_n    pos_n      vss    cparasitic c=4f
Xcw_pos_nx   pos_nx     vss    cparasitic c=2f
Xcw_neg_p    neg_p      vss    cparasitic c=4f
Xcw_neg_px   neg_px     vss    cparasitic c=2f
Xcw_outn_px  outn_px    vss    cparasitic c=2f
Xcw_outn_nx  outn_nx    vss    cparasitic c=2f

.ends shaqo_copy
