* ----------------------------------------------------------------------------
* bias.sp  reference input, scale DAC and bias outputs
* ----------------------------------------------------------------------------

.subckt shaqo_bias vdd vss iref scale3 scale2 scale1 scale0 pd arm ib1 ib2
+ ib3 itarget iota iint ihr vcm vbnc vbpc hold

* ============================================================================
* Reference input
* ============================================================================

* input device, six reference units at W/L 2 so Vdsat stays under the 0.3 V pin
XMin      iref    vg_in   vss     vss     sg13_hv_nmos w=36u l=3u ng=6
+ ad=6.84p as=8.64p pd=38.28u ps=50.88u
* PMOS pair senses the pin at 0.3 V, weak inversion for gain
XMa1      na1     iref    ta      vdd     sg13_hv_pmos w=8u l=1u ng=2
+ ad=1.52p as=2.72p pd=8.76u ps=17.36u
XMa2      vg_in   vref    ta      vdd     sg13_hv_pmos w=8u l=1u ng=2
+ ad=1.52p as=2.72p pd=8.76u ps=17.36u
* mirror load
XMl1      na1     na1     vss     vss     sg13_hv_nmos w=2u l=2u ng=1
+ ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMl2      vg_in   na1     vss     vss     sg13_hv_nmos w=2u l=2u ng=1
+ ad=0.68p as=0.68p pd=4.68u ps=4.68u
* tail, one PMOS unit
XMat      ta      pv      vdd     vdd     sg13_hv_pmos w=2u l=2u ng=1
+ ad=0.68p as=0.68p pd=4.68u ps=4.68u
* Miller capacitor puts the loop pole at the OTA output
XCc       iref    vg_in   cap_cmim w=23u l=23u
* Start-up. Pulls vg_in up only while the pin is above vg_in + Vth, so it is
* off once the loop holds the pin at vref.
XMst      vdd     iref    vg_in   vss     sg13_hv_nmos w=0.5u l=1u ng=1
+ ad=0.17p as=0.17p pd=1.68u ps=1.68u

* ============================================================================
* Buffer ahead of the filter
* ============================================================================

* The filter capacitor hangs on a diode of its own, so the input loop never
* sees it while the start-up switch is closed.
* three reference units, drain held at vref by the cascode
XMb       nb      vg_in   vss     vss     sg13_hv_nmos w=18u l=3u ng=3
+ ad=4.32p as=4.32p pd=25.44u ps=25.44u
XMbc      pb      vcas    nb      vss     sg13_hv_nmos w=18u l=1u ng=3
+ ad=4.32p as=4.32p pd=25.44u ps=25.44u
* PMOS mirror, three units each
XPb       pb      pb      vdd     vdd     sg13_hv_pmos w=6u l=2u ng=3
+ ad=1.44p as=1.44p pd=9.44u ps=9.44u
XPbo      vg_a    pb      vdd     vdd     sg13_hv_pmos w=6u l=2u ng=3
+ ad=1.44p as=1.44p pd=9.44u ps=9.44u
* wide-swing diode, drain at vref like every filtered copy
XMfc      vg_a    vcas    nf      vss     sg13_hv_nmos w=18u l=1u ng=3
+ ad=4.32p as=4.32p pd=25.44u ps=25.44u
XMf       nf      vg_a    vss     vss     sg13_hv_nmos w=18u l=3u ng=3
+ ad=4.32p as=4.32p pd=25.44u ps=25.44u

* ============================================================================
* Supply-tone filter
* ============================================================================

