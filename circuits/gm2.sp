* ----------------------------------------------------------------------------
* gm2.sp  x2 transconductor for the oscillation condition
* ----------------------------------------------------------------------------

.subckt shaqo_gm2 vdd vss inp inn xp ib3 vbnc vbpc

* ----------------------------------------------------------------------------
* Tail and fixed source
* ----------------------------------------------------------------------------

* Same fingers as gm1 (4u/1.5u), four to the ib3 diode. The amplitude loop
* moves the ib3 pin from 3 uA to 30 uA, and the tail follows.
XPref  ib3  ib3 vdd vdd sg13_hv_pmos w=16u l=1.5u ng=4  ad=3.04p  as=4.24p  pd=17.52u ps=26.12u
XPtail tail ib3 vdd vdd sg13_hv_pmos w=64u l=1.5u ng=16 ad=12.16p as=13.36p pd=70.08u ps=78.68u
XPsrcp srcp ib3 vdd vdd sg13_hv_pmos w=64u l=1.5u ng=16 ad=12.16p as=13.36p pd=70.08u ps=78.68u

* ----------------------------------------------------------------------------
* Input pair
* ----------------------------------------------------------------------------

* The pair and its loads copy gm1 device for device, so that gm2/gm1 tracks
* over corners and codes. PMOS in its own well for headroom at 3.0 V.
XM1 drn1 inp tail tail sg13_hv_pmos w=16u l=0.5u ng=2 ad=3.04p as=5.44p pd=16.76u ps=33.36u
XM2 drn2 inn tail tail sg13_hv_pmos w=16u l=0.5u ng=2 ad=3.04p as=5.44p pd=16.76u ps=33.36u

* ----------------------------------------------------------------------------
* Pair loads
* ----------------------------------------------------------------------------

XNcas1 drn1  vbnc casd1 vss sg13_hv_nmos w=6u l=0.5u ng=2 ad=1.14p as=2.04p pd=6.76u ps=13.36u
XNcas2 drn2  vbnc casd2 vss sg13_hv_nmos w=6u l=0.5u ng=2 ad=1.14p as=2.04p pd=6.76u ps=13.36u
XNdio1 casd1 drn1 vss   vss sg13_hv_nmos w=8u l=1u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u
XNdio2 casd2 drn2 vss   vss sg13_hv_nmos w=8u l=1u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u

* ----------------------------------------------------------------------------
* x2 output
* ----------------------------------------------------------------------------

* twice the M1 current against a fixed four-unit source
XPcasp xp   vbpc srcp srcp sg13_hv_pmos w=32u l=0.5u ng=4 ad=6.08p as=8.48p pd=33.52u ps=50.12u
XNcasp xp   vbnc snkp vss  sg13_hv_nmos w=12u l=0.5u ng=4 ad=2.28p as=3.18p pd=13.52u ps=20.12u
XNoutp snkp drn1 vss vss   sg13_hv_nmos w=16u l=1u ng=4 ad=3.04p as=4.24p pd=17.52u ps=26.12u

.ends shaqo_gm2
