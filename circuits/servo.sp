* ----------------------------------------------------------------------------
* servo.sp  common-mode DC servo of a copy stage's pins
* ----------------------------------------------------------------------------

.subckt shaqo_servo_cm vdd vss outp_ps outp_ns outn_ps outn_ns trim vbpc

* The pins' common DC shows only as the top groups' drop against the bottom
* groups', across the rails. Four matched PMOS diodes join both pins' top
* and bottom degeneration nodes at one middle node, which then sits at the
* mean of the four, and four more split vdd. The middles differ by half the
* common DC times a group's resistance, with MOS matching alone between
* them. The pins' signal reaches the sense node in opposite phase from out_p
* and out_n and from the top and the bottom, so it cancels there.

* ----------------------------------------------------------------------------
* Dividers
* ----------------------------------------------------------------------------

* 200 um2 each for about 0.3 mV, near 4 uA, so that both middles settle
* within 0.2 us of the bias steps. Both are four devices, so the steps reach
* them alike.
Xp_mta       mid        mid        vdd        vdd        sg13_hv_pmos w=8u l=25u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u
Xp_mtb       mid        mid        vdd        vdd        sg13_hv_pmos w=8u l=25u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u
Xp_mba       vss        vss        mid        mid        sg13_hv_pmos w=8u l=25u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u
Xp_mbb       vss        vss        mid        mid        sg13_hv_pmos w=8u l=25u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u
Xp_pt        sense      sense      outp_ps    outp_ps    sg13_hv_pmos w=8u l=25u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u
Xp_nt        sense      sense      outn_ps    outn_ps    sg13_hv_pmos w=8u l=25u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u
Xp_pb        outp_ns    outp_ns    sense      sense      sg13_hv_pmos w=8u l=25u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u
Xp_nb        outn_ns    outn_ns    sense      sense      sg13_hv_pmos w=8u l=25u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u

* ----------------------------------------------------------------------------
* Integrator
* ----------------------------------------------------------------------------

* weak-inversion inputs of 320 um2 for gm and match, short loads so that
* the mirror settles within the hold
Xp_tail      tail       vbpc       vdd        vdd        sg13_hv_pmos w=2u l=8u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
Xp_in        trim       sense      tail       tail       sg13_hv_pmos w=40u l=8u ng=4 ad=7.6p as=10.6p pd=41.52u ps=62.12u
Xp_ref       load       mid        tail       tail       sg13_hv_pmos w=40u l=8u ng=4 ad=7.6p as=10.6p pd=41.52u ps=62.12u
Xn_load      load       load       vss        vss        sg13_hv_nmos w=2u l=20u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
Xn_out       trim       load       vss        vss        sg13_hv_nmos w=2u l=20u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XCint        trim       vss        cap_cmim w=10u l=10u

.ends shaqo_servo_cm
