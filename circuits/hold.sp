* ----------------------------------------------------------------------------
* hold.sp  start-up hold of the three signal nodes
* ----------------------------------------------------------------------------

.subckt shaqo_hold vss n1 n2 n3 vcm hold

* The signal nodes start at 0 V while vcm rises only once the bias runs, so
* without these switches the loop wakes with about 1 V on each capacitor and
* bursts at several times its final amplitude. They short each node to vcm
* while hold is high. n2's switch is the widest, because C2 is the largest
* and must follow vcm as it settles.

* gates fall through 100 kohm and 0.5 pF, about 50 ns, so that most of the
* channel charge leaves into vcm
XRg       hold    gate    vss     rppd w=0.5u l=190u
XCg       gate    vss     cap_cmim w=16u l=16u

XSn1      n1      gate    vcm     vss     sg13_hv_nmos w=2u l=0.5u ng=1
+ ad=0.68p as=0.68p pd=4.68u ps=4.68u
XSn2      n2      gate    vcm     vss     sg13_hv_nmos w=8u l=0.5u ng=2
+ ad=1.52p as=2.72p pd=8.76u ps=17.36u
XSn3      n3      gate    vcm     vss     sg13_hv_nmos w=2u l=0.5u ng=1
+ ad=0.68p as=0.68p pd=4.68u ps=4.68u

* ----------------------------------------------------------------------------
* Wire loads
* ----------------------------------------------------------------------------

Xcw_gate  gate    vss     cparasitic c=2f

.ends shaqo_hold