* 200 kohm and 5 pF, pole near 160 kHz
XRf       vg_a    vg_f    vss     rppd w=0.5u l=385u
XCf       vg_f    vss     cap_cmim w=58u l=58u
* Start-up bypass. The switch shorts the filter resistor until the timer node
* crosses the first inverter's threshold, about 1.6 us after the ramp starts.
* Three inverters give a sharp edge, and a half-size dummy on the inverted
* phase cancels most of the charge the switch leaves on the filter.
XMsw      vg_a    sw      vg_f    vss     sg13_hv_nmos w=2u l=0.5u ng=1
+ ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMswd     vg_f    sw_n    vg_f    vss     sg13_hv_nmos w=1u l=0.5u ng=1
+ ad=0.34p as=0.34p pd=2.68u ps=2.68u
* timer current about 0.8 uA, half a PMOS unit
XPtm      tm      vgp_r   vdd     vdd     sg13_hv_pmos w=2u l=4u ng=1
+ ad=0.68p as=0.68p pd=4.68u ps=4.68u
XCtm      tm      vss     cap_cmim w=17u l=17u
* arm empties the timer, so the hold starts again from zero each time
XTrst     tm      arm     vss     vss     sg13_hv_nmos w=2u l=0.5u ng=1
+ ad=0.68p as=0.68p pd=4.68u ps=4.68u
* first inverter, strong NMOS puts the threshold near 0.8 V
XPi1      tm_n    tm      vdd     vdd     sg13_hv_pmos w=0.5u l=2u ng=1
+ ad=0.17p as=0.17p pd=1.68u ps=1.68u
XNi1      tm_n    tm      vss     vss     sg13_hv_nmos w=2u l=0.5u ng=1
+ ad=0.68p as=0.68p pd=4.68u ps=4.68u
XPi2      sw_n    tm_n    vdd     vdd     sg13_hv_pmos w=1u l=0.5u ng=1
+ ad=0.34p as=0.34p pd=2.68u ps=2.68u
XNi2      sw_n    tm_n    vss     vss     sg13_hv_nmos w=0.5u l=0.5u ng=1
+ ad=0.17p as=0.17p pd=1.68u ps=1.68u
XPi3      sw      sw_n    vdd     vdd     sg13_hv_pmos w=1u l=0.5u ng=1
+ ad=0.34p as=0.34p pd=2.68u ps=2.68u
XNi3      sw      sw_n    vss     vss     sg13_hv_nmos w=0.5u l=0.5u ng=1
+ ad=0.17p as=0.17p pd=1.68u ps=1.68u

* Hold of the oscillator's signal nodes and of the loop's integrator. A
* second inverter on the timer node, with its threshold near 1.5 V, ends the
* hold about 0.4 us after the bypass, once vcm no longer moves: the nodes
* are released from vcm, and any step of vcm at that moment seeds the loop.
XPh1      tm_h    tm      vdd     vdd     sg13_hv_pmos w=2u l=1u ng=1
+ ad=0.68p as=0.68p pd=4.68u ps=4.68u
XNh1      tm_h    tm      vss     vss     sg13_hv_nmos w=1u l=1u ng=1
+ ad=0.34p as=0.34p pd=2.68u ps=2.68u
XPh2      hold_n  tm_h    vdd     vdd     sg13_hv_pmos w=1u l=0.5u ng=1
+ ad=0.34p as=0.34p pd=2.68u ps=2.68u
XNh2      hold_n  tm_h    vss     vss     sg13_hv_nmos w=0.5u l=0.5u ng=1
+ ad=0.17p as=0.17p pd=1.68u ps=1.68u
XPh3      hold    hold_n  vdd     vdd     sg13_hv_pmos w=1u l=0.5u ng=1
+ ad=0.34p as=0.34p pd=2.68u ps=2.68u
XNh3      hold    hold_n  vss     vss     sg13_hv_nmos w=0.5u l=0.5u ng=1
+ ad=0.17p as=0.17p pd=1.68u ps=1.68u

* ============================================================================
* Filtered reference copies
* ============================================================================

* feed of the reference PMOS line, three units
XNr       nr      vg_f    vss     vss     sg13_hv_nmos w=18u l=3u ng=3
+ ad=4.32p as=4.32p pd=25.44u ps=25.44u
XNrc      vgp_r   vcas    nr      vss     sg13_hv_nmos w=18u l=1u ng=3
+ ad=4.32p as=4.32p pd=25.44u ps=25.44u
XPr       vgp_r   vgp_r   vdd     vdd     sg13_hv_pmos w=6u l=2u ng=3
+ ad=1.44p as=1.44p pd=9.44u ps=9.44u

* vref and cascode gate. Two units through a cascode replica into 90 kohm set
* vref = 0.3 V and vcas = vref + Vgs, so every cascode source sits at vref.
* They come from the unfiltered side, because the filtered copies need vcas
* themselves and would hold each other off at start-up.
XNv       pv      vg_in   vss     vss     sg13_hv_nmos w=12u l=3u ng=2
+ ad=2.28p as=4.08p pd=12.76u ps=25.36u
XPvd      pv      pv      vdd     vdd     sg13_hv_pmos w=4u l=2u ng=2
+ ad=0.76p as=1.36p pd=4.76u ps=9.36u
XPv       vcas    pv      vdd     vdd     sg13_hv_pmos w=4u l=2u ng=2
+ ad=0.76p as=1.36p pd=4.76u ps=9.36u
XMcr      vcas    vcas    vref    vss     sg13_hv_nmos w=12u l=1u ng=2
+ ad=2.28p as=4.08p pd=12.76u ps=25.36u
XRv       vref    vss     vss     rppd w=0.5u l=173u
XCv       vcas    vss     cap_cmim w=18u l=18u

