* ----------------------------------------------------------------------------
* follower.sp  f-terminal follower with z, zc and Q copies
* ----------------------------------------------------------------------------

.subckt shaqo_follower vdd vss f z1 z2 zc q_p q_n idet_q ib1 vcm vbnc vbpc
+ mute mute_n vbal vbref pd

* I3 (M3) and I4 (M4) are copied by a first mirror stage at top and bot. Those
* nodes are the drains of M3 and M4 and leave no room for degeneration, so
* its units are larger instead: PMOS 5u/0.5u and NMOS 5u/0.75u, at the Vgs
* that still leaves M3 and M4 their headroom at ss_cold. zc and z2 take a
* cross stage after it, degenerated with 8 kohm per unit. The Q copy stage
* takes 1.3435 I4 - 0.3435 I3 into qpos and 1.2185 I3 - 0.2185 I4 with a
* steered tap of 0.5 I3 - 0.5 I4 into qneg, half of it at the middle of the
* balance span, where both inputs then carry the same signal. Its inputs
* sit at Iq and carry 1.69 If between them there, and its pins 6.75 If. The
* C2 = 4 C1 core needs about 7.06 If (I2 = I1 / 2 inside, each pin 40 uA
* peak), and the drawn core's loads make up the rest.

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

* top diode, PMOS unit 5u/0.5u with low-voltage cascode
Xp_top_ref   top_x      top    vdd        vdd        sg13_hv_pmos w=5u l=0.5u ng=2 ad=0.95p as=1.7p pd=5.76u ps=11.36u
Xp_top_rcas  top        vbpc   top_x      top_x      sg13_hv_pmos w=8u l=0.4u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u

* bot diode, NMOS unit 5u/0.75u with long cascode. Its W/L keeps the Vgs of
* the unit before, so M4 keeps its Vds at code 15, ss, -40 C.
Xn_bot_ref   bot_x      bot    vss        vss        sg13_hv_nmos w=5u l=0.75u ng=2 ad=0.95p as=1.7p pd=5.76u ps=11.36u
Xn_bot_rcas  bot        vbnc   bot_x      vss        sg13_hv_nmos w=8u l=0.9u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u

* top copies: cross, z1, 1.2185 units into qneg and 0.3435 into qpos
Xp_top_cr    top_cr_x   top    vdd        vdd        sg13_hv_pmos w=5u l=0.5u ng=2 ad=0.95p as=1.7p pd=5.76u ps=11.36u
Xp_top_cr_c  cross_n    vbpc   top_cr_x   top_cr_x   sg13_hv_pmos w=8u l=0.4u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u
Xp_top_z1    top_z1_x   top    vdd        vdd        sg13_hv_pmos w=5u l=0.5u ng=2 ad=0.95p as=1.7p pd=5.76u ps=11.36u
Xp_top_z1_c  z1         vbpc   top_z1_x   top_z1_x   sg13_hv_pmos w=8u l=0.4u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u
Xp_top_qa    top_qa_x   top    vdd        vdd        sg13_hv_pmos w=6.0925u l=0.5u ng=3 ad=1.462p as=1.462p pd=9.43u ps=9.43u
Xp_top_qa_c  qneg       vbpc   top_qa_x   top_qa_x   sg13_hv_pmos w=10.13u l=0.4u ng=3 ad=2.431p as=2.431p pd=14.8u ps=14.8u
Xp_top_qb    top_qb_x   top    vdd        vdd        sg13_hv_pmos w=1.7175u l=0.5u ng=1 ad=0.584p as=0.584p pd=4.12u ps=4.12u
Xp_top_qb_c  qpos       vbpc   top_qb_x   top_qb_x   sg13_hv_pmos w=3.14u l=0.4u ng=1 ad=1.068p as=1.068p pd=6.96u ps=6.96u

