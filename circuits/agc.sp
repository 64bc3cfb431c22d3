* ----------------------------------------------------------------------------
* agc.sp  amplitude detector, integrator and proportional copy
* ----------------------------------------------------------------------------

.subckt shaqo_agc vdd vss idet_i idet_q itarget iota iint ib3add vcm vbnc vbpc
+ hold scale3 scale2 scale1 scale0 vbal vbref

* ============================================================================
* Scaled bias from iota
* ============================================================================

* receiving diode, 20 fingers of 0.5 uA
XPi       iota    iota    vdd     vdd     sg13_hv_pmos w=40u l=2u ng=20
+ ad=7.6p as=8.2p pd=47.6u ps=52.2u
* rectifier replica, 2 fingers
XPq       rq      iota    vdd     vdd     sg13_hv_pmos w=4u l=2u ng=2
+ ad=0.76p as=1.36p pd=4.76u ps=9.36u
* converter tail, 32 fingers, sets the integrator range to 1.6 iota, wide
* enough that the loop settles above mid-span with the proportional term's
* share of Ib3 in hand
XPct      ct      iota    vdd     vdd     sg13_hv_pmos w=64u l=2u ng=32
+ ad=12.16p as=12.76p pd=76.76u ps=79.36u

* balance reference, 20 fingers
XPbr      vbref   iota    vdd     vdd     sg13_hv_pmos w=40u l=2u ng=20
+ ad=7.6p as=8.2p pd=47.6u ps=52.2u

* ============================================================================
* Integrator tails
* ============================================================================

* iint is one reference unit at every code (1.67 uA) into five fingers,
* three fingers a tail, 1 uA each
XPii      iint    iint    vdd     vdd     sg13_hv_pmos w=10u l=2u ng=5
+ ad=1.9p as=2.5p pd=11.9u ps=14.5u
XPot1     so1     iint    vdd     vdd     sg13_hv_pmos w=6u l=2u ng=3
+ ad=1.14p as=1.74p pd=7.14u ps=9.74u
XPot2     so2     iint    vdd     vdd     sg13_hv_pmos w=6u l=2u ng=3
+ ad=1.14p as=1.74p pd=7.14u ps=9.74u
* converter reference, 12 fingers (4 uA), so that it charges the integrator
* to mid-span within the hold at every code
XPvc      vc      iint    vdd     vdd     sg13_hv_pmos w=24u l=2u ng=12
+ ad=4.56p as=5.16p pd=28.56u ps=33.16u

* ============================================================================
* Rectifier
* ============================================================================

* Replica stack. 1 uA through copies of the rectifier devices sets their gate
* biases, so each rectifier pair idles at 1 uA with its pin near 1.66 V.
XRn       rq      rq      rqm     vss     sg13_hv_nmos w=20u l=0.5u ng=4
+ ad=3.8p as=5.3p pd=21.52u ps=32.12u
XRp       vbp_r   vbp_r   rqm     rqm     sg13_hv_pmos w=40u l=0.5u ng=8
+ ad=7.6p as=9.1p pd=43.04u ps=53.64u
* long diode holds vbp_r near 1.1 V, the pin rest point less one Vsg
XRb       vbp_r   vbp_r   vss     vss     sg13_hv_nmos w=0.5u l=6u ng=1
+ ad=0.17p as=0.17p pd=1.68u ps=1.68u
XCrq      rq      vss     cap_cmim w=13u l=13u
XCrb      vbp_r   vss     cap_cmim w=13u l=13u

* Class-AB common-gate pairs, PMOS in own wells to match the replica.
* Current out of a pin comes through the NMOS from its dp diode, current into
* a pin leaves through the PMOS into its dn diode. Wide devices keep the pin
* within about 0.15 V of its rest point at 20 uA.
XKni      dp_i    rq      idet_i  vss     sg13_hv_nmos w=20u l=0.5u ng=4
+ ad=3.8p as=5.3p pd=21.52u ps=32.12u
XKpi      dn_i    vbp_r   idet_i  idet_i  sg13_hv_pmos w=40u l=0.5u ng=8
+ ad=7.6p as=9.1p pd=43.04u ps=53.64u
XKnq      dp_q    rq      idet_q  vss     sg13_hv_nmos w=20u l=0.5u ng=4
+ ad=3.8p as=5.3p pd=21.52u ps=32.12u
XKpq      dn_q    vbp_r   idet_q  idet_q  sg13_hv_pmos w=40u l=0.5u ng=8
+ ad=7.6p as=9.1p pd=43.04u ps=53.64u