* ============================================================================
* Common-mode level
* ============================================================================

* 5 uA into 267 kohm gives 1.35 V, and the replica diode on top matches the
* follower
XPcm      vgate   vgp_r   vdd     vdd     sg13_hv_pmos w=6u l=2u ng=3
+ ad=1.44p as=1.44p pd=9.44u ps=9.44u
XMrep     vgate   vgate   vr      vss     sg13_hv_nmos w=20u l=1u ng=4
+ ad=3.8p as=5.3p pd=21.52u ps=32.12u
XRcm      vr      vss     vss     rppd w=0.5u l=512u
* follower at the replica's density, wide for a low output resistance
XMcf      vdd     vgate   vcm     vss     sg13_hv_nmos w=20u l=1u ng=4
+ ad=3.8p as=5.3p pd=21.52u ps=32.12u
XNcf      vcm     vg_f    vss     vss     sg13_hv_nmos w=18u l=3u ng=3
+ ad=4.32p as=4.32p pd=25.44u ps=25.44u
XCcm      vcm     vss     cap_cmim w=37u l=37u

* ============================================================================
* Master DAC
* ============================================================================

* Binary-weighted reference units with cascodes. Each bit steers its current
* to the master line or dumps it to vdd, so the unit drains never move and a
* code change does not kick the filter capacitor through Cgd.
XD0       d0      vg_f    vss     vss     sg13_hv_nmos w=6u l=3u ng=1
+ ad=2.04p as=2.04p pd=12.68u ps=12.68u
XD0c      d0c     vcas    d0      vss     sg13_hv_nmos w=6u l=1u ng=1
+ ad=2.04p as=2.04p pd=12.68u ps=12.68u
XD0s      sm      scale0  d0c     vss     sg13_hv_nmos w=1u l=0.5u ng=1
+ ad=0.34p as=0.34p pd=2.68u ps=2.68u
XD0d      vdd     off0    d0c     vss     sg13_hv_nmos w=1u l=0.5u ng=1
+ ad=0.34p as=0.34p pd=2.68u ps=2.68u
XD1       d1      vg_f    vss     vss     sg13_hv_nmos w=12u l=3u ng=2
+ ad=2.28p as=4.08p pd=12.76u ps=25.36u
XD1c      d1c     vcas    d1      vss     sg13_hv_nmos w=12u l=1u ng=2
+ ad=2.28p as=4.08p pd=12.76u ps=25.36u
XD1s      sm      scale1  d1c     vss     sg13_hv_nmos w=2u l=0.5u ng=1
+ ad=0.68p as=0.68p pd=4.68u ps=4.68u
XD1d      vdd     off1    d1c     vss     sg13_hv_nmos w=2u l=0.5u ng=1
+ ad=0.68p as=0.68p pd=4.68u ps=4.68u
XD2       d2      vg_f    vss     vss     sg13_hv_nmos w=24u l=3u ng=4
+ ad=4.56p as=6.36p pd=25.52u ps=38.12u
XD2c      d2c     vcas    d2      vss     sg13_hv_nmos w=24u l=1u ng=4
+ ad=4.56p as=6.36p pd=25.52u ps=38.12u
XD2s      sm      scale2  d2c     vss     sg13_hv_nmos w=4u l=0.5u ng=1
+ ad=1.36p as=1.36p pd=8.68u ps=8.68u
XD2d      vdd     off2    d2c     vss     sg13_hv_nmos w=4u l=0.5u ng=1
+ ad=1.36p as=1.36p pd=8.68u ps=8.68u
XD3       d3      vg_f    vss     vss     sg13_hv_nmos w=48u l=3u ng=8
+ ad=9.12p as=10.92p pd=51.04u ps=63.64u
XD3c      d3c     vcas    d3      vss     sg13_hv_nmos w=48u l=1u ng=8
+ ad=9.12p as=10.92p pd=51.04u ps=63.64u
XD3s      sm      scale3  d3c     vss     sg13_hv_nmos w=8u l=0.5u ng=1
+ ad=2.72p as=2.72p pd=16.68u ps=16.68u
XD3d      vdd     off3    d3c     vss     sg13_hv_nmos w=8u l=0.5u ng=1
+ ad=2.72p as=2.72p pd=16.68u ps=16.68u

