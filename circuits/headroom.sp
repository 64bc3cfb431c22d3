* ----------------------------------------------------------------------------
* headroom.sp  supply headroom detector for the hold
* ----------------------------------------------------------------------------

.subckt shaqo_headroom vdd vss ihr vcm pd ok

* ============================================================================
* Bias
* ============================================================================

* ihr is 4 output fingers against the 17 of Ib1, so 2.825u/2u fingers carry
* it at the current density of the follower's feed fingers. The NMOS units
* are 1u/8u so that they stay in strong inversion down to code 1, where a
* 2u/2u unit would mismatch by about 9 % (one sigma).
XPin      ihr          ihr          vdd          vdd          sg13_hv_pmos w=11.3u l=2u ng=4
+ ad=2.147p as=2.9945p pd=12.82u ps=19.07u
XPsink    sink_gate    ihr          vdd          vdd          sg13_hv_pmos w=5.65u l=2u ng=2
+ ad=1.0735p as=1.921p pd=6.41u ps=12.66u
XNsink    sink_gate    sink_gate    vss          vss          sg13_hv_nmos w=2u l=8u ng=2
+ ad=0.38p as=0.68p pd=2.76u ps=5.36u

* one unit at the density of a gm1 tail finger (4u/1.5u at Ib2/4)
XNtail    tail_gate    sink_gate    vss          vss          sg13_hv_nmos w=1u l=8u ng=1
+ ad=0.34p as=0.34p pd=2.68u ps=2.68u
XPtail    tail_gate    tail_gate    vdd          vdd          sg13_hv_pmos w=1.23u l=3u ng=1
+ ad=0.4182p as=0.4182p pd=3.14u ps=3.14u

* ============================================================================
* Follower feed replica
* ============================================================================

* The feed copy could source three units and is sunk two, so it sits in
* triode at the Vds where it gives two thirds of its saturated current. The
* M1 copy runs at M1's density, 4 um long for matching, and its width puts
* the trip at code 15, ss_cold, near 2.94 V.
XPfeed    feed_drain   ihr          vdd          vdd          sg13_hv_pmos w=8.475u l=2u ng=3
+ ad=2.034p as=2.034p pd=12.74u ps=12.74u
XNm1      feed_drain   feed_drain   feed_source  vss          sg13_hv_nmos w=1.4u l=4u ng=1
+ ad=0.476p as=0.476p pd=3.48u ps=3.48u
XNfeed    feed_source  sink_gate    vss          vss          sg13_hv_nmos w=2u l=8u ng=2
+ ad=0.38p as=0.68p pd=2.76u ps=5.36u

* a small extra sink while fail is high, for about 30 mV of hysteresis
XSfeed    feed_source  fail         feed_extra   vss          sg13_hv_nmos w=1u l=0.5u ng=1
+ ad=0.34p as=0.34p pd=2.68u ps=2.68u
XNfextra  feed_extra   sink_gate    vss          vss          sg13_hv_nmos w=0.3u l=20u ng=1
+ ad=0.102p as=0.102p pd=1.28u ps=1.28u

* ============================================================================
* gm1 tail replica
* ============================================================================

* The pair copy has its gate at vcm and its well on its source, like XM1
* with n1 high, at 1.2 times its density. tail_out falls once the tail copy,
* in triode like the feed copy, can no longer pass two units.
XPrep     tail_drain   tail_gate    vdd          vdd          sg13_hv_pmos w=3.69u l=3u ng=3
+ ad=0.8856p as=0.8856p pd=6.36u ps=6.36u
XPpair    tail_out     vcm          tail_drain   tail_drain   sg13_hv_pmos w=1u l=2u ng=1
+ ad=0.34p as=0.34p pd=2.68u ps=2.68u
XNrep     tail_out     sink_gate    vss          vss          sg13_hv_nmos w=2u l=8u ng=2
+ ad=0.38p as=0.68p pd=2.76u ps=5.36u

