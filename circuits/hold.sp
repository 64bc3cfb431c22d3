* ----------------------------------------------------------------------------
* hold.sp  start-up hold of the three signal nodes
* ----------------------------------------------------------------------------

.subckt shaqo_hold vss n1 n2 n3 vcm hold

* The signal nodes start at 0 V while vcm rises only once the bias runs, so
* without these switches the loop wakes with about 1 V on each capacitor and
* bursts at several times its final amplitude. They short each node to vcm
* while hold is high (gate at vdd, about 1 kohm against 3 pF) and open at the
* end of the bias timer. n1's switch is twice as wide as the others, so its
* turn-off charge leaves a seed of a few mV on C1.
XSn1      n1      hold    vcm     vss     sg13_hv_nmos w=8u l=0.5u ng=2
+ ad=1.52p as=2.72p pd=8.76u ps=17.36u
XSn2      n2      hold    vcm     vss     sg13_hv_nmos w=4u l=0.5u ng=1
+ ad=1.36p as=1.36p pd=8.68u ps=8.68u
XSn3      n3      hold    vcm     vss     sg13_hv_nmos w=4u l=0.5u ng=1
+ ad=1.36p as=1.36p pd=8.68u ps=8.68u

.ends shaqo_hold