* ============================================================================
* Half-wave mirrors
* ============================================================================

* One diode for each half of each pin, so that the I and Q currents stay
* apart. Every diode has two one-finger copies, one into the sum and one into
* the balance integrator.
XDni      dn_i    dn_i    vss     vss     sg13_hv_nmos w=20u l=2u ng=4
+ ad=3.8p as=5.3p pd=21.52u ps=32.12u
XDnq      dn_q    dn_q    vss     vss     sg13_hv_nmos w=20u l=2u ng=4
+ ad=3.8p as=5.3p pd=21.52u ps=32.12u
XDpi      dp_i    dp_i    vdd     vdd     sg13_hv_pmos w=40u l=2u ng=4
+ ad=7.6p as=10.6p pd=41.52u ps=62.12u
XDpq      dp_q    dp_q    vdd     vdd     sg13_hv_pmos w=40u l=2u ng=4
+ ad=7.6p as=10.6p pd=41.52u ps=62.12u

* ============================================================================
* Full-wave sum
* ============================================================================

* positive halves, cascoded quarter copies
XDnoi     dnoi    dn_i    vss     vss     sg13_hv_nmos w=5u l=2u ng=1
+ ad=1.7p as=1.7p pd=10.68u ps=10.68u
XDnoci    ds      vbnc    dnoi    vss     sg13_hv_nmos w=5u l=0.5u ng=1
+ ad=1.7p as=1.7p pd=10.68u ps=10.68u
XDnoq     dnoq    dn_q    vss     vss     sg13_hv_nmos w=5u l=2u ng=1
+ ad=1.7p as=1.7p pd=10.68u ps=10.68u
XDnocq    ds      vbnc    dnoq    vss     sg13_hv_nmos w=5u l=0.5u ng=1
+ ad=1.7p as=1.7p pd=10.68u ps=10.68u

* negative halves, PMOS quarter copies folded back through d3
XDpoi     dpoi    dp_i    vdd     vdd     sg13_hv_pmos w=10u l=2u ng=1
+ ad=3.4p as=3.4p pd=20.68u ps=20.68u
XDpoci    d3      vbpc    dpoi    vdd     sg13_hv_pmos w=10u l=0.5u ng=1
+ ad=3.4p as=3.4p pd=20.68u ps=20.68u
XDpoq     dpoq    dp_q    vdd     vdd     sg13_hv_pmos w=10u l=2u ng=1
+ ad=3.4p as=3.4p pd=20.68u ps=20.68u
XDpocq    d3      vbpc    dpoq    vdd     sg13_hv_pmos w=10u l=0.5u ng=1
+ ad=3.4p as=3.4p pd=20.68u ps=20.68u
XD3       d3      d3      vss     vss     sg13_hv_nmos w=5u l=2u ng=1
+ ad=1.7p as=1.7p pd=10.68u ps=10.68u
XD3o      d3o     d3      vss     vss     sg13_hv_nmos w=5u l=2u ng=1
+ ad=1.7p as=1.7p pd=10.68u ps=10.68u
XD3oc     ds      vbnc    d3o     vss     sg13_hv_nmos w=5u l=0.5u ng=1
+ ad=1.7p as=1.7p pd=10.68u ps=10.68u

* sum diode carries (|idet_i| + |idet_q|) / 4
XDs       ds      ds      vdd     vdd     sg13_hv_pmos w=10u l=2u ng=2
+ ad=1.9p as=3.4p pd=10.76u ps=21.36u

* ============================================================================
* Detector filter
* ============================================================================