* code inverters
XI0p      off0    scale0  vdd     vdd     sg13_hv_pmos w=1u l=0.5u ng=1
+ ad=0.34p as=0.34p pd=2.68u ps=2.68u
XI0n      off0    scale0  vss     vss     sg13_hv_nmos w=0.5u l=0.5u ng=1
+ ad=0.17p as=0.17p pd=1.68u ps=1.68u
XI1p      off1    scale1  vdd     vdd     sg13_hv_pmos w=1u l=0.5u ng=1
+ ad=0.34p as=0.34p pd=2.68u ps=2.68u
XI1n      off1    scale1  vss     vss     sg13_hv_nmos w=0.5u l=0.5u ng=1
+ ad=0.17p as=0.17p pd=1.68u ps=1.68u
XI2p      off2    scale2  vdd     vdd     sg13_hv_pmos w=1u l=0.5u ng=1
+ ad=0.34p as=0.34p pd=2.68u ps=2.68u
XI2n      off2    scale2  vss     vss     sg13_hv_nmos w=0.5u l=0.5u ng=1
+ ad=0.17p as=0.17p pd=1.68u ps=1.68u
XI3p      off3    scale3  vdd     vdd     sg13_hv_pmos w=1u l=0.5u ng=1
+ ad=0.34p as=0.34p pd=2.68u ps=2.68u
XI3n      off3    scale3  vss     vss     sg13_hv_nmos w=0.5u l=0.5u ng=1
+ ad=0.17p as=0.17p pd=1.68u ps=1.68u

* master PMOS line, six units carry 10 uA at N = 6
XPm       sm      sm      vdd     vdd     sg13_hv_pmos w=12u l=2u ng=6
+ ad=2.28p as=2.88p pd=14.28u ps=18.88u

* ============================================================================
* Cascode biases
* ============================================================================

* two units, Vgs of a W/L 0.15 diode is 1.25 V at 3.3 uA
XPbn      vbnc    sm      vdd     vdd     sg13_hv_pmos w=4u l=2u ng=2
+ ad=0.76p as=1.36p pd=4.76u ps=9.36u
XNbn      vbnc    vbnc    vss     vss     sg13_hv_nmos w=0.6u l=4u ng=1
+ ad=0.204p as=0.204p pd=1.88u ps=1.88u
XCbn      vbnc    vss     cap_cmim w=13u l=13u

* six output units, Vsg of a W/L 0.36 diode is 1.35 V at 3 uA
XNbp      nbp     nmt     vss     vss     sg13_hv_nmos w=12u l=2u ng=6
+ ad=2.28p as=2.88p pd=14.28u ps=18.88u
XNbpc     vbpc    vbnc    nbp     vss     sg13_hv_nmos w=12u l=1u ng=6
+ ad=2.28p as=2.88p pd=14.28u ps=18.88u
XPbp      vbpc    vbpc    vdd     vdd     sg13_hv_pmos w=0.5u l=1.4u ng=1
+ ad=0.17p as=0.17p pd=1.68u ps=1.68u
XCbp      vdd     vbpc    cap_cmim w=13u l=13u

* ============================================================================
* Output line
* ============================================================================

* three PMOS units into a ten-finger wide-swing diode, 0.5 uA a finger
XPmo      nmt     sm      vdd     vdd     sg13_hv_pmos w=6u l=2u ng=3
+ ad=1.44p as=1.44p pd=9.44u ps=9.44u
XNmc      nmt     vbnc    nm      vss     sg13_hv_nmos w=20u l=1u ng=10
+ ad=3.8p as=4.4p pd=23.8u ps=28.4u
XNm       nm      nmt     vss     vss     sg13_hv_nmos w=20u l=2u ng=10
+ ad=3.8p as=4.4p pd=23.8u ps=28.4u
XCnm      nmt     vss     cap_cmim w=10u l=10u