* hysteresis
XStail    tail_out     fail         tail_extra   vss          sg13_hv_nmos w=1u l=0.5u ng=1
+ ad=0.34p as=0.34p pd=2.68u ps=2.68u
XNtextra  tail_extra   sink_gate    vss          vss          sg13_hv_nmos w=0.3u l=20u ng=1
+ ad=0.102p as=0.102p pd=1.28u ps=1.28u

* ============================================================================
* Feed comparator
* ============================================================================

* pair against vcm
XPcomp    compare_tail ihr          vdd          vdd          sg13_hv_pmos w=5.65u l=2u ng=2
+ ad=1.0735p as=1.921p pd=6.41u ps=12.66u
XPleft    compare_diode feed_source compare_tail compare_tail sg13_hv_pmos w=4u l=1u ng=1
+ ad=1.36p as=1.36p pd=8.68u ps=8.68u
XPright   feed_out     vcm          compare_tail compare_tail sg13_hv_pmos w=4u l=1u ng=1
+ ad=1.36p as=1.36p pd=8.68u ps=8.68u
XNleft    compare_diode compare_diode vss        vss          sg13_hv_nmos w=1u l=8u ng=1
+ ad=0.34p as=0.34p pd=2.68u ps=2.68u
XNright   feed_out     compare_diode vss         vss          sg13_hv_nmos w=1u l=8u ng=1
+ ad=0.34p as=0.34p pd=2.68u ps=2.68u
* pulls feed_out low once the comparator tail runs out at a low supply
XNfloor   feed_out     sink_gate    vss          vss          sg13_hv_nmos w=0.3u l=20u ng=1
+ ad=0.102p as=0.102p pd=1.28u ps=1.28u

* ============================================================================
* Fail flag and output
* ============================================================================

* fail, high when either replica runs short
XPfail    fail         ihr          vdd          vdd          sg13_hv_pmos w=5.65u l=2u ng=2
+ ad=1.0735p as=1.921p pd=6.41u ps=12.66u
XNfailf   fail         feed_out     fail_stack   vss          sg13_hv_nmos w=1u l=0.5u ng=1
+ ad=0.34p as=0.34p pd=2.68u ps=2.68u
XNfailt   fail_stack   tail_out     vss          vss          sg13_hv_nmos w=1u l=0.5u ng=1
+ ad=0.34p as=0.34p pd=2.68u ps=2.68u

* output buffer
XPo1      ok_pre       fail         vdd          vdd          sg13_hv_pmos w=1u l=0.5u ng=1
+ ad=0.34p as=0.34p pd=2.68u ps=2.68u
XNo1      ok_pre       fail         vss          vss          sg13_hv_nmos w=0.5u l=0.5u ng=1
+ ad=0.17p as=0.17p pd=1.68u ps=1.68u
XPo2      fail_pre     ok_pre       vdd          vdd          sg13_hv_pmos w=1u l=0.5u ng=1
+ ad=0.34p as=0.34p pd=2.68u ps=2.68u
XNo2      fail_pre     ok_pre       vss          vss          sg13_hv_nmos w=0.5u l=0.5u ng=1
+ ad=0.17p as=0.17p pd=1.68u ps=1.68u
XPo3      ok           fail_pre     vdd          vdd          sg13_hv_pmos w=2u l=0.5u ng=1
+ ad=0.68p as=0.68p pd=4.68u ps=4.68u
XNo3      ok           fail_pre     vss          vss          sg13_hv_nmos w=1u l=0.5u ng=1
+ ad=0.34p as=0.34p pd=2.68u ps=2.68u

* ============================================================================
* Bias presence
* ============================================================================