* Two RC sections on the sum diode's gate, poles near 3 MHz. Averaging the
* gate voltage instead of the current errs by under 0.3 % at this ripple.
XR1       ds      f1      vss     rppd w=0.5u l=96u
XC1       vdd     f1      cap_cmim w=26u l=26u
XR2       f1      f2      vss     rppd w=0.5u l=192u
XC2       vdd     f2      cap_cmim w=26u l=26u

* ============================================================================
* Proportional term
* ============================================================================

* detector x N / 32 pushed into the ib3 net from the first filter pole, a
* binary copy switched by the scale code, so that the term keeps about 0.55
* of Ib3 at the target at every code. A fixed copy would leave the loop
* ringing at code 15 and creeping at code 1.
XPp0      pp0     f1      vdd     vdd     sg13_hv_pmos w=1.26u l=2u ng=1
+ ad=0.428p as=0.428p pd=3.2u ps=3.2u
XPp1      pp1     f1      vdd     vdd     sg13_hv_pmos w=2.52u l=2u ng=1
+ ad=0.857p as=0.857p pd=5.72u ps=5.72u
XPp2      pp2     f1      vdd     vdd     sg13_hv_pmos w=5.04u l=2u ng=2
+ ad=0.958p as=1.714p pd=5.8u ps=11.6u
XPp3      pp3     f1      vdd     vdd     sg13_hv_pmos w=10.08u l=2u ng=2
+ ad=1.915p as=3.427p pd=11.08u ps=22.16u
XSp0      ib3add  sn0     pp0     vdd     sg13_hv_pmos w=1u l=0.5u ng=1
+ ad=0.34p as=0.34p pd=2.68u ps=2.68u
XSp1      ib3add  sn1     pp1     vdd     sg13_hv_pmos w=1u l=0.5u ng=1
+ ad=0.34p as=0.34p pd=2.68u ps=2.68u
XSp2      ib3add  sn2     pp2     vdd     sg13_hv_pmos w=1u l=0.5u ng=1
+ ad=0.34p as=0.34p pd=2.68u ps=2.68u
XSp3      ib3add  sn3     pp3     vdd     sg13_hv_pmos w=2u l=0.5u ng=1
+ ad=0.68p as=0.68p pd=4.68u ps=4.68u

* code inverters
XIp0      sn0     scale0  vdd     vdd     sg13_hv_pmos w=1u l=0.5u ng=1
+ ad=0.34p as=0.34p pd=2.68u ps=2.68u
XIn0      sn0     scale0  vss     vss     sg13_hv_nmos w=0.5u l=0.5u ng=1
+ ad=0.17p as=0.17p pd=1.68u ps=1.68u
XIp1      sn1     scale1  vdd     vdd     sg13_hv_pmos w=1u l=0.5u ng=1
+ ad=0.34p as=0.34p pd=2.68u ps=2.68u
XIn1      sn1     scale1  vss     vss     sg13_hv_nmos w=0.5u l=0.5u ng=1
+ ad=0.17p as=0.17p pd=1.68u ps=1.68u
XIp2      sn2     scale2  vdd     vdd     sg13_hv_pmos w=1u l=0.5u ng=1
+ ad=0.34p as=0.34p pd=2.68u ps=2.68u
XIn2      sn2     scale2  vss     vss     sg13_hv_nmos w=0.5u l=0.5u ng=1
+ ad=0.17p as=0.17p pd=1.68u ps=1.68u
XIp3      sn3     scale3  vdd     vdd     sg13_hv_pmos w=1u l=0.5u ng=1
+ ad=0.34p as=0.34p pd=2.68u ps=2.68u
XIn3      sn3     scale3  vss     vss     sg13_hv_nmos w=0.5u l=0.5u ng=1
+ ad=0.17p as=0.17p pd=1.68u ps=1.68u

* ============================================================================
* Error voltages
* ============================================================================

