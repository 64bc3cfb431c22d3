* ----------------------------------------------------------------------------
* gm1.sp  x1 transconductor with I and detector outputs
* ----------------------------------------------------------------------------

.subckt shaqo_gm1 vdd vss inp inn xp xn i_p i_n idet_i ib2 vbnc vbpc mute
+ mute_n pd

* ----------------------------------------------------------------------------
* Tail and fixed sources
* ----------------------------------------------------------------------------

* Every device here is built of 4u/1.5u fingers at 3.25 uA (Vov about 0.25 V),
* four to the ib2 diode. The length keeps the tail and the fixed sources
* matched although their drains sit up to 0.5 V apart.
XPref   ib2   ib2 vdd vdd sg13_hv_pmos w=16u l=1.5u ng=4  ad=3.04p  as=4.24p  pd=17.52u ps=26.12u
XPtail  tail  ib2 vdd vdd sg13_hv_pmos w=64u l=1.5u ng=16 ad=12.16p as=13.36p pd=70.08u ps=78.68u
XPsrcp  srcp  ib2 vdd vdd sg13_hv_pmos w=64u l=1.5u ng=16 ad=12.16p as=13.36p pd=70.08u ps=78.68u
XPsrcn  srcn  ib2 vdd vdd sg13_hv_pmos w=64u l=1.5u ng=16 ad=12.16p as=13.36p pd=70.08u ps=78.68u

* ----------------------------------------------------------------------------
* Input pair
* ----------------------------------------------------------------------------

* A PMOS pair in its own well (bulk at the common source) leaves about 0.45 V
* across the plain tail at 3.0 V, -40 C, ss with the gates at 1.6 V. An NMOS
* pair would leave its tail about 0.1 V less, through body effect. 16u/0.5u at
* 26 uA gives gm/Id of 8 (Vov about 0.25 V).
XM1 drn1 inp tail tail sg13_hv_pmos w=16u l=0.5u ng=2 ad=3.04p as=5.44p pd=16.76u ps=33.36u
XM2 drn2 inn tail tail sg13_hv_pmos w=16u l=0.5u ng=2 ad=3.04p as=5.44p pd=16.76u ps=33.36u

* ----------------------------------------------------------------------------
* Pair loads
* ----------------------------------------------------------------------------

* Each load is a diode under its own cascode, so that the diode and its
* mirrors work at the same drain voltage. NMOS unit 4u/1u at 13 uA, four
* times the area of a 2u/0.5u unit for a copy gain sigma near 1.3 %. The
* extra gate load puts the drn1 pole near 300 MHz.
XNcas1 drn1  vbnc casd1 vss sg13_hv_nmos w=6u l=0.5u ng=2 ad=1.14p as=2.04p pd=6.76u ps=13.36u
XNcas2 drn2  vbnc casd2 vss sg13_hv_nmos w=6u l=0.5u ng=2 ad=1.14p as=2.04p pd=6.76u ps=13.36u
XNdio1 casd1 drn1 vss   vss sg13_hv_nmos w=8u l=1u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u
XNdio2 casd2 drn2 vss   vss sg13_hv_nmos w=8u l=1u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u

* ----------------------------------------------------------------------------
* x1+ and x1- outputs
* ----------------------------------------------------------------------------

* xp sinks twice the M1 current against a fixed 52 uA source, so the pin
* carries +gm1 (v(inp) - v(inn)) after a single NMOS mirror pole. xn does the
* same from M2.
XPcasp xp   vbpc srcp srcp sg13_hv_pmos w=32u l=0.5u ng=4 ad=6.08p as=8.48p pd=33.52u ps=50.12u
XNcasp xp   vbnc snkp vss  sg13_hv_nmos w=12u l=0.5u ng=4 ad=2.28p as=3.18p pd=13.52u ps=20.12u
XNoutp snkp drn1 vss vss   sg13_hv_nmos w=16u l=1u ng=4 ad=3.04p as=4.24p pd=17.52u ps=26.12u

XPcasn xn   vbpc srcn srcn sg13_hv_pmos w=32u l=0.5u ng=4 ad=6.08p as=8.48p pd=33.52u ps=50.12u
XNcasn xn   vbnc snkn vss  sg13_hv_nmos w=12u l=0.5u ng=4 ad=2.28p as=3.18p pd=13.52u ps=20.12u
XNoutn snkn drn2 vss vss   sg13_hv_nmos w=16u l=1u ng=4 ad=3.04p as=4.24p pd=17.52u ps=26.12u

* ----------------------------------------------------------------------------
* Feeds of the copy stage
* ----------------------------------------------------------------------------

* The copy stage wants 17 uA +/- I1/2 in each half, while the pair carries
* 26 uA +/- I1/2. Both halves therefore take the M2 current 1:1 and shift it
* by fixed currents of 3 and 13 fingers (9.75 uA and 42.25 uA), which leaves
* 16.25 uA in each half. The two shifts come from the same fingers as the
* tail, so the halves stay equal and the outputs carry no DC. The feeds load
* drn2 with four units more than drn1, and the extra lag of about 1.5 deg on
* the I pins matches the lag of the follower's Q copies.
XNfpos fpos_s drn2 vss  vss sg13_hv_nmos w=8u l=1u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u
XNcpos pos_p  vbnc fpos_s vss sg13_hv_nmos w=6u l=0.5u ng=2 ad=1.14p as=2.04p pd=6.76u ps=13.36u
XPspos pos_p  ib2  vdd  vdd sg13_hv_pmos w=12u l=1.5u ng=3 ad=2.88p as=2.88p pd=17.44u ps=17.44u

XNfneg fneg_s drn2 vss  vss sg13_hv_nmos w=8u l=1u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u
XNcneg neg_n  vbnc fneg_s vss sg13_hv_nmos w=6u l=0.5u ng=2 ad=1.14p as=2.04p pd=6.76u ps=13.36u
XPsneg sneg   ib2  vdd  vdd sg13_hv_pmos w=52u l=1.5u ng=13 ad=10.48p as=10.48p pd=61.24u ps=61.24u
XPcneg neg_n  vbpc sneg sneg sg13_hv_pmos w=26u l=0.5u ng=4 ad=4.94p as=6.89p pd=27.52u ps=41.12u

* Gate loads on the copy stage's inputs, three units each, so that the I path
* lags its node as much as the Q path, whose inputs also carry the balance
* steering and the follower's longer wiring.
Xp_lag  vdd   pos_p vdd  vdd sg13_hv_pmos w=12u l=0.4u ng=3 ad=2.88p as=2.88p pd=17.44u ps=17.44u
Xn_lag  vss   neg_n vss  vss sg13_hv_nmos w=6u l=0.45u ng=3 ad=1.44p as=1.44p pd=8.72u ps=8.72u

* ----------------------------------------------------------------------------
* I and detector outputs
* ----------------------------------------------------------------------------

Xcopy vdd vss pos_p neg_n i_p i_n idet_i vbnc vbpc mute mute_n pd shaqo_copy

.ends shaqo_gm1
