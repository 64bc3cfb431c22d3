* ----------------------------------------------------------------------------
* harness.sp  supply, reference, scale pins and output loads
* ----------------------------------------------------------------------------

.param trise  = 1u
.param ripple = 0
.param b3 = 0 b2 = 1 b1 = 1 b0 = 0

* ----------------------------------------------------------------------------
* Supply ramp and tone
* ----------------------------------------------------------------------------

Vdd    vdd    vddac  PWL(0 0 {trise} {vdd})
Vtone  vddac  0      SIN(0 {ripple} 1meg)

* the IP's own vdd pin, through an ammeter
Vmdd   vdd    vdd_ip 0

* ----------------------------------------------------------------------------
* Reference
* ----------------------------------------------------------------------------

* A cascoded generator on the supply: the source, its 10 Mohm and its 1 pF
* all return to vdd, so the supply tone reaches iref through the 1 pF.
Iref   vdd  iref  PWL(0 0 {trise} 10u)
Rref   vdd  iref  10meg
Cref   vdd  iref  1p

* ----------------------------------------------------------------------------
* Scale pins
* ----------------------------------------------------------------------------

* A logic 1 follows the supply ramp, driven through 1 kohm
Vs3  s3d  0  PWL(0 0 {trise} {b3*vdd})
Vs2  s2d  0  PWL(0 0 {trise} {b2*vdd})
Vs1  s1d  0  PWL(0 0 {trise} {b1*vdd})
Vs0  s0d  0  PWL(0 0 {trise} {b0*vdd})
Rs3  s3d  s3  1k
Rs2  s2d  s2  1k
Rs1  s1d  s1  1k
Rs0  s0d  s0  1k

.include benches/loads.sp
