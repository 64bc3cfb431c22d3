* ----------------------------------------------------------------------------
* core.sp  MCCFTA with its three grounded capacitors
* ----------------------------------------------------------------------------

.include copy.sp
.include follower.sp
.include gm1.sp
.include gm2.sp

.subckt shaqo_core vdd vss n1 n2 n3 ib1 ib2 ib3 vcm vbnc vbpc i_p i_n q_p q_n
+ idet_i idet_q mute mute_n vbal vbref pd

* ----------------------------------------------------------------------------
* Transconductors and follower
* ----------------------------------------------------------------------------

* x1+ into n2, x1- into n1
Xgm1 vdd vss n1 vcm n2 n1 i_p i_n idet_i ib2 vbnc vbpc mute mute_n pd
+ shaqo_gm1

* x2 = -gm2 V3 into n1
Xgm2 vdd vss vcm n3 n1 ib3 vbnc vbpc shaqo_gm2

* f and zc on n2, z2 into n3, z1 into n1
Xfol vdd vss n2 n1 n3 n2 q_p q_n idet_q ib1 vcm vbnc vbpc mute mute_n
+ vbal vbref pd shaqo_follower

* ----------------------------------------------------------------------------
* C1, C2, C3
* ----------------------------------------------------------------------------

* Twelve 22.35 um units (0.753 pF each) of one common-centroid array: C1 and
* C3 two units each (1.51 pF), C2 eight (6.02 pF). C1 C2 is that of three
* equal 3.01 pF capacitors, so fo holds, and C2 = 4 C1 halves the phase error
* that a zc gain error e leaves: e gmf / (w C2) = e sqrt(gmf C1 / (gm1 C2)).
* n2 integrates I1 into I2 = I1 / 2, so the follower's Q copies carry about
* twice the gain of gm1's I copies (1.9 times: follower.sp says why). The top
* plate is the signal node and the bottom plate sits at vss.
XC1a n1 vss cap_cmim w=22.35u l=22.35u
XC1b n1 vss cap_cmim w=22.35u l=22.35u

XC2a n2 vss cap_cmim w=22.35u l=22.35u
XC2b n2 vss cap_cmim w=22.35u l=22.35u
XC2c n2 vss cap_cmim w=22.35u l=22.35u
XC2d n2 vss cap_cmim w=22.35u l=22.35u
XC2e n2 vss cap_cmim w=22.35u l=22.35u
XC2f n2 vss cap_cmim w=22.35u l=22.35u
XC2g n2 vss cap_cmim w=22.35u l=22.35u
XC2h n2 vss cap_cmim w=22.35u l=22.35u

XC3a n3 vss cap_cmim w=22.35u l=22.35u
XC3b n3 vss cap_cmim w=22.35u l=22.35u

.ends shaqo_core