* detector / 4 into 40 kohm
XPd       vdc     f2      vdd     vdd     sg13_hv_pmos w=10u l=2u ng=2
+ ad=1.9p as=3.4p pd=10.76u ps=21.36u
XPdc      vd      vbpc    vdc     vdd     sg13_hv_pmos w=10u l=0.5u ng=2
+ ad=1.9p as=3.4p pd=10.76u ps=21.36u
XRd       vd      vss     vss     rppd w=1u l=154u
* third pole near 8 MHz for the fo residue of unequal half-wave lags
XCd       vd      vss     cap_cmim w=18u l=18u

* target / 2 into 51 kohm, which centres I1 on 40 uA under mismatch with the
* pin copies of four units
XPt       itarget itarget vdd     vdd     sg13_hv_pmos w=8u l=2u ng=4
+ ad=1.52p as=2.12p pd=9.52u ps=14.12u
XPto      vtc     itarget vdd     vdd     sg13_hv_pmos w=4u l=2u ng=2
+ ad=0.76p as=1.36p pd=4.76u ps=9.36u
XPtoc     vt      vbpc    vtc     vdd     sg13_hv_pmos w=4u l=0.5u ng=2
+ ad=0.76p as=1.36p pd=4.76u ps=9.36u
XRt       vt      vss     vss     rppd w=1u l=196u
XCt       vt      vss     cap_cmim w=13u l=13u

* ============================================================================
* Integrator
* ============================================================================

* PMOS pair at 0.26 V in weak inversion, degenerated by 190 kohm to about
* 7.4 uS with a linear range near 0.19 V
XMo1      no1     vt      so1     vdd     sg13_hv_pmos w=40u l=1u ng=4
+ ad=7.6p as=10.6p pd=41.52u ps=62.12u
XMo2      vint    vd      so2     vdd     sg13_hv_pmos w=40u l=1u ng=4
+ ad=7.6p as=10.6p pd=41.52u ps=62.12u
XRdeg     so1     so2     vss     rppd w=0.5u l=365u
XMl1      no1     no1     vss     vss     sg13_hv_nmos w=2u l=2u ng=1
+ ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMl2      vint    no1     vss     vss     sg13_hv_nmos w=2u l=2u ng=1
+ ad=0.68p as=0.68p pd=4.68u ps=4.68u
* The OTA output swings only from 0 V to the pair's source, near 1.4 V, so
* the state cannot wind up far beyond either end of the converter range.
XCint     vint    vss     cap_cmim w=56u l=56u
* The state is held at vc, the middle of the converter's span and about
* where it settles, while the signal nodes are held. The loop so starts with
* no wind-up, and Ib3 starts above the condition by the proportional term
* less the loop's own travel to its settled state.
XSint     vint    hold    vc      vss     sg13_hv_nmos w=1u l=0.5u ng=1
+ ad=0.34p as=0.34p pd=2.68u ps=2.68u
* The OTA's inputs are shorted while held, so it does not drive vc through
* the reset switch and vc stays at its own level when the hold ends.
XSot      vd      hold    vt      vss     sg13_hv_nmos w=1u l=0.5u ng=1
+ ad=0.34p as=0.34p pd=2.68u ps=2.68u

* ============================================================================
* Converter and clamp
* ============================================================================

* PMOS pair steers the converter tail, so the loop current is bounded by
* 0 and 1.05 iota whatever vint does. Vov near 0.42 V spreads its range over
* 0.1 V to 1.3 V, about the OTA's own output swing. The loop current rises
* with vint, so a discharged integrator asks for none of it.
XMc1      vss     vint    ct      vdd     sg13_hv_pmos w=4.6u l=2u ng=1
+ ad=1.564p as=1.564p pd=9.88u ps=9.88u
XMc2      cd      vc      ct      vdd     sg13_hv_pmos w=4.6u l=2u ng=1
+ ad=1.564p as=1.564p pd=9.88u ps=9.88u
* reference near 0.7 V, the middle of that swing
XNvc      vc      vc      vss     vss     sg13_hv_nmos w=4.8u l=1u ng=2
+ ad=0.912p as=1.632p pd=5.56u ps=11.12u

