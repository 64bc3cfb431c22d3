* ----------------------------------------------------------------------------
* mode.sp  code-0 power-down and hold request
* ----------------------------------------------------------------------------

.subckt shaqo_mode vdd vss scale3 scale2 scale1 scale0 ok pd arm

* ============================================================================
* Code 0
* ============================================================================

* NOR of the scale pins
XPz3      z3      scale3  vdd     vdd     sg13_hv_pmos w=2u l=0.5u ng=1
+ ad=0.68p as=0.68p pd=4.68u ps=4.68u
XPz2      z2      scale2  z3      vdd     sg13_hv_pmos w=2u l=0.5u ng=1
+ ad=0.68p as=0.68p pd=4.68u ps=4.68u
XPz1      z1      scale1  z2      vdd     sg13_hv_pmos w=2u l=0.5u ng=1
+ ad=0.68p as=0.68p pd=4.68u ps=4.68u
XPz0      zero    scale0  z1      vdd     sg13_hv_pmos w=2u l=0.5u ng=1
+ ad=0.68p as=0.68p pd=4.68u ps=4.68u
XNz3      zero    scale3  vss     vss     sg13_hv_nmos w=0.5u l=0.5u ng=1
+ ad=0.17p as=0.17p pd=1.68u ps=1.68u
XNz2      zero    scale2  vss     vss     sg13_hv_nmos w=0.5u l=0.5u ng=1
+ ad=0.17p as=0.17p pd=1.68u ps=1.68u
XNz1      zero    scale1  vss     vss     sg13_hv_nmos w=0.5u l=0.5u ng=1
+ ad=0.17p as=0.17p pd=1.68u ps=1.68u
XNz0      zero    scale0  vss     vss     sg13_hv_nmos w=0.5u l=0.5u ng=1
+ ad=0.17p as=0.17p pd=1.68u ps=1.68u

* Deglitch. A code change whose bits pass through 0000 for a few ns must not
* power the IP down, so the NOR output charges 200 kohm and 0.5 pF, about
* 100 ns, before the Schmitt trigger reads it.
XRz       zero    zf      vss     rppd w=0.5u l=385u
XCz       zf      vss     cap_cmim w=16u l=16u

* Schmitt trigger
XPs1      sp      zf      vdd     vdd     sg13_hv_pmos w=1u l=0.5u ng=1
+ ad=0.34p as=0.34p pd=2.68u ps=2.68u
XPs2      pd_n    zf      sp      vdd     sg13_hv_pmos w=1u l=0.5u ng=1
+ ad=0.34p as=0.34p pd=2.68u ps=2.68u
XPs3      sp      pd_n    vss     vdd     sg13_hv_pmos w=1u l=0.5u ng=1
+ ad=0.34p as=0.34p pd=2.68u ps=2.68u
XNs1      sn      zf      vss     vss     sg13_hv_nmos w=0.5u l=0.5u ng=1
+ ad=0.17p as=0.17p pd=1.68u ps=1.68u
XNs2      pd_n    zf      sn      vss     sg13_hv_nmos w=0.5u l=0.5u ng=1
+ ad=0.17p as=0.17p pd=1.68u ps=1.68u
XNs3      sn      pd_n    vdd     vss     sg13_hv_nmos w=0.5u l=0.5u ng=1
+ ad=0.17p as=0.17p pd=1.68u ps=1.68u

* The bias powers down about 250 ns after the hold request, once the outputs
* are muted, because a bias that collapses first drives every output copy out
* of balance and the pins carry spikes of its full quiescent current.
XRd       pd_n    pdd     vss     rppd w=0.5u l=962u
XCd       pdd     vss     cap_cmim w=16u l=16u
XPd       pd      pdd     vdd     vdd     sg13_hv_pmos w=2u l=0.5u ng=1
+ ad=0.68p as=0.68p pd=4.68u ps=4.68u
XNd       pd      pdd     vss     vss     sg13_hv_nmos w=1u l=0.5u ng=1
+ ad=0.34p as=0.34p pd=2.68u ps=2.68u

* ============================================================================
* Hold request
* ============================================================================

* arm = pd or not ok, which resets the hold timer
XPa1      arm     pd_n    vdd     vdd     sg13_hv_pmos w=1u l=0.5u ng=1
+ ad=0.34p as=0.34p pd=2.68u ps=2.68u
XPa2      arm     ok      vdd     vdd     sg13_hv_pmos w=1u l=0.5u ng=1
+ ad=0.34p as=0.34p pd=2.68u ps=2.68u
XNa1      arm     pd_n    na      vss     sg13_hv_nmos w=1u l=0.5u ng=1
+ ad=0.34p as=0.34p pd=2.68u ps=2.68u
XNa2      na      ok      vss     vss     sg13_hv_nmos w=1u l=0.5u ng=1
+ ad=0.34p as=0.34p pd=2.68u ps=2.68u

* ============================================================================
* Wire loads
* ============================================================================

Xcw_z3     z3      vss     cparasitic c=1f
Xcw_z2     z2      vss     cparasitic c=1f
Xcw_z1     z1      vss     cparasitic c=1f
Xcw_zero   zero    vss     cparasitic c=2f
Xcw_zf     zf      vss     cparasitic c=2f
Xcw_sp     sp      vss     cparasitic c=1f
Xcw_sn     sn      vss     cparasitic c=1f
Xcw_pd_n   pd_n    vss     cparasitic c=2f
Xcw_pdd    pdd     vss     cparasitic c=2f
Xcw_na     na      vss     cparasitic c=1f

.ends shaqo_mode