* The output fingers take their gates through 150 kohm, which with their own
* 2 pF makes a code step a ramp of about 0.3 us. The core's halves then move
* together, where a fast step lets one half of every output copy lead the
* other by tens of ns and the pins spike by the whole change of quiescent
* current. The filter's bypass signal shorts the resistor at every start
* and every hold request, so the outputs settle with the reference. A half-size dummy on
* the inverted phase takes back the charge that the switch leaves on the gate
* line as it opens, which alone moved every output by 2 %.
XRnm      nmt     nmf     vss     rppd w=0.5u l=288u
XSnm      nmt     sw      nmf     vss     sg13_hv_nmos w=1u l=0.5u ng=1
+ ad=0.34p as=0.34p pd=2.68u ps=2.68u
XSnmd     nmf     sw_n    nmf     vss     sg13_hv_nmos w=0.5u l=0.5u ng=1
+ ad=0.17p as=0.17p pd=1.68u ps=1.68u

* ib1, 17 fingers
XO1       o1      nmf     vss     vss     sg13_hv_nmos w=34u l=2u ng=17
+ ad=6.76p as=6.76p pd=42.76u ps=42.76u
XO1c      ib1     vbnc    o1      vss     sg13_hv_nmos w=34u l=1u ng=17
+ ad=6.76p as=6.76p pd=42.76u ps=42.76u
* ib2, 26 fingers
XO2       o2      nmf     vss     vss     sg13_hv_nmos w=52u l=2u ng=26
+ ad=9.88p as=10.48p pd=61.88u ps=66.48u
XO2c      ib2     vbnc    o2      vss     sg13_hv_nmos w=52u l=1u ng=26
+ ad=9.88p as=10.48p pd=61.88u ps=66.48u
* fixed part of ib3, one finger. With the loop's integrator at mid-span and
* no proportional term yet, Ib3 is then a few percent above the condition when
* the hold ends, which bounds how fast the envelope grows past the
* detector's lag.
XO3       o3      nmf     vss     vss     sg13_hv_nmos w=2u l=2u ng=1
+ ad=0.68p as=0.68p pd=4.68u ps=4.68u
XO3c      ib3     vbnc    o3      vss     sg13_hv_nmos w=2u l=1u ng=1
+ ad=0.68p as=0.68p pd=4.68u ps=4.68u
* iota, 20 fingers
XO4       o4      nmf     vss     vss     sg13_hv_nmos w=40u l=2u ng=20
+ ad=7.6p as=8.2p pd=47.6u ps=52.2u
XO4c      iota    vbnc    o4      vss     sg13_hv_nmos w=40u l=1u ng=20
+ ad=7.6p as=8.2p pd=47.6u ps=52.2u

* integrator tails of the loop, one reference unit at every code, so that
* the integrator slews the same at every code
XNi       ni      vg_f    vss     vss     sg13_hv_nmos w=6u l=3u ng=1
+ ad=2.04p as=2.04p pd=12.68u ps=12.68u
XNic      iint    vcas    ni      vss     sg13_hv_nmos w=6u l=1u ng=1
+ ad=2.04p as=2.04p pd=12.68u ps=12.68u

* headroom replicas, 4 fingers
XO5       o5      nmf     vss     vss     sg13_hv_nmos w=8u l=2u ng=4
+ ad=1.52p as=2.12p pd=9.52u ps=14.12u
XO5c      ihr     vbnc    o5      vss     sg13_hv_nmos w=8u l=1u ng=4
+ ad=1.52p as=2.12p pd=9.52u ps=14.12u

* ============================================================================
* Amplitude target with low-code clamp
* ============================================================================