* wide-swing mirror into ib3add
XNcc      cd      vbnc    ncd     vss     sg13_hv_nmos w=10u l=1u ng=2
+ ad=1.9p as=3.4p pd=10.76u ps=21.36u
XNcd      ncd     cd      vss     vss     sg13_hv_nmos w=10u l=2u ng=2
+ ad=1.9p as=3.4p pd=10.76u ps=21.36u
XNo       nco     cd      vss     vss     sg13_hv_nmos w=10u l=2u ng=2
+ ad=1.9p as=3.4p pd=10.76u ps=21.36u
XNoc      ib3add  vbnc    nco     vss     sg13_hv_nmos w=10u l=1u ng=2
+ ad=1.9p as=3.4p pd=10.76u ps=21.36u

* ============================================================================
* Balance integrator
* ============================================================================

* |I| / 4 is sourced into vbint and |Q| / 4 sunk from it. Each side has one
* direct copy and one folded copy, so the two paths hold the same devices and
* their systematic errors cancel.

* I negative halves, direct
XBpi      bpi     dp_i    vdd     vdd     sg13_hv_pmos w=10u l=2u ng=1
+ ad=3.4p as=3.4p pd=20.68u ps=20.68u
XBpic     vbint   vbpc    bpi     vdd     sg13_hv_pmos w=10u l=0.5u ng=1
+ ad=3.4p as=3.4p pd=20.68u ps=20.68u

* I positive halves, folded through bi
XBni      bni     dn_i    vss     vss     sg13_hv_nmos w=5u l=2u ng=1
+ ad=1.7p as=1.7p pd=10.68u ps=10.68u
XBnic     bi      vbnc    bni     vss     sg13_hv_nmos w=5u l=0.5u ng=1
+ ad=1.7p as=1.7p pd=10.68u ps=10.68u
XBi       bi      bi      vdd     vdd     sg13_hv_pmos w=10u l=2u ng=1
+ ad=3.4p as=3.4p pd=20.68u ps=20.68u
XBio      bio     bi      vdd     vdd     sg13_hv_pmos w=10u l=2u ng=1
+ ad=3.4p as=3.4p pd=20.68u ps=20.68u
XBioc     vbint   vbpc    bio     vdd     sg13_hv_pmos w=10u l=0.5u ng=1
+ ad=3.4p as=3.4p pd=20.68u ps=20.68u

* Q positive halves, direct
XBnq      bnq     dn_q    vss     vss     sg13_hv_nmos w=5u l=2u ng=1
+ ad=1.7p as=1.7p pd=10.68u ps=10.68u
XBnqc     vbint   vbnc    bnq     vss     sg13_hv_nmos w=5u l=0.5u ng=1
+ ad=1.7p as=1.7p pd=10.68u ps=10.68u

* Q negative halves, folded through bq
XBpq      bpq     dp_q    vdd     vdd     sg13_hv_pmos w=10u l=2u ng=1
+ ad=3.4p as=3.4p pd=20.68u ps=20.68u
XBpqc     bq      vbpc    bpq     vdd     sg13_hv_pmos w=10u l=0.5u ng=1
+ ad=3.4p as=3.4p pd=20.68u ps=20.68u
XBq       bq      bq      vss     vss     sg13_hv_nmos w=5u l=2u ng=1
+ ad=1.7p as=1.7p pd=10.68u ps=10.68u
XBqo      bqo     bq      vss     vss     sg13_hv_nmos w=5u l=2u ng=1
+ ad=1.7p as=1.7p pd=10.68u ps=10.68u
XBqoc     vbint   vbnc    bqo     vss     sg13_hv_nmos w=5u l=0.5u ng=1
+ ad=1.7p as=1.7p pd=10.68u ps=10.68u

* 11 pF puts the balance loop's time constant near 6 us at tt, about seven
* times the amplitude loop's. The capacitor returns to vbref, so the state is
* vbint - vbref alone and needs no charge while vbref comes up.
XCbal1    vbint   vbref   cap_cmim w=61u l=61u
XCbal2    vbint   vbref   cap_cmim w=61u l=61u