* bot copies: cross, z1, 1.3435 units into qpos and 0.2185 into qneg
Xn_bot_cr    bot_cr_x   bot    vss        vss        sg13_hv_nmos w=5u l=0.75u ng=2 ad=0.95p as=1.7p pd=5.76u ps=11.36u
Xn_bot_cr_c  cross_p    vbnc   bot_cr_x   vss        sg13_hv_nmos w=8u l=0.9u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u
Xn_bot_z1    bot_z1_x   bot    vss        vss        sg13_hv_nmos w=5u l=0.75u ng=2 ad=0.95p as=1.7p pd=5.76u ps=11.36u
Xn_bot_z1_c  z1         vbnc   bot_z1_x   vss        sg13_hv_nmos w=8u l=0.9u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u
Xn_bot_qa    bot_qa_x   bot    vss        vss        sg13_hv_nmos w=6.7175u l=0.75u ng=3 ad=1.612p as=1.612p pd=10.36u ps=10.36u
Xn_bot_qa_c  qpos       vbnc   bot_qa_x   vss        sg13_hv_nmos w=11.17u l=0.9u ng=3 ad=2.681p as=2.681p pd=16.29u ps=16.29u
Xn_bot_qb    bot_qb_x   bot    vss        vss        sg13_hv_nmos w=1.0925u l=0.75u ng=1 ad=0.371p as=0.371p pd=2.87u ps=2.87u
Xn_bot_qb_c  qneg       vbnc   bot_qb_x   vss        sg13_hv_nmos w=2u l=0.9u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u

* ----------------------------------------------------------------------------
* Balance steering
* ----------------------------------------------------------------------------

* One finger of I3 and one of I4 (half a unit each) are split between qneg
* and a dump by pairs in weak inversion, whose current ratio follows
* vbal - vbref alone. The NMOS and PMOS pairs divide alike, so qneg gains
* signal and no DC as vbal moves. Each dump drain sits near qneg (an NMOS
* diode, a cascode), because the DIBL of drains 1 V to 2 V apart would shift
* the ratio. The NMOS tap takes no cascode, since its pair's source sits near
* bot_x.
Xp_top_bal   top_bal_x  top    vdd        vdd        sg13_hv_pmos w=2.5u l=0.5u ng=1 ad=0.85p as=0.85p pd=5.68u ps=5.68u
Xp_top_bal_c bal_p      vbpc   top_bal_x  top_bal_x  sg13_hv_pmos w=4u l=0.4u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
Xp_bal_in    qneg       vbref  bal_p      bal_p      sg13_hv_pmos w=8u l=0.5u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u
Xp_bal_out   bal_pd     vbal   bal_p      bal_p      sg13_hv_pmos w=8u l=0.5u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u
Xn_bal_pd    bal_pd     bal_pd vss        vss        sg13_hv_nmos w=2u l=1u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u

Xn_bot_bal   bal_n      bot    vss        vss        sg13_hv_nmos w=2.5u l=0.75u ng=1 ad=0.85p as=0.85p pd=5.68u ps=5.68u
Xn_bal_in    qneg       vbal   bal_n      vss        sg13_hv_nmos w=4u l=0.5u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
Xn_bal_out   bal_nd     vbref  bal_n      vss        sg13_hv_nmos w=4u l=0.5u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
Xn_bal_nd    vdd        vbnc   bal_nd     vss        sg13_hv_nmos w=4u l=0.5u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u

* ----------------------------------------------------------------------------
* Cross stage for zc and z2 (I3 at cross_n, I4 at cross_p)
* ----------------------------------------------------------------------------

* These two nodes carry only their reference, zc and z2, to keep zc fast.
* Units NMOS 2u/0.45u and PMOS 4u/0.4u, each over 8 kohm of rppd (0.13 V at
* code 6), which cuts the stage's error to about a third. The cascodes take
* nbc and pbc, which sit that drop further from the rails than vbnc and vbpc.
XRn_crn      crn_ns     vss    vss        rppd w=2u l=62u
Xn_crn       crn_nx     cross_n crn_ns    vss        sg13_hv_nmos w=2u l=0.45u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
Xn_crn_c     cross_n    nbc    crn_nx     vss        sg13_hv_nmos w=4u l=0.45u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XRp_crp      vdd        crp_ps vss        rppd w=2u l=62u
Xp_crp       crp_px     cross_p crp_ps    vdd        sg13_hv_pmos w=4u l=0.4u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u
Xp_crp_c     cross_p    pbc    crp_px     crp_px     sg13_hv_pmos w=4u l=0.4u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u