* Target = min(Ia, Ib) x 6. Ia is one reference unit and Ib is seven output
* fingers (3.5 uA at N = 6), so the clamp is idle from code 3 up and, with
* pin copies of four units, holds the internal I1 at 0.4 of the gm1 tail at
* code 1.
XPta      ty      vgp_r   vdd     vdd     sg13_hv_pmos w=2u l=2u ng=1
+ ad=0.68p as=0.68p pd=4.68u ps=4.68u
XNtb      ty      nmt     vss     vss     sg13_hv_nmos w=14u l=2u ng=7
+ ad=2.96p as=2.96p pd=18.96u ps=18.96u
* excess Ia - Ib, when positive
XNtx      ty      ty      vss     vss     sg13_hv_nmos w=6u l=3u ng=1
+ ad=2.04p as=2.04p pd=12.68u ps=12.68u
XPta2     tz      vgp_r   vdd     vdd     sg13_hv_pmos w=2u l=2u ng=1
+ ad=0.68p as=0.68p pd=4.68u ps=4.68u
XNtx2     tz      ty      vss     vss     sg13_hv_nmos w=6u l=3u ng=1
+ ad=2.04p as=2.04p pd=12.68u ps=12.68u
* wide-swing diode of the remainder, one reference unit
XNtdc     tz      vcas    ntd     vss     sg13_hv_nmos w=6u l=1u ng=1
+ ad=2.04p as=2.04p pd=12.68u ps=12.68u
XNtd      ntd     tz      vss     vss     sg13_hv_nmos w=6u l=3u ng=1
+ ad=2.04p as=2.04p pd=12.68u ps=12.68u
* output, six units
XNto      nto     tz      vss     vss     sg13_hv_nmos w=36u l=3u ng=6
+ ad=6.84p as=8.64p pd=38.28u ps=50.88u
XNtoc     itarget vcas    nto     vss     sg13_hv_nmos w=36u l=1u ng=6
+ ad=6.84p as=8.64p pd=38.28u ps=50.88u

* ============================================================================
* Power-down
* ============================================================================

* At code 0 the reference input and both reference gates are held at vss, so
* every copy and the DAC's dump carry no current, while the switch on the pin
* still sinks iref at a few mV. vcm is taken to vss, so a restart
* begins from the same state as power-up.
XPdi      iref    pd      vss     vss     sg13_hv_nmos w=4u l=0.5u ng=1
+ ad=1.36p as=1.36p pd=8.68u ps=8.68u
XPdg      vg_in   pd      vss     vss     sg13_hv_nmos w=1u l=0.5u ng=1
+ ad=0.34p as=0.34p pd=2.68u ps=2.68u
XPda      vg_a    pd      vss     vss     sg13_hv_nmos w=1u l=0.5u ng=1
+ ad=0.34p as=0.34p pd=2.68u ps=2.68u
XPdf      vg_f    pd      vss     vss     sg13_hv_nmos w=2u l=0.5u ng=1
+ ad=0.68p as=0.68p pd=4.68u ps=4.68u
XPdc      vcm     pd      vss     vss     sg13_hv_nmos w=2u l=0.5u ng=1
+ ad=0.68p as=0.68p pd=4.68u ps=4.68u

* Every PMOS diode, here and in the blocks that take a bias current, is
* pulled to vdd. Left floating, each would discharge its gate load through
* its own subthreshold current for microseconds, a few uA at ff_hot.
XPdi_p    pd_n    pd      vdd     vdd     sg13_hv_pmos w=1u l=0.5u ng=1
+ ad=0.34p as=0.34p pd=2.68u ps=2.68u
XPdi_n    pd_n    pd      vss     vss     sg13_hv_nmos w=0.5u l=0.5u ng=1
+ ad=0.17p as=0.17p pd=1.68u ps=1.68u
XPu_ib1   ib1     pd_n    vdd     vdd     sg13_hv_pmos w=1u l=0.5u ng=1
+ ad=0.34p as=0.34p pd=2.68u ps=2.68u
XPu_ib2   ib2     pd_n    vdd     vdd     sg13_hv_pmos w=1u l=0.5u ng=1
+ ad=0.34p as=0.34p pd=2.68u ps=2.68u
XPu_ib3   ib3     pd_n    vdd     vdd     sg13_hv_pmos w=1u l=0.5u ng=1
+ ad=0.34p as=0.34p pd=2.68u ps=2.68u
XPu_itarget itarget pd_n    vdd     vdd     sg13_hv_pmos w=1u l=0.5u ng=1
+ ad=0.34p as=0.34p pd=2.68u ps=2.68u
XPu_iota  iota    pd_n    vdd     vdd     sg13_hv_pmos w=1u l=0.5u ng=1
+ ad=0.34p as=0.34p pd=2.68u ps=2.68u
XPu_iint  iint    pd_n    vdd     vdd     sg13_hv_pmos w=1u l=0.5u ng=1
+ ad=0.34p as=0.34p pd=2.68u ps=2.68u
XPu_ihr   ihr     pd_n    vdd     vdd     sg13_hv_pmos w=1u l=0.5u ng=1
+ ad=0.34p as=0.34p pd=2.68u ps=2.68u
XPu_sm    sm      pd_n    vdd     vdd     sg13_hv_pmos w=1u l=0.5u ng=1
+ ad=0.34p as=0.34p pd=2.68u ps=2.68u
XPu_vgp_r vgp_r   pd_n    vdd     vdd     sg13_hv_pmos w=1u l=0.5u ng=1
+ ad=0.34p as=0.34p pd=2.68u ps=2.68u
XPu_pv    pv      pd_n    vdd     vdd     sg13_hv_pmos w=1u l=0.5u ng=1
+ ad=0.34p as=0.34p pd=2.68u ps=2.68u

