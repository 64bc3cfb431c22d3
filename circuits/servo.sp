* ----------------------------------------------------------------------------
* servo.sp  common-mode and differential DC servos of a copy stage's pins
* ----------------------------------------------------------------------------

.subckt shaqo_servo_cm vdd vss outp_ps outp_ns outn_ps outn_ns trim vbpc pd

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

* 100 um2 each for about 0.45 mV, near 2 uA, so that both middles settle
* within 0.2 us of the bias steps. Both are four devices, so the steps reach
* them alike.
Xp_mta       mid        mid        vdd        vdd        sg13_hv_pmos w=4u l=25u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
Xp_mtb       mid        mid        vdd        vdd        sg13_hv_pmos w=4u l=25u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
Xp_mba       vss        vss        mid_b      mid_b      sg13_hv_pmos w=4u l=25u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
Xp_mbb       vss        vss        mid_b      mid_b      sg13_hv_pmos w=4u l=25u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
Xp_pt        sense      sense      outp_ps    outp_ps    sg13_hv_pmos w=4u l=25u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
Xp_nt        sense      sense      outn_ps    outn_ps    sg13_hv_pmos w=4u l=25u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
Xp_pb        outp_ns    outp_ns    sense_b    sense_b    sg13_hv_pmos w=4u l=25u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
Xp_nb        outn_ns    outn_ns    sense_b    sense_b    sg13_hv_pmos w=4u l=25u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u

* Power-down: a switch in the middle of each divider opens at code 0, where
* the dividers would otherwise take about 4 uA each across vdd. Both carry
* the same current at the same levels, so their drops, a few mV as estimated
* from the switch's size and not simulated apart, cancel in the pair; the
* pair reads the upper side of each. Each sits in the well of its upper
* side, as the differential servo's filters do (see there).
Xp_msw       mid        pd         mid_b      mid        sg13_hv_pmos w=8u l=0.5u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u
Xp_ssw       sense      pd         sense_b    sense      sg13_hv_pmos w=8u l=0.5u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u

* ----------------------------------------------------------------------------
* Integrator
* ----------------------------------------------------------------------------

* weak-inversion inputs of 160 um2 for gm and match, short loads so that
* the mirror settles within the hold
Xp_tail      tail       vbpc       vdd        vdd        sg13_hv_pmos w=2u l=8u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
Xp_in        trim       sense      tail       tail       sg13_hv_pmos w=20u l=8u ng=5 ad=3.4p as=4.08p pd=23.4u ps=28.08u
Xp_ref       load       mid        tail       tail       sg13_hv_pmos w=20u l=8u ng=5 ad=3.4p as=4.08p pd=23.4u ps=28.08u
Xn_load      load       load       vss        vss        sg13_hv_nmos w=2u l=20u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
Xn_out       trim       load       vss        vss        sg13_hv_nmos w=2u l=20u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XCint        trim       vss        cap_cmim w=10u l=10u

.ends shaqo_servo_cm

* ----------------------------------------------------------------------------
* Differential-mode servo
* ----------------------------------------------------------------------------

.subckt shaqo_servo_dm vdd vss outp_ps outp_ns outn_ps outn_ns trim vbpc pd

* Each pin's two degeneration nodes are split by a pair of matched diodes, so
* that the two middles differ by the difference of the pins' DC. The middles
* follow the pins' signal, about 35 mV each in opposite phase, through the
* diodes' own capacitance, so each is filtered by a long PMOS in triode
* into 0.3 pF before the pair. Each filter PMOS and switch sits in the well
* of its divider's middle: with the well on vdd the pair's gates floated near
* -0.2 V at 3.0 V, ss and -40 C (servo bench, ss_cold, saved nodes). In its
* own well the filter is 0.31 to 0.34 Mohm at tt, ss_cold and ff_hot, a pole
* near 1.6 MHz; with the well on vdd it was 1.05 Mohm at tt and 2.2 Mohm at
* ss_cold (operating point of the device alone, 1 mV across it).

* ----------------------------------------------------------------------------
* Dividers and filters
* ----------------------------------------------------------------------------

* 100 um2 each for about 0.45 mV, near 2 uA
Xp_pt        xp         xp         outp_ps    outp_ps    sg13_hv_pmos w=4u l=25u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
Xp_pb        outp_ns    outp_ns    xp_b       xp_b       sg13_hv_pmos w=4u l=25u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
Xp_nt        xn         xn         outn_ps    outn_ps    sg13_hv_pmos w=4u l=25u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
Xp_nb        outn_ns    outn_ns    xn_b       xn_b       sg13_hv_pmos w=4u l=25u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u

* the same power-down switches as the common-mode servo's, one a pin
Xp_psw       xp         pd         xp_b       xp         sg13_hv_pmos w=8u l=0.5u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u
Xp_nsw       xn         pd         xn_b       xn         sg13_hv_pmos w=8u l=0.5u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u
Xp_fp        xp         vss        fp         xp         sg13_hv_pmos w=2u l=25u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
Xp_fn        xn         vss        fn         xn         sg13_hv_pmos w=2u l=25u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XCfp         fp         vss        cap_cmim w=14u l=14u
XCfn         fn         vss        cap_cmim w=14u l=14u

* ----------------------------------------------------------------------------
* Integrator
* ----------------------------------------------------------------------------

* trim falls while xp sits below xn, so while out_p carries more than out_n
* The tail sets the loop's speed: 2u/14u with the feed's 24 kohm sink settles
* a 4 uA feed step within about 1.5 us at tt, ss_cold and ff_hot with an
* undershoot near 5 % (servo bench), where 1u/14u with 48 kohm took about
* 5 us.
Xp_tail      tail       vbpc       vdd        vdd        sg13_hv_pmos w=2u l=14u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
Xp_in        trim       fn         tail       tail       sg13_hv_pmos w=20u l=8u ng=5 ad=3.4p as=4.08p pd=23.4u ps=28.08u
Xp_ref       load       fp         tail       tail       sg13_hv_pmos w=20u l=8u ng=5 ad=3.4p as=4.08p pd=23.4u ps=28.08u
Xn_load      load       load       vss        vss        sg13_hv_nmos w=2u l=20u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
Xn_out       trim       load       vss        vss        sg13_hv_nmos w=2u l=20u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XCint        trim       vss        cap_cmim w=20u l=20u

.ends shaqo_servo_dm