* Every current above scales with ihr, so none can tell a small ihr from
* none. The 200 um PMOS stack sources a fixed 0.15 uA, which the presence
* sink overcomes from code 1 up. Without ihr it pulls unbiased to vdd, and
* the capacitor to vdd holds unbiased high while the supply ramps up.
XPweak1   weak_1       vss          vdd          vdd          sg13_hv_pmos w=0.3u l=50u ng=1
+ ad=0.102p as=0.102p pd=1.28u ps=1.28u
XPweak2   weak_2       vss          weak_1       vdd          sg13_hv_pmos w=0.3u l=50u ng=1
+ ad=0.102p as=0.102p pd=1.28u ps=1.28u
XPweak3   weak_3       vss          weak_2       vdd          sg13_hv_pmos w=0.3u l=50u ng=1
+ ad=0.102p as=0.102p pd=1.28u ps=1.28u
XPweak4   unbiased     vss          weak_3       vdd          sg13_hv_pmos w=0.3u l=50u ng=1
+ ad=0.102p as=0.102p pd=1.28u ps=1.28u
XNpres    unbiased     sink_gate    vss          vss          sg13_hv_nmos w=2.5u l=2u ng=1
+ ad=0.85p as=0.85p pd=5.68u ps=5.68u
XCunb     vdd          unbiased     cap_cmim w=4u l=4u

* inverted flag
XPbias    biased       unbiased     vdd          vdd          sg13_hv_pmos w=1u l=0.5u ng=1
+ ad=0.34p as=0.34p pd=2.68u ps=2.68u
XNbias    biased       unbiased     vss          vss          sg13_hv_nmos w=0.5u l=0.5u ng=1
+ ad=0.17p as=0.17p pd=1.68u ps=1.68u

* without bias, hold both replica outputs low and fail high, so that no
* gate is left floating
XNclampf  feed_out     unbiased     vss          vss          sg13_hv_nmos w=0.5u l=0.5u ng=1
+ ad=0.17p as=0.17p pd=1.68u ps=1.68u
XNclampt  tail_out     unbiased     vss          vss          sg13_hv_nmos w=0.5u l=0.5u ng=1
+ ad=0.17p as=0.17p pd=1.68u ps=1.68u
XPclamp   fail         biased       vdd          vdd          sg13_hv_pmos w=1u l=0.5u ng=1
+ ad=0.34p as=0.34p pd=2.68u ps=2.68u
* At power-down the sink line is taken to vss and the tail unit's diode to
* vdd. Left floating, each decays through its own subthreshold current for
* microseconds, and the presence node hangs between the rails, so the block
* drew 0.76 uA 3 us after code 0 at ff_hot.
XPtgate   tail_gate    biased       vdd          vdd          sg13_hv_pmos w=1u l=0.5u ng=1
+ ad=0.34p as=0.34p pd=2.68u ps=2.68u
XNpdsink  sink_gate    pd           vss          vss          sg13_hv_nmos w=1u l=0.5u ng=1
+ ad=0.34p as=0.34p pd=2.68u ps=2.68u

* ============================================================================
* Wire loads
* ============================================================================

Xcw_ihr           ihr           vss cparasitic c=3f
Xcw_sink_gate     sink_gate     vss cparasitic c=4f
Xcw_tail_gate     tail_gate     vss cparasitic c=1f
Xcw_feed_drain    feed_drain    vss cparasitic c=1f
Xcw_feed_source   feed_source   vss cparasitic c=2f
Xcw_feed_extra    feed_extra    vss cparasitic c=1f
Xcw_tail_drain    tail_drain    vss cparasitic c=1f
Xcw_tail_out      tail_out      vss cparasitic c=2f
Xcw_tail_extra    tail_extra    vss cparasitic c=1f
Xcw_compare_tail  compare_tail  vss cparasitic c=1f
Xcw_compare_diode compare_diode vss cparasitic c=1f
Xcw_feed_out      feed_out      vss cparasitic c=2f
Xcw_fail          fail          vss cparasitic c=2f
Xcw_fail_stack    fail_stack    vss cparasitic c=1f
Xcw_ok_pre        ok_pre        vss cparasitic c=1f
Xcw_fail_pre      fail_pre      vss cparasitic c=1f
Xcw_ok            ok            vss cparasitic c=2f
Xcw_unbiased      unbiased      vss cparasitic c=1f
Xcw_biased        biased        vss cparasitic c=1f

.ends shaqo_headroom