* The cascode rails too: left to their diodes, vbpc sat near 2.7 V and vbnc
* near 0.34 V at code 0, and the PMOS sources on vbpc that the copy stages'
* servos added leaked through them (0.47 uA into vdd at tt in all).
XPu_vbpc  vbpc    pd_n    vdd     vdd     sg13_hv_pmos w=1u l=0.5u ng=1
+ ad=0.34p as=0.34p pd=2.68u ps=2.68u
XPd_vbnc  vbnc    pd      vss     vss     sg13_hv_nmos w=1u l=0.5u ng=1
+ ad=0.34p as=0.34p pd=2.68u ps=2.68u

* ============================================================================
* Wire loads
* ============================================================================

Xcw_vg_in  vg_in   vss     cparasitic c=3f
Xcw_na1    na1     vss     cparasitic c=1f
Xcw_ta     ta      vss     cparasitic c=1f
Xcw_nb     nb      vss     cparasitic c=1f
Xcw_pb     pb      vss     cparasitic c=2f
Xcw_vg_a   vg_a    vss     cparasitic c=3f
Xcw_nf     nf      vss     cparasitic c=1f
Xcw_vg_f   vg_f    vss     cparasitic c=10f
Xcw_sw     sw      vss     cparasitic c=2f
Xcw_tm_h   tm_h    vss     cparasitic c=1f
Xcw_hold_n hold_n  vss     cparasitic c=1f
Xcw_hold   hold    vss     cparasitic c=2f
Xcw_tm     tm      vss     cparasitic c=2f
Xcw_tm_n   tm_n    vss     cparasitic c=1f
Xcw_sw_n   sw_n    vss     cparasitic c=1f
Xcw_nr     nr      vss     cparasitic c=1f
Xcw_vgp_r  vgp_r   vss     cparasitic c=6f
Xcw_vcas   vcas    vss     cparasitic c=8f
Xcw_vref   vref    vss     cparasitic c=3f
Xcw_pv     pv      vss     cparasitic c=3f
Xcw_vgate  vgate   vss     cparasitic c=2f
Xcw_vr     vr      vss     cparasitic c=2f
Xcw_d0     d0      vss     cparasitic c=1f
Xcw_d0c    d0c     vss     cparasitic c=1f
Xcw_d1     d1      vss     cparasitic c=1f
Xcw_d1c    d1c     vss     cparasitic c=1f
Xcw_d2     d2      vss     cparasitic c=1f
Xcw_d2c    d2c     vss     cparasitic c=1f
Xcw_d3     d3      vss     cparasitic c=1f
Xcw_d3c    d3c     vss     cparasitic c=1f
Xcw_off0   off0    vss     cparasitic c=1f
Xcw_off1   off1    vss     cparasitic c=1f
Xcw_off2   off2    vss     cparasitic c=1f
Xcw_off3   off3    vss     cparasitic c=1f
Xcw_sm     sm      vss     cparasitic c=6f
Xcw_nbp    nbp     vss     cparasitic c=1f
Xcw_nmt    nmt     vss     cparasitic c=8f
Xcw_nm     nm      vss     cparasitic c=2f
Xcw_nmf    nmf     vss     cparasitic c=8f
Xcw_pd_n   pd_n    vss     cparasitic c=3f
Xcw_o1     o1      vss     cparasitic c=1f
Xcw_o2     o2      vss     cparasitic c=1f
Xcw_o3     o3      vss     cparasitic c=1f
Xcw_o4     o4      vss     cparasitic c=1f
Xcw_o5     o5      vss     cparasitic c=1f
Xcw_ni     ni      vss     cparasitic c=1f
Xcw_ty     ty      vss     cparasitic c=2f
Xcw_tz     tz      vss     cparasitic c=2f
Xcw_ntd    ntd     vss     cparasitic c=1f
Xcw_nto    nto     vss     cparasitic c=1f

.ends shaqo_bias