* The state is held at vbref, the middle of the steering span, while the
* signal nodes are held.
XSbal     vbint   hold    vbref   vss     sg13_hv_nmos w=1u l=0.5u ng=1
+ ad=0.34p as=0.34p pd=2.68u ps=2.68u

* The 2 fo ripple of |I| - |Q| would modulate the Q copy's gain, so it is
* filtered by a pole near 0.8 MHz before the steering pairs.
XRbal     vbint   vbal    vss     rppd w=0.5u l=384u
XCbalf    vbal    vbref   cap_cmim w=26u l=26u

* Long diode holds vbref near 1.1 V, ten times the rectifier's bias diode.
* The 2 pF keeps the 2 fo current that the integrator returns to vbref below
* about 20 mV.
XRbr      vbref   vbref   vss     vss     sg13_hv_nmos w=5u l=6u ng=1
+ ad=1.7p as=1.7p pd=10.68u ps=10.68u
XCbr      vbref   vss     cap_cmim w=36u l=36u

* ============================================================================
* Wire loads
* ============================================================================

Xcw_rq     rq      vss     cparasitic c=4f
Xcw_rqm    rqm     vss     cparasitic c=1f
Xcw_vbp_r  vbp_r   vss     cparasitic c=4f
Xcw_so1    so1     vss     cparasitic c=1f
Xcw_so2    so2     vss     cparasitic c=1f
Xcw_vc     vc      vss     cparasitic c=2f
Xcw_ct     ct      vss     cparasitic c=2f
Xcw_dn_i   dn_i    vss     cparasitic c=4f
Xcw_dn_q   dn_q    vss     cparasitic c=4f
Xcw_dp_i   dp_i    vss     cparasitic c=4f
Xcw_dp_q   dp_q    vss     cparasitic c=4f
Xcw_dnoi   dnoi    vss     cparasitic c=1f
Xcw_dnoq   dnoq    vss     cparasitic c=1f
Xcw_dpoi   dpoi    vss     cparasitic c=1f
Xcw_dpoq   dpoq    vss     cparasitic c=1f
Xcw_d3     d3      vss     cparasitic c=2f
Xcw_d3o    d3o     vss     cparasitic c=1f
Xcw_ds     ds      vss     cparasitic c=3f
Xcw_f1     f1      vss     cparasitic c=2f
Xcw_f2     f2      vss     cparasitic c=4f
Xcw_vdc    vdc     vss     cparasitic c=1f
Xcw_pp0    pp0     vss     cparasitic c=1f
Xcw_pp1    pp1     vss     cparasitic c=1f
Xcw_pp2    pp2     vss     cparasitic c=1f
Xcw_pp3    pp3     vss     cparasitic c=1f
Xcw_vd     vd      vss     cparasitic c=2f
Xcw_vtc    vtc     vss     cparasitic c=1f
Xcw_vt     vt      vss     cparasitic c=2f
Xcw_no1    no1     vss     cparasitic c=1f
Xcw_vint   vint    vss     cparasitic c=3f
Xcw_iint   iint    vss     cparasitic c=2f
Xcw_cd     cd      vss     cparasitic c=2f
Xcw_ncd    ncd     vss     cparasitic c=1f
Xcw_nco    nco     vss     cparasitic c=1f
Xcw_bpi    bpi     vss     cparasitic c=1f
Xcw_bni    bni     vss     cparasitic c=1f
Xcw_bi     bi      vss     cparasitic c=2f
Xcw_bio    bio     vss     cparasitic c=1f
Xcw_bnq    bnq     vss     cparasitic c=1f
Xcw_bpq    bpq     vss     cparasitic c=1f
Xcw_bq     bq      vss     cparasitic c=2f
Xcw_bqo    bqo     vss     cparasitic c=1f
Xcw_vbint  vbint   vss     cparasitic c=4f
Xcw_vbal   vbal    vss     cparasitic c=2f
Xcw_vbref  vbref   vss     cparasitic c=2f

.ends shaqo_agc
