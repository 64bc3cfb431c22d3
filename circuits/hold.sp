* ----------------------------------------------------------------------------
* hold.sp  hold switches, output mute and ready pin
* ----------------------------------------------------------------------------

.subckt shaqo_hold vdd vss n1 n2 n3 vcm hold mute mute_n ready

* ----------------------------------------------------------------------------
* Signal node switches
* ----------------------------------------------------------------------------

* The signal nodes start at 0 V while vcm rises only once the bias runs, so
* without these switches the loop wakes with about 1 V on each capacitor and
* bursts at several times its final amplitude. They short each node to vcm
* while hold is high. n2's switch is the widest, because C2 is the largest
* and must follow vcm as it settles.

* gates fall through 100 kohm and 0.5 pF, about 50 ns, so that most of the
* channel charge leaves into vcm
XRg       hold    gate    vss     rppd w=0.5u l=190u
XCg       gate    vss     cap_cmim w=16u l=16u

XSn1      n1      gate    vcm     vss     sg13_hv_nmos w=2u l=0.5u ng=1
+ ad=0.68p as=0.68p pd=4.68u ps=4.68u
XSn2      n2      gate    vcm     vss     sg13_hv_nmos w=8u l=0.5u ng=2
+ ad=1.52p as=2.72p pd=8.76u ps=17.36u
XSn3      n3      gate    vcm     vss     sg13_hv_nmos w=2u l=0.5u ng=1
+ ad=0.68p as=0.68p pd=4.68u ps=4.68u

* ----------------------------------------------------------------------------
* Mute of the output copy stages
* ----------------------------------------------------------------------------

* The mute lines follow the hold through 100 kohm and the switch gates of
* both copy stages, about 70 ns, so that the pins see little of the switches'
* channel charge.
XPm1      run_f   hold    vdd     vdd     sg13_hv_pmos w=1u l=0.5u ng=1
+ ad=0.34p as=0.34p pd=2.68u ps=2.68u
XNm1      run_f   hold    vss     vss     sg13_hv_nmos w=0.5u l=0.5u ng=1
+ ad=0.17p as=0.17p pd=1.68u ps=1.68u
XPm2      hold_f  run_f   vdd     vdd     sg13_hv_pmos w=1u l=0.5u ng=1
+ ad=0.34p as=0.34p pd=2.68u ps=2.68u
XNm2      hold_f  run_f   vss     vss     sg13_hv_nmos w=0.5u l=0.5u ng=1
+ ad=0.17p as=0.17p pd=1.68u ps=1.68u
XRm       hold_f  mute    vss     rppd w=0.5u l=190u
XCm       mute    vss     cap_cmim w=12u l=12u
XRmn      run_f   mute_n  vss     rppd w=0.5u l=190u
XCmn      mute_n  vss     cap_cmim w=12u l=12u

* ----------------------------------------------------------------------------
* ready pin
* ----------------------------------------------------------------------------

* high once the mute has ended; drives a few hundred fF with edges of a few ns
XPr1      rdy_n   run_f   vdd     vdd     sg13_hv_pmos w=1u l=0.5u ng=1
+ ad=0.34p as=0.34p pd=2.68u ps=2.68u
XNr1      rdy_n   run_f   vss     vss     sg13_hv_nmos w=0.5u l=0.5u ng=1
+ ad=0.17p as=0.17p pd=1.68u ps=1.68u
XPr2      ready   rdy_n   vdd     vdd     sg13_hv_pmos w=8u l=0.5u ng=2
+ ad=1.52p as=2.72p pd=8.76u ps=17.36u
XNr2      ready   rdy_n   vss     vss     sg13_hv_nmos w=4u l=0.5u ng=1
+ ad=1.36p as=1.36p pd=8.68u ps=8.68u

* ----------------------------------------------------------------------------
* Wire loads
* ----------------------------------------------------------------------------

Xcw_gate   gate    vss     cparasitic c=2f
Xcw_run_f   run_f   vss    cparasitic c=1f
Xcw_hold_f  hold_f  vss  cparasitic c=1f
Xcw_rdy_n  rdy_n   vss     cparasitic c=1f

.ends shaqo_hold