* zc
XRp_zcp      vdd        zcp_ps vss        rppd w=2u l=62u
Xp_zcp       zcp_px     cross_p zcp_ps    vdd        sg13_hv_pmos w=4u l=0.4u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u
Xp_zcp_c     zc         pbc    zcp_px     zcp_px     sg13_hv_pmos w=4u l=0.4u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XRn_zcn      zcn_ns     vss    vss        rppd w=2u l=62u
Xn_zcn       zcn_nx     cross_n zcn_ns    vss        sg13_hv_nmos w=2u l=0.45u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
Xn_zcn_c     zc         nbc    zcn_nx     vss        sg13_hv_nmos w=4u l=0.45u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u

* z2
XRp_z2p      vdd        z2p_ps vss        rppd w=2u l=62u
Xp_z2p       z2p_px     cross_p z2p_ps    vdd        sg13_hv_pmos w=4u l=0.4u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u
Xp_z2p_c     z2         pbc    z2p_px     z2p_px     sg13_hv_pmos w=4u l=0.4u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XRn_z2n      z2n_ns     vss    vss        rppd w=2u l=62u
Xn_z2n       z2n_nx     cross_n z2n_ns    vss        sg13_hv_nmos w=2u l=0.45u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
Xn_z2n_c     z2         nbc    z2n_nx     vss        sg13_hv_nmos w=4u l=0.45u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u

* Cascode biases of the cross stage. A finger of the ib1 diode gives Ib1/3,
* about Iq/3.8, into a long NMOS diode over 3.76 x 8 kohm, which drops what a
* unit's resistor drops. A copy of that diode sinks the same current from a
* long PMOS diode under 30 kohm for pbc. Each 30 kohm resistor is two halves
* in series, so that it fits the core's resistor row.
Xp_cb_feed   nbc        ib1    vdd        vdd        sg13_hv_pmos w=16u l=2u ng=1 ad=5.44p as=5.44p pd=32.68u ps=32.68u
Xn_nbc       nbc        nbc    nbc_s      vss        sg13_hv_nmos w=0.5u l=2.7u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XRn_nbca     nbc_s      nbc_m      vss        rppd w=1u l=58u
XRn_nbcb     nbc_m      vss        vss        rppd w=1u l=58u
Xn_cb_sink   pbc        nbc    cbs_s      vss        sg13_hv_nmos w=0.5u l=2.7u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XRn_cbsa     cbs_s      cbs_m      vss        rppd w=1u l=58u
XRn_cbsb     cbs_m      vss        vss        rppd w=1u l=58u
Xp_pbc       pbc        pbc    pbc_s      vdd        sg13_hv_pmos w=1u l=1.6u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XRp_pbca     vdd        pbc_m      vss        rppd w=1u l=58u
XRp_pbcb     pbc_m      pbc_s      vss        rppd w=1u l=58u

* ----------------------------------------------------------------------------
* Q and detector outputs
* ----------------------------------------------------------------------------

* qpos carries 1.3435 I4 - 0.3435 I3 out of the stage's PMOS diode and qneg
* 1.2185 I3 - 0.2185 I4 with the steered tap into its NMOS diode: Iq each,
* and 1.56 If to 1.81 If between them, so the Q pins carry 6.75 If at the
* middle of the span, where the drawn core runs I2/I1 near 1. I2/I1 goes as the root of C1/C2 with
* their nodes' loads, and n1 holds about 0.2 pF of pair gates and drains and
* 0.28 pF of wiring (extracted core) against the small C1. With 1.82 If the
* drawn core gave I2/I1 of 1.036 at tt and 1.048 at ff_hot (osc bench).
Xcopy        vdd vss qpos qneg q_p q_n idet_q vbnc vbpc mute mute_n pd
+ shaqo_copy_q

.ends shaqo_follower
